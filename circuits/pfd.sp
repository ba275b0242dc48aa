* pfd placeholder
.subckt pfd vdd vss
Rdummy vdd vss 1meg
.ends pfd
