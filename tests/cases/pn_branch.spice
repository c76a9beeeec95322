* pn_branch: test cases of the phase-noise estimate (pn/estimate.py), not product IP.
* Ideal elements only. A differential tank (a, b) with a series branch Cb - R - Cb
* across it, the band bank's case: R joins the branch's inner nodes p and n, whose
* ISFs nearly cancel across it when R is small. R is the only noise; the cubic negative
* conductance, the common-mode loss and the pull-downs of p and n are B sources
* (noiseless). The closed form is derived in tests/test_pn.py (test_branch_across_tank).
*
* Tank: 2 pF a side to ground (1 pF differential), L 2 x 6.3326 nH with the tap at
* ground; with the branch's 1 pF (Cb/2, less by 1 + x^2) f0 is near 1 GHz.
* Branch: Cb 2 pF a side, R = {rb}.
* kcm: a slow common-mode node that moves the frequency, as the bank's BP/BN do in the
* product: a capacitance kcm * v_cm * 1 pF across the tank, v_cm = (v(p) + v(n)) / 2,
* which the 100 kohm pull-downs return to 0 V over about 100 ns. At rest v_cm = 0, so
* the closed form is unchanged; a charge at one inner node leaves a drift for about
* 100 ns, while R's own noise (p to n) has no common mode.
.subckt pn_branch a b rb=5 g1=1.2m kcm=0
c1 a 0 2p
c2 b 0 2p
l1 a ct 6.3326n
l2 b ct 6.3326n
vct ct 0 0
cb1 a p 2p
rb p n {rb}
cb2 n b 2p
* p and n held at 0 V by 100 kohm each (noiseless); across R they weigh 0.1% at most
bpp p 0 i = 10u*v(p)
bpn n 0 i = 10u*v(n)
* cubic negative conductance across the tank: i = -g1 v + g3 v^3, g3 4/3 mS/V^2
bg a b i = -{g1}*v(a,b) + 1.3333333m*v(a,b)*v(a,b)*v(a,b)
* the common mode of p and n tuning the tank (noiseless)
bcv a b i = {kcm}*0.5*(v(p)+v(n))*1p*ddt(v(a,b))
* common-mode loss, 1 mS a side (no differential current)
bca a 0 i = 1m*(v(a)+v(b))/2
bcb b 0 i = 1m*(v(a)+v(b))/2
.ends pn_branch
