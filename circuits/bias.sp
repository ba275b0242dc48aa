* bias placeholder
.subckt bias vdd vss
Rdummy vdd vss 1meg
.ends bias
