* cmlbuf: the CML output buffer of chunktank.
*
* Takes the tank nodes LP/LN (sine, 0.75 to 1.2 GHz, 0.35 to 0.95 V differential
* peak, common mode at VDD) and drives the clock inputs of a CML divide-by-two
* (benches/lib/div2_load.spice) with at least 250 mV differential peak.
* An NMOS pair, its gates AC-coupled from the tank through cap_cmim and held at
* VB (the oscillator pair's bias, 0.65 to 0.72 V) through rppd; rppd loads to VDD;
* an NMOS tail mirrored from VBBUF (the bias block's diode, sg13_lv_nmos
* w=2u l=1u ng=1 at 50 uA).
*
* Headroom sets the sizes. The pair's sources sit at VB - VGS(pair), only about
* 0.15 to 0.25 V, below the ~0.3 V that the 1 um tail needs to saturate; so the
* tail works at the edge of triode and is sized by the current it gives there
* (24 unit fingers: 0.79 mA at tt), not by the mirror ratio alone (16 gave 0.5 mA).
* The current then tracks VB, which follows VGS over process (0.73 mA ss,
* 0.87 mA ff at VB 0.72 / 0.65 V), and the 0.4 V full-switching swing is kept.
*
* Figures (benches/blocks/cmlbuf_tb.sp, into div2_load, 0.35 V in at 0.7 and
* 1.2 GHz): 0.34 to 0.43 V differential peak out over tt/ss/ff and VB 0.65 to
* 0.72 V; input 35 to 44 fF a side (large signal, at the tank node); 0.79 mA at
* tt; largest gate stress 1.08 V at ff 1.32 V with 0.95 V in.
*
* Standby: the bias block pulls VB and VBBUF to 0 V. The tail is then off (no
* current), and the pair's gates are held at 0 V through the rppd: no gate floats.
.subckt cmlbuf LP LN OUTP OUTN VB VBBUF VDD VSS
* --- input coupling: tank (DC at VDD) to the gates (DC at VB)
XCP LP GP cap_cmim w=10u l=10u      ; 150 fF: passes 0.70-0.76 of the tank swing over the gate side's ~55 fF (Cgs, Miller Cgd, rppd); the tank sees 35-44 fF a side
XCN LN GN cap_cmim w=10u l=10u      ; matched to XCP: a separate instance
XRBP GP VB VSS rppd w=0.5u l=39u    ; ~20 kohm to VB: high-pass near 40 MHz with Cc + Cgate, 17x below 0.7 GHz; shunts the tank by only ~20 kohm a side
XRBN GN VB VSS rppd w=0.5u l=39u    ; matched to XRBP
* --- switching pair: OUTP follows LP
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16  ; 16 x 2 um: VGS ~0.53 V at 0.4 mA (tt) leaves TAIL 0.15 V at VB 0.68; 48 um gave ~10 fF more a side for 1-4% more swing
XM2 OUTP GN TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16  ; matched to XM1
* --- loads: ~500 ohm, 0.4 V differential peak at full switching of 0.8 mA;
*     output common mode VDD - 0.2 V, where the divider's clock pair wants it
XRL1 VDD OUTN VSS rppd w=4u l=7.4u  ; 260 ohm/sq x 7.4/4 + heads = ~500 ohm (450 bcs, 550 wcs); 4 um wide: 0.2 mA/um at 0.8 mA
XRL2 VDD OUTP VSS rppd w=4u l=7.4u  ; matched to XRL1
* --- tail: 24 unit fingers of the bias device (2u/1u), same L so VBBUF mirrors it
XMT TAIL VBBUF VSS VSS sg13_lv_nmos w=48u l=1u ng=24   ; 24 x (2u/1u): 0.79 mA at Vds ~0.15-0.25 V (triode edge); 1.2 mA if it saturated
.ends cmlbuf
