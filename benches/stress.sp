stress: chunktank terminal voltages of every MOS device, one band, one Vtune
* From standby: EN rises at 10 ns, BAND changes at 1.2 us and changes back at 2.0 us while
* running, EN falls at 2.8 us (R6, R11, second review cases 1 and 4). The post script
* prints the largest gate and drain difference over every MOS device and the whole run.
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.include lib/stress_save.spice
.param vtune=0.6 ten_off=2.8u vrun={vdd} tb1=1.2u tb2=2.0u
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
xdrv vdd iref en vtune drive
vband band_s 0 pwl(0 {band*vrun} {tb1} {band*vrun} {tb1+100p} {(1-band)*vrun} {tb2} {(1-band)*vrun} {tb2+100p} {band*vrun})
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
