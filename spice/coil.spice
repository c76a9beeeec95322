* coil: the specification's lumped centre-tapped coil, outside the drawn core.
* 10 nH differential as two 5 nH halves (no mutual term), each with its series
* resistance: Q = w L / R = 10 at 1 GHz -> R = 2 pi 1e9 * 5n / 10 = 3.14 ohm a half.
* The kit has no inductor model; this file is included by signoff ([spice] include).
.subckt coil LP LN CT
L1 LP n1 5n
R1 n1 CT 3.14
L2 LN n2 5n
R2 n2 CT 3.14
.ends coil
