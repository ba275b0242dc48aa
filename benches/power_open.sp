Mitrel power bench: whole deck open loop from its operating point
* =============================================================================
* power_open.sp  Ring and dividers running with the detector off
* =============================================================================
* Fields between @ signs are filled in by benches/power.py. The core copy
* holds vtune at vhold by a source, and the bias cell and the ring's gate
* filter start from the .ic lines that the bench adds, as in power_run.sp.

.include @HEADER@
.include @NETLIST@
.include @CORE@
.param vhold=@VTUNE@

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
* Ratio 20, held
* -----------------------------------------------------------------------------
Vm2      m2_src   0  {vdd}
Vm1      m1_src   0  0
Vm0      m0_src   0  {vdd}
Vs1      s1_src   0  0
Vs0      s0_src   0  0
Rm2      m2_src   m2  2k
Rm1      m1_src   m1  2k
Rm0      m0_src   m0  2k
Rs1      s1_src   s1  2k
Rs0      s0_src   s0  2k

* -----------------------------------------------------------------------------
* Reference driver, timed here against its source
* -----------------------------------------------------------------------------
Vref     ref_pulse   0  pulse(0 {vdd} 1n @REF_EDGE@ @REF_EDGE@ @REF_HIGH@ @REF_PERIOD@)
Rref     ref_pulse   ref_source  200
Nref1n   ref_b  ref_source  0    0    nmos_rvt  l=20n  nfin=2
Nref1p   ref_b  ref_source  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nref2n   ref    ref_b       0    0    nmos_rvt  l=20n  nfin=4
Nref2p   ref    ref_b       vdd  vdd  pmos_rvt  l=20n  nfin=4

* -----------------------------------------------------------------------------
* Core, detector off
* -----------------------------------------------------------------------------
xcore    vdd 0 ref on off on wake on wake coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim5 trim4 trim3 trim2 trim1 trim0 off off
+        off m2 m1 m0 s1 s0 clk_out div_clk hi lo mitrel_core
Ctree    clk_out  0  20f

.options abstol=1e-10 itl4=30 klu gminsteps=0
.tran @STEP@ @STOP@ 0 @STEP@
.save v(xcore.out) v(div_clk) v(ref_source) v(ref) v(m2) v(m1) v(m0) v(s1) v(s0)

.control
set norefvalue
run
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(xcore.out) v(div_clk) v(ref_source) v(ref) v(m2) v(m1) v(m0) v(s1) v(s0)
rusage all
.endc

.end
