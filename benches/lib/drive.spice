* drive: the bench's sources around chunktank, as the architecture's bench table says.
* IREF 100 uA with 1 Mohm and 0.2 pF; EN through 1 kohm with 100 ps edges, at en0 until
* 10 ns, then at the supply {vrun} (falling at {ten_off} where a bench sets it): en0 = 0
* starts from standby (startup, stress), en0 = {vrun} runs from t = 0 (func, tune, push);
* VTUNE from {vtune} through 1 kohm with 10 pF. BAND is driven in each deck's own lines.
.subckt drive VDD IREF EN VTUNE en0=0
iiref VDD IREF 100u
riref VDD IREF 1meg
ciref IREF 0 0.2p
ven en_s 0 pwl(0 {en0} 10n {en0} 10.1n {vrun} {ten_off} {vrun} {ten_off+100p} 0)
ren en_s EN 1k
vvt vt_s 0 {vtune}
rvt vt_s VTUNE 1k
cvt VTUNE 0 10p
.ends drive
