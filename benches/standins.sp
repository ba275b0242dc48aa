* =============================================================================
* standins.sp  Behavioural stand-ins for loop debugging
* =============================================================================
* Each stand-in has the ports of its block and the name BLOCK_standin. They are
* bench models only, used by benches/loop.py --standin, never in circuits/.

* -----------------------------------------------------------------------------
* Shared digital models
* -----------------------------------------------------------------------------
.model standin_in   adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model standin_out  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                               t_rise=10p t_fall=10p)
.model standin_ff   d_dff      (clk_delay=10p set_delay=10p reset_delay=10p ic=0
+                               rise_delay=1p fall_delay=1p)
.model standin_inv  d_inverter (rise_delay=1p fall_delay=1p)
.model standin_and  d_and      (rise_delay=1p fall_delay=1p)
.model standin_xor  d_xor      (rise_delay=1p fall_delay=1p)
.model standin_or   d_or       (rise_delay=1p fall_delay=1p)
.model standin_high d_pullup   (load=1f)

* -----------------------------------------------------------------------------
* Bias: current sinks that fade out below 50 mV
* -----------------------------------------------------------------------------
.subckt bias_standin vdd vss en ib_cp ib_vco ib_pre
Bcp   ib_cp  vss  I = {10u} * u(v(en,vss) - {vdd/2}) * min(1, max(0, v(ib_cp,vss) / 0.05))
Bvco  ib_vco vss  I = {20u} * u(v(en,vss) - {vdd/2}) * min(1, max(0, v(ib_vco,vss) / 0.05))
Bpre  ib_pre vss  I = {10u} * u(v(en,vss) - {vdd/2}) * min(1, max(0, v(ib_pre,vss) / 0.05))
.ends bias_standin

* -----------------------------------------------------------------------------
* Tri-state detector with a 50 ps reset path
* -----------------------------------------------------------------------------
.subckt pfd_standin vdd vss en ref div up upb dn dnb
Ain    [ref div en]  [dref ddiv den]  standin_in
Ahigh  high  standin_high
Aup    high  dref  NULL  clear  dup  dupb  standin_ff
Adn    high  ddiv  NULL  clear  ddn  ddnb  standin_ff
Aboth  [dup ddn]  both  reset_delay
Aoff   den  off  standin_inv
Aclear [both off]  clear  standin_or
Aout   [dup dupb ddn ddnb]  [up upb dn dnb]  standin_out
.model reset_delay d_and (rise_delay=50p fall_delay=1p)
.ends pfd_standin

* -----------------------------------------------------------------------------
* Pump: trim x 1 uA, soft compliance near the rails
* -----------------------------------------------------------------------------
.subckt charge_pump_standin vdd vss up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en vctrl
Rib   vdd  ib_cp  20k
Bpump vss  vctrl  I = 1u * (32*u(v(trim5,vss) - {vdd/2}) + 16*u(v(trim4,vss) - {vdd/2})
+                          + 8*u(v(trim3,vss) - {vdd/2}) + 4*u(v(trim2,vss) - {vdd/2})
+                          + 2*u(v(trim1,vss) - {vdd/2}) + u(v(trim0,vss) - {vdd/2}))
+                     * u(v(en,vss) - {vdd/2})
+                     * (v(up,vss) / {vdd} * min(1, max(0, ({vdd} - v(vctrl,vss)) / 0.05))
+                        - v(dn,vss) / {vdd} * min(1, max(0, v(vctrl,vss) / 0.05)))
.ends charge_pump_standin

* -----------------------------------------------------------------------------
* Filter: same passives, presets through 10k
* -----------------------------------------------------------------------------
.subckt loop_filter_standin vdd vss vctrl vtune nz preset1 preset0 ib_pre
Rib   vdd    ib_pre  20k
R1    vctrl  nz      {5.6k*res_scale}
C1    nz     vss     {68p*cap_scale}
C2    vctrl  vss     {1.4p*cap_scale}
R3    vctrl  vtune   {20k*res_scale}
C3    vtune  vss     {0.66p*cap_scale}

* preset 01 low, 10 middle, 11 high
Bpre  vctrl  vss  I = (1 - (1 - u(v(preset1,vss) - {vdd/2})) * (1 - u(v(preset0,vss) - {vdd/2})))
+                   * (v(vctrl,vss) - {vdd/2}
+                      - 0.05 * u(v(preset0,vss) - {vdd/2}) * (2 * u(v(preset1,vss) - {vdd/2}) - 1))
+                   / 10k
.ends loop_filter_standin

