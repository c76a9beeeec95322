settled: chunktank at Vtune {vtune}, one band: the frequency at the bias network's own equilibrium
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
* The bias network's drift is read at a Newton tolerance of 1e-6, not the benches' 1e-4: at
* 1e-4 each step may leave the varactor's bias nodes (2 Mohm, 19 pF, milliamperes of
* displacement current) a charge error worth tens of nA, which drifts them by up to about
* 1.6 mV/us, far more than any real current there (design notes: "The settled state is the
* solver's")
.option reltol=1e-6
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv) v(xdut.xcore.xtail_g)
* the benches' preset: its third run is the state the benches read (func's window, 30
* cycles from 150 ns, here at the tighter tolerance)
set settled = settled_off
.include lib/preset.spice
let za = -1
let zb = -1
meas tran za when v(outp)=v(outn) rise=1 from=150n
meas tran zb when v(outp)=v(outn) rise=31 from=150n
let f_bench = 30 / (zb - za) / 1e9
let bcm = 1000 * (osp3 + osn3) / 2
let bvbv = 1000 * ovbv3
set fbench = "$&f_bench"
echo "f_preset_ghz = $&f_bench"
echo "bench state: SP, SN mean $&bcm mV, VBV $&bvbv mV"
* Placing runs: the varactor's bias nodes (SP and SN together) start u under VBV's
* operating point and VBV v under it, at (0, 0), (12 mV, 0) and (12 mV, 5 mV). Each gives
* the mean rate of change of (SP + SN) / 2 and of VBV, from two halves of 60 whole cycles
* after 120 ns, and the frequency over the 120 cycles (10 ps steps, as every run here).
set rows = ""
foreach k 0 1 2
  set uk = 0
  set vk = 0
  if $k > 0
    set uk = 0.012
  end
  if $k = 2
    set vk = 0.005
  end
  let ustart = $vbvop - $uk
  let vstart = $vbvop - $vk
  set uks = "$&ustart"
  set vks = "$&vstart"
  alterparam vsp0 = $uks
  alterparam vsn0 = $uks
  alterparam vbv0 = $vks
  reset
  save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv)
  tran 5p 300n 100n 10p
  meas tran ta when v(outp)=v(outn) rise=1 from=120n
  meas tran tb when v(outp)=v(outn) rise=61 from=120n
  meas tran tc when v(outp)=v(outn) rise=121 from=120n
  meas tran sp1 avg v(xdut.xcore.xvar_sp) from=ta to=tb
  meas tran sp2 avg v(xdut.xcore.xvar_sp) from=tb to=tc
  meas tran sn1 avg v(xdut.xcore.xvar_sn) from=ta to=tb
  meas tran sn2 avg v(xdut.xcore.xvar_sn) from=tb to=tc
  meas tran vb1 avg v(xdut.vbv) from=ta to=tb
  meas tran vb2 avg v(xdut.vbv) from=tb to=tc
  let dt = (tc - ta) / 2
  let scm = ((sp2 + sn2) - (sp1 + sn1)) / 2 / dt
  let sv = (vb2 - vb1) / dt
  let fk = 120 / (tc - ta)
  set rows = "$rows ($&scm) ($&sv) ($&fk)"
  let scm_mv = scm * 1e-3
  let sv_mv = sv * 1e-3
  let fk_ghz = fk / 1e9
  echo "placing run $k: u $uk V, v $vk V: (SP + SN) / 2 $&scm_mv mV/us, VBV $&sv_mv mV/us, f $&fk_ghz GHz"
