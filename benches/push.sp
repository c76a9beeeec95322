push: chunktank supply pushing at Vtune 0.6 V, one band
* Two runs from standby: at {vdd}, then at a supply 60 mV inside 1.08 to 1.32 V
* (up from 1.08 and 1.2 V, down from 1.32 V). Each: EN at 10 ns, fixed kick, 150 ns
* settle, 50 ns measured. The post script prints |df/dVDD| in MHz/V from two live,
* settled runs (R7).
* A third run steps the supply by the same 60 mV at 200 ns while running, and the post
* script takes the frequency 1 us later against the one before the step (second review,
* case 2: the varactor's coupling carries a supply step to its bias nodes, which take
* about 20 us to return).
* The varactor's bias nodes settle over about 20 us (1 Mohm with 19 pF), far beyond the run,
* and the swing moves their mean by about 11 mV (second review, case 3): each run is made
* three times. The first, from the nodes' own operating point, measures their mean offset
* from VBV over the window; the next starts them (.ic) that far the other way, VBV at its
* own operating point, and measures again; the third starts them corrected once more, so
* that each bias resistor carries no current on average. The post script takes no
* frequency from a run whose offset stays over 2 mV.
.include ../spice/chunktank.spice
.include ../spice/core.spice
.include ../spice/wireload.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd} vsp0=0.29 vsn0=0.29 vbv0=0.29 tstep=1 vstep={vdd}
vsup vdd_s 0 pwl(0 {vrun} {tstep} {vrun} {tstep+10n} {vstep})
rsup vdd_s vdd 1
vload vddl 0 {vrun}
xdrv vdd iref en vtune drive
vband band_s 0 {band*vrun}
rband band_s band 1k
* kick: 20 uA for 1 ns into one tank node, 10 ns after EN (the same in every run)
ikick 0 xdut.lp pwl(0 0 20n 0 20.1n 20u 21n 20u 21.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.ic v(xdut.xcore.xvar.sp)={vsp0} v(xdut.xcore.xvar.sn)={vsn0} v(xdut.vbv)={vbv0}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xvar.sp) v(xdut.xcore.xvar.sn) v(xdut.vbv) v(vdd_s)
op
let vbv_op = v(xdut.vbv)
set vbvop = "$&vbv_op"
alterparam vsp0 = $vbvop
alterparam vsn0 = $vbvop
alterparam vbv0 = $vbvop
set lastsp = "$vbvop"
set lastsn = "$vbvop"
repeat 2
reset
tran 5p 200n 150n 10p
meas tran osp avg v(xdut.xcore.xvar.sp) from=150n to=200n
meas tran osn avg v(xdut.xcore.xvar.sn) from=150n to=200n
meas tran ovbv avg v(xdut.vbv) from=150n to=200n
let nsp = $lastsp + ovbv - osp
let nsn = $lastsn + ovbv - osn
set lastsp = "$&nsp"
set lastsn = "$&nsn"
alterparam vsp0 = $lastsp
alterparam vsn0 = $lastsn
end
reset
tran 5p 200n 150n 10p
meas tran osp2 avg v(xdut.xcore.xvar.sp) from=150n to=200n
meas tran osn2 avg v(xdut.xcore.xvar.sn) from=150n to=200n
meas tran ovbv2 avg v(xdut.vbv) from=150n to=200n
let sp_off = 1000 * (osp2 - ovbv2)
let sn_off = 1000 * (osn2 - ovbv2)
echo "$&sp_off $&sn_off" > push_off1
let vd = v(outp) - v(outn)
let v1 = v(vdd_s)[0]
wrdata push_v1_vd.txt vd
echo "$&v1" > push_v1.txt
if v1 < 1.25
  let v2 = v1 + 0.06
else
  let v2 = v1 - 0.06
end
set vtwo = "$&v2"
set vone = "$&v1"
set spone = "$lastsp"
set snone = "$lastsn"
alterparam vrun = $vtwo
reset
op
let vbv_op = v(xdut.vbv)
set vbvop = "$&vbv_op"
alterparam vsp0 = $vbvop
alterparam vsn0 = $vbvop
alterparam vbv0 = $vbvop
set lastsp = "$vbvop"
set lastsn = "$vbvop"
repeat 2
reset
tran 5p 200n 150n 10p
meas tran osp avg v(xdut.xcore.xvar.sp) from=150n to=200n
meas tran osn avg v(xdut.xcore.xvar.sn) from=150n to=200n
meas tran ovbv avg v(xdut.vbv) from=150n to=200n
let nsp = $lastsp + ovbv - osp
let nsn = $lastsn + ovbv - osn
set lastsp = "$&nsp"
set lastsn = "$&nsn"
alterparam vsp0 = $lastsp
alterparam vsn0 = $lastsn
end
reset
tran 5p 200n 150n 10p
meas tran osp2 avg v(xdut.xcore.xvar.sp) from=150n to=200n
meas tran osn2 avg v(xdut.xcore.xvar.sn) from=150n to=200n
meas tran ovbv2 avg v(xdut.vbv) from=150n to=200n
let sp_off = 1000 * (osp2 - ovbv2)
let sn_off = 1000 * (osn2 - ovbv2)
echo "$&sp_off $&sn_off" > push_off2
let vd = v(outp) - v(outn)
let v2s = v(vdd_s)[0]
wrdata push_v2_vd.txt vd
echo "$&v2s" > push_v2.txt
* the step: at the first supply, preset as in the first run, stepped to the second at 200 ns
alterparam vrun = $vone
alterparam vstep = $vtwo
alterparam tstep = 200n
alterparam vsp0 = $spone
alterparam vsn0 = $snone
reset
tran 5p 1.25u 150n 10p
let vd = v(outp) - v(outn)
wrdata push_step_vd.txt vd
.endc
.end
