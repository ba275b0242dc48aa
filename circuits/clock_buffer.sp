* clock_buffer placeholder
.subckt clock_buffer vdd vss
Rdummy vdd vss 1meg
.ends clock_buffer
