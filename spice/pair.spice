* pair: NMOS cross-coupled pair, each gate AC-coupled from the opposite drain.
* Gate bias VB (a replica's VGS + 0.2 V) keeps Vgd = VDD - VB + (1 + k) A_se within 1.4 V while
* the drains swing above VDD (architecture: Swing and current, R2).
* k = Ccc / (Ccc + Cgate) about 0.6.
.subckt pair LP LN TAIL VB VSS
* W 480 um, L 0.18 um (120 fingers of 4 um): gm about 26 mS a device at 1.2 mA at ss,
* -20 C, so k gm / 2 >= 2 x the tank loss at the low band's lowest frequency (R3: sizing
* sheet 2.07 x). L 0.18 rather than 0.13 halves the pair's gds, a fifth of the tank's loss.
XM1 LP GP TAIL VSS sg13_lv_nmos w=480u l=0.18u ng=120
XM2 LN GN TAIL VSS sg13_lv_nmos w=480u l=0.18u ng=120
* Gate coupling 31 x 31 um = 1.59 pF against 0.6 pF of Cgg and 0.2 pF of Cgd, which counts
* (1 + 1/k) times: k 0.63 (sizing sheet; the ceiling Vgd,max at ff is then 1.40 V).
XCC1 LN GP cap_cmim w=31u l=31u
XCC2 LP GN cap_cmim w=31u l=31u
* Gate bias 10 kohm (0.5 um x 19 um rppd): RC with the 2.2 pF gate node about 22 ns, so VB's
* step at enable settles well inside a bench's 150 ns; its noise current 4kT/R, seen
* through k^2, is 30x below the tank's at Rp 600 ohm.
XRB1 GP VB VSS rppd w=0.5u l=19u
XRB2 GN VB VSS rppd w=0.5u l=19u
.ends pair
