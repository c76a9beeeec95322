* tail: NMOS tail with tail-noise filtering, the design's technique.
*  - gate low-pass: rppd + cap_cmim near 210 kHz blocks the mirror's noise;
*  - drain shunt: cap_cmim on TAIL shunts the pair's noise near 2 f0;
*  - the tail's own flicker is set by its area (1770 um^2 in all).
* BAND = 1 adds the low band's current through a second device cut at its drain, so no
* filtered gate has to move when the band changes (second review, case 1).
* VBD holds TAIL near its running voltage in standby: the dummy XMD, gate at VDD, carries the
* tail current from VDD while the pair is off, so the tail never enters deep triode and
* dumps no channel charge on its filtered gate at enable (R6); at disable it takes the
* current at once, so the tank stops before VB falls (second review, case 4).
.subckt tail TAIL VBT BAND VBD VDD VSS
* Main tail: W 840 um L 1.1 um (84 fingers of 10 um), 12 x the IREF diode (7 such fingers):
* 1.2 mA, the high band's current; gm/ID about 15 at tt (sizing sheet).
XMT TAIL G S1 VSS sg13_lv_nmos w=840u l=1.1u ng=84
* Source degeneration 84 ohm (12 of the bias diode's 1 kohm unit in parallel), 0.1 V: the
* tail's gm falls 2.5 times, and with it what the filter resistor's noise and the mirror's
* do to the tail current, and through the swing to the frequency (pn at ff, high band:
* -110.7 dBc/Hz without it, -115.1 with it). 0.15 V (125 ohm) gave -115.8 there but -108.0
* at tt, low band (-113.2 with 84 ohm): see the design notes, item 17.
XRS1 S1 VSS VSS rppd w=12u l=3.6u
* Low band's extra 1.1 mA: 77 fingers, drain cut by XMSW when BAND = 0. 77 rather than 84:
* the ceiling Vgd,max at ff, top of the low band, is 1.39 V (1.41 V with 84 fingers) while
* the start-up gain at ss stays 2.02 x (sizing sheet).
XMT2 T2 G S2 VSS sg13_lv_nmos w=770u l=1.1u ng=77
* Its degeneration: 11 units, 91 ohm.
XRS2 S2 VSS VSS rppd w=11u l=3.6u
* Its switch: W 60 um L 0.13 um, about 15 ohm: 17 mV at 1.1 mA.
XMSW TAIL BAND T2 VSS sg13_lv_nmos w=60u l=0.13u ng=15
* Gate filter: 12.4 kohm (1 um x 48 um rppd) with 46.5 pF of MIM and 10 to 11 pF of tail
* gate: 1 / (2 pi 12.4k 57p) = 222 to 227 kHz (R4: 200-230 kHz, R 10-15 kohm, C 50-60 pF).

XRF VBT G VSS rppd w=1u l=48u
XCF G VSS cap_cmim w=170u l=170u
* Drain shunt 5.4 pF (60 x 60 um): 15 ohm at 2 GHz.
XCD TAIL VSS cap_cmim w=60u l=60u
* Standby dummy: W 720 um, L 0.13 um; with its gate at VDD it holds TAIL about 0.5 V under
* VDD, above VB, so the pair is off; gate at 0 V when running.
XMD VDD VBD TAIL VSS sg13_lv_nmos w=720u l=0.13u ng=180
.ends tail
