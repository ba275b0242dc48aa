* div2 placeholder
.subckt div2 vdd vss
Rdummy vdd vss 1meg
.ends div2
