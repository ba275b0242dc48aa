* =============================================================================
* loop_mash2.sp  mash2 through d_cosim with kit buffers
* =============================================================================
* The modulator's outputs change 150 ps after div_clk rises, after the
* counter has loaded the old value on the same edge.

Vrst_n   rst_n  0  pwl(0 0 10p 0 30p {vdd})
Abits    [div_clk rst_n]  [mod_clk mod_rst_n]  mod_in
Amash2   [mod_clk mod_rst_n]  [mod_m2 mod_m1 mod_m0 mod_s1 mod_s0]  mod_cosim
Alevels  [mod_m2 mod_m1 mod_m0 mod_s1 mod_s0]  [raw_m2 raw_m1 raw_m0 raw_s1 raw_s0]  mod_out
xbuf_m2  0 vdd raw_m2 m2 BUFx2_ASAP7_75t_R
xbuf_m1  0 vdd raw_m1 m1 BUFx2_ASAP7_75t_R
xbuf_m0  0 vdd raw_m0 m0 BUFx2_ASAP7_75t_R
xbuf_s1  0 vdd raw_s1 s1 BUFx2_ASAP7_75t_R
xbuf_s0  0 vdd raw_s0 s0 BUFx2_ASAP7_75t_R

.model mod_in     adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model mod_cosim  d_cosim    (simulation="ivlng" sim_args=["mash2_cosim.vvp"] delay=150p)
.model mod_out    dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                             t_rise=20p t_fall=20p)
