startup: chunktank from standby, EN rising at 10 ns, 4 us, Vtune 0.6 V, one band
* Standby operating point, then EN rises (tail-filter settling included). The post script
* takes the final swing from the last 0.2 us, checks it is live and settled (R7), and
* prints t90 (from EN to 90% of the final swing) and the peak-to-final ratio (R6).
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=10 vrun={vdd}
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
save v(outp) v(outn)
tran 20p 4u 0 20p
let vd = v(outp) - v(outn)
wrdata startup_vd.txt vd
.endc
.end
