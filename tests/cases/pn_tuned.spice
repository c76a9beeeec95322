* pn_tuned: test case of the phase-noise estimate (pn/estimate.py), not product IP.
* Ideal elements only. A noiseless tank whose capacitance is tuned by node vc, fed
* from 0.5 V through a noisy R = 100 kohm with C = 10 pF to ground (corner 159 kHz).
* C(vc) = 0.8 pF + 0.4 pF/V * vc = 1.0 pF at 0.5 V; L 25.330296 nH -> f0 1.000 GHz,
* K = df/dvc = -f0 * 0.4 / (2 * 1.0) = -200 MHz/V.
* Answer: L(df) = K^2 4kTR / (1 + (2 pi df R C)^2) / (2 df^2).
.subckt pn_tuned a vc
c0 a 0 0.8p
l1 a 0 25.330296n
* the tuned part of the capacitance, i = 0.4 pF/V * v(vc) * dv(a)/dt (noiseless)
bc a 0 i = 0.4p*v(vc)*ddt(v(a))
* noiseless loss and gain: net -1 mS, g3 4/3 mS/V^2 -> A = 1.000 V
bg a 0 i = -1m*v(a) + 1.3333333m*v(a)*v(a)*v(a)
* the tuning port: noisy R (a plain resistor, thermal only) and C
rt vc vcs 100k
ct vc 0 10p
vcs vcs 0 0.5
.ends pn_tuned
