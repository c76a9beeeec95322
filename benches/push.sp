push: chunktank supply pushing at Vtune 0.6 V, one band
* Two runs from standby: at {vdd}, then at a supply 60 mV inside 1.08 to 1.32 V
* (up from 1.08 and 1.2 V, down from 1.32 V). Each: EN at 10 ns, fixed kick, 150 ns
* settle, 50 ns measured. The post script prints |df/dVDD| in MHz/V from two live,
* settled runs (R7).
.include ../spice/chunktank.spice
.include ../spice/core.spice
.include ../spice/wireload.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd}
vsup vdd_s 0 {vrun}
rsup vdd_s vdd 1
vload vddl 0 {vrun}
xdrv vdd iref en vtune drive
vband band_s 0 {band*vrun}
rband band_s band 1k
ikick 0 xdut.lp pwl(0 0 20n 0 20.1n 20u 21n 20u 21.1n 0)
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
.control
set num_threads=1
save v(outp) v(outn) v(vdd_s)
tran 5p 200n 150n 10p
let vd = v(outp) - v(outn)
let v1 = v(vdd_s)[0]
wrdata push_v1_vd.txt vd
echo "$&v1" > push_v1.txt
if v1 < 1.25
  let v2 = v1 + 0.06
else
  let v2 = v1 - 0.06
end
alterparam vrun = $&v2
reset
tran 5p 200n 150n 10p
let vd = v(outp) - v(outn)
let v2s = v(vdd_s)[0]
wrdata push_v2_vd.txt vd
echo "$&v2s" > push_v2.txt
.endc
.end