* -----------------------------------------------------------------------------
* Centring monitor: comparators at vdd/2 +- 50 mV, read on strobe
* -----------------------------------------------------------------------------
.subckt vctrl_monitor_standin vdd vss en strobe nz hi lo
Ain    [strobe en]  [dstrobe den]  standin_in
Aupper [nz]  [above]  upper_threshold
Alower [nz]  [not_below]  lower_threshold
Abelow not_below  below  standin_inv
Aoff   den  off  standin_inv
Ahi    above  dstrobe  NULL  off  dhi  dhib  standin_ff
Alo    below  dstrobe  NULL  off  dlo  dlob  standin_ff
Aout   [dhi dlo]  [hi lo]  standin_out
.model upper_threshold adc_bridge (in_low={vdd/2 + 0.05} in_high={vdd/2 + 0.05}
+                                  rise_delay=1p fall_delay=1p)
.model lower_threshold adc_bridge (in_low={vdd/2 - 0.05} in_high={vdd/2 - 0.05}
+                                  rise_delay=1p fall_delay=1p)
.ends vctrl_monitor_standin

* -----------------------------------------------------------------------------
* Oscillator: phase integrator, 1 V of phase is one cycle
* -----------------------------------------------------------------------------
* The centre frequency is 3 GHz x (1 + coarse/2) x (1 + band/25) x (1 + 0.08%
* a fine step from 64), and the gain 0.31/V of it (1.5 GHz/V at 4.8 GHz). The
* phase current is held off at the operating point, so the phase node starts
* at zero.
.subckt vco_standin vdd vss vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out outb
Rib   vdd  ib_vco  20k
Bfreq freq 0  V = 3 * (1 + 0.5 * (2*u(v(coarse1,vss) - {vdd/2}) + u(v(coarse0,vss) - {vdd/2})))
+               * (1 + 0.04 * (16*u(v(band4,vss) - {vdd/2}) + 8*u(v(band3,vss) - {vdd/2})
+                              + 4*u(v(band2,vss) - {vdd/2}) + 2*u(v(band1,vss) - {vdd/2})
+                              + u(v(band0,vss) - {vdd/2})))
+               * (1 + 0.0008 * (64*u(v(fine6,vss) - {vdd/2}) + 32*u(v(fine5,vss) - {vdd/2})
+                                + 16*u(v(fine4,vss) - {vdd/2}) + 8*u(v(fine3,vss) - {vdd/2})
+                                + 4*u(v(fine2,vss) - {vdd/2}) + 2*u(v(fine1,vss) - {vdd/2})
+                                + u(v(fine0,vss) - {vdd/2}) - 64))
+               * (1 + 0.31 * (v(vtune,vss) - {vdd/2}))
+               * u(v(en,vss) - {vdd/2})
Bphase 0  phase  I = v(freq) * u(time - 1f)
Cphase phase  0  1n
Rphase phase  0  1e15
Bout   out   vss  V = {vdd} * 0.5 * (1 + tanh(12 * sin(2 * pi * v(phase))))
Boutb  outb  vss  V = {vdd} * 0.5 * (1 - tanh(12 * sin(2 * pi * v(phase))))
.ends vco_standin

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
.subckt clock_buffer_standin vdd vss en in out
Bout  out  vss  V = {vdd} * 0.5 * (1 + tanh(40 * (v(in,vss) - {vdd/2}))) * u(v(en,vss) - {vdd/2})
.ends clock_buffer_standin

* -----------------------------------------------------------------------------
* Divide-by-two: i moves on the falling clock, q on the rising one
* -----------------------------------------------------------------------------
.subckt div2_standin vdd vss en clk clkb i ib q qb
Ain     [clk clkb en]  [dclk dclkb den]  standin_in
Aoff    den  off  standin_inv
Amaster dqb  dclkb  NULL  off  di  dib  standin_ff
Aslave  di   dclk   NULL  off  dq  dqb  standin_ff
Aout    [di dib dq dqb]  [i ib q qb]  standin_out
.ends div2_standin

