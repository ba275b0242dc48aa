[[bench]]
name = "clock_gate"
deck = "benches/clock_gate.sp"

[[bench]]
name = "pump"
deck = "benches/pump.sp"

[[spec]]
name = "gate_duty"
figure = "clock_gate.duty_pct"
min = 45.0
max = 55.0
unit = "%"

[[spec]]
name = "pump_match"
figure = "pump.mismatch_max_pct"
max = 5.0
unit = "%"
