push: chunktank supply pushing at Vtune 0.6 V, one band
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd} vsp0=0.29 vsn0=0.29 vbv0=0.29 tstep=1 vstep={vdd}
* supply {vrun}, stepped to {vstep} at {tstep} in the third run
vsup vdd_s 0 pwl(0 {vrun} {tstep} {vrun} {tstep+10n} {vstep})
rsup vdd_s vdd 1
vload vddl 0 {vrun}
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
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g) v(vdd_s)
* first supply {vdd}; varactor bias preset; window 150 to 200 ns
set settled = push_off1
.include lib/preset.spice
let vd = v(outp) - v(outn)
let v1 = v(vdd_s)[0]
wrdata push_v1_vd.txt vd
echo "$&v1" > push_v1.txt
* second supply 60 mV inside 1.08 to 1.32 V
if v1 < 1.25
  let v2 = v1 + 0.06
else
  let v2 = v1 - 0.06
end
set vtwo = "$&v2"
set vone = "$&v1"
set spone = "$lastsp"
set snone = "$lastsn"
set vbvone = "$vbvop"
alterparam vrun = $vtwo
reset
set settled = push_off2
.include lib/preset.spice
let vd = v(outp) - v(outn)
let v2s = v(vdd_s)[0]
wrdata push_v2_vd.txt vd
echo "$&v2s" > push_v2.txt
* step: the first supply and its preset, stepped to the second at 200 ns; window 1.15 to 1.25 us
alterparam vrun = $vone
alterparam vstep = $vtwo
alterparam tstep = 200n
alterparam vsp0 = $spone
alterparam vsn0 = $snone
alterparam vbv0 = $vbvone
reset
tran 5p 1.25u 150n 10p
meas tran sg1 avg v(xdut.xcore.xtail_g) from=1.15u to=1.155u
meas tran sg2 avg v(xdut.xcore.xtail_g) from=1.245u to=1.25u
let sg_drift = 1000 * (sg2 - sg1)
echo "$&sg_drift" > push_step_tail
let vd = v(outp) - v(outn)
wrdata push_step_vd.txt vd
.endc
.end
