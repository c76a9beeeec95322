bandswitch: chunktank BAND changed while running at Vtune 0.6 V, and changed back
* Running start as func. Each band is preset alone (lib/preset.spice) and then run on
* without a switch from its preset: the reference. The switched run starts from the first
* band's preset; BAND changes at 0.2 us and changes back at 1.2 us through 1 kohm with
* 100 ps edges; 3.2 us (at ff the high band took 0.73 us to come within 0.1%). The post script (benches/post.py bandswitch) prints the time from
* each edge until the frequency stays within 0.1% and the swing within 2% of the unswitched
* run in the same band at the same time, and the slow nodes' means (bandsw_nodes).
* The unswitched runs are needed: the preset state itself drifts (about -0.1%/us at tt).
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd} vsp0=0.29 vsn0=0.29 vbv0=0.29
.param bfrom={band} tb1=1 tb2=2
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
* EN high from t = 0: the operating point is the running bias (R12)
xdrv vdd iref en vtune drive en0={vrun}
* BAND at {bfrom} from t = 0, the other band from tb1, back at tb2
vband band_s 0 pwl(0 {bfrom*vrun} {tb1} {bfrom*vrun} {tb1+100p} {(1-bfrom)*vrun} {tb2} {(1-bfrom)*vrun} {tb2+100p} {bfrom*vrun})
rband band_s band 1k
* kick: 20 uA for 1 ns into one tank node
ikick 0 xdut.lp pwl(0 0 1n 0 1.1n 20u 2n 20u 2.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.ic v(xdut.xcore.xvar_sp)={vsp0} v(xdut.xcore.xvar_sn)={vsn0} v(xdut.vbv)={vbv0}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g) v(xdut.vb) v(xdut.vbt) v(xdut.vbmid) v(iref) v(band) v(band_s) v(vdd_s)
* which band is first
op
if v(band_s) > 0.5 * v(vdd_s)
  set bone = 1
  set btwo = 0
else
  set bone = 0
  set btwo = 1
end
echo "$bone" > bandsw_first
* the second band alone: varactor bias preset, window 150 to 200 ns; then 1.2 us unswitched
alterparam bfrom = $btwo
reset
set settled = bandsw_off2
.include lib/preset.spice
let vd = v(outp) - v(outn)
wrdata bandsw_two_vd.txt vd
alterparam vsp0 = $lastsp
alterparam vsn0 = $lastsn
alterparam vbv0 = $vbvop
reset
tran 5p 1.2u 100n 10p
let vd = v(outp) - v(outn)
wrdata bandsw_ctl2_vd.txt vd
* the first band alone, the same way; 3.2 us unswitched
alterparam bfrom = $bone
alterparam vsp0 = 0.29
alterparam vsn0 = 0.29
alterparam vbv0 = 0.29
reset
set settled = bandsw_off1
.include lib/preset.spice
let vd = v(outp) - v(outn)
wrdata bandsw_one_vd.txt vd
alterparam vsp0 = $lastsp
alterparam vsn0 = $lastsn
alterparam vbv0 = $vbvop
reset
tran 5p 3.2u 100n 10p
let vd = v(outp) - v(outn)
wrdata bandsw_ctl1_vd.txt vd
* switched run from the first band's preset
alterparam tb1 = 200n
alterparam tb2 = 1.2u
reset
tran 5p 3.2u 100n 10p
let vd = v(outp) - v(outn)
wrdata bandsw_vd.txt vd
wrdata bandsw_band.txt v(band)
echo "200e-9 1.2e-6" > bandsw_edges
* slow nodes: means before the first edge, after it, before and after the second, at the end
echo "node 0.15-0.2us 0.25-0.3us 1.15-1.2us 1.25-1.3us 3.15-3.2us" > bandsw_nodes
foreach node xdut.vbv xdut.xcore.xvar_sp xdut.xcore.xvar_sn xdut.xcore.xtail_g xdut.vb xdut.vbt xdut.vbmid iref
meas tran mw0 avg v($node) from=150n to=200n
meas tran mw1 avg v($node) from=250n to=300n
meas tran mw2 avg v($node) from=1.15u to=1.2u
meas tran mw3 avg v($node) from=1.25u to=1.3u
meas tran mw4 avg v($node) from=3.15u to=3.2u
echo "$node $&mw0 $&mw1 $&mw2 $&mw3 $&mw4" >> bandsw_nodes
end
.endc
.end
