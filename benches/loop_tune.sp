Mitrel loop bench: oscillator frequency at one setting
* =============================================================================
* loop_tune.sp  Oscillator tuning point on its real loads
* =============================================================================
* Fields between @ signs are filled in by benches/loop.py.

.include @HEADER@
.include @NETLIST@
.include @STANDINS@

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
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 wake out outb @VCO@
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
* Bias cell and ring gate filter at DC
* -----------------------------------------------------------------------------
@START@

* Gate-only sources carry picoamps, near the default abstol, so abstol is
* raised and more iterations are allowed.
* The run starts with uic and the ring disabled, because the operating point
* fails at ff and -40 C at coarse 01 with gmin and source stepping. The bias
* cell and the gate filter start from their own operating point above, and
* every other node from 0 V.
.options abstol=1e-10 itl4=30 klu
.tran @STEP@ @TUNE_STOP@ 0 @STEP@ uic
.save v(out)

.control
set norefvalue
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(out)
.endc

.end
