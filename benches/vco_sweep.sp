Mitrel vco bench: one sweep of the oscillator on its real loads
* =============================================================================
* vco_sweep.sp  Oscillator sweep deck filled in by benches/vco.py
* =============================================================================
* Each run takes a maximum step of a fortieth of the fastest period it
* reaches, from 3 to 5 ps (a thirtieth and up to 6 ps in the sweeps, see
* vco.py). Against the same bench at 3 ps throughout (tt, 25 C, one run each)
* the 3 to 5 ps steps moved every figure by under 0.5% except the local gain
* deviations of the low and centre settings, by 0.13 and 0.09 points
* (local_gain_dev_pct itself by under 0.001 points), and CPU fell from 476 s
* to 389 s. A run that stops at the longer step is repeated at 3 ps.
* On the earlier resistor-fed ring, 3 ps against 2 ps at tt (-40, 25 and 125 C)
* read the frequencies up to 0.28% lower (10.6 GHz, coarse 3 band 31),
* tune_min_pct up to 0.11 points lower, overlap_min_pct within 0.023 points,
* the fine figures within 0.008 points and local_gain_dev_pct 0.10 to 0.43
* points higher. On a still earlier ring, 2 ps against 1 ps (tt, 25 C) moved
* the frequencies by 0.3% at most (15.7 GHz) and under 0.05% below 5 GHz.
* The ring nodes are saved besides out and outb, because their six crossings
* a period let a window of 1.25 periods hold a whole period of one of them.
* Every run starts from uic with the ring and divider disabled, because the
* operating point fails at -40 C with the bias cell in place. The bias cell,
* ib_vco, the ring's gate filter and vdd start at their DC values from a
* separate operating point of the bias cell and the stopped ring
* (scripts/ringstart.py), since the filter alone takes microseconds to settle.

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------

Vdd      vdd      0  @SUPPLY@

* ib_vco from the bias cell, with the pump and filter diodes on its other outputs
xbias    vdd 0 vdd ib_cp ib_vco ib_pre bias
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10   $ pump reference diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4    $ filter diode load
Cw_cp    ib_cp    0  {1f*wire_scale}
Cw_vco   ib_vco   0  {1f*wire_scale}
Cw_pre   ib_pre   0  {1f*wire_scale}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------

* vtune through 2 kohm in place of the filter's 20 kohm R3, which would slow
* the settling of every stair. The loop bench carries the real filter.
Vtune    tsrc     0  pwl(@VTUNE@)
Rtune    tsrc     vtune  {2k*res_scale}

Ven      ensrc    0  pwl(0 0 50p 0 70p @SUPPLY@)
Ren      ensrc    en     1k

Vc1      c1src    0  pwl(@COARSE1@)
Vc0      c0src    0  pwl(@COARSE0@)
Vb4      b4src    0  pwl(@BAND4@)
Vb3      b3src    0  pwl(@BAND3@)
Vb2      b2src    0  pwl(@BAND2@)
Vb1      b1src    0  pwl(@BAND1@)
Vb0      b0src    0  pwl(@BAND0@)
Vf6      f6src    0  pwl(@FINE6@)
Vf5      f5src    0  pwl(@FINE5@)
Vf4      f4src    0  pwl(@FINE4@)
Vf3      f3src    0  pwl(@FINE3@)
Vf2      f2src    0  pwl(@FINE2@)
Vf1      f1src    0  pwl(@FINE1@)
Vf0      f0src    0  pwl(@FINE0@)
Rc1      c1src    coarse1  1k
Rc0      c0src    coarse0  1k
Rb4      b4src    band4    1k
Rb3      b3src    band3    1k
Rb2      b2src    band2    1k
Rb1      b1src    band1    1k
Rb0      b0src    band0    1k
Rf6      f6src    fine6    1k
Rf5      f5src    fine5    1k
Rf4      f4src    fine4    1k
Rf3      f3src    fine3    1k
Rf2      f2src    fine2    1k
Rf1      f1src    fine1    1k
Rf0      f0src    fine0    1k

* -----------------------------------------------------------------------------
* Oscillator, clock tree and first divider
* -----------------------------------------------------------------------------

xvco     vdd 0 vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out outb vco
xbuffer  vdd 0 vdd out clk_out clock_buffer
xdiv1    vdd 0 en out outb i1 ib1 q1 qb1 div2
Ctree    clk_out  0  20f
Cw_out   out      0  {1f*wire_scale}
Cw_outb  outb     0  {1f*wire_scale}
Cw_clk   clk_out  0  {1f*wire_scale}
Cw_i1    i1       0  {1f*wire_scale}
Cw_ib1   ib1      0  {1f*wire_scale}
Cw_q1    q1       0  {1f*wire_scale}
Cw_qb1   qb1      0  {1f*wire_scale}

.option klu
.save v(out) v(outb) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3)

@START@

.end
