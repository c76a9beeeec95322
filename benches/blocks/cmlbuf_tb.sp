* cmlbuf_tb: block bench of the CML output buffer (spice/cmlbuf.spice)
*
* The tank is stood for by two ideal sines at VDD common mode, each through
* 50 ohm (LP and LN in antiphase, ain differential peak at fin); the buffer
* drives div2_load, the clock inputs of a CML divide-by-two. VBBUF is made as
* the bias block makes it (50 uA into a diode-connected sg13_lv_nmos 2u/1u);
* VB comes from a source through 20 kohm of rppd. Ideal sources stand only
* around the block. Steady state: 40 periods, the last 10 measured.
*
* Prints, as name = value:
*   outswing_mv  differential peak at the divider's input, (max - min)/2 of OUTP - OUTN
*   ibuf_ma      mean current into the buffer's VDD pin
*   vgmax_v      largest |Vg - Vs|, |Vg - Vd|, |Vg - Vb| over the buffer's MOS
*   cin_ff       input capacitance a side at the tank node: Im(I1/V1)/w of the
*                fundamental of the current into LP (large signal); gin_us its loss
*   gatefrac     gate swing over tank swing (the coupling divider)
*   vocm_v, vtail_v   output common mode, the pair's common source
*   istandby_na, vgstandby_v   op with VB and VBBUF at 0 V (standby): current, gate
*
* Corners: the lines marked "corner" hold tt (mos_tt res_typ cap_typ, 27 C,
* vdd=1.2). ss is mos_ss res_wcs cap_wcs, .temp -20, vdd=1.08; ff is mos_ff
* res_bcs cap_bcs, .temp 85, vdd=1.32; fin, ain and vbias are on the .param line.
* The runs below were made by substituting those (ngspice 45, one thread, gear).
* VB follows the pair's VGS over process (the bias block replicates it): it is
* taken at 0.72 V at ss and 0.65 V at ff, and each is also run at the other end.
*
* Results (0.35 V / 0.95 V = input differential peak):
*   run                        outswing_mv ibuf_ma vgmax_v cin_ff gatefrac vocm_v vtail_v
*   tt 0.7 GHz 0.35 V VB 0.68      403     0.792   0.81    42.5   0.73    1.00   0.15
*   ss 0.7 GHz 0.35 V VB 0.72      429     0.726   0.85    44.3   0.74    0.88   0.12
*   ss 0.7 GHz 0.35 V VB 0.65      348     0.549   0.78    40.6   0.76    0.93   0.08
*   ff 0.7 GHz 0.35 V VB 0.65      377     0.871   0.77    40.8   0.71    1.12   0.20
*   ff 0.7 GHz 0.35 V VB 0.72      405     0.982   0.84    42.3   0.70    1.10   0.25
*   tt 1.2 GHz 0.35 V VB 0.68      400     0.792   0.81    41.9   0.73    1.00   0.15
*   ss 1.2 GHz 0.35 V VB 0.72      425     0.727   0.85    43.7   0.74    0.88   0.12
*   ss 1.2 GHz 0.35 V VB 0.65      344     0.550   0.78    40.0   0.76    0.93   0.08
*   ff 1.2 GHz 0.35 V VB 0.65      374     0.872   0.77    40.3   0.71    1.12   0.20
*   ff 1.2 GHz 0.35 V VB 0.72      402     0.983   0.84    41.7   0.70    1.10   0.25
*   ff 0.7 GHz 0.95 V VB 0.65      550     1.032   1.02    34.9   0.75    1.08   0.29
*   ff 1.2 GHz 0.95 V VB 0.65      550     1.034   1.02    34.4   0.76    1.08   0.29
*   ff 0.7 GHz 0.95 V VB 0.72      554     1.089   1.08    35.4   0.75    1.07   0.34
*   ff 1.2 GHz 0.95 V VB 0.72      555     1.091   1.08    35.0   0.75    1.07   0.34
* Goals: outswing >= 250 mV at every corner (met: least 345 mV, ss at VB 0.65 V),
* vgmax <= 1.4 V at ff 1.32 V with 0.95 V in (met: 1.08 V), cin under ~60 fF a
* side (met: 34 to 44 fF), about 0.8 mA (0.79 mA at tt; 0.55 to 1.09 mA over all).
* Standby (VB = VBBUF = 0 V, op): 1.7 nA tt, 0.01 nA ss, 93 nA ff (leakage of
* the off pair and tail at 85 C); the pair's gates sit at 0 V through the rppd.
* In standby an off gate sees VDD from its drain: 1.32 V at ff, inside 1.4 V.
* A disable run (ff, 0.95 V, VB and VBBUF falling in 1 ns while the tank decays
* with time constant tau) gave 1.32 V gate-drain for tau 3.2 and 10 ns, but
* 1.44 V for tau 30 ns: the tank must stop within ~10 ns of VB falling.
.lib cornerMOSlv.lib mos_tt      ; corner
.lib cornerRES.lib res_typ       ; corner
.lib cornerCAP.lib cap_typ       ; corner
.temp 27                         ; corner
.param vdd=1.2 fin=1.2e9 ain=0.35 vbias=0.68   ; corner (vdd), run (fin, ain), VB
.csparam fin={fin}
.include ../../spice/cmlbuf.spice
.include ../../benches/lib/div2_load.spice