* -----------------------------------------------------------------------------
* Phase selection: one move per request, on the next phase's rising edge
* -----------------------------------------------------------------------------
* A move is made at the rising edge of the next lagging phase while the
* selected phase is still high, so the output never glitches. The flag
* "moved" blocks the edge after a move, which stands in for re-arming on the
* output's next rising edge.
.subckt phase_select_standin vdd vss en p0 p90 p180 p270 swallow out
Ain     [p0 p90 p180 p270 swallow en]  [d0 d1 d2 d3 dswallow den]  standin_in
Aoff    den  off  standin_inv
Aselect [d0 d1 d2 d3 sel0 sel1]  dout   select_lut
Anext   [d0 d1 d2 d3 sel0 sel1]  next   next_lut
Aarmed  moved  armed  standin_inv
Amove   [dswallow armed]  move  standin_and
Acarry  [sel0 move]  carry  standin_and
Asum0   [sel0 move]  sel0_next  standin_xor
Asum1   [sel1 carry]  sel1_next  standin_xor
Asel0   sel0_next  next  NULL  off  sel0  sel0b   standin_ff
Asel1   sel1_next  next  NULL  off  sel1  sel1b   standin_ff
Amoved  move       next  NULL  off  moved movedb  standin_ff
Aout    [dout]  [out]  standin_out
.model select_lut d_lut (rise_delay=2p fall_delay=2p
+ table_values="0101010101010101001100110011001100001111000011110000000011111111")
.model next_lut   d_lut (rise_delay=2p fall_delay=2p
+ table_values="0011001100110011000011110000111100000000111111110101010101010101")
.ends phase_select_standin

* -----------------------------------------------------------------------------
* Modulus counter: counts M prescaler cycles down, swallows in the first S
* -----------------------------------------------------------------------------
* The count c runs M, M-1 .. 1, and tc is high while c is 1 (or 0 after
* reset), so the load and the retimed rise of div_clk fall on the same edge.
.subckt modulus_counter_standin vdd vss en clk m2 m1 m0 s1 s0 tc swallow
Ain     [clk m2 m1 m0 s1 s0 en]  [dclk dm2 dm1 dm0 ds1 ds0 den]  standin_in
Aoff    den  off  standin_inv
Ac0n    [c0 c1 c2 dm0 dm1 dm2]  c0n  c0_lut
Ac1n    [c0 c1 c2 dm0 dm1 dm2]  c1n  c1_lut
Ac2n    [c0 c1 c2 dm0 dm1 dm2]  c2n  c2_lut
Ar0n    [c0 c1 c2 r0 r1 ds0 ds1]  r0n  r0_lut
Ar1n    [c0 c1 c2 r0 r1 ds0 ds1]  r1n  r1_lut
Ac0     c0n  dclk  NULL  off  c0  c0b  standin_ff
Ac1     c1n  dclk  NULL  off  c1  c1b  standin_ff
Ac2     c2n  dclk  NULL  off  c2  c2b  standin_ff
Ar0     r0n  dclk  NULL  off  r0  r0b  standin_ff
Ar1     r1n  dclk  NULL  off  r1  r1b  standin_ff
Atc     [c0 c1 c2]  dtc  tc_lut
Aswal   [r0 r1]  dswallow  standin_or
Aout    [dtc dswallow]  [tc swallow]  standin_out
.model c0_lut d_lut (rise_delay=2p fall_delay=2p
+ table_values="0010101011101010001010101110101000101010111010100010101011101010")
.model c1_lut d_lut (rise_delay=2p fall_delay=2p
+ table_values="0001100100011001110110011101100100011001000110011101100111011001")
.model c2_lut d_lut (rise_delay=2p fall_delay=2p
+ table_values="0000011100000111000001110000011111000111110001111100011111000111")
.model r0_lut d_lut (rise_delay=2p fall_delay=2p
+ table_values="00000000000000000011111100000000110000001100000011111111110000000000000000000000001111110000000011000000110000001111111111000000")
.model r1_lut d_lut (rise_delay=2p fall_delay=2p
+ table_values="00000000000000000000000000111111000000000000000000000000001111111100000011000000110000001111111111000000110000001100000011111111")
.model tc_lut d_lut (rise_delay=2p fall_delay=2p table_values="11000000")
.ends modulus_counter_standin

* -----------------------------------------------------------------------------
* Retime flop
* -----------------------------------------------------------------------------
.subckt retime_standin vdd vss clk d q
Ain   [clk d]  [dclk dd]  standin_in
Aff   dd  dclk  NULL  NULL  dq  dqb  standin_ff
Aout  [dq]  [q]  standin_out
.ends retime_standin

* -----------------------------------------------------------------------------
* Filter replaced by a held control voltage (open-loop runs)
* -----------------------------------------------------------------------------
.subckt loop_filter_hold vdd vss vctrl vtune nz preset1 preset0 ib_pre
Rib   vdd    ib_pre  20k
Vhold vtune  vss     {vhold}
Rctrl vctrl  vtune   1k
Rnz   nz     vtune   1k
.ends loop_filter_hold

