raw formats: a divider with a capacitor, each analysis the project reads
* Test input of tests/test_spiceio.py: no kit, ideal elements. Each analysis is written
* binary and ascii, and ac, tran and noise are appended into one file of each kind. v(out)
* is 0.5 V at the operating point, the pole is at 1 / (2 pi 500 ohm 1 nF) = 318 kHz, and
* the output noise at low frequency is that of 500 ohm.
V1 in 0 dc 1 ac 1 pulse(0 1 0 1n 1n 10u 20u)
R1 in out 1k
R2 out 0 1k
C1 out 0 1n
.control
set num_threads=1
save all @r1[i]
op
dc V1 0 1 0.1
tran 10n 2u
ac dec 10 1k 100meg
noise v(out) V1 dec 10 1k 100meg 1
set filetype=binary
setplot op1
write op.raw v(out) @r1[i]
setplot dc1
write dc.raw
setplot tran1
write tran.raw
setplot ac1
write ac.raw v(out) v(in)
setplot noise1
write noise.raw
set filetype=ascii
setplot op1
write op_ascii.raw v(out) @r1[i]
setplot dc1
write dc_ascii.raw
setplot tran1
write tran_ascii.raw
setplot ac1
write ac_ascii.raw v(out) v(in)
setplot noise1
write noise_ascii.raw
set filetype=binary
set appendwrite
setplot ac1
write three.raw v(out) v(in)
setplot tran1
write three.raw
setplot noise1
write three.raw
set filetype=ascii
setplot ac1
write three_ascii.raw v(out) v(in)
setplot tran1
write three_ascii.raw
setplot noise1
write three_ascii.raw
quit
.endc
.end
