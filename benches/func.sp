func: chunktank at Vtune 0.6 V, one band: frequency, swing at the divider input, power
* EN rises at 10 ns from standby; a small fixed kick follows at 20 ns; 150 ns settle, then
* 50 ns measured. The post script takes the frequency only from a live, settled swing (R7).
.include ../spice/chunktank.spice
.include ../spice/core.spice
.include ../spice/wireload.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd}
* IP supply through 1 ohm; the divider load has a supply of its own (not the IP's power).
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
xdrv vdd iref en vtune drive
vband band_s 0 {band*vrun}
rband band_s band 1k
* kick: 20 uA for 1 ns into one tank node, 10 ns after EN (the same in every run)
ikick 0 xdut.lp pwl(0 0 20n 0 20.1n 20u 21n 20u 21.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.control
set num_threads=1
save v(outp) v(outn) i(vsup) v(vdd_s)
tran 5p 200n 150n 10p
let vd = v(outp) - v(outn)
let psup = -i(vsup) * v(vdd_s)
meas tran psup_avg avg psup from=150n to=200n
let power_mw = psup_avg * 1000
echo "power_mw = $&power_mw"
wrdata func_vd.txt vd
.endc
.end
