* vco placeholder
.subckt vco vdd vss
Rdummy vdd vss 1meg
.ends vco
