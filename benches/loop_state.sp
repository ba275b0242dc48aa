Mitrel loop bench: held state of the whole deck before the wake
* =============================================================================
* loop_state.sp  Whole deck settled with the ring and dividers in reset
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
Vwake    wake     0  0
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
* Reference driver, held low
* -----------------------------------------------------------------------------
Rref     0      ref_source  200
Nref1n   ref_b  ref_source  0    0    nmos_rvt  l=20n  nfin=2
Nref1p   ref_b  ref_source  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nref2n   ref    ref_b       0    0    nmos_rvt  l=20n  nfin=4
Nref2p   ref    ref_b       vdd  vdd  pmos_rvt  l=20n  nfin=4

* -----------------------------------------------------------------------------
* Core, detector in reset and pump on
* -----------------------------------------------------------------------------
xcore    vdd 0 ref on off on wake on wake coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim5 trim4 trim3 trim2 trim1 trim0 off off
+        off m2 m1 m0 s1 s0 clk_out div_clk hi lo mitrel_core
Ctree    clk_out  0  20f

* -----------------------------------------------------------------------------
* Start from zero
* -----------------------------------------------------------------------------
* The operating point of this deck fails at ff and -40 C, so the run starts
* with uic. The bias cell and the ring's gate filter start from their own DC
* state, the filter at the control voltage, and every other node from 0 V.
* Nothing switches, so the step may be long. Only the last points are kept.
@START_CORE@
.ic v(xcore.vctrl)=@VCTRL@ v(xcore.nz)=@VCTRL@ v(xcore.vtune)=@VCTRL@

.options abstol=1e-10 itl4=30 klu
.tran @STATE_STEP@ @STATE_STOP@ @STATE_KEEP@ @STATE_STEP@ uic

.control
set norefvalue
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata state_wave.txt all
.endc

.end
