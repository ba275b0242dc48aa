* modulus_counter placeholder
.subckt modulus_counter vdd vss
Rdummy vdd vss 1meg
.ends modulus_counter
