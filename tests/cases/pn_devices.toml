# Test case of pn/estimate.py: no oscillator, only the header and the noise kinds, for
# the check of device noise held by sources (tests/test_pn.py).
ip = "xdut"
settle_ns = 1
bench = "* none"

[output]
pair = ["a", "0"]

[isf]
nodes = []

[noise]
kinds = { sg13_lv_nmos = [1, 3], rppd = [1, 2], resistor = [1, 2] }
