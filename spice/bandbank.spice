* bandbank: one-bit cap_cmim bank. BAND = 1 closes the switch and adds 1.425 pF
* differential (2.85 pF a side): the low band, about 0.8 GHz.
.subckt bandbank LP LN BAND VBMID VSS
* 2.88 pF a side (43.9 x 43.9 um): 2.85 pF by the plan; the low band's top at ss is 0.8438
* GHz (tune, ss), where 3.0 pF left 0.8354, 1.4% over 0.824 against the 2% kept
* (design notes: "The low band's top at ss").
XCB1 LP BP cap_cmim w=43.9u l=43.9u
XCB2 LN BN cap_cmim w=43.9u l=43.9u
* Switch W 300 um L 0.13 um (75 fingers of 4 um): Ron 2.5 ohm at ss, -20 C, Vgs 1.08 V,
* so the bank's Q stays above 40 at 0.8 GHz (Ron/2 in series with each 2.85 pF).
XMS BP BAND BN VSS sg13_lv_nmos w=300u l=0.13u ng=75
* Pull-downs hold BP/BN at 0 V when on, so the switch sees its full Vgs.
XMP1 BP BAND VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 BN BAND VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* Off state: BP/BN held at VBMID (about 0.55 V) through 50 kohm, so the swing on them
* (up to 0.47 V) neither forward-biases the junctions nor turns the switch on; RC 140 ns.
XRM1 BP VBMID VSS rppd w=0.5u l=95u
XRM2 BN VBMID VSS rppd w=0.5u l=95u
* Fixed differential about 0.45 pF (17.2 x 17.2 um; 0.73 pF at 22 um, area scaled), 0.9 pF a
* side: with the devices' own C and the drawn core's wiring it puts both bands' centres at
* Vtune 0.6 V (architecture: Frequency). 22 um on the schematic; the extraction added about
* 0.28 pF differential, and 17.2 um gives it back (design notes: "The extracted core").
XCFIX LP LN cap_cmim w=17.2u l=17.2u
.ends bandbank
