Mitrel quadrature bench: div2 pair under mismatch
* =============================================================================
* quad_run.sp  Two div2 stages at fvco, loaded by phase_select
* =============================================================================
* Fields between @ signs are filled in by benches/quad.py. @STAGES@ is written
* at run time: two copies of the netlist's div2 with delvtrand on every device.

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @STAGES@

Vdd      vdd      0  {vdd}

* -----------------------------------------------------------------------------
* Clock at fvco through kit inverters
* -----------------------------------------------------------------------------
* clkb is one inverter ahead of clk, as outb is in the oscillator.
Vclk     clk_pulse  0  pulse(0 {vdd} @HALF@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
Rclk     clk_pulse  clk_src  100
xshape   0 vdd clk_src  clk_mid  INVx2_ASAP7_75t_R
xoutb    0 vdd clk_mid  clkb     INVx3_ASAP7_75t_R
xout     0 vdd clkb     clk      INVx3_ASAP7_75t_R
Cbuf     clk      0  1f
Cw_out   clk      0  {1f*wire_scale}
Cw_outb  clkb     0  {1f*wire_scale}

* -----------------------------------------------------------------------------
* Enable, released after the clock runs
* -----------------------------------------------------------------------------
Ven      en_pwl   0  pwl(0 0 300p 0 320p {vdd})
Ren      en_pwl   en  1k
Cw_en    en       0  {1f*wire_scale}

* -----------------------------------------------------------------------------
* Divider pair and its load
* -----------------------------------------------------------------------------
* swallow stays low, so phase_select keeps p0 on its output.
xdiv1    vdd 0 en clk clkb i1 ib1 q1 qb1 div2_first
xdiv2    vdd 0 en i1 ib1 p0 p180 p90 p270 div2_second
xselect  vdd 0 en p0 p90 p180 p270 swallow prescaled phase_select
Rswallow swallow  0  2k

* Ten gate fins of modulus_counter and retime, at 0.13 fF a fin near mid-rail.
Cclocks  prescaled  0  1.3f

Cw_i1        i1        0  {1f*wire_scale}
Cw_ib1       ib1       0  {1f*wire_scale}
Cw_q1        q1        0  {1f*wire_scale}
Cw_qb1       qb1       0  {1f*wire_scale}
Cw_p0        p0        0  {1f*wire_scale}
Cw_p90       p90       0  {1f*wire_scale}
Cw_p180      p180      0  {1f*wire_scale}
Cw_p270      p270      0  {1f*wire_scale}
Cw_swallow   swallow   0  {1f*wire_scale}
Cw_prescaled prescaled 0  {1f*wire_scale}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* uic with en low for the first 300 ps sets every latch before the clock counts.
.tran @STEP@ @STOP@ 0 @STEP@ uic
.save v(p0) v(p90) v(p180) v(p270)

.control
set norefvalue
run
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(p0) v(p90) v(p180) v(p270)
.endc

.end
