func: chunktank at Vtune 0.6 V, one band: frequency, swing at the divider input, power
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd} vsp0=0.29 vsn0=0.29 vbv0=0.29
* IP supply through 1 ohm; the divider load has a supply of its own (not the IP's power).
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
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g) i(vsup) v(vdd_s)
* varactor bias preset; window 150 to 200 ns
set settled = func_off
.include lib/preset.spice
let vd = v(outp) - v(outn)
let psup = -i(vsup) * v(vdd_s)
meas tran psup_avg avg psup from=150n to=200n
let power_mw = psup_avg * 1000
echo "power_mw = $&power_mw"
wrdata func_vd.txt vd
.endc
.end
