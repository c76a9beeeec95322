# A made-up configuration for tests/test_datasheet.py: one corner and one row of each bench
# that the datasheet reads. Not the project's; no figure here comes from a simulation.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "function_freq_hi"
figure = "func.freq_ghz"
min = 0.97
max = 1.03
unit = "GHz"
at = {band = 0}
about = "oscillation frequency, high band, Vtune 0.6 V"

[[spec]]
name = "function_freq_lo"
figure = "func.freq_ghz"
min = 0.776
max = 0.824
unit = "GHz"
at = {band = 1}
about = "oscillation frequency, low band, Vtune 0.6 V"

[[spec]]
name = "power"
figure = "func.power_mw"
max = 6.2
unit = "mW"
at = {band = [0, 1]}
about = "power"

[[spec]]
name = "cover_hi_bottom"
figure = "tune.f_lowest_ghz"
max = 0.97
unit = "GHz"
at = {band = 0}
about = "high band reaches down to 0.97 GHz"

[[spec]]
name = "pn_1m"
figure = "pn.l1m_dbc"
max = -115
unit = "dBc/Hz"
at = {band = 0}
about = "phase noise at 1 MHz (estimate)"

[[spec]]
name = "startup"
figure = "startup.t90_us"
max = 3
unit = "us"
at = {band = 1}
samples = 2
about = "swing within 90% after EN rises"

[[spec]]
name = "standby_current"
figure = "standby.idd_ma"
max = 0.3
unit = "mA"
at = {band = 0}
about = "supply current with EN = 0"

[[spec]]
name = "pushing_step"
figure = "push.mhz_per_v_step"
max = 40
unit = "MHz/V"
at = {band = 0}
about = "frequency shift 1 us after a 60 mV supply step"

[[spec]]
name = "model_agreement"
figure = "model.err_pct"
max = 1
unit = "%"
at = {band = 0}
about = "model against the transistors"

[[spec]]
name = "pn_1m_stretch"
figure = "pn.l1m_dbc"
max = -122
unit = "dBc/Hz"
at = {band = 0}
stretch = true
about = "phase noise at 1 MHz at typical (estimate)"
