name = "mitrel"
include = ["signoff/mitrel.limits.toml", "signoff/bias.toml", "signoff/logic.toml"]

[library]
cells     = ["bias", "pfd", "charge_pump", "loop_filter", "vctrl_monitor", "vco", "clock_buffer", "div2", "phase_select", "modulus_counter", "retime"]
schematic = "circuits/{cell}.sp"

[spice]
options = "method=trap"
