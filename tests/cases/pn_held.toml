# Test case of pn/estimate.py: a noiseless tank tuned by a preset node vc, which its
# reference vb reaches through a noisy 1 Mohm (tests/test_pn.py, test_held_preset_node).
# Expected K_vc = -200 MHz/V, K_vb = 0, L = K^2 4kTR1 / (1 + (2 pi df R1 C1)^2) / (2 df^2).
ip = "xdut"
vtune = 0.0
settle_ns = 60
window_ns = 40
tmax_ps = 10
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/pn_held.spice"]
bench = """
xdut a vc vb pn_held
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
nodes = ["vc", "vb"]
dv_mv = 10

[preset]
nodes = ["vc"]
ref = "vb"
tol_mv = 2

[noise]
kinds = { resistor = [1, 2] }

[leeson]
l_nh = 25.330296
rp_ohm = 1e9
f = 1
