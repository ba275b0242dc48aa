* =============================================================================
* pfd.sp  Tri-state precharge phase-frequency detector with reset delay
* =============================================================================

.subckt pfd vdd vss en ref div up upb dn dnb

* -----------------------------------------------------------------------------
* Reference side
* -----------------------------------------------------------------------------
* xu is armed while ref is low and fires yu on the rising edge. Both nodes are
* dynamic and hold their level for up to one reference period.
Nur_p   ur   rst  vdd  vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: precharge stack
Nuc_p   xu   ref  ur   vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: precharge stack
Nur_n   xu   rst  vss  vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: disarm on reset
Nuy_p   yu   xu   vdd  vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: restore yu on reset
Nuc_n   yu   ref  uy   vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: fast fire on ref edge
Nux_n   uy   xu   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: series with Nuc_n

Nup_p   up   yu   vdd  vdd  pmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire
Nup_n   up   yu   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire
Nupb_p  upb  up   vdd  vdd  pmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire
Nupb_n  upb  up   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire

* -----------------------------------------------------------------------------
* Divider side
* -----------------------------------------------------------------------------
Ndr_p   dr   rst  vdd  vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: precharge stack
Ndc_p   xd   div  dr   vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: precharge stack
Ndr_n   xd   rst  vss  vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: disarm on reset
Ndy_p   yd   xd   vdd  vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: restore yd on reset
Ndc_n   yd   div  dy   vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: fast fire on div edge
Ndx_n   dy   xd   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: series with Ndc_n

Ndn_p   dn   yd   vdd  vdd  pmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire
Ndn_n   dn   yd   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire
Ndnb_p  dnb  dn   vdd  vdd  pmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire
Ndnb_n  dnb  dn   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: switch gate and 1 fF wire

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* rsn = not((yu or yd) and en), so reset is asserted with both outputs high or
* with en low.
Nra_p   rsn  yu   ra   vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: OAI pull-up
Nrb_p   ra   yd   vdd  vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: OAI pull-up
Nre_p   rsn  en   vdd  vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: holds reset while disabled
Nra_n   rsn  yu   rb   vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: OAI pull-down
Nrb_n   rsn  yd   rb   vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: OAI pull-down
Nre_n   rb   en   vss  vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: OAI pull-down

* Delay
* The reset pulse is set by a 40 nm inverter into 1.35 fF. Corner spread of
* this delay alone nearly fills the 40 to 80 ps window, so SLVT is used here
* (LVT elsewhere) because its spread is the smallest of the three.
Nd1_p   rd   rsn  vdd  vdd  pmos_slvt  l=40n  nfin=1  $ 1 fin at 40 nm: slow stage
Nd1_n   rd   rsn  vss  vss  nmos_slvt  l=40n  nfin=1  $ 1 fin at 40 nm: slow stage
Nd2_p   rst  rd   vdd  vdd  pmos_lvt   l=20n  nfin=2  $ 2 fins: drives four reset gates
Nd2_n   rst  rd   vss  vss  nmos_lvt   l=20n  nfin=2  $ 2 fins: drives four reset gates
Crd     rd   vss  {1.35f*cap_scale}  $ sets the 56 ps reset pulse at tt

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_ur   ur   vss  {0.15f*wire_scale}
Cw_xu   xu   vss  {0.15f*wire_scale}
Cw_yu   yu   vss  {0.15f*wire_scale}
Cw_uy   uy   vss  {0.15f*wire_scale}
Cw_dr   dr   vss  {0.15f*wire_scale}
Cw_xd   xd   vss  {0.15f*wire_scale}
Cw_yd   yd   vss  {0.15f*wire_scale}
Cw_dy   dy   vss  {0.15f*wire_scale}
Cw_rsn  rsn  vss  {0.15f*wire_scale}
Cw_ra   ra   vss  {0.15f*wire_scale}
Cw_rb   rb   vss  {0.15f*wire_scale}
Cw_rd   rd   vss  {0.15f*wire_scale}
Cw_rst  rst  vss  {0.15f*wire_scale}

.ends pfd
