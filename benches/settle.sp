settle: chunktank at Vtune 0.6 V, one band, run on to 30 us from the benches' preset state
* Outside CI (make settle; design review R16). The func bench's circuit and preset, then
* one transient of 30 us from the preset's start at 20 ps steps (the preset's placing runs'
* step; compare windows of this run with each other, not with func's 10 ps figure). Each
* window: 200 rising crossings of the differential output from its start; its frequency,
* and the slow nodes' means over the same whole cycles. About 150 minutes a run.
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
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g) v(xdut.vbmid) v.xdrv.vvt#branch
* varactor bias preset (as func), then the long run from the third run's start
set settled = settle_off
.include lib/preset.spice
echo "preset_sp_v = $lastsp"
echo "preset_sn_v = $lastsn"
reset
* ngspice's reset drops the save list, and a long run that saves every node grows by
* about 300 MB a minute: the list is given again after it
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g) v(xdut.vbmid) v.xdrv.vvt#branch
tran 5p 30u 0 20p
foreach ts 150n 500n 1u 2u 4u 8u 12u 16u 20u 24u 28u
  let wa = -1
  let wb = -1
  meas tran wa when v(outp)=v(outn) rise=1 from=$ts
  meas tran wb when v(outp)=v(outn) rise=201 from=$ts
  meas tran wvbv avg v(xdut.vbv) from=wa to=wb
  meas tran wsp avg v(xdut.xcore.xvar_sp) from=wa to=wb
  meas tran wsn avg v(xdut.xcore.xvar_sn) from=wa to=wb
  meas tran wtg avg v(xdut.xcore.xtail_g) from=wa to=wb
  meas tran wig avg v.xdrv.vvt#branch from=wa to=wb
  let wf = 200 / (wb - wa) / 1e9
  let wvbv_mv = wvbv * 1000
  let wsp_uv = (wsp - wvbv) * 1e6
  let wsn_uv = (wsn - wvbv) * 1e6
  let wtg_mv = wtg * 1000
  let wig_na = -wig * 1e9
  echo "window from $ts: f $&wf GHz, VBV $&wvbv_mv mV, SP-VBV $&wsp_uv uV, SN-VBV $&wsn_uv uV, tail gate $&wtg_mv mV, varactor gate current $&wig_na nA"
  echo "f_ghz_from_$ts = $&wf"
  echo "vbv_mv_from_$ts = $&wvbv_mv"
end
.endc
.end
