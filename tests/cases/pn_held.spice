* pn_held: test case of the phase-noise estimate (pn/estimate.py), not product IP.
* Ideal elements only. The tank of pn_tuned, its capacitance tuned by node vc alone;
* vc is a preset node fed from the reference node vb through a noisy R1 = 1 Mohm with
* C1 = 20 pF to ground (corner 7.96 kHz), and vb from 0.5 V through a noiseless 100 kohm
* (a B source) with C2 = 10 pF. vb moves the tank only through vc, so its own K is zero:
* K_vc = -200 MHz/V, K_vb = 0.
* Answer: L(df) = K^2 4kT R1 / (1 + (2 pi df R1 C1)^2) / (2 df^2).
.subckt pn_held a vc vb
c0 a 0 0.8p
l1 a 0 25.330296n
bc a 0 i = 0.4p*v(vc)*ddt(v(a))
bg a 0 i = -1m*v(a) + 1.3333333m*v(a)*v(a)*v(a)
* the preset node and its bias resistor (the only noise)
r1 vc vb 1meg
c1 vc 0 20p
* the reference, fed without noise
b2 vbs vb i = (v(vbs) - v(vb)) / 100k
c2 vb 0 10p
vbs vbs 0 0.5
.ends pn_held
