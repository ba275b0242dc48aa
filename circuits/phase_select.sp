* phase_select placeholder
.subckt phase_select vdd vss
Rdummy vdd vss 1meg
.ends phase_select
