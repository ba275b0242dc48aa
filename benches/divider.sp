Mitrel divider chain: exact 4M + S counts at 5 GHz and 9 GHz
* =============================================================================
* divider.sp  Divider chain counts, glitches and swallow timing
* =============================================================================
* Converged at a 2 ps maximum step (every figure within 0.2% of a 1 ps run).

* first is where the first divided edge falls at tt (1.352 ns at 5 GHz,
* 0.930 ns at 9 GHz). The checker flags any input change that lands less
* than 100 ps after a divided edge, so a corner that moves it is caught.
.param tin   = 200p
.param first = 1.352n
.param hold  = 200p
.param sw    = 1

* -----------------------------------------------------------------------------
* Input clock at fvco, 15 ps edges through kit inverters
* -----------------------------------------------------------------------------
* clkb is one inverter earlier than clk, as the vco's outb is. Every source
* in this deck drives its gates through a resistor, because a source that
* sees only gate capacitance made trap stall at a clock breakpoint at ss.
Vclk    clk_pulse 0 pulse(0 {vdd} {0.5*tin} 15p 15p {0.5*tin-15p} {tin})
Rclk    clk_pulse clk_src 100
Vsupply vdd 0 {vdd}
Npd1 clk_mid clk_src vdd vdd pmos_lvt l=20n nfin=4
Nnd1 clk_mid clk_src 0   0   nmos_lvt l=20n nfin=4
Npd2 clkb    clk_mid vdd vdd pmos_lvt l=20n nfin=6
Nnd2 clkb    clk_mid 0   0   nmos_lvt l=20n nfin=6
Npd3 clk     clkb    vdd vdd pmos_lvt l=20n nfin=6
Nnd3 clk     clkb    0   0   nmos_lvt l=20n nfin=6
* clock_buffer input as 1 fF, and wire
Cbuf    clk  0 1f
Cw_clk  clk  0 {1f*wire_scale}
Cw_clkb clkb 0 {1f*wire_scale}

* -----------------------------------------------------------------------------
* Enable, released after the clock runs
* -----------------------------------------------------------------------------
Ven  en_pwl 0 pwl(0 0 300p 0 320p {vdd})
Ren  en_pwl en_src 1k
Npe1 en_mid en_src vdd vdd pmos_lvt l=20n nfin=1
Nne1 en_mid en_src 0   0   nmos_lvt l=20n nfin=1
Npe2 en     en_mid vdd vdd pmos_lvt l=20n nfin=2
Nne2 en     en_mid 0   0   nmos_lvt l=20n nfin=2
Cw_en en 0 {1f*wire_scale}

