* pair: NMOS cross-coupled pair, each gate AC-coupled from the opposite drain.
* Gate bias VB (0.65-0.72 V) keeps Vgd = VDD - VB + (1 + k) A_se within 1.4 V while
* the drains swing above VDD (architecture: Swing and current, R2).
* k = Ccc / (Ccc + Cgate) about 0.65.
.subckt pair LP LN TAIL VB VSS
* W 360 um, L 0.13 um: gm about 25 mS a device at 1.2 mA (gm/ID near 21) at ss, -20 C,
* so k gm / 2 >= 2 / Rp at the low band's lowest frequency (R3). 90 fingers of 4 um.
XM1 LP GP TAIL VSS sg13_lv_nmos w=360u l=0.13u ng=90
XM2 LN GN TAIL VSS sg13_lv_nmos w=360u l=0.13u ng=90
* Gate coupling 20 x 20 um = 0.6 pF against about 0.3 pF of gate (Cgs + 2 Cgd + wire): k 0.65.
XCC1 LN GP cap_cmim w=20u l=20u
XCC2 LP GN cap_cmim w=20u l=20u
* Gate bias 20 kohm (0.5 um x 38 um rppd): RC with the 0.9 pF gate node about 18 ns,
* far below f0, and its noise current 4kT/R is 30x below the tank's at Rp 600 ohm.
XRB1 GP VB VSS rppd w=0.5u l=38u
XRB2 GN VB VSS rppd w=0.5u l=38u
.ends pair
