include = ["signoff/mitrel.limits.toml", "signoff/block.toml"]

[[bench]]
name = "vco"
command = "python3 benches/vco.py"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "power"
command = "python3 benches/power.py"

[[bench]]
name = "quad"
command = "python3 benches/quad.py"
