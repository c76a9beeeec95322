* wireload: estimated wire loads of the undrawn core, to VSS, instantiated by the top
* level until the core is drawn and extracted (then the extraction carries them).
* The kit's cap_cmim stands for each wire's capacitance (the specification: resistors and
* capacitors are the kit's). Only the core's ports are reached from here; the inner
* wires (pair gates, tail) are short beside their devices and are left to extraction.
* Tank nodes: 2 x 150 um of symmetric routing to the coil pads, varactor and bank, about
* 0.1 pF a side; buffer outputs to the divider 30 fF each.
.subckt wireload LP LN OUTP OUTN VSS
XWLP LP VSS cap_cmim w=8.2u l=8.2u
XWLN LN VSS cap_cmim w=8.2u l=8.2u
XWOP OUTP VSS cap_cmim w=4.5u l=4.5u
XWON OUTN VSS cap_cmim w=4.5u l=4.5u
.ends wireload
