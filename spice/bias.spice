* bias: every reference from the bench current IREF (100 uA, sunk here); none from a
* VDD divider. EN switches the pair's and the buffer's legs and, through ENT, the tail's
* current; the IREF diode, the tail filter, VBV and VBMID stay biased in standby
* (architecture: Second revision). Standby draws about 0.24 mA, IREF included.
*   VBT   tail reference: the IREF diode (1/12 of each tail device, same fingers)
*   VB    pair gate bias: replica of a pair device at its current density over 0.2 V
*   ENT   the tail switches' gate: rises about 0.1 us after EN, falls within 1 ns of it
*   VBV   varactor bias, about 0.2 V, low-passed near 20 kHz (R4)
*   VBBUF buffer tail gate: a diode at 50 uA (the buffer's tail is 24 of it)
*   VBMID the bank's off-state level, about 0.55 V
* BAND is not used here: the low band's extra current is the tail block's second device.
* Supply rejection (pushing budget: dVBV/dVDD <= 0.02): the NMOS mirror is cascoded and the
* PMOS mirror is 3 um long; with a plain 1 um mirror VBV moved 0.1 V/V and the pushing
* reached 105 MHz/V (design notes).
.subckt bias IREF EN BAND VB VBV VBT VBBUF VBMID ENT VDD VSS
* IREF diode: W 70 um L 1.1 um (7 fingers of 10 um, the tail's finger): each tail device
* (84 fingers) is 12 of it, 1.2 mA. The IREF current reaches it through XRIC, whose 0.24 V
* sets the IREF pin, the gate of the mirror's cascode, that far above VBT.
XMI VBT VBT SI VSS sg13_lv_nmos w=70u l=1.1u ng=7
* Its degeneration, the unit of the tail's: 1 kohm (1 um x 3.6 um rppd), 0.1 V, over the unit
* of the tail's standby switch (W 8 um, L 0.13 um, about 95 ohm), always on: the tail's
* devices see the same source network at 12 and 11 units (spice/tail.spice).
XRSI SI EI VSS rppd w=1u l=3.6u
XMUI EI VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* The cascode's gate 2.4 kohm (1 um x 9 um rppd) above VBT: its source NA then sits about
* 0.24 V above the mirror's source, 0.30 to 0.34 V over the corners, and the cascode keeps
* 0.1 V at ss, 1.08 V. A diode here (one VGS) left it 29 mV at ss, 1.08 V: every PMOS-mirrored
* reference rose 0.84% for 60 mV of supply, VBV 3 mV, and the pushing at ss, high band,
* read 41.8 MHz/V (design notes: "The mirror's cascode had no headroom at ss").
XRIC IREF VBT VSS rppd w=1u l=9u
* Cascoded NMOS mirror: 100 uA into the PMOS diode of the always-on group; the cascode holds
* its VDS whatever VDD does.
XMNA NA VBT SA VSS sg13_lv_nmos w=70u l=1.1u ng=7
XRSA SA EA VSS rppd w=1u l=3.6u
XMUA EA VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMNC PA IREF NA VSS sg13_lv_nmos w=70u l=1.1u ng=7
* PMOS diode W 120 um L 3 um (24 fingers of 5 um): long for output resistance, wide so that
* each output's Vdsat is about 0.1 V at ss, 1.08 V. Outputs are fingers of the same size.
XMPA PA PA VDD VDD sg13_lv_pmos w=120u l=3u ng=24
* Complement of EN for the pull-downs (a two-transistor inverter, not logic).
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*
* VB: 100 uA (24 fingers) through a PMOS switch on EN into a pair replica W 40 um L 0.18 um
* (480 um x 100 uA / 1.2 mA) over 3 kohm: 0.3 V of tail headroom (R2 headroom line), which
* also lifts VB to about 0.7 V at tt for the ceiling Vgd,max. 100 uA charges the pair's and
* the buffer's gate nodes (about 5 pF behind 10 to 20 kohm) within about 50 ns of EN.
XMPB VP1 PA VDD VDD sg13_lv_pmos w=120u l=3u ng=24
XMSB VB ENB VP1 VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMRB VB VB HB VSS sg13_lv_nmos w=40u l=0.18u ng=10
XRHB HB VSS VSS rppd w=1u l=11.3u
* Standby pull-down: weak and long (W 0.5 um, L 4 um, about 10 uA) so that VB falls over
* about 200 ns, well after the tank has decayed (second review, case 4).
XMDB VB ENB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
*
* ENT, the tail switches' gate. When EN rises, a weak, long PMOS (W 0.5 um, L 16 um, under a
* microamp on about 0.5 pF of switch gates) lifts it past the switches' threshold about
* 0.15 us later, once VB is up: the pair already conducts, TAIL sits near its running
* voltage, and the tail's current forms in saturation, so its channel only takes charge from
* the filter (R6, R11). W 1 um, L 4 um did it within 50 ns, while VB was still 45 mV low: the
* enable swing reached 1.51 V gate stress at ff (design notes). When EN falls a strong NMOS
* pulls ENT down within a nanosecond: the tail current stops and the tank decays while the
* pair's gates still sit at VB, which falls over about 0.2 us (second review, case 4).
XMTU ENT ENB VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1
XMTD ENT ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* VBBUF: 50 uA through a PMOS switch on EN into a diode W 2 um L 1 um; pulled down in standby.
XMPF VP3 PA VDD VDD sg13_lv_pmos w=60u l=3u ng=12
XMSF VBBUF ENB VP3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMRF VBBUF VBBUF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMDF VBBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*
* VBV: 21 uA (5 fingers) into 14 kohm (0.29 V), then 400 kohm and 20 pF: 20 kHz (R4). 0.29 V
* centres the varactor's C-V midpoint over the corners (R1: 0.45 to 0.75 V).
XMPV VP4 PA VDD VDD sg13_lv_pmos w=25u l=3u ng=5
XRV0 VP4 VSS VSS rppd w=1u l=53u
XRVF VP4 VBV VSS rppd w=0.5u l=770u
XCVF VBV VSS cap_cmim w=115u l=115u
*
* VBMID: 21 uA (5 fingers) into a diode W 1 um L 1 um, about 0.55 V.
XMPM VBMID PA VDD VDD sg13_lv_pmos w=25u l=3u ng=5
XMRM VBMID VBMID VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends bias
