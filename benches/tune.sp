tune: chunktank frequency against Vtune 0.1 to 1.1 V, one band
* Five points (0.1, 0.35, 0.6, 0.85, 1.1 V), each from standby: EN rises at 10 ns, a fixed
* kick at 20 ns, 150 ns settle, 50 ns measured. The post script takes each frequency
* only from a live, settled swing (R7) and prints the band's reach and least swing.
.include ../spice/chunktank.spice
.include ../spice/core.spice
.include ../spice/wireload.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.1 ten_off=1 vrun={vdd}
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
let k = 0
foreach vt 0.1 0.35 0.6 0.85 1.1
  alterparam vtune = $vt
  reset
  tran 5p 200n 150n 10p
  let vd = v(outp) - v(outn)
  wrdata tune_vt$vt vd
  destroy
end
.endc
.end
