* bias: every reference from the bench current IREF (100 uA, sunk here); none from a
* VDD divider. EN switches the pair's and the buffer's legs; the IREF diode, the tail
* filter and the standby references stay biased (architecture: Pins and blocks).
*   IREF  is also the tail reference VBT: the IREF diode is 1/24 of the tail (same fingers)
*   VB    pair gate bias: replica of a pair device at its current density over 0.2 V
*   VBD   standby dummy's gate: VDD in standby, 0 V when running
*   VBV   varactor bias, about 0.2 V, low-passed near 20 kHz (R4)
*   VBBUF buffer tail gate: a diode at 50 uA (the buffer's tail is 24 of it)
*   VBMID the bank's off-state level, about 0.55 V
* BAND is not used here: the low band's extra current is the tail block's second device.
.subckt bias IREF EN BAND VB VBV VBBUF VBMID VBD VDD VSS
* IREF diode: W 70 um L 1 um (7 fingers of 10 um, the tail's finger): each tail device
* (84 fingers) is 12 of it, 1.2 mA.
XMI IREF IREF VSS VSS sg13_lv_nmos w=70u l=1.1u ng=7
* NMOS mirror, 100 uA into the PMOS diode of the always-on group.
XMNA PA IREF VSS VSS sg13_lv_nmos w=70u l=1.1u ng=7
* PMOS diode W 40 um L 1 um: wide so that each output's Vdsat is about 0.1 V at ss, 1.08 V.
XMPA PA PA VDD VDD sg13_lv_pmos w=40u l=1u ng=8
* Complement of EN for the pull-downs (a two-transistor inverter, not logic).
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*
* VB: 50 uA (PMOS W 20 um) through a PMOS switch on EN into a pair replica W 15 um
* (360 um x 50 uA / 1.2 mA) over 4 kohm (0.2 V of tail headroom, R2 headroom line).
XMPB VP1 PA VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMSB VB ENB VP1 VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMRB VB VB HB VSS sg13_lv_nmos w=15u l=0.13u ng=4
XRHB HB VSS VSS rppd w=1u l=15u
* Standby pull-down: weak and long (W 0.5 um, L 4 um, about 10 uA) so that VB falls over
* about 200 ns, well after the tank has decayed (second review, case 4).
XMDB VB ENB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
* VB decoupling 2 pF (36.5 x 36.5 um): keeps the replica's noise off the pair's gates.
XCB VB VSS cap_cmim w=36.5u l=36.5u
*
* VBD, the standby dummy's gate: pulled to VDD by a PMOS on EN within a nanosecond when EN
* falls, so the dummy takes the tail current before VB moves and the pair stops while its
* gates still sit at VB (second review, case 4); pulled down by a weak, long NMOS (W 0.5 um,
* L 8 um, a few uA on the dummy's 1.5 pF) over about 0.3 us when EN rises, so VB is up
* before the dummy lets go and TAIL never falls into deep triode (R6).
XMSD VBD EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMND VBD EN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
* VBBUF: 50 uA through a PMOS switch on EN into a diode W 2 um L 1 um; pulled down in standby.
XMPF VP3 PA VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMSF VBBUF ENB VP3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMRF VBBUF VBBUF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMDF VBBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*
* VBV: 20 uA into 10 kohm (0.2 V), then 400 kohm and 20 pF: 20 kHz (R4). The PMOS
* output resistance keeps dVBV/dVDD below 0.01 (pushing budget).
XMPV VP4 PA VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XRV0 VP4 VSS VSS rppd w=1u l=38u
XRVF VP4 VBV VSS rppd w=0.5u l=770u
XCVF VBV VSS cap_cmim w=115u l=115u
*
* VBMID: 20 uA into a diode W 1 um L 1 um, about 0.55 V.
XMPM VBMID PA VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMRM VBMID VBMID VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends bias
