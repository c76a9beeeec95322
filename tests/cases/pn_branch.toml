# Test case of pn/estimate.py: a differential tank with a series branch Cb - R - Cb
# across it, R 5 ohm (the band bank's switch; x = w0 R Cb / 2 = 0.03), R the only
# noise, read by its own charge pair. The inner nodes' common mode tunes the tank
# (kcm 1e-3 /V) and settles over 100 ns: a charge at one inner node leaves a drift that
# the nodes' own h carry, and h_p - h_n would read R wrong. Expected L = kT / (Rp_eq C_tot^2 A^2 (2 pi df)^2)
# (tests/test_pn.py, test_branch_across_tank).
ip = "xdut"
vtune = 0.0
settle_ns = 60
window_ns = 40
tmax_ps = 10
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/pn_branch.spice"]
bench = """
xdut a b pn_branch rb=5 g1=1.2m kcm=1m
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
dq_fc = { default = 10, "xdut.p~xdut.n" = 100 }

[noise]
kinds = { resistor = [1, 2] }

[leeson]
l_nh = 12.6652
rp_ohm = 5000
f = 1
