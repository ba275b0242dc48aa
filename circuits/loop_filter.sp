* loop_filter placeholder
.subckt loop_filter vdd vss
Rdummy vdd vss 1meg
.ends loop_filter
