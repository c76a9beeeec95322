standby: chunktank supply current with EN low, one band
* From the standby operating point: EN rises at 10 ns and falls at 0.5 us. The supply
* current (IREF included; the divider load has its own supply) is averaged before EN rises
* and from 1.5 to 2 us, after VB has fallen; the larger is the figure.
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=0.5u vrun={vdd}
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
xdrv vdd iref en vtune drive
vband band_s 0 {band*vrun}
rband band_s band 1k
ikick 0 xdut.lp pwl(0 0 20n 0 20.1n 20u 21n 20u 21.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.control
set num_threads=1
save i(vsup) v(outp) v(outn)
tran 50p 2u 0 50p
meas tran i_before avg i(vsup) from=2n to=9n
meas tran i_after avg i(vsup) from=1.5u to=2u
meas tran i_run avg i(vsup) from=0.4u to=0.5u
let vd = v(outp) - v(outn)
meas tran swing_run pp vd from=0.4u to=0.5u
meas tran swing_off pp vd from=1.5u to=2u
let before_ma = -1000 * i_before
let after_ma = -1000 * i_after
let run_ma = -1000 * i_run
let idd_ma = after_ma
if before_ma > after_ma
  let idd_ma = before_ma
end
let run_mv = 500 * swing_run
let off_mv = 500 * swing_off
echo "standby before EN: $&before_ma mA; running: $&run_ma mA, $&run_mv mV"
echo "standby after EN falls: $&after_ma mA, $&off_mv mV"
echo "idd_ma = $&idd_ma"
.endc
.end
