# Test case of pn/transfer.py: the 100 MHz tank tuned through R 10 kohm with C 10 pF
# (tests/cases/transfer/tanks.spice); the reading against K R / (1 + j f / fc).
ip = "xdut"
vtune = 0.0
settle_ns = 200
window_ns = 200
tmax_ps = 100
options = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
upper = ["tests/cases/transfer/tanks.spice"]
bench = """
xdut a vc vd rc_tank
vd vd 0 0
ikick 0 a pulse(0 10m 1n 0.2n 0.2n 0.4n)
"""

[output]
pair = ["a", "0"]

[slow]
nodes = ["vc"]
dv_mv = 10

[noise]
kinds = { resistor = [1, 2] }

[transfer]
# one fm below the corner (1.59 MHz), one above
fm_mhz = [0.5, 5]
dv_mv = 2
start_ns = 5
lead_ns = 800
cycles = { "0.5" = 1, default = 5 }
port = [{ name = "vc", into = "vc" }]
repeat = { port = "vc", fm_mhz = 0.5 }
