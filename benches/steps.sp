steps: chunktank at Vtune 0.6 V, one band: func's window at four maximum time steps
* Outside CI (make steps; design review R16). The func bench's circuit and preset; then the
* preset's third run again from the same start at maximum steps of 20, 10, 5 and 2.5 ps
* (func takes 10 ps). Each: the frequency over 40 rising crossings of the differential
* output from 150 ns.
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd} vsp0=0.29 vsn0=0.29 vbv0=0.29
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
* EN high from t = 0: the operating point is the running bias (R12)
xdrv vdd iref en vtune drive en0={vrun}
vband band_s 0 {band*vrun}
rband band_s band 1k
* kick: 20 uA for 1 ns into one tank node
ikick 0 xdut.lp pwl(0 0 1n 0 1.1n 20u 2n 20u 2.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.ic v(xdut.xcore.xvar_sp)={vsp0} v(xdut.xcore.xvar_sn)={vsn0} v(xdut.vbv)={vbv0}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g)
set settled = steps_off
.include lib/preset.spice
foreach st 20p 10p 5p 2.5p
  reset
  tran 1p 200n 150n $st
  let za = -1
  let zb = -1
  meas tran za when v(outp)=v(outn) rise=1 from=150n
  meas tran zb when v(outp)=v(outn) rise=41 from=150n
  let fs = 40 / (zb - za) / 1e9
  echo "f_ghz_step_$st = $&fs"
end
.endc
.end
