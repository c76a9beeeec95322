# Test case of pn/estimate.py: the tank of tests/cases/transfer/tanks.spice (relax_tank)
# whose node g moves charge onto vc only while it runs, which vc's 1 kohm takes back
# within 80 ns. The noise: rg (10 kohm, at g) and rvc (1 kohm, at vc). Expected (tests/
# test_pn.py): L = [|K Zvc (-j w cq A^2) Zg|^2 4kT/Rg + K^2 |Zvc|^2 4kT/Rvc] / (2 df^2).
ip = "xdut"
vtune = 0.0
settle_ns = 500
window_ns = 100
tmax_ps = 50
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/transfer/tanks.spice"]
bench = """
xdut a g vc relax_tank
ikick 0 a pulse(0 10m 1n 0.2n 0.2n 0.4n)
"""

[output]
pair = ["a", "0"]

[isf]
nodes = ["a"]
phases = 32
spacing_ns = 100
dq_fc = 100

[slow]
nodes = ["g", "vc"]
dv_mv = 10
relax = ["vc"]

[noise]
kinds = { resistor = [1, 2] }

[leeson]
l_nh = 25.330296
rp_ohm = 1e9
f = 1
