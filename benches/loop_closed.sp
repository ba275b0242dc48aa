Mitrel loop bench: closed loop from the held state
* =============================================================================
* loop_closed.sp  Whole loop from the lock voltage with a phase error
* =============================================================================
* Fields between @ signs are filled in by benches/loop.py.

.include @HEADER@
.include @NETLIST@
.include @STANDINS@
.include @KITCELLS@
.include @CORE@
.include @MASH2@

* -----------------------------------------------------------------------------
* Supplies and settings
* -----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Von      on       0  {vdd}
Voff     off      0  0
Vwake    wake     0  pwl(0 0 @WAKE@ 0 @WAKE_HIGH@ {vdd})
Vcoarse1 coarse1  0  @COARSE1@
Vcoarse0 coarse0  0  @COARSE0@
Vband4   band4    0  @BAND4@
Vband3   band3    0  @BAND3@
Vband2   band2    0  @BAND2@
Vband1   band1    0  @BAND1@
Vband0   band0    0  @BAND0@
Vfine6   fine6    0  @FINE6@
Vfine5   fine5    0  @FINE5@
Vfine4   fine4    0  @FINE4@
Vfine3   fine3    0  @FINE3@
Vfine2   fine2    0  @FINE2@
Vfine1   fine1    0  @FINE1@
Vfine0   fine0    0  @FINE0@
Vtrim5   trim5    0  @TRIM5@
Vtrim4   trim4    0  @TRIM4@
Vtrim3   trim3    0  @TRIM3@
Vtrim2   trim2    0  @TRIM2@
Vtrim1   trim1    0  @TRIM1@
Vtrim0   trim0    0  @TRIM0@

* -----------------------------------------------------------------------------
* Reference, placed against the open-loop divided edges
* -----------------------------------------------------------------------------
* The source drives the gates through 200 ohm, because a bare source on a
* gate collapsed the time step at a reference edge 273 ns into the run.
Vref     ref_pulse   0  pulse(0 {vdd} @REF_DELAY@ @REF_EDGE@ @REF_EDGE@ @REF_HIGH@ @REF_PERIOD@)
Rref     ref_pulse   ref_source  200
Nref1n   ref_b  ref_source  0    0    nmos_rvt  l=20n  nfin=2
Nref1p   ref_b  ref_source  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nref2n   ref    ref_b       0    0    nmos_rvt  l=20n  nfin=4
Nref2p   ref    ref_b       vdd  vdd  pmos_rvt  l=20n  nfin=4

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* The detector leaves reset with the oscillator and dividers.
xcore    vdd 0 ref on wake on wake on wake coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim5 trim4 trim3 trim2 trim1 trim0 off off
+        off m2 m1 m0 s1 s0 clk_out div_clk hi lo mitrel_core
Ctree    clk_out  0  20f

* -----------------------------------------------------------------------------
* Held state
* -----------------------------------------------------------------------------
* Every node starts from the end of loop_state.sp, the filter nodes moved to
* the control voltage, and the run starts with uic. The whole deck's
* operating point fails at ff and -40 C even with a 10 Gohm shunt on every
* node, and a start from zero leaves the 320 ns gate filter and the pump's
* amplifiers unsettled.
@STATE@

* Gate-only sources carry picoamps, near the default abstol. Two loop runs
* collapsed the time step with trouble at such a source's branch (vref at
* 273 ns, vtrim0 at 129 ns), so abstol is raised and more iterations allowed.
* The bench sets the step (LOOP_STEP in benches/loop.py, with its evidence),
* 4 ps, which ran the ring 1035 ppm slower than 2 ps over the first 12 ns of
* loop_closed.sp at tt (d0aed41). A closed loop that stops at 4 ps is run
* again at 3 ps, together with the open loop that sets its lock voltage.
* LOOP_OPTIONS is empty, because reltol 2e-3 with 4 ps stopped the closed
* loop at ff with "timestep too small".
.options abstol=1e-10 itl4=30 klu @LOOP_OPTIONS@
.tran @LOOP_STEP@ @STOP@ 0 @LOOP_STEP@ uic
.save v(xcore.out) v(div_clk) v(ref) v(m2) v(m1) v(m0) v(s1) v(s0) v(xcore.vctrl) v(xcore.nz)
+      v(xcore.vtune) @PROBE@

.control
set norefvalue
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(ref) v(div_clk) v(xcore.out) v(m2) v(m1) v(m0) v(s1) v(s0) v(xcore.vctrl) v(xcore.nz) v(xcore.vtune) @PROBE@
.endc

.end
