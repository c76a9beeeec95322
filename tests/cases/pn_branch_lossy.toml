# Test case of pn/estimate.py: a differential tank with a series branch Cb - R - Cb
# across it, R 100 ohm (x = w0 R Cb / 2 = 0.6: the 1 + x^2 terms weigh 2.5 dB), R the only
# noise, read by its own charge pair. Expected L = kT / (Rp_eq C_tot^2 A^2 (2 pi df)^2)
# (tests/test_pn.py, test_branch_across_tank).
ip = "xdut"
vtune = 0.0
settle_ns = 60
window_ns = 40
tmax_ps = 10
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/pn_branch.spice"]
bench = """
xdut a b pn_branch rb=100 g1=4.2m
ikick 0 a pulse(0 1m 1n 20p 20p 40p)
"""

[output]
pair = ["a", "b"]

[isf]
nodes = ["a", "xdut.p"]
mirror = { "b" = "a", "xdut.n" = "xdut.p" }
pairs = [["xdut.p", "xdut.n"]]
phases = 32
spacing_ns = 30
dq_fc = { default = 10, "xdut.p~xdut.n" = 10 }

[noise]
kinds = { resistor = [1, 2] }

[leeson]
l_nh = 12.6652
rp_ohm = 400
f = 1
