* Test tanks of the transfer check (pn/transfer.py), not product IP. Ideal elements only.
* A noiseless 100 MHz tank whose capacitance follows a control node vc:
* C(vc) = 80 pF + 40 pF/V * (vc + vd) = 100 pF at vc 0.5 V, vd 0; L 25.330296 nH -> f0
* 100.0 MHz, K = df/dvc = -f0 * 40 / (2 * 100) = -20 MHz/V. vd is a pin for an added drift
* of the frequency (0 V: none). Net -10 mS of cubic conductance, g3 13.33 mS/V^2 -> A 1 V,
* settling with 2 C / g = 20 ns; no AM-to-PM conversion.

* rc_tank: vc fed from 0.5 V through R 10 kohm with C 10 pF (corner 1.5915 MHz).
* A current I into vc moves the frequency by K R / (1 + j f / 1.5915 MHz) per ampere.
.subckt rc_tank a vc vd
c0 a 0 80p
l1 a 0 25.330296n
bc a 0 i = 40p*(v(vc)+v(vd))*ddt(v(a))
bg a 0 i = -10m*v(a) + 13.333333m*v(a)*v(a)*v(a)
rt vc vcs 10k
ct vc 0 10p
vcs vcs 0 0.5
.ends rc_tank

* two_pole: the port x, fed from 0.5 V through R1 10 kohm with C1 1 pF (15.915 MHz),
* reaches vc through a unity buffer and R2 10 kohm with C2 16 pF (0.99472 MHz), the slow
* node. A current I into x: K R1 / ((1 + j f / 15.915 MHz) (1 + j f / 0.99472 MHz)).
.subckt two_pole a x vc
c0 a 0 80p
l1 a 0 25.330296n
bc a 0 i = 40p*v(vc)*ddt(v(a))
bg a 0 i = -10m*v(a) + 13.333333m*v(a)*v(a)*v(a)
r1 x xs 10k
c1 x 0 1p
vxs xs 0 0.5
ex xb 0 x 0 1
r2 xb vc 10k
c2 vc 0 16p
.ends two_pole

* relax_tank: the tank of rc_tank with a charge on vc that exists only while it runs:
* cq A^2 v(g), cq 50 pF, A^2 = v(a)^2 + v(b)^2 (v(b) = w0 L i_L, so no ripple at 2 f0),
* 1 V^2 (net -10 mS, g3 13.33 mS/V^2). vc is fed from 0.5 V through R 1 kohm with C 80 pF
* (1.99 MHz), g from 0 V through 10 kohm with 1 pF (15.9 MHz). At the DC operating point
* (no swing) g and vc are apart; running, g moves the frequency only through the charge
* it moves onto vc, which vc's 1 kohm takes back: K_g 0, K_vc -20 MHz/V. A current I into
* g: K Zvc(f) (-j w cq A^2) Zg(f) per ampere.
.subckt relax_tank a g vc
c0 a 0 80p
l1 a m 25.330296n
vl m 0 0
hb b 0 vl 15.915494
bc a 0 i = 40p*v(vc)*ddt(v(a))
bg a 0 i = -10m*v(a) + 13.333333m*v(a)*v(a)*v(a)
bq vc 0 i = 50p*ddt(v(g)*(v(a)*v(a) + v(b)*v(b)))
rvc vc vcs 1k
cvc vc 0 80p
vcs vcs 0 0.5
rg g 0 10k
cg g 0 1p
.ends relax_tank
