* chunktank: the IP. Two-band 1 GHz LC VCO: core, bias, the lumped coil (tap at VDD)
* The core is simulated as its extraction (signoff/chunktank.toml, its layout key).
*   BAND = 0: high band, about 1.0 GHz; BAND = 1: low band, about 0.8 GHz.
*   EN = 1 runs; EN = 0 is standby. IREF: 100 uA sunk by the IP.
.subckt chunktank VDD VSS IREF EN BAND VTUNE OUTP OUTN
xcoil LP LN VDD coil
xcore LP LN VTUNE BAND OUTP OUTN VB VBV VBT VBBUF VBMID ENT VDD VSS core
xbias IREF EN BAND VB VBV VBT VBBUF VBMID ENT VDD VSS bias
.ends chunktank
