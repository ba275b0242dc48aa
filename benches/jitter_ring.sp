Mitrel jitter bench: ring at the lock setting with charge kicks
* =============================================================================
* jitter_ring.sp  Ring at the lock setting, kicks and bias offsets
* =============================================================================
* Fields between @ signs are filled in by benches/jitter.py. The probe copy of
* the vco brings its three ring nodes and the starving gates out as ports and
* is otherwise the cell itself.

.include @HEADER@
.include @NETLIST@
.include @PROBE@

* -----------------------------------------------------------------------------
* Supplies and settings
* -----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vwake    wake     0  pwl(0 0 20p 0 40p {vdd})
Vtune    vtune    0  @VTUNE@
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

* -----------------------------------------------------------------------------
* Oscillator, clock tree and first divider
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre @BIAS@
xvco     vdd 0 vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 wake out outb ring1 ring2 ring3
+        nbias pbias nbias0 pbias0 nbias1 pbias1 nbias10 pbias10 vco_probe
xbuffer  vdd 0 vdd out clk_out @CLOCK_BUFFER@
xdiv1    vdd 0 wake out outb i1 ib1 q1 qb1 @DIV2@
Ctree    clk_out  0  20f
Cw_out   out      0  {1f*wire_scale}
Cw_outb  outb     0  {1f*wire_scale}
Cw_i1    i1       0  {1f*wire_scale}
Cw_ib1   ib1      0  {1f*wire_scale}
Cw_q1    q1       0  {1f*wire_scale}
Cw_qb1   qb1      0  {1f*wire_scale}

* -----------------------------------------------------------------------------
* Charge kicks into ring1 and steady offsets into the starving gates
* -----------------------------------------------------------------------------
* The kicks are Gaussian pulses of a behavioural source, because a PWL kick
* of 4 or 8 ps stopped the run with a time step too small at tt.
@KICKS@
Inbias   0        nbias   @NBIAS@
Ipbias   0        pbias   @PBIAS@
Inbias0  0        nbias0  @NBIAS0@
Ipbias0  0        pbias0  @PBIAS0@
Inbias1  0        nbias1  @NBIAS1@
Ipbias1  0        pbias1  @PBIAS1@
Inbias10 0        nbias10 @NBIAS10@
Ipbias10 0        pbias10 @PBIAS10@

* -----------------------------------------------------------------------------
* Bias cell and ring gate filter at DC
* -----------------------------------------------------------------------------
@START@

.options abstol=1e-10 itl4=30 klu gminsteps=0
.tran @STEP@ @STOP@ 0 @STEP@
.save v(ring1) v(ring2) v(ring3) v(xvco.bias_gate) @GATES@

.control
set norefvalue
run
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ring1) v(ring2) v(ring3) v(xvco.bias_gate) @GATES@
rusage all
.endc

.end
