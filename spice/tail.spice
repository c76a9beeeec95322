* tail: NMOS tail with tail-noise filtering, the design's technique.
*  - gate low-pass: rppd + cap_cmim near 210 kHz blocks the mirror's noise;
*  - drain shunt: cap_cmim on TAIL shunts the pair's noise near 2 f0;
*  - the tail's own flicker is set by its area (1000 um^2 in all).
* BAND = 1 adds the low band's current through a second device cut at its drain, so no
* filtered gate has to move when the band changes (second review, case 1).
* VBD holds TAIL near its running voltage in standby: the dummy XMD carries the tail
* current from VDD while the pair is off, so the tail never enters deep triode and dumps
* no channel charge on its filtered gate at enable (R6).
.subckt tail TAIL VBT BAND VBD VDD VSS
* Main tail: W 540 um L 1 um (54 fingers of 10 um), 13 x the IREF diode: 1.3 mA, gm/ID about 15 at tt.
XMT TAIL G VSS VSS sg13_lv_nmos w=540u l=1u ng=54
* Low band's extra 1.1 mA: W 460 um L 1 um, drain cut by XMSW when BAND = 0.
XMT2 T2 G VSS VSS sg13_lv_nmos w=460u l=1u ng=46
* Its switch: W 60 um L 0.13 um, about 15 ohm: 17 mV at 1.1 mA.
XMSW TAIL BAND T2 VSS sg13_lv_nmos w=60u l=0.13u ng=15
* Gate filter: 12.5 kohm (1 um x 48 um rppd) with 51 pF of MIM and about 9 pF of tail gate:
* 1 / (2 pi 12.5k 60p) = 212 kHz (R4: 200-230 kHz, R 10-15 kohm, C 50-60 pF).
XRF VBT G VSS rppd w=1u l=48u
XCF G VSS cap_cmim w=184u l=184u
* Drain shunt 5.4 pF (60 x 60 um): 15 ohm at 2 GHz.
XCD TAIL VSS cap_cmim w=60u l=60u
* Standby dummy: like a pair device at the whole tail current (W 720 um, L 0.13 um); gate
* VBD at the replica voltage in standby, at 0 V when running.
XMD VDD VBD TAIL VSS sg13_lv_nmos w=720u l=0.13u ng=180
.ends tail
