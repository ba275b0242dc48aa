* retime test
.subckt retime vdd vss clk d q
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends inv
x1 d n1 vdd vss inv
x2 n1 q vdd vss inv
.ends retime
