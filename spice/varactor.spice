* varactor: two sg13_lv_nmos used as MOS varactors, gates at VTUNE (referred to ground),
* source and drain joined and AC-coupled to the tank; held at VBV (about 0.2 V) through
* large rppd, so the C-V step sits near VBV + Vth = 0.6 V (R1). KVCO is negative.
.subckt varactor LP LN VTUNE VBV VSS
* 500 um^2 of gate each (W 1000 um, L 0.5 um, 200 fingers of 5 um): C 1.2 pF in depletion
* to 7 pF in inversion (14 fF/um^2). L 0.5 um keeps the channel's Q above 1000 at 1 GHz.
XMV1 SP VTUNE SP VSS sg13_lv_nmos w=1000u l=0.5u ng=200
XMV2 SN VTUNE SN VSS sg13_lv_nmos w=1000u l=0.5u ng=200
* Coupling 12 pF (8100 um^2): seen from the tank 1.1 to 4.4 pF a side, a 2.9 pF swing
* that tunes the low band +-9% (architecture: Frequency). Two parallel units of 63.64 um
* (the kit's cmim PCell stops at 8 pF): the area of one 90 x 90 um, so the same capacitance
* but for 6 fF more edge (0.05%).
XCV1 LP SP cap_cmim w=63.64u l=63.64u m=2
XCV2 LN SN cap_cmim w=63.64u l=63.64u m=2
* Bias 2.0 Mohm a side at typical (0.5 um x 3920 um rppd; the model widens w by 12 nm):
* node corner about 4 kHz with 19 pF. Above the corner a lumped R's noise on the node falls
* as 1 / (R (w C)^2), but this line's own capacitance to the substrate (in the kit's model
* 90 aF/um^2 and 25 aF/um, about 0.19 pF a Mohm) makes it an RC line near 1 MHz (w R C 1.2 at
* 1 Mohm, 4.8 at 2), whose noise falls more slowly than 1 / R: doubling R from
* 1.02 Mohm took its share of pn_1m at ff, high band, from 16.0% to 13.4% of a total that
* fell 0.17 dB, about 1 dB on the term, not 3 (design notes: "The tuning path's margin").
* The cost: a slower bias node (supply-step pushing, the settled state).
XRV1 SP VBV VSS rppd w=0.5u l=3920u
XRV2 SN VBV VSS rppd w=0.5u l=3920u
.ends varactor
