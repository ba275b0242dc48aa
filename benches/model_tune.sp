Mitrel model bench: ring tuning on its real loads at one temperature
* =============================================================================
* model_tune.sp  Ring tuning tables at one temperature
* =============================================================================
* Fields between @ signs are filled in by benches/model.py, which also writes
* the control waveforms and sets the maximum step of each deck (TUNE_STEP and
* TUNE_STEP_SLOW there).

.include @HEADER@
.include @NETLIST@

* The header's own .temp is overridden by this later line. An "option temp"
* followed by reset in a control block leaves the kit's compact model at the
* header's temperature, so every temperature gets its own deck.
.temp @TEMP@

* -----------------------------------------------------------------------------
* Supplies and enables
* -----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vwake    wake_src 0        pwl(0 0 300p 0 320p {vdd})
Rwake    wake_src wake     1k

* -----------------------------------------------------------------------------
* Settings, each through 1 kohm
* -----------------------------------------------------------------------------
@CONTROLS@

* -----------------------------------------------------------------------------
* Oscillator with its bias, buffer and first divider
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre bias
xvco     vdd 0 vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 wake out outb vco
xbuffer  vdd 0 vdd out clk_out clock_buffer
xdiv1    vdd 0 wake out outb i1 ib1 q1 qb1 div2

* loads as in the core
Ctree    clk_out  0  20f
Cw_vtune vtune    0  {1f*wire_scale}
Cw_ibvco ib_vco   0  {1f*wire_scale}
Cw_out   out      0  {1f*wire_scale}
Cw_outb  outb     0  {1f*wire_scale}
Cw_i1    i1       0  {1f*wire_scale}
Cw_ib1   ib1      0  {1f*wire_scale}
Cw_q1    q1       0  {1f*wire_scale}
Cw_qb1   qb1      0  {1f*wire_scale}

* The bias outputs that feed the pump and the filter end in their diodes.
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10  $ pump reference diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter termination diode

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The -40 C operating point failed even with a 1e14 ohm shunt on every node,
* so the run starts from zero (uic) and the ring is enabled at 0.3 ns. The
* bias cell and the ring's gate filter start at their operating point at this
* temperature, because the filter's 320 ns would outlast the run.
@START@
* Sparse 1.3 is kept. The device load takes 90% of the time here, and on
* 12 ns of this deck at tt (13092 iterations either way) the factor time
* was 1.04 s with KLU against 0.75 s, and the whole run no shorter.
.options abstol=1e-10 itl4=30
.tran @STEP@ @STOP@ 0 @STEP@ uic
.save v(out)

.control
set norefvalue
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(out)
.endc

.end
