Mitrel spur bench: pump charge per cycle at one divided-edge offset
* =============================================================================
* spur_search.sp  Detector and pump charge against a held vctrl
* =============================================================================
* Fields between @ signs are filled in by benches/spur.py.

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Supplies and settings
* -----------------------------------------------------------------------------
Vdd      vdd        0  {vdd}
Von      on         0  {vdd}
Vwake    wake       0  pwl(0 0 0.2n 0 0.22n {vdd})

* -----------------------------------------------------------------------------
* Reference and divided clock
* -----------------------------------------------------------------------------
* Each clock passes a pair of kit-device inverters. A 200 ohm source
* impedance in their place left a stiff node that stopped the run with
* "timestep too small" at ff and -40 C.
Vref     ref_pulse  0  pulse(0 {vdd} @REF_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
Nref1n   ref_b  ref_pulse  0    0    nmos_rvt  l=20n  nfin=2
Nref1p   ref_b  ref_pulse  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nref2n   ref    ref_b      0    0    nmos_rvt  l=20n  nfin=4
Nref2p   ref    ref_b      vdd  vdd  pmos_rvt  l=20n  nfin=4
Cw_ref   ref        0  {1f*wire_scale}

Vdiv     div_pulse  0  pulse(0 {vdd} @DIV_START@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
Ndiv1n   div_b  div_pulse  0    0    nmos_rvt  l=20n  nfin=2
Ndiv1p   div_b  div_pulse  vdd  vdd  pmos_rvt  l=20n  nfin=2
Ndiv2n   div    div_b      0    0    nmos_rvt  l=20n  nfin=4
Ndiv2p   div    div_b      vdd  vdd  pmos_rvt  l=20n  nfin=4
Cw_div   div        0  {1f*wire_scale}

* -----------------------------------------------------------------------------
* Bias, detector and pump
* -----------------------------------------------------------------------------
xbias    vdd 0 on ib_cp ib_vco ib_pre  bias
Nl_vco   ib_vco  ib_vco  vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco diode load
Nl_pre   ib_pre  ib_pre  vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter diode load

xpfd     vdd 0 wake ref div up upb dn dnb  pfd
xcp      vdd 0 up upb dn dnb ib_cp @TRIM@ on vctrl  charge_pump
Cw_up    up      0  {1f*wire_scale}
Cw_upb   upb     0  {1f*wire_scale}
Cw_dn    dn      0  {1f*wire_scale}
Cw_dnb   dnb     0  {1f*wire_scale}
Cw_ib    ib_cp   0  {1f*wire_scale}

* The source stands in for the filter at the lock voltage
Vhold    vctrl   0  @VLOCK@

* Bias cell at DC
@START@

* Every node gets 1e10 ohm (70 pA at vdd), because the operating point fails
* at -40 C with 1e11 ohm for some mismatch seeds.
.options method=trap rshunt=1e10 abstol=1e-10 itl4=30
.tran @STEP@ @STOP@ 0 @STEP@
.save i(vhold)

.control
run
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ i(vhold)
rusage all
.endc

.end
