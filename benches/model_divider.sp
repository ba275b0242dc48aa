Mitrel model bench: divider delay and wake delay
* =============================================================================
* model_divider.sp  Divider delay and first edge after release
* =============================================================================
* Fields between @ signs are filled in by benches/model.py, which also sets
* the maximum step (3 ps, see DIVIDER_STEP there).

.include @HEADER@
.include @NETLIST@

.param period = @PERIOD_FAST@
.param release = @RELEASE@

Vdd      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Oscillator stand-in: 15 ps edges through inverters
* -----------------------------------------------------------------------------
* outb is one inverter earlier than out, as in the vco. The source reaches the
* gates through 100 ohm because a bare source on a gate stalled trap at ss.
Vclk     clk_pulse 0       pulse(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
Rclk     clk_pulse clk_src 100
Npd1     clk_mid  clk_src  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nnd1     clk_mid  clk_src  0    0    nmos_lvt  l=20n  nfin=4
Npd2     outb     clk_mid  vdd  vdd  pmos_lvt  l=20n  nfin=6
Nnd2     outb     clk_mid  0    0    nmos_lvt  l=20n  nfin=6
Npd3     out      outb     vdd  vdd  pmos_lvt  l=20n  nfin=6
Nnd3     out      outb     0    0    nmos_lvt  l=20n  nfin=6

* -----------------------------------------------------------------------------
* Enable and ratio 4M + S = 12
* -----------------------------------------------------------------------------
Ven      en_src   0        pwl(0 0 {release-10p} 0 {release+10p} {vdd})
Ren      en_src   en_div   1k
Vhigh    high     0        {vdd}
Rm2      0        m2       2k
Rm1      high     m1       2k
Rm0      high     m0       2k
Rs1      0        s1       2k
Rs0      0        s0       2k

* -----------------------------------------------------------------------------
* Divider chain with the buffer and pfd as loads
* -----------------------------------------------------------------------------
xbuffer  vdd 0 high out clk_out clock_buffer
xdiv1    vdd 0 en_div out outb i1 ib1 q1 qb1 div2
xdiv2    vdd 0 en_div i1 ib1 p0 p180 p90 p270 div2
xselect  vdd 0 en_div p0 p90 p180 p270 swallow prescaled phase_select
xcounter vdd 0 en_div prescaled m2 m1 m0 s1 s0 tc swallow modulus_counter
xretime  vdd 0 prescaled tc div_clk retime
xpfd     vdd 0 0 0 div_clk up upb dn dnb pfd
Ctree    clk_out   0 20f

Cw_out       out       0 {1f*wire_scale}
Cw_outb      outb      0 {1f*wire_scale}
Cw_en        en_div    0 {1f*wire_scale}
Cw_i1        i1        0 {1f*wire_scale}
Cw_ib1       ib1       0 {1f*wire_scale}
Cw_q1        q1        0 {1f*wire_scale}
Cw_qb1       qb1       0 {1f*wire_scale}
Cw_p0        p0        0 {1f*wire_scale}
Cw_p90       p90       0 {1f*wire_scale}
Cw_p180      p180      0 {1f*wire_scale}
Cw_p270      p270      0 {1f*wire_scale}
Cw_swallow   swallow   0 {1f*wire_scale}
Cw_prescaled prescaled 0 {1f*wire_scale}
Cw_tc        tc        0 {1f*wire_scale}
Cw_div       div_clk   0 {1f*wire_scale}
Cw_m2        m2        0 {1f*wire_scale}
Cw_m1        m1        0 {1f*wire_scale}
Cw_m0        m0        0 {1f*wire_scale}
Cw_s1        s1        0 {1f*wire_scale}
Cw_s0        s0        0 {1f*wire_scale}

.control
set wr_singlescale
set wr_vecnames

* uic skips the operating point, which fails at -40 C where stacked nodes
* float. en_div is low until the release, which sets every state first.
tran @STEP@ @STOP_FAST@ 0 @STEP@ uic
rusage traniter tranpoints
wrdata @WAVE_FAST@ v(out) v(clk_out) v(div_clk)

alterparam period = @PERIOD_SLOW@
reset
tran @STEP@ @STOP_SLOW@ 0 @STEP@ uic
rusage traniter tranpoints
wrdata @WAVE_SLOW@ v(out) v(clk_out) v(div_clk)
.endc

.end
