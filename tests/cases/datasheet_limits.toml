kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.7
temp = 27
params = {vdd_lo = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.4
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.0
temp = 85

[[spec]]
name = "psat_2v4"
about = "Full-code saturated output power into 50 ohm at 2.4 V"
figure = "pa.pout_dbm"
min = 8
unit = "dBm"
at = {vdd = 2.4}

[[spec]]
name = "supply_power_3v0"
about = "Supply power at full code and 3.0 V"
figure = "pa.ptot_mw"
max = 100
unit = "mW"
corners = ["tt"]
at = {vdd = 3.0}
reason = "stated at the typical corner"

[[spec]]
name = "iq_after_cal"
about = "I/Q mismatch after calibration, model | samples"
figure = "cal.mismatch_after_db"
max = 0.2
unit = "dB"
samples = 3
corners = ["ss_cold"]

[[spec]]
name = "flow_route"
about = "Routing violations of the logic"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]

[[spec]]
name = "psat_stretch"
about = "Saturated output power at the worst corner"
figure = "pa.pout_dbm"
min = 10
unit = "dBm"
stretch = true
