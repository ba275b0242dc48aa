* charge_pump placeholder
.subckt charge_pump vdd vss
Rdummy vdd vss 1meg
.ends charge_pump
