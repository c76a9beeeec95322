# Test case of pn/transfer.py: the tank whose node g moves charge onto vc only while it
# runs, which vc's 1 kohm takes back within 80 ns (tests/cases/transfer/tanks.spice,
# relax_tank); a current into g against K Zvc (-j w cq A^2) Zg.
ip = "xdut"
vtune = 0.0
settle_ns = 500
window_ns = 200
tmax_ps = 100
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/transfer/tanks.spice"]
bench = """
xdut a g vc relax_tank
ikick 0 a pulse(0 10m 1n 0.2n 0.2n 0.4n)
"""

[output]
pair = ["a", "0"]

[slow]
nodes = ["g", "vc"]
dv_mv = 10
# vc relaxes within the settle time: its charge from the swing is read and put back
relax = ["vc"]

[noise]
kinds = { resistor = [1, 2] }

[transfer]
# one fm below vc's corner (1.99 MHz), one above
fm_mhz = [1, 4]
dv_mv = 2
start_ns = 5
lead_ns = 800
cycles = { "1" = 2, default = 4 }
port = [{ name = "g", into = "g" }]
