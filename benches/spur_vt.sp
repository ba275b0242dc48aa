Mitrel spur bench: threshold shift of delvtrand
* =============================================================================
* spur_vt.sp  Gate voltage for a fixed current with and without delvtrand
* =============================================================================
* Fields between @ signs are filled in by benches/spur.py.

.include @HEADER@

Vg       g      0  0.3
Vdn      dn     0  0.05
Vdn_s    dn_s   0  0.05
Nn       dn     g     0      0      nmos_lvt  l=20n  nfin=1
Nn_s     dn_s   g     0      0      nmos_lvt  l=20n  nfin=1  delvtrand=@SHIFT@

Vs       s      0  {vdd}
Egp      gp     0  s  g  1
Vdp      dp     0  {vdd-0.05}
Vdp_s    dp_s   0  {vdd-0.05}
Np       dp     gp    s      s      pmos_lvt  l=20n  nfin=1
Np_s     dp_s   gp    s      s      pmos_lvt  l=20n  nfin=1  delvtrand=@SHIFT@

.control
dc Vg 0.1 0.5 0.001
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ i(vdn) i(vdn_s) i(vdp) i(vdp_s)
.endc

.end
