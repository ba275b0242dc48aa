kind = "models"
kit = "asap7"

[models]
no_liberty = "test limits"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "out_low"
figure = "vco.f_low_ghz"
max = 3.4
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 4.0
unit = "MHz"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 16.0
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "jitter"
figure = "jitter.rms_ps"
max = 25.0
unit = "ps"

[[spec]]
name = "quadrature"
figure = "quad.error_deg"
max = 3.0
unit = "deg"
stretch = true
corners = ["tt"]
reason = "typical only"
