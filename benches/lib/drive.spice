* drive: the bench's sources around chunktank, as the architecture's bench table says.
* IREF 100 uA with 1 Mohm and 0.2 pF; EN through 1 kohm with 100 ps edges, rising at
* 10 ns from standby to the supply {vrun} (and falling at {ten_off} where a bench sets it);
* VTUNE from {vtune} through 1 kohm with 10 pF. BAND is driven in each deck's own lines.
.subckt drive VDD IREF EN VTUNE
iiref VDD IREF 100u
riref VDD IREF 1meg
ciref IREF 0 0.2p
ven en_s 0 pwl(0 0 10n 0 10.1n {vrun} {ten_off} {vrun} {ten_off+100p} 0)
ren en_s EN 1k
vvt vt_s 0 {vtune}
rvt vt_s VTUNE 1k
cvt VTUNE 0 10p
.ends drive