end
* The rates are linear in (u, v) over these steps: the Jacobian J from the three runs, and
* from the second run's start, the start where both rates vanish (u and v here count
* upward: the second run's start is u = -12 mV)
compose r values $rows
let j11 = (r[3] - r[0]) / (-0.012)
let j21 = (r[4] - r[1]) / (-0.012)
let j12 = (r[6] - r[3]) / (-0.005)
let j22 = (r[7] - r[4]) / (-0.005)
let kfu = (r[5] - r[2]) / (-0.012)
let kfv = (r[8] - r[5]) / (-0.005)
let det = j11 * j22 - j12 * j21
let du = (-r[3] * j22 + j12 * r[4]) / det
let dv = (-j11 * r[4] + j21 * r[3]) / det
let ustar = -0.012 + du
let vstar = dv
let fpred = (r[5] + kfu * du + kfv * dv) / 1e9
set jac = "($&j11) ($&j12) ($&j21) ($&j22) ($&det) ($&kfu) ($&kfv)"
set us = "$&ustar"
set vs = "$&vstar"
echo "equilibrium start: SP, SN at VBV's operating point $us V, VBV at it $vs V; predicted f $&fpred GHz"
* Confirming runs from that start, 1 us each: the frequency over 40 crossings from 150 ns
* and from 900 ns, the rates again, and one more step of J while what they still imply
* exceeds 0.02% of f
set done = 0
foreach n 1 2
  if $done = 0
    let ustart = $vbvop + $us
    let vstart = $vbvop + $vs
    set uks = "$&ustart"
    set vks = "$&vstart"
    alterparam vsp0 = $uks
    alterparam vsn0 = $uks
    alterparam vbv0 = $vks
    reset
    save v(outp) v(outn) v(xdut.xcore.xvar_sp) v(xdut.xcore.xvar_sn) v(xdut.vbv)
    tran 5p 1u 100n 10p
    compose jj values $jac
    meas tran ta when v(outp)=v(outn) rise=1 from=150n
    meas tran tb when v(outp)=v(outn) rise=41 from=150n
    meas tran tc when v(outp)=v(outn) rise=81 from=150n
    meas tran td when v(outp)=v(outn) rise=1 from=900n
    meas tran te when v(outp)=v(outn) rise=41 from=900n
    meas tran sp1 avg v(xdut.xcore.xvar_sp) from=ta to=tb
    meas tran sp2 avg v(xdut.xcore.xvar_sp) from=tb to=tc
    meas tran sn1 avg v(xdut.xcore.xvar_sn) from=ta to=tb
    meas tran sn2 avg v(xdut.xcore.xvar_sn) from=tb to=tc
    meas tran vb1 avg v(xdut.vbv) from=ta to=tb
    meas tran vb2 avg v(xdut.vbv) from=tb to=tc
    meas tran spl avg v(xdut.xcore.xvar_sp) from=td to=te
    meas tran snl avg v(xdut.xcore.xvar_sn) from=td to=te
    meas tran vbl avg v(xdut.vbv) from=td to=te
    let dt = (tc - ta) / 2
    let scm = ((sp2 + sn2) - (sp1 + sn1)) / 2 / dt
    let sv = (vb2 - vb1) / dt
    let f_early = 40 / (tb - ta) / 1e9
    let f_late = 40 / (te - td) / 1e9
    let drift = 100 * (f_late - f_early) / f_early / ((td - ta) * 1e6)
    let du2 = (-scm * jj[3] + jj[1] * sv) / jj[4]
    let dv2 = (-jj[0] * sv + jj[2] * scm) / jj[4]
    let fleft = 100 * (jj[5] * du2 + jj[6] * dv2) / 1e9 / f_early
    let cm_mv = 1000 * (spl + snl) / 2
    let vbv_mv = 1000 * vbl
    let scm_mv = scm * 1e-3
    let sv_mv = sv * 1e-3
    echo "confirming run $n: f $&f_early GHz from 150 ns, $&f_late GHz from 900 ns ($&drift %/us); (SP + SN) / 2 $&scm_mv mV/us, VBV $&sv_mv mV/us; from 900 ns SP, SN mean $&cm_mv mV, VBV $&vbv_mv mV; left by J $&fleft %"
    let ustar = $us + du2
    let vstar = $vs + dv2
    set us = "$&ustar"
    set vs = "$&vstar"
    if abs(fleft) < 0.02
      set done = 1
    end
  end
end
let err = 100 * ($fbench - f_early) / f_early
echo "f_settled_ghz = $&f_early"
echo "f_left_pct = $&fleft"
echo "settling_error_pct = $&err"
.endc
.end