Vsup vdds 0 {vdd}
Rsup vdds vdd 1
Vib vdd vddb 0
* VBBUF as the bias block makes it: 50 uA into a diode 2u/1u (ideal source: bench only)
Ibb vdd vbbuf 50u
XMB vbbuf vbbuf 0 0 sg13_lv_nmos w=2u l=1u ng=1
* VB, the oscillator pair's bias, through 20 kohm of rppd
Vvb vbs 0 {vbias}
XRVB vbs vb 0 rppd w=0.5u l=39u
* tank drive: sines at VDD common mode, 50 ohm a side
Vp lps 0 sin({vdd} {ain/2} {fin})
Vn lns 0 sin({vdd} {-ain/2} {fin})
Rsp lps lp 50
Rsn lns ln 50
Xdut lp ln outp outn vb vbbuf vddb 0 cmlbuf
Xload outp outn vdd 0 div2_load

.option method=gear reltol=1e-4
.control
set num_threads=1
let np = 10
let tper = 1/fin
let tstop = 40*tper
let tstart = tstop - np*tper
let dt = tper/200
save lp ln lps lns outp outn vb vbbuf vddb xdut.gp xdut.gn xdut.tail vib#branch
tran $&dt $&tstop $&tstart $&dt
* uniform time steps, so that mean() is a time average
linearize
let vd = v(outp)-v(outn)
let outswing_mv = 1000*(vecmax(vd)-vecmin(vd))/2
let ibuf_ma = 1000*mean(i(vib))
* gate stress of the buffer devices
let s1 = abs(v(xdut.gp)-v(xdut.tail))
let s2 = abs(v(xdut.gp)-v(outn))
let s3 = abs(v(xdut.gn)-v(xdut.tail))
let s4 = abs(v(xdut.gn)-v(outp))
let s5 = abs(v(vbbuf)-v(xdut.tail))
let vgmax_v = 0
foreach sv s1 s2 s3 s4 s5
  let m = vecmax($sv)
  if m > vgmax_v
    let vgmax_v = m
  end
end
let m = vecmax(abs(v(xdut.gp)))
if m > vgmax_v
  let vgmax_v = m
end
let m = vecmax(abs(v(xdut.gn)))
if m > vgmax_v
  let vgmax_v = m
end
* input capacitance: fundamental of the current into LP over the last periods
let w0 = 2*pi*fin
let cw = cos(w0*time)
let sw = sin(w0*time)
let il = (v(lps)-v(lp))/50
let va = 2*mean(v(lp)*cw)
let vbq = 2*mean(v(lp)*sw)
let ia = 2*mean(il*cw)
let ibq = 2*mean(il*sw)
* phasor x = a - j b; Y = I/V, C = Im(Y)/w0
let vre = va
let vim = -vbq
let ire = ia
let iim = -ibq
let cin_ff = 1e15*((iim*vre - ire*vim)/(vre*vre+vim*vim))/w0
let gin_us = 1e6*((ire*vre + iim*vim)/(vre*vre+vim*vim))
* fraction of the tank swing that reaches the gates; operating points
let vg = v(xdut.gp)-v(xdut.gn)
let vi = v(lp)-v(ln)
let gatefrac = (vecmax(vg)-vecmin(vg))/(vecmax(vi)-vecmin(vi))
let vocm_v = mean((v(outp)+v(outn))/2)
let vtail_v = mean(v(xdut.tail))
print outswing_mv ibuf_ma vgmax_v cin_ff gin_us gatefrac vocm_v vtail_v
* standby: the bias block pulls VB and VBBUF to 0 V, the tank rests at VDD
alter vvb dc=0
alter ibb dc=0
op
let istandby_na = 1e9*i(vib)
let vgstandby_v = v(xdut.gp)
print istandby_na vgstandby_v
.endc
.end
