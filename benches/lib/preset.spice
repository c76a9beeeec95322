* preset: control lines, included inside a deck's .control once its parameters are set.
* Three runs of 200 ns from the operating point. The first starts the varactor's bias nodes
* (.ic vsp0, vsn0) at VBV's operating point (vbv0) and measures their mean offset from VBV
* over the whole cycles between 150 and 200 ns; the second starts them that far the other
* way; the third starts their common mode on the secant through the first two and their
* difference one step further, so that each bias resistor carries no current on average.
* The third run stays in memory; $lastsp and $lastsn hold its start, and the file
* named $settled holds the nodes' offsets from VBV and the tail gate's drift across the
* window (mV): see benches/post.py. A dead output (under 50 mV peak to peak at OUTP) has no
* crossings to measure between: the window is then 150 to 200 ns, so the deck still ends
* and the post script prints the dead swing (R7). The first two runs only place the third's
* start and take 20 ps steps; the third, whose window is measured, takes 10 ps.
op
let vbv_op = v(xdut.vbv)
set vbvop = "$&vbv_op"
alterparam vsp0 = $vbvop
alterparam vsn0 = $vbvop
alterparam vbv0 = $vbvop
reset
tran 20p 200n 150n 20p
let za1 = 150n
let zb1 = 200n
meas tran pp1 pp v(outp) from=150n to=200n
if pp1 > 0.05
  meas tran za1 when v(outp)=v(outn) rise=1 from=150n
  meas tran zb1 when v(outp)=v(outn) rise=last from=150n
end
meas tran osp1 avg v(xdut.xcore.xvar_sp) from=za1 to=zb1
meas tran osn1 avg v(xdut.xcore.xvar_sn) from=za1 to=zb1
meas tran ovbv1 avg v(xdut.vbv) from=za1 to=zb1
let sp1 = $vbvop
let sn1 = $vbvop
let ep1 = osp1 - ovbv1
let en1 = osn1 - ovbv1
let sp2 = sp1 - ep1
let sn2 = sn1 - en1
set lastsp = "$&sp2"
set lastsn = "$&sn2"
set keep = "($&sp1) ($&sn1) ($&ep1) ($&en1)"
alterparam vsp0 = $lastsp
alterparam vsn0 = $lastsn
reset
tran 20p 200n 150n 20p
let za2 = 150n
let zb2 = 200n
meas tran pp2 pp v(outp) from=150n to=200n
if pp2 > 0.05
  meas tran za2 when v(outp)=v(outn) rise=1 from=150n
  meas tran zb2 when v(outp)=v(outn) rise=last from=150n
end
meas tran osp2 avg v(xdut.xcore.xvar_sp) from=za2 to=zb2
meas tran osn2 avg v(xdut.xcore.xvar_sn) from=za2 to=zb2
meas tran ovbv2 avg v(xdut.vbv) from=za2 to=zb2
compose k1 values $keep
let ep2 = osp2 - ovbv2
let en2 = osn2 - ovbv2
let c1 = (k1[2] + k1[3]) / 2
let c2 = (ep2 + en2) / 2
let sc1 = (k1[0] + k1[1]) / 2
let sc2 = ($lastsp + $lastsn) / 2
let sc3 = sc2 - c2 * (sc2 - sc1) / (c2 - c1)
let sd3 = ($lastsp - $lastsn) / 2 - (ep2 - en2) / 2
let sp3 = sc3 + sd3
let sn3 = sc3 - sd3
set lastsp = "$&sp3"
set lastsn = "$&sn3"
alterparam vsp0 = $lastsp
alterparam vsn0 = $lastsn
reset
tran 5p 200n 150n 10p
let za3 = 150n
let zb3 = 200n
meas tran pp3 pp v(outp) from=150n to=200n
if pp3 > 0.05
  meas tran za3 when v(outp)=v(outn) rise=1 from=150n
  meas tran zb3 when v(outp)=v(outn) rise=last from=150n
end
meas tran osp3 avg v(xdut.xcore.xvar_sp) from=za3 to=zb3
meas tran osn3 avg v(xdut.xcore.xvar_sn) from=za3 to=zb3
meas tran ovbv3 avg v(xdut.vbv) from=za3 to=zb3
meas tran tg1 avg v(xdut.xcore.xtail_g) from=150n to=155n
meas tran tg2 avg v(xdut.xcore.xtail_g) from=195n to=200n
let sp_off = 1000 * (osp3 - ovbv3)
let sn_off = 1000 * (osn3 - ovbv3)
let tg_drift = 1000 * (tg2 - tg1)
echo "$&sp_off $&sn_off $&tg_drift" > $settled
