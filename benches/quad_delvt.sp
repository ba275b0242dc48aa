Mitrel quadrature bench: delvtrand as a threshold shift
* =============================================================================
* quad_delvt.sp  One-fin devices with and without delvtrand
* =============================================================================
* Fields between @ signs are filled in by benches/quad.py.

.include @HEADER@

Vgate    gate  0  0
Vn0      dn0   0  {vdd}
Vn1      dn1   0  {vdd}
Vp0      dp0   0  {-vdd}
Vp1      dp1   0  {-vdd}
Nn0      dn0   gate  0  0  nmos_lvt  l=20n  nfin=1
Nn1      dn1   gate  0  0  nmos_lvt  l=20n  nfin=1  delvtrand=@SHIFT@
Np0      dp0   gate  0  0  pmos_lvt  l=20n  nfin=1
Np1      dp1   gate  0  0  pmos_lvt  l=20n  nfin=1  delvtrand=@SHIFT@

.control
dc Vgate -0.8 0.8 1m
set wr_singlescale
set wr_vecnames
wrdata delvt.txt i(vn0) i(vn1) i(vp0) i(vp1)
.endc

.end
