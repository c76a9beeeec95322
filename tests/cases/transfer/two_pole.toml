# Test case of pn/transfer.py: the port x reaches the tank through a slow node vc
# (tests/cases/transfer/tanks.spice); the reading against
# K R1 / ((1 + j f / f1) (1 + j f / f2)), f1 15.9 MHz, f2 0.995 MHz.
ip = "xdut"
vtune = 0.0
settle_ns = 200
window_ns = 200
tmax_ps = 100
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/transfer/tanks.spice"]
bench = """
xdut a x vc two_pole
ikick 0 a pulse(0 10m 1n 0.2n 0.2n 0.4n)
"""

[output]
pair = ["a", "0"]

[slow]
nodes = ["x", "vc"]
dv_mv = 10

[noise]
kinds = { resistor = [1, 2] }

[transfer]
# one fm below the slow node's corner (0.995 MHz), one above
fm_mhz = [0.3, 4]
dv_mv = 2
start_ns = 5
lead_ns = 1000
cycles = { "0.3" = 1, default = 4 }
port = [{ name = "x", into = "x" }]
