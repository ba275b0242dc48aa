* =============================================================================
* bias.sp  Constant-gm bias with start-up and enable
* =============================================================================

.subckt bias vdd vss en ib_cp ib_vco ib_pre

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
Nenb_p  enb     en   vdd  vdd  pmos_rvt  l=20n  nfin=1   $ 1 fin: static level only
Nenb_n  enb     en   vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: static level only

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* Branch current about 10 uA, roughly 1/R. LVT at 40 nm keeps the PMOS diode
* plus the NMOS drain and the resistor drop under 0.665 V at ss and 125 C.
Np1     vbn     vbp  vdd  vdd  pmos_lvt  l=40n  nfin=2   $ 2 fins: mirror of Np2, 10 uA
Nn1     vbn     vbn  vss  vss  nmos_lvt  l=40n  nfin=2   $ 2 fins: reference diode, 10 uA
Np2     vbp     vbp  vdd  vdd  pmos_lvt  l=40n  nfin=2   $ 2 fins: PMOS diode, 10 uA
Nn2     vbp     vbn  ns   vss  nmos_lvt  l=40n  nfin=16  $ 16 fins: 8x density ratio for delta Vgs
Rb      ns      vss  {10k*res_scale}  $ 10k: 10 uA a branch at tt

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* The pull-up is gated by vbn itself, so it fades once the core runs.
Nsu1    su1     vbn  vdd  vdd  pmos_rvt  l=40n  nfin=1   $ 1 fin at 40 nm: weak pull-up
Nsu2    st      enb  su1  vdd  pmos_rvt  l=40n  nfin=1   $ 1 fin at 40 nm: series with Nsu1
Nsense  st      vbn  vss  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: overpowers the pull-up when running
Nsoff   st      enb  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: holds st low when disabled
Nkick   vbp     st   vbn  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: injects start current vbp to vbn

* -----------------------------------------------------------------------------
* Power-down clamps
* -----------------------------------------------------------------------------
Noffn   vbn     enb  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: clamps vbn to vss
Noffp   vbp     en   vdd  vdd  pmos_rvt  l=20n  nfin=1   $ 1 fin: clamps vbp to vdd

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
Nocp    ib_cp   vbn  vss  vss  nmos_lvt  l=40n  nfin=2   $ 2 fins: 10 uA, matches Nn1
Novco   ib_vco  vbn  vss  vss  nmos_lvt  l=40n  nfin=4   $ 4 fins: 20 uA
Nopre   ib_pre  vbn  vss  vss  nmos_lvt  l=40n  nfin=2   $ 2 fins: 10 uA

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_enb  enb  vss  {0.15f*wire_scale}
Cw_vbn  vbn  vss  {0.15f*wire_scale}
Cw_vbp  vbp  vss  {0.15f*wire_scale}
Cw_ns   ns   vss  {0.15f*wire_scale}
Cw_su1  su1  vss  {0.15f*wire_scale}
Cw_st   st   vss  {0.15f*wire_scale}

.ends bias
