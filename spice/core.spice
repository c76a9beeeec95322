* core: the block that is drawn: pair, varactor, band bank, tail, buffer.
* The coil is outside (spice/coil.spice); the references come from the bias block.
.subckt core LP LN VTUNE BAND OUTP OUTN VB VBV VBT VBBUF VBMID ENT VDD VSS
xpair LP LN TAIL VB VSS pair
xvar LP LN VTUNE VBV VSS varactor
xbank LP LN BAND VBMID VSS bandbank
xtail TAIL VBT BAND ENT VSS tail
xbuf LP LN OUTP OUTN VB VBBUF VDD VSS cmlbuf
.ends core
