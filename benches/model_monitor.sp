Mitrel model bench: vctrl_monitor thresholds
* =============================================================================
* model_monitor.sp  Thresholds of vctrl_monitor on nz
* =============================================================================
* Fields between @ signs are filled in by benches/model.py. Runs at a 2 ps
* maximum step: at 5 ps, the step of the monitor bench, a decision within a
* millivolt of a threshold stopped with "timestep too small".

.include @HEADER@
.include @NETLIST@

.param level = {vdd/2}
.param edge  = 20p

Vdd      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* One 4 ns strobe from 0.5 ns, and en, as from the logic
* -----------------------------------------------------------------------------
* Every node starts at its operating point, so nothing moves before the
* strobe. At tt a strobe at 0.5 ns gave every decision of one at 2 ns for 15.5
* against 25.2 s of CPU.
* Cst slows the strobe source to a 10 ps time constant. Without it the run
* stopped with "timestep too small" at the strobe edge at ff (nz 14 mV above
* the upper threshold), a source-gate pair far stiffer than the 2 ps step.
Vst      st_src   0        pulse(0 {vdd} 0.5n {edge} {edge} {4n-edge} 10n)
Rst      st_src   st_in    1k
Cst      st_in    0        10f
Ns1_p    st_a     st_in    vdd  vdd  pmos_lvt  l=20n  nfin=2
Ns1_n    st_a     st_in    0    0    nmos_lvt  l=20n  nfin=2
Ns2_p    strobe   st_a     vdd  vdd  pmos_lvt  l=20n  nfin=2
Ns2_n    strobe   st_a     0    0    nmos_lvt  l=20n  nfin=2
Ven      en_src   0        {vdd}
Ren      en_src   en       1k

* -----------------------------------------------------------------------------
* nz held on C1
* -----------------------------------------------------------------------------
Vnz      nz_src   0        {level}
Rnz      nz_src   nz       1
C1       nz       0        {68p*cap_scale}

xdut     vdd 0 en strobe nz hi lo vctrl_monitor

* track's synchroniser inputs and wire
Nlh_p    hi_l     hi       vdd  vdd  pmos_lvt  l=20n  nfin=1
Nlh_n    hi_l     hi       0    0    nmos_lvt  l=20n  nfin=1
Nll_p    lo_l     lo       vdd  vdd  pmos_lvt  l=20n  nfin=1
Nll_n    lo_l     lo       0    0    nmos_lvt  l=20n  nfin=1
Cw_hi    hi       0        {1f*wire_scale}
Cw_lo    lo       0        {1f*wire_scale}
Cw_st    strobe   0        {1f*wire_scale}
Cw_nz    nz       0        {1f*wire_scale}

* A 1e14 ohm shunt on every node made the transient collapse at the strobe
* edge whenever nz sat within a millivolt of a threshold, so none is used.
* KLU is left off, because with it the deck took 26.9 s of CPU at tt
* against 16.3 s (b0258f4).
.options abstol=1e-10

.control
* Strobes 2 ns apart move the ladder taps, which recover over about 200 ns, so
* the thresholds came out history-dependent. Each decision here starts from
* its own operating point instead, as a strobe 16 us after the last one does.
* Binary search on nz, one transient a decision.
let half = @HALF@

* =============================================================================
* Upper threshold: hi set above it
* =============================================================================
set below = "@HI_LOW@"
set above = "@HI_HIGH@"
repeat @DECISIONS@
  let middle = ($below + $above) / 2
  set level_value = "$&middle"
  alterparam level = $&middle
  reset
  tran @STEP@ 2.1n 0 @STEP@
  rusage traniter tranpoints
  meas tran decision find v(hi) at=2.0n
  let set_high = decision gt half
  if set_high
    set above = "$level_value"
  else
    set below = "$level_value"
  end
  echo "decision hi $level_value $&decision"
  let decision = -1
end
echo "monitor_hi = $below $above"

* =============================================================================
* Lower threshold: lo set below it
* =============================================================================
set below = "@LO_LOW@"
set above = "@LO_HIGH@"
repeat @DECISIONS@
  let middle = ($below + $above) / 2
  set level_value = "$&middle"
  alterparam level = $&middle
  reset
  tran @STEP@ 2.1n 0 @STEP@
  rusage traniter tranpoints
  meas tran decision find v(lo) at=2.0n
  let set_high = decision lt half
  if set_high
    set above = "$level_value"
  else
    set below = "$level_value"
  end
  echo "decision lo $level_value $&decision"
  let decision = -1
end
echo "monitor_lo = $below $above"
.endc

.end
