filter: chunktank's tail-gate filter seen from its resistor, running bias, one band
* Outside CI (make filter; design review R18). An AC current into the tail gate: |v(G)|
* is (R + Z) || 1 / (j w C), with Z the IREF diode's node that the filter resistor R is fed
* from, so its 3 dB frequency is the pole that the resistor's own noise sees,
* 1 / (2 pi (R + Z) C). The oscillator is not kicked: the bias as it runs, no swing.
.include ../spice/chunktank.spice
.include lib/div2_load.spice
.include lib/drive.spice
.param vtune=0.6 ten_off=1 vrun={vdd}
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vload vddl 0 {vdd}
xdrv vdd iref en vtune drive en0={vrun}
vband band_s 0 {band*vrun}
rband band_s band 1k
xdut vdd 0 iref en band vtune outp outn chunktank
xload outp outn vddl 0 div2_load
iac 0 xdut.xcore.xtail_g dc 0 ac 1
.control
set num_threads=1
ac dec 40 1k 100meg
let zg = mag(v(xdut.xcore.xtail_g))
meas ac zlow find zg at=1k
let z3db = zlow / sqrt(2)
meas ac fpole when zg=z3db fall=1
let r_plus_z_kohm = zlow / 1000
let pole_khz = fpole / 1000
echo "r_plus_z_kohm = $&r_plus_z_kohm"
echo "pole_khz = $&pole_khz"
.endc
.end
