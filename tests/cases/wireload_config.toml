# =============================================================================
# wireload_config.toml  Small configuration for the report tests
# =============================================================================

kind = "models"
kit  = "asap7"

[models]
no_liberty = "test input of scripts/wireload.py and scripts/crossings.py"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125
params  = {res_scale = 1.2, cap_scale = 1.15, wire_scale = 1.0}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = -40
params  = {res_scale = 0.8, cap_scale = 0.85, wire_scale = 1.0}

[[bench]]
name = "block"
deck = "benches/block.sp"

[[bench]]
name    = "logic"
command = "true"
no_corners = "event-driven RTL"

[[spec]]
name   = "gain"
figure = "block.gain_db"
min    = 50.0
unit   = "dB"

[[spec]]
name    = "band"
figure  = "block.band_mhz"
min     = 4.0
max     = 6.0
unit    = "MHz"
corners = ["tt"]
reason  = "test"

[[spec]]
name   = "delay"
figure = "block.delay_ns"
max    = 2.0
unit   = "ns"
at     = {temp = [-40, 125]}

[[spec]]
name   = "logic_failures"
figure = "logic.failures"
max    = 0
corners = ["tt"]
reason = "test"

[[spec]]
name   = "jitter"
figure = "jitter.rms_ps"
max    = 25.0
unit   = "ps"
corners = ["tt"]
reason = "test"
