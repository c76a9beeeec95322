* pn_rlc: test cases of the phase-noise estimate (pn/estimate.py), not product IP.
* Ideal elements only. Each tank has a noiseless cubic negative conductance
* i = -g1 v + g3 v^3 (a B source); the only noise is the loss resistor's.
* Answer: L(df) = kT / (Rp C^2 A^2 (2 pi df)^2), A the tank's peak amplitude.

* Parallel RLC: C 1 pF, L 25.330296 nH -> f0 1.000 GHz; R 1 kohm (Q 6.3).
* g1 2 mS against 1/R = 1 mS; g3 4/3 mS/V^2 -> A = sqrt(4 (g1 - 1/R) / (3 g3)) = 1.000 V.
* Amplitude settles with 2 C / (g1 - 1/R) = 2 ns, far inside the 30 ns spacing.
.subckt pn_rlc a
c1 a 0 1p
l1 a 0 25.330296n
r1 a 0 1k
b1 a 0 i = -2m*v(a) + 1.3333333m*v(a)*v(a)*v(a)
.ends pn_rlc

* Series loss, as the product's coil: R 15.915 ohm in series with L (Q 10 at 1 GHz),
* the charge then reaches the resistor through an inner node n1 that has no
* capacitance. Parallel equivalent Rp = Rs (1 + Q^2) = 1607 ohm.
* g1 1.6223 mS (1/Rp = 0.6223 mS) -> net 1 mS and A = 1.000 V with g3 4/3 mS/V^2.
.subckt pn_rlcs a
c1 a 0 1p
l1 a n1 25.330296n
r1 n1 0 15.915
b1 a 0 i = -1.6223m*v(a) + 1.3333333m*v(a)*v(a)*v(a)
.ends pn_rlcs
