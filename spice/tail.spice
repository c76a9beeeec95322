* tail: NMOS tail with tail-noise filtering, the design's technique.
*  - gate low-pass: rppd + cap_cmim near 200 kHz blocks the mirror's noise;
*  - drain shunt: cap_cmim on TAIL shunts the pair's noise near 2 f0;
*  - the tail's own flicker is set by its area (1770 um^2 in all).
* Standby (architecture: Second revision; R10, R11): an NMOS switch below each device's
* degeneration stops its current. The IREF diode carries the same switch at 1/12 scale
* (spice/bias.spice), so the mirror ratio holds. In standby the device's source floats up
* until its channel is at threshold; at enable the channel forms and takes its charge from
* the filter (a dip of tens of mV), never gives it. The low band's device is switched the
* same way by BAND, so a band change also only takes charge.
.subckt tail TAIL VBT BAND ENT VSS
* Main tail: W 840 um L 1.1 um (84 fingers of 10 um), 12 x the IREF diode (7 such fingers):
* 1.2 mA, the high band's current; gm/ID about 15 at tt (sizing sheet).
XMT TAIL G S1 VSS sg13_lv_nmos w=840u l=1.1u ng=84
* Source degeneration 84 ohm (12 of the bias diode's 1 kohm unit in parallel), 0.1 V: the
* tail's gm falls 2.5 times, and with it what the filter resistor's noise and the mirror's
* do to the tail current, and through the swing to the frequency (design notes: "Phase
* noise at ff, high band").
XRS1 S1 E1 VSS rppd w=12u l=3.6u
* Its standby switch: 12 x the IREF leg's unit (8 um, L 0.13 um): 96 um, about 8 ohm, 10 mV at
* 1.2 mA. Gate ENT: rises about 0.1 us after EN, once VB is up; falls within 1 ns of EN.
XMSE1 E1 ENT VSS VSS sg13_lv_nmos w=96u l=0.13u ng=24
* Low band's extra 1.1 mA: 77 fingers (11 x the diode). 77 rather than 84: the ceiling
* Vgd,max at ff, top of the low band, is 1.39 V (1.41 V with 84 fingers) while the start-up
* gain at ss stays above 2 x (sizing sheet).
XMT2 TAIL G S2 VSS sg13_lv_nmos w=770u l=1.1u ng=77
* Its degeneration: 11 units, 91 ohm.
XRS2 S2 E2 VSS rppd w=11u l=3.6u
* Its switches, BAND over ENT, each 22 units (176 um) so that the two in series copy 11 units.
XMSB2 E2 BAND E3 VSS sg13_lv_nmos w=176u l=0.13u ng=44
XMSE2 E3 ENT VSS VSS sg13_lv_nmos w=176u l=0.13u ng=44
* Gate filter (architecture: Third revision): 3.1 kohm (1 um x 12 um rppd), a quarter of the
* first plan's 12.4 kohm, so that its noise on the gate above the pole, 4kT R / (w (R + Z) C)^2,
* falls to a quarter at the same pole; R + Z is then 5 kohm (Z, the IREF diode's node,
* 1.86 kohm). 172 pF of MIM with the tail's degenerated gate (5 to 8 pF) puts the pole at
* about 178 kHz at tt, near the window's foot (sizing sheet: 170 to 230 kHz, with Z), so that
* both this resistor's noise and the IREF leg's, which passes the filter as it is, fall as
* the pole squared above it.
XRF VBT G VSS rppd w=1u l=12u
* Drawn as 24 equal units of 69 x 69 um (the PCell stops at 8 pF), 114,264 um^2.
XCF G VSS cap_cmim w=69u l=69u m=24
* Drain shunt 5.4 pF (60 x 60 um): 15 ohm at 2 GHz.
XCD TAIL VSS cap_cmim w=60u l=60u
.ends tail
