tune: chunktank frequency against Vtune 0.1 to 1.1 V, one band
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.1 ten_off=1 vrun={vdd} vsp0=0.29 vsn0=0.29 vbv0=0.29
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
* five points, each with the varactor bias preset; window 150 to 200 ns
foreach vt 0.1 0.35 0.6 0.85 1.1
alterparam vtune = $vt
reset
set settled = tune_off$vt
.include lib/preset.spice
let vd = v(outp) - v(outn)
wrdata tune_vt$vt vd
destroy all
end
.endc
.end
