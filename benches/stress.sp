stress: chunktank terminal voltages of every MOS device, one band, one Vtune
* From the standby operating point: EN rises at 10 ns (R6); at 1.6 us a low-band run
* switches to the high band while running (BAND falls; second review, case 1); at 2.4 us
* EN falls (second review, case 4); the run ends at 3.2 us. The post script reads every
* node of the IP and prints the largest gate-to-source/drain/bulk and drain-to-source/bulk
* voltage over all MOS devices and the whole run.
.include ../spice/chunktank.spice
.include ../spice/core.spice
.include ../spice/wireload.spice
.include lib/div2_load.spice
.include lib/drive.spice
.include lib/stress_save.spice
.param vtune=0.6 ten_off=2.4u vrun={vdd} tband=1.6u
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
xdrv vdd iref en vtune drive
vband band_s 0 pwl(0 {band*vrun} {tband} {band*vrun} {tband+100p} 0)
rband band_s band 1k
ikick 0 xdut.lp pwl(0 0 20n 0 20.1n 20u 21n 20u 21.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.control
set num_threads=1
set filetype=binary
tran 20p 3.2u 0 20p
write stress.raw
.endc
.end