* -----------------------------------------------------------------------------
* Ratio inputs
* -----------------------------------------------------------------------------
* Each input changes hold after a divided edge, from a schedule made by
* benches/divider_schedule.py, and reaches its pin through 2 kOhm.
Vm2 m2_src 0 pwl(
+ 0 {vdd}
+ {first+hold+(0+sw*0)*tin} {vdd}
+ {first+hold+(0+sw*0)*tin+20p} 0
+ {first+hold+(20+sw*0)*tin} 0
+ {first+hold+(20+sw*0)*tin+20p} {vdd}
+ {first+hold+(32+sw*3)*tin} {vdd}
+ {first+hold+(32+sw*3)*tin+20p} 0
+ {first+hold+(48+sw*3)*tin} 0
+ {first+hold+(48+sw*3)*tin+20p} {vdd}
+ {first+hold+(80+sw*6)*tin} {vdd}
+ {first+hold+(80+sw*6)*tin+20p} 0
+ {first+hold+(108+sw*10)*tin} 0
+ {first+hold+(108+sw*10)*tin+20p} {vdd}
+ {first+hold+(140+sw*14)*tin} {vdd}
+ {first+hold+(140+sw*14)*tin+20p} 0
+ {first+hold+(160+sw*14)*tin} 0
+ {first+hold+(160+sw*14)*tin+20p} {vdd}
+ )
Vm1 m1_src 0 pwl(
+ 0 0
+ {first+hold+(0+sw*0)*tin} 0
+ {first+hold+(0+sw*0)*tin+20p} {vdd}
+ {first+hold+(20+sw*0)*tin} {vdd}
+ {first+hold+(20+sw*0)*tin+20p} 0
+ {first+hold+(32+sw*3)*tin} 0
+ {first+hold+(32+sw*3)*tin+20p} {vdd}
+ {first+hold+(48+sw*3)*tin} {vdd}
+ {first+hold+(48+sw*3)*tin+20p} 0
+ {first+hold+(80+sw*6)*tin} 0
+ {first+hold+(80+sw*6)*tin+20p} {vdd}
+ {first+hold+(108+sw*10)*tin} {vdd}
+ {first+hold+(108+sw*10)*tin+20p} 0
+ {first+hold+(140+sw*14)*tin} 0
+ {first+hold+(140+sw*14)*tin+20p} {vdd}
+ {first+hold+(160+sw*14)*tin} {vdd}
+ {first+hold+(160+sw*14)*tin+20p} 0
+ )
Vm0 m0_src 0 pwl(
+ 0 {vdd}
+ {first+hold+(20+sw*0)*tin} {vdd}
+ {first+hold+(20+sw*0)*tin+20p} 0
+ {first+hold+(32+sw*3)*tin} 0
+ {first+hold+(32+sw*3)*tin+20p} {vdd}
+ {first+hold+(60+sw*3)*tin} {vdd}
+ {first+hold+(60+sw*3)*tin+20p} 0
+ {first+hold+(80+sw*6)*tin} 0
+ {first+hold+(80+sw*6)*tin+20p} {vdd}
+ )
Vs1 s1_src 0 pwl(
+ 0 0
+ {first+hold+(0+sw*0)*tin} 0
+ {first+hold+(0+sw*0)*tin+20p} {sw*vdd}
+ {first+hold+(20+sw*0)*tin} {sw*vdd}
+ {first+hold+(20+sw*0)*tin+20p} 0
+ {first+hold+(48+sw*3)*tin} 0
+ {first+hold+(48+sw*3)*tin+20p} {sw*vdd}
+ {first+hold+(80+sw*6)*tin} {sw*vdd}
+ {first+hold+(80+sw*6)*tin+20p} 0
+ {first+hold+(96+sw*9)*tin} 0
+ {first+hold+(96+sw*9)*tin+20p} {sw*vdd}
+ {first+hold+(120+sw*12)*tin} {sw*vdd}
+ {first+hold+(120+sw*12)*tin+20p} 0
+ {first+hold+(160+sw*14)*tin} 0
+ {first+hold+(160+sw*14)*tin+20p} {sw*vdd}
+ )
Vs0 s0_src 0 pwl(
+ 0 0
+ {first+hold+(0+sw*0)*tin} 0
+ {first+hold+(0+sw*0)*tin+20p} {sw*vdd}
+ {first+hold+(20+sw*0)*tin} {sw*vdd}
+ {first+hold+(20+sw*0)*tin+20p} 0
+ {first+hold+(48+sw*3)*tin} 0
+ {first+hold+(48+sw*3)*tin+20p} {sw*vdd}
+ {first+hold+(96+sw*9)*tin} {sw*vdd}
+ {first+hold+(96+sw*9)*tin+20p} 0
+ {first+hold+(160+sw*14)*tin} 0
+ {first+hold+(160+sw*14)*tin+20p} {sw*vdd}
+ )
* cycles 12, 4*sum(M) 192, sum(S) 17

Rm2 m2_src m2 2k
Rm1 m1_src m1 2k
Rm0 m0_src m0 2k
Rs1 s1_src s1 2k
Rs0 s0_src s0 2k

* -----------------------------------------------------------------------------
* Divider chain
* -----------------------------------------------------------------------------
xdiv1    vdd 0 en clk clkb i1 ib1 q1 qb1 div2
xdiv2    vdd 0 en i1 ib1 p0 p180 p90 p270 div2
xselect  vdd 0 en p0 p90 p180 p270 swallow prescaled phase_select
xcounter vdd 0 en prescaled m2 m1 m0 s1 s0 tc swallow modulus_counter
xretime  vdd 0 prescaled tc div retime

* pfd input as 1 fF
Cpfd div 0 1f

* wire loads between blocks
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
Cw_div       div       0 {1f*wire_scale}
Cw_m2        m2        0 {1f*wire_scale}
Cw_m1        m1        0 {1f*wire_scale}
Cw_m0        m0        0 {1f*wire_scale}
Cw_s1        s1        0 {1f*wire_scale}
Cw_s0        s0        0 {1f*wire_scale}

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* uic skips the operating point, which does not converge at -40 C: nodes
* between two off devices in a stack float. en is low for the first 300 ps,
* which sets every state before the first clock edge counts.
tran 2p 43.5n 0 2p uic
wrdata divider_5g.dat v(clk) v(prescaled) v(div) v(m2) v(m1) v(m0) v(s1) v(s0) v(swallow) v(xselect.move) v(xselect.window_n) v(tc)

alterparam tin = 111.111p
alterparam sw = 0
alterparam first = 0.930n
reset
tran 2p 12n 0 2p uic
wrdata divider_9g.dat v(clk) v(prescaled) v(div) v(m2) v(m1) v(m0) v(s1) v(s0) v(swallow) v(xselect.move) v(xselect.window_n) v(tc)
.endc

.end