* =============================================================================
* Event-driven oscillator and divider chain
* =============================================================================
* The _event stand-ins keep the nets between the oscillator and the retime flop
* digital, so a deck that uses them must drop the wire loads of outb, i1, ib1,
* q1, qb1, p0, p90, p180, p270, swallow, prescaled and tc. Only out, div_clk
* and the enables and ratio bits stay analog. Each delay is a parameter, the
* output edge at mid-rail after the clocking edge, so that a bench can set it
* from a transistor measurement. Every event delay is 1 ps or more, because
* XSPICE raises a smaller one to its 1 ps limit.

.model event_in    adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model event_inv   d_inverter (rise_delay=1p fall_delay=1p)
.model event_and   d_and      (rise_delay=1p fall_delay=1p)
.model event_high  d_pullup   (load=1f)

* -----------------------------------------------------------------------------
* Oscillator: frequency on a straight line through (v1, f1) and (v2, f2)
* -----------------------------------------------------------------------------
* out is analog for the loads and the count, outb is digital. d_osc runs from
* time zero, so the gate opens on a rising edge of the ring, the first after
* en has been high for start, and the first pulse is a whole one.
.subckt vco_event vdd vss vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out outb
+ params: v1=0.3 f1=4.8e9 v2=0.4 f2=5.0e9 start=0.5n edge=10p
Rib   vdd    ib_vco  20k
Aen   [en]   [den]   event_in
Alate den    late    start_delay
Aring vtune  ring    ring_osc
Aon   late   ring    NULL  NULL  on  onb  ring_flop
Agate [ring on]  dout  event_and
Ainv  dout   outb    event_inv
Aout  [dout] [out]   ring_out
.model start_delay d_buffer (rise_delay={start} fall_delay=1p)
.model ring_flop   d_dff  (clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                          rise_delay=1p fall_delay=1p)
.model ring_osc d_osc   (cntl_array=[{v1} {v2}] freq_array=[{f1} {f2}] duty_cycle=0.5
+                        init_phase=0 rise_delay=1p fall_delay=1p)
.model ring_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise={edge} t_fall={edge})
.ends vco_event

* -----------------------------------------------------------------------------
* Divide-by-two: i moves on the rising clock, q on the falling one
* -----------------------------------------------------------------------------
* Rise and fall of each output have their own delay, because the weak hold
* devices of the latches make the transistor outputs rise slower than they
* fall. div2_event is clocked by a digital clk, div2_event_clkb by a digital
* clkb where clk is analog (the first stage behind the oscillator). Neither
* may be clocked by the complement of a div2_event output, whose edges are
* skewed by the difference of rise and fall.
.subckt div2_event vdd vss en clk clkb i ib q qb
+ params: i_rise=25p i_fall=10p q_rise=20p q_fall=5p
Aen     [en]  [den]  event_in
Aoff    den   off    event_inv
Aclkb   clk   clock_b  event_inv
Amaster qb    clk      NULL  off  i  ib  master_flop
Aslave  i     clock_b  NULL  off  q  qb  slave_flop
.model master_flop d_dff (clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                         rise_delay={i_rise - 1e-12} fall_delay={i_fall - 1e-12})
.model slave_flop  d_dff (clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                         rise_delay={q_rise - 2e-12} fall_delay={q_fall - 2e-12})
.ends div2_event

.subckt div2_event_clkb vdd vss en clk clkb i ib q qb
+ params: i_rise=25p i_fall=10p q_rise=20p q_fall=5p
Aen     [en]  [den]  event_in
Aoff    den   off    event_inv
Aclk    clkb  clock  event_inv
Amaster qb    clock  NULL  off  i  ib  master_flop
Aslave  i     clkb   NULL  off  q  qb  slave_flop
.model master_flop d_dff (clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                         rise_delay={i_rise - 2e-12} fall_delay={i_fall - 2e-12})
.model slave_flop  d_dff (clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                         rise_delay={q_rise - 1e-12} fall_delay={q_fall - 1e-12})
.ends div2_event_clkb

