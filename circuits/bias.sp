* =============================================================================
* bias.sp  Constant-gm bias with CTAT shares for ring, pump, presets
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
* Core start-up
* -----------------------------------------------------------------------------
* The pull-up is gated by vbn itself, so it fades once the core runs.
Nsu1    su1     vbn  vdd  vdd  pmos_rvt  l=40n  nfin=1   $ 1 fin at 40 nm: weak pull-up
Nsu2    st      enb  su1  vdd  pmos_rvt  l=40n  nfin=1   $ 1 fin at 40 nm: series with Nsu1
Nsense  st      vbn  vss  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: overpowers the pull-up when running
Nsoff   st      enb  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: holds st low when disabled
Nkick   vbp     st   vbn  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: injects start current vbp to vbn

* -----------------------------------------------------------------------------
* CTAT loop
* -----------------------------------------------------------------------------
* The amplifier holds vres at the Vgs of Nvgs, so Rctat carries Vgs/R, which
* falls with temperature. Nvgs runs at twice that current and is mirrored
* into ib_vco, ib_cp and ib_pre.
Npvgs   vgs     vamp vdd  vdd  pmos_lvt  l=40n  nfin=4   $ 4 fins: twice the resistor branch, 3.7 uA
Nvgs    vgs     vgs  vss  vss  nmos_rvt  l=40n  nfin=1   $ 1 fin: Vgs 0.42 V at tt, 25 C
Npres   vres    vamp vdd  vdd  pmos_lvt  l=40n  nfin=2   $ 2 fins: 1.9 uA into Rctat
Rctat   vres    vss  {223k*res_scale}  $ 223k: ib_vco of 20 uA at tt, 25 C

* The input pair is SLVT in weak inversion, because its common mode is only
* one Vgs. That leaves the tail about 0.2 V at every corner and temperature.
Ntail   tail    vbn  vss  vss  nmos_lvt  l=40n  nfin=1   $ 1 fin: 5 uA from the core
Nina    ampm    vres tail vss  nmos_slvt l=40n  nfin=4   $ 4 fins: weak inversion at 2.5 uA
Ninb    vamp    vgs  tail vss  nmos_slvt l=40n  nfin=4   $ equal to Nina
Nlda    ampm    ampm vdd  vdd  pmos_lvt  l=40n  nfin=2   $ 2 fins: mirror load
Nldb    vamp    ampm vdd  vdd  pmos_lvt  l=40n  nfin=2   $ equal to Nlda
Camp    vamp    vdd  {200f*cap_scale}  $ dominant pole of the loop, referred to vdd

* -----------------------------------------------------------------------------
* CTAT start-up
* -----------------------------------------------------------------------------
* The loop can rest with no current while the core runs, so it has its own
* sense on vgs. The pull-up is limited by the core (vbp) and fades as vgs rises.
Nsu3    su3     vbp  vdd  vdd  pmos_lvt  l=40n  nfin=1   $ 1 fin: at most a core unit
Nsu4    stc     vgs  su3  vdd  pmos_rvt  l=40n  nfin=1   $ 1 fin: fades as vgs rises
Nsensec stc     vgs  vss  vss  nmos_lvt  l=20n  nfin=4   $ 4 fins: holds stc low once vgs is up
Nsoffc  stc     enb  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: holds stc low when disabled
Nkickc  vamp    stc  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: pulls vamp down to start the loop

* -----------------------------------------------------------------------------
* Power-down clamps
* -----------------------------------------------------------------------------
Noffn   vbn     enb  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: clamps vbn to vss
Noffp   vbp     en   vdd  vdd  pmos_rvt  l=20n  nfin=1   $ 1 fin: clamps vbp to vdd
Noffg   vgs     enb  vss  vss  nmos_rvt  l=20n  nfin=1   $ 1 fin: clamps vgs to vss
Noffa   vamp    en   vdd  vdd  pmos_rvt  l=20n  nfin=1   $ 1 fin: clamps vamp to vdd

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* ib_cp and ib_pre mix 5.2 uA of constant-gm current (+52% from -40 to 125 C
* at tt) with 5.8 uA of CTAT current (-6%), so they rise by 19.5% and offset
* the fall of the ring's gain at held codes (0.82x at tt). The loop gain set by
* a calibration then holds when the temperature moves. ib_pre takes the same
* mix, so the trim presets keep following the pump current.
Nocp_gm  ib_cp  vbn  vss  vss  nmos_lvt  l=40n  nfin=1   $ 1 fin: constant-gm share, 5.2 uA
Nocp_ct  ib_cp  vgs  vss  vss  nmos_rvt  l=40n  nfin=1   $ 1 fin: CTAT share, 3.8 uA, as Nvgs
Nocp_cl  ib_cp  vgs  vss  vss  nmos_rvt  l=80n  nfin=1   $ 1 fin at 80 nm: 2.1 uA more CTAT, sets the slope
Nopre_gm ib_pre vbn  vss  vss  nmos_lvt  l=40n  nfin=1   $ equal to Nocp_gm
Nopre_ct ib_pre vgs  vss  vss  nmos_rvt  l=40n  nfin=1   $ equal to Nocp_ct
Nopre_cl ib_pre vgs  vss  vss  nmos_rvt  l=80n  nfin=1   $ equal to Nocp_cl

* ib_vco is 1.9 uA of constant-gm current (+59% from -40 to 125 C at tt) and
* 18.1 uA of CTAT current (-5%).
* Rweight sets the weight of the two and is the one value to retune against
* the ring. With Rctat held, the change of ib_vco from -40 to 125 C at tt is
* +4.9% at 0 (a plain mirror), +2.3% at 10k, 0 at 30k, -1.5% at 60k and -4.8%
* with Novco_gm removed, while ib_vco at 25 C goes from 22.9 to 18.2 uA.
Novco_gm ib_vco vbn  sgm  vss  nmos_lvt  l=40n  nfin=1   $ 1 fin: constant-gm share
Rweight  sgm    vss  {30k*res_scale}  $ 30k: ib_vco flat within 0.7% at tt
Novco_ct ib_vco vgs  vss  vss  nmos_rvt  l=40n  nfin=5   $ 5 fins: CTAT share, 5x Nvgs

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_enb   enb   vss  {0.15f*wire_scale}
Cw_vbn   vbn   vss  {0.15f*wire_scale}
Cw_vbp   vbp   vss  {0.15f*wire_scale}
Cw_ns    ns    vss  {0.15f*wire_scale}
Cw_su1   su1   vss  {0.15f*wire_scale}
Cw_st    st    vss  {0.15f*wire_scale}
Cw_vgs   vgs   vss  {0.15f*wire_scale}
Cw_vres  vres  vss  {0.15f*wire_scale}
Cw_vamp  vamp  vss  {0.15f*wire_scale}
Cw_ampm  ampm  vss  {0.15f*wire_scale}
Cw_tail  tail  vss  {0.15f*wire_scale}
Cw_su3   su3   vss  {0.15f*wire_scale}
Cw_stc   stc   vss  {0.15f*wire_scale}
Cw_sgm   sgm   vss  {0.15f*wire_scale}

.ends bias
