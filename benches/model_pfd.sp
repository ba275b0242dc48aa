Mitrel model bench: pfd reset pulse into the pump
* =============================================================================
* model_pfd.sp  Reset pulse of the pfd loaded by the pump
* =============================================================================
* Fields between @ signs are filled in by benches/model.py. Runs at a 1 ps
* maximum step, the step at which the pfd bench converged.

.include @HEADER@
.include @NETLIST@

.param period = 1n
.param edge   = 15p

Vdd      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* ref and div together at 1 GHz through inverters
* -----------------------------------------------------------------------------
Vref     ref_src  0        pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vdiv     div_src  0        pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Rref     ref_src  ref_in   100
Rdiv     div_src  div_in   100
Nr1_p    ref_a    ref_in   vdd  vdd  pmos_rvt  l=20n  nfin=2
Nr1_n    ref_a    ref_in   0    0    nmos_rvt  l=20n  nfin=2
Nr2_p    ref      ref_a    vdd  vdd  pmos_rvt  l=20n  nfin=2
Nr2_n    ref      ref_a    0    0    nmos_rvt  l=20n  nfin=2
Nd1_p    div_a    div_in   vdd  vdd  pmos_rvt  l=20n  nfin=2
Nd1_n    div_a    div_in   0    0    nmos_rvt  l=20n  nfin=2
Nd2_p    div      div_a    vdd  vdd  pmos_rvt  l=20n  nfin=2
Nd2_n    div      div_a    0    0    nmos_rvt  l=20n  nfin=2

* -----------------------------------------------------------------------------
* Detector, pump at trim 40 into vdd/2, bias
* -----------------------------------------------------------------------------
Vhigh    high     0        {vdd}
Rt5      high     trim5    1k
Rt4      0        trim4    1k
Rt3      high     trim3    1k
Rt2      0        trim2    1k
Rt1      0        trim1    1k
Rt0      0        trim0    1k
xbias    vdd 0 high ib_cp ib_vco ib_pre bias
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco termination diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter termination diode
xpfd     vdd 0 high ref div up upb dn dnb pfd
xpump    vdd 0 up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 high vctrl charge_pump
Vctrl    vctrl    0        {vdd/2}

Cw_ref   ref      0        {1f*wire_scale}
Cw_div   div      0        {1f*wire_scale}
Cw_up    up       0        {1f*wire_scale}
Cw_upb   upb      0        {1f*wire_scale}
Cw_dn    dn       0        {1f*wire_scale}
Cw_dnb   dnb      0        {1f*wire_scale}
Cw_ib    ib_cp    0        {1f*wire_scale}

* The -40 C operating point failed at ff even with a 1e13 ohm shunt on every
* node, so the run starts from zero (uic). The first cycle clears the state
* and is not read. The bias cell starts at its operating point, because from
* zero it takes up to 12 ns (bias bench).
@START@
.tran @STEP@ 4.4n 0 @STEP@ uic

.control
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(up) v(dn) v(ref) v(div)
.endc

.end