* -----------------------------------------------------------------------------
* Phase selection, digital phases in and out
* -----------------------------------------------------------------------------
* The selection logic is that of phase_select_standin. rise and fall run from
* the selected phase's edges to those of out, move from the next phase's
* rising edge to the new selection.
.subckt phase_select_event vdd vss en p0 p90 p180 p270 swallow out
+ params: rise=30p fall=30p move=12p
Aen     [en]  [den]  event_in
Aoff    den  off  event_inv
Aselect [p0 p90 p180 p270 sel0 sel1]  out   select_lut
Anext   [p0 p90 p180 p270 sel0 sel1]  next  next_lut
Aarmed  moved  armed  event_inv
Amove   [swallow armed]  advance  event_and
Acarry  [sel0 advance]  carry  event_and
Asum0   [sel0 advance]  sel0_next  select_xor
Asum1   [sel1 carry]  sel1_next  select_xor
Asel0   sel0_next  next  NULL  off  sel0   sel0b   select_flop
Asel1   sel1_next  next  NULL  off  sel1   sel1b   select_flop
Amoved  advance    next  NULL  off  moved  movedb  select_flop
.model select_xor  d_xor (rise_delay=1p fall_delay=1p)
.model select_flop d_dff (clk_delay={move - 3e-12} set_delay=1p reset_delay=1p ic=0
+                         rise_delay=1p fall_delay=1p)
.model select_lut  d_lut (rise_delay={rise} fall_delay={fall}
+ table_values="0101010101010101001100110011001100001111000011110000000011111111")
.model next_lut    d_lut (rise_delay=1p fall_delay=1p
+ table_values="0011001100110011000011110000111100000000111111110101010101010101")
.ends phase_select_event

* -----------------------------------------------------------------------------
* Modulus counter, digital clock, tc and swallow
* -----------------------------------------------------------------------------
* The count logic is that of modulus_counter_standin. delay runs from the
* rising clock to the swallow request and to tc. Reset leaves the count at 2,
* so that the first divided edge follows the second prescaler edge after en,
* as in the transistor counter.
.subckt modulus_counter_event vdd vss en clk m2 m1 m0 s1 s0 tc swallow params: delay=40p
Ain     [m2 m1 m0 s1 s0 en]  [dm2 dm1 dm0 ds1 ds0 den]  event_in
Aoff    den  off  event_inv
Ac0n    [c0 c1 c2 dm0 dm1 dm2]  c0n  c0_lut
Ac1n    [c0 c1 c2 dm0 dm1 dm2]  c1n  c1_lut
Ac2n    [c0 c1 c2 dm0 dm1 dm2]  c2n  c2_lut
Ar0n    [c0 c1 c2 r0 r1 ds0 ds1]  r0n  r0_lut
Ar1n    [c0 c1 c2 r0 r1 ds0 ds1]  r1n  r1_lut
Ac0     c0n  clk  NULL  off  c0  c0b  count_flop
Ac1     c1n  clk  off   NULL c1  c1b  count_flop
Ac2     c2n  clk  NULL  off  c2  c2b  count_flop
Ar0     r0n  clk  NULL  off  r0  r0b  count_flop
Ar1     r1n  clk  NULL  off  r1  r1b  count_flop
Atc     [c0 c1 c2]  tc  tc_lut
Aswal   [r0 r1]  swallow  count_or
.model count_flop d_dff (clk_delay={delay - 2e-12} set_delay=1p reset_delay=1p ic=0
+                        rise_delay=1p fall_delay=1p)
.model count_or d_or (rise_delay=1p fall_delay=1p)
.model c0_lut d_lut (rise_delay=1p fall_delay=1p
+ table_values="0010101011101010001010101110101000101010111010100010101011101010")
.model c1_lut d_lut (rise_delay=1p fall_delay=1p
+ table_values="0001100100011001110110011101100100011001000110011101100111011001")
.model c2_lut d_lut (rise_delay=1p fall_delay=1p
+ table_values="0000011100000111000001110000011111000111110001111100011111000111")
.model r0_lut d_lut (rise_delay=1p fall_delay=1p
+ table_values="00000000000000000011111100000000110000001100000011111111110000000000000000000000001111110000000011000000110000001111111111000000")
.model r1_lut d_lut (rise_delay=1p fall_delay=1p
+ table_values="00000000000000000000000000111111000000000000000000000000001111111100000011000000110000001111111111000000110000001100000011111111")
.model tc_lut d_lut (rise_delay=1p fall_delay=1p table_values="11000000")
.ends modulus_counter_event

* -----------------------------------------------------------------------------
* Retime flop, digital in, analog div_clk out
* -----------------------------------------------------------------------------
* delay runs to the mid-rail crossing of q, half an edge after the event.
.subckt retime_event vdd vss clk d q params: delay=30p edge=10p
Aff   d  clk  NULL  NULL  dq  dqb  retime_flop
Aout  [dq]  [q]  retime_out
.model retime_flop d_dff (clk_delay={delay - edge/2 - 1e-12} set_delay=1p reset_delay=1p ic=0
+                         rise_delay=1p fall_delay=1p)
.model retime_out  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                             t_rise={edge} t_fall={edge})
.ends retime_event
