* div2_load: the clock inputs of a CML divide-by-two, as the load of cmlbuf.
*
* A CML divide-by-two is two latches in a ring; each latch has a clock pair on
* its own tail. Per clock phase the input drives two gates: the track device
* of one latch and the hold device of the other. So INP meets the master's
* track device and the slave's hold device, INN the other two. The clock-pair
* drains go to rppd loads standing for the latch below them (the real node is
* a latch pair's common source, about 1/gm of 0.3 mA, a few hundred ohms), so
* the gate-drain Miller capacitance is seen with a realistic gain; the tails
* are NMOS mirrored from a small rppd-fed diode. Only the bench uses this.
*
* Nominal: 0.3 mA a tail (tt, 1.2 V, 27 C); it moves with VDD and the rppd
* corner (about 0.2 mA at ss 1.08 V, 0.4 mA at ff 1.32 V), which is what a
* VDD-referenced divider would do too. 20 fF of estimated wire a clock input.
.subckt div2_load INP INN VDD VSS
* --- local mirror: ~30 uA reference, 1:10 into each tail
XRREF VDD NREF VSS rppd w=0.5u l=38u        ; ~19.5 kohm: (1.2 V - 0.6 V VGS) / 19.5k = ~30 uA
XMREF NREF NREF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1   ; unit finger; L 0.5 um keeps the mirror ratio over the tail's Vds
XMTM  TM NREF VSS VSS sg13_lv_nmos w=10u l=0.5u ng=10   ; master tail: 10 unit fingers, 0.3 mA; Vdsat ~0.15 V < TM ~0.4 V
XMTS  TS NREF VSS VSS sg13_lv_nmos w=10u l=0.5u ng=10   ; slave tail, same
* --- master latch clock pair (INP tracks, INN holds)
XM1 DM1 INP TM VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; the divider's clock device: W 8 um, L 0.13 um (given)
XM2 DM2 INN TM VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; its partner on the master tail
* --- slave latch clock pair (INN tracks, INP holds)
XM3 DS1 INN TS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM4 DS2 INP TS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* --- drain loads: ~1 kohm, 0.3 V drop at full switching; gain gm*R ~2 at the
*     switching point, so Cgd is multiplied as in the latch it stands for
XRD1 VDD DM1 VSS rppd w=1u l=3.6u     ; 260 ohm/sq x 3.6 + heads = ~1.0 kohm
XRD2 VDD DM2 VSS rppd w=1u l=3.6u
XRD3 VDD DS1 VSS rppd w=1u l=3.6u
XRD4 VDD DS2 VSS rppd w=1u l=3.6u
* --- estimated wire from the buffer to the divider's clock gates (a wire, not a MIM)
CWP INP VSS 20f
CWN INN VSS 20f
.ends div2_load
