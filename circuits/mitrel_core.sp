* =============================================================================
* mitrel_core.sp  Mitrel loop wiring with inter-block wire loads
* =============================================================================

.subckt mitrel_core vdd vss ref en_bias en_pfd en_cp en_vco en_buf en_div
+ coarse1 coarse0 band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim5 trim4 trim3 trim2 trim1 trim0 preset1 preset0
+ strobe m2 m1 m0 s1 s0 clk_out div_clk hi lo

* bias
xbias    vdd vss en_bias ib_cp ib_vco ib_pre bias

* detector, pump, filter
xpfd     vdd vss en_pfd ref div_clk up upb dn dnb pfd
xcp      vdd vss up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en_cp vctrl charge_pump
xfilter  vdd vss vctrl vtune nz preset1 preset0 ib_pre loop_filter

* centring monitor, on while the pump is
xmonitor vdd vss en_cp strobe nz hi lo vctrl_monitor

* oscillator and output
xvco     vdd vss vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 en_vco out outb vco
xbuffer  vdd vss en_buf out clk_out clock_buffer

* divider
xdiv1    vdd vss en_div out outb i1 ib1 q1 qb1 div2
xdiv2    vdd vss en_div i1 ib1 p0 p180 p90 p270 div2
xselect  vdd vss en_div p0 p90 p180 p270 swallow prescaled phase_select
xcounter vdd vss en_div prescaled m2 m1 m0 s1 s0 tc swallow modulus_counter
xretime  vdd vss prescaled tc div_clk retime

* wire loads between blocks
Cw_ref       ref       vss {1f*wire_scale}
Cw_ib_cp     ib_cp     vss {1f*wire_scale}
Cw_ib_vco    ib_vco    vss {1f*wire_scale}
Cw_ib_pre    ib_pre    vss {1f*wire_scale}
Cw_up        up        vss {1f*wire_scale}
Cw_upb       upb       vss {1f*wire_scale}
Cw_dn        dn        vss {1f*wire_scale}
Cw_dnb       dnb       vss {1f*wire_scale}
Cw_vctrl     vctrl     vss {1f*wire_scale}
Cw_vtune     vtune     vss {1f*wire_scale}
Cw_nz        nz        vss {1f*wire_scale}
Cw_strobe    strobe    vss {1f*wire_scale}
Cw_hi        hi        vss {1f*wire_scale}
Cw_lo        lo        vss {1f*wire_scale}
Cw_out       out       vss {1f*wire_scale}
Cw_outb      outb      vss {1f*wire_scale}
Cw_clk_out   clk_out   vss {1f*wire_scale}
Cw_i1        i1        vss {1f*wire_scale}
Cw_ib1       ib1       vss {1f*wire_scale}
Cw_q1        q1        vss {1f*wire_scale}
Cw_qb1       qb1       vss {1f*wire_scale}
Cw_p0        p0        vss {1f*wire_scale}
Cw_p90       p90       vss {1f*wire_scale}
Cw_p180      p180      vss {1f*wire_scale}
Cw_p270      p270      vss {1f*wire_scale}
Cw_swallow   swallow   vss {1f*wire_scale}
Cw_prescaled prescaled vss {1f*wire_scale}
Cw_tc        tc        vss {1f*wire_scale}
Cw_div_clk   div_clk   vss {1f*wire_scale}
Cw_m2        m2        vss {1f*wire_scale}
Cw_m1        m1        vss {1f*wire_scale}
Cw_m0        m0        vss {1f*wire_scale}
Cw_s1        s1        vss {1f*wire_scale}
Cw_s0        s0        vss {1f*wire_scale}
Cw_fine6     fine6     vss {1f*wire_scale}
Cw_fine5     fine5     vss {1f*wire_scale}
Cw_fine4     fine4     vss {1f*wire_scale}
Cw_fine3     fine3     vss {1f*wire_scale}
Cw_fine2     fine2     vss {1f*wire_scale}
Cw_fine1     fine1     vss {1f*wire_scale}
Cw_fine0     fine0     vss {1f*wire_scale}

.ends mitrel_core
