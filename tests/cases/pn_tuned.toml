# Test case of pn/estimate.py: noiseless tank tuned through a noisy R and C.
# Expected L = K^2 4kTR / (1 + (2 pi df RC)^2) / (2 df^2) (tests/test_pn.py).
ip = "xdut"
vtune = 0.0
settle_ns = 60
window_ns = 40
tmax_ps = 10
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/pn_tuned.spice"]
bench = """
xdut a vc pn_tuned
ikick 0 a pulse(0 1m 1n 20p 20p 40p)
"""

[output]
pair = ["a", "0"]

[isf]
nodes = ["a"]
phases = 32
spacing_ns = 30
dq_fc = 10

[slow]
nodes = ["vc"]
dv_mv = 10

[noise]
kinds = { resistor = [1, 2] }

[leeson]
l_nh = 25.330296
rp_ohm = 1e9
f = 1
