# Test case of pn/estimate.py: parallel RLC tank, noiseless negative conductance,
# R noisy. Expected L = kT / (R C^2 A^2 (2 pi df)^2) (tests/test_pn.py).
ip = "xdut"
vtune = 0.0
settle_ns = 60
window_ns = 40
tmax_ps = 10
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/pn_rlc.spice"]
bench = """
xdut a pn_rlc
ikick 0 a pulse(0 1m 1n 20p 20p 40p)
"""

[output]
pair = ["a", "0"]

[isf]
nodes = ["a"]
phases = 32
spacing_ns = 30
dq_fc = 10

[noise]
kinds = { resistor = [1, 2] }

[leeson]
l_nh = 25.330296
rp_ohm = 1000
f = 1
