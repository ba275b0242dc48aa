# =============================================================================
# crossings_config.toml  Passive-crossing corners for the report tests
# =============================================================================

include = ["tests/cases/wireload_config.toml"]

[[corner]]
name    = "slow_fast_passives"
process = "ss"
vdd     = 0.665
temp    = 125
params  = {res_scale = 0.8, cap_scale = 0.85, wire_scale = 1.0}

[[corner]]
name    = "fast_slow_passives"
process = "ff"
vdd     = 0.735
temp    = -40
params  = {res_scale = 1.2, cap_scale = 1.15, wire_scale = 1.0}
