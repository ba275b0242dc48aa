* =============================================================================
* phase_select.sp  Glitch-free quadrature phase selector for the 4/5 prescaler
* =============================================================================

.subckt phase_select vdd vss en p0 p90 p180 p270 swallow out

* -----------------------------------------------------------------------------
* Local gates
* -----------------------------------------------------------------------------
.subckt inverter a y vdd vss
Np     y       a      vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: drives one gate or TG pair
Nn     y       a      vss     vss nmos_lvt l=20n nfin=1  $ 1 fin: matches Np
.ends inverter

.subckt nand2 a b y vdd vss
Npa    y       a      vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: light local load
Npb    y       b      vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: light local load
Nna    y       a      mid     vss nmos_lvt l=20n nfin=2  $ 2 fins: series pair matches the pull-up
Nnb    mid     b      vss     vss nmos_lvt l=20n nfin=2  $ 2 fins: series pair matches the pull-up
Cw_mid mid vss {0.15f*wire_scale}
.ends nand2

* Edge-triggered on the rising clock. The master is dynamic because it is only
* opaque while the selected phase is high. en low stops the clock and clears q.
.subckt flop vdd vss en clock d q qn
Npc    clockn  clock  vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: local clock, four TG gates
Npe    clockn  en     vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: enable leg of the clock gate
Nnc    clockn  clock  cmid    vss nmos_lvt l=20n nfin=2  $ 2 fins: series pair, fast clock fall
Nne    cmid    en     vss     vss nmos_lvt l=20n nfin=2  $ 2 fins: series pair, fast clock fall
Npk    ck      clockn vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: drives four TG and keeper gates
Nnk    ck      clockn vss     vss nmos_lvt l=20n nfin=1  $ 1 fin: drives four TG and keeper gates
Nmn    d       clockn master  vss nmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Nmp    d       ck     master  vdd pmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Npm    masterb master vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: one TG into one gate
Nnm    masterb master vss     vss nmos_lvt l=20n nfin=1  $ 1 fin: one TG into one gate
Nsn    masterb ck     qn      vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Nsp    masterb clockn qn      vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Npq    q       qn     vdd     vdd pmos_lvt l=20n nfin=2  $ 2 fins: q drives the tree and clock muxes
Nnq    q       qn     vss     vss nmos_lvt l=20n nfin=2  $ 2 fins: q drives the tree and clock muxes
Npr1   kp      q      vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper, NAND with en
Npr2   kp      en     vdd     vdd pmos_lvt l=20n nfin=1  $ 1 fin: reset leg of the keeper
Npr3   qn      ck     kp      vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper clock
Nnr3   qn      clockn kn1     vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper clock
Nnr1   kn1     q      kn2     vss nmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper, NAND with en
Nnr2   kn2     en     vss     vss nmos_lvt l=20n nfin=1  $ 1 fin: reset leg of the keeper
Cw_clockn  clockn  vss {0.15f*wire_scale}
Cw_cmid    cmid    vss {0.15f*wire_scale}
Cw_ck      ck      vss {0.15f*wire_scale}
Cw_master  master  vss {0.15f*wire_scale}
Cw_masterb masterb vss {0.15f*wire_scale}
Cw_kp      kp      vss {0.15f*wire_scale}
Cw_kn1     kn1     vss {0.15f*wire_scale}
Cw_kn2     kn2     vss {0.15f*wire_scale}
.ends flop

* -----------------------------------------------------------------------------
* Phase tree
* -----------------------------------------------------------------------------
* The state (a, b) is Gray coded: 00 p0, 01 p90, 11 p180, 10 p270. One bit
* changes per move, and only while the old and the new phase are both high, so
* every TG in the tree switches between two high inputs and out cannot glitch.
Ntn0   p0      bn     x0      vss nmos_lvt l=20n nfin=2  $ 2 fins: two TGs in series to the output gate
Ntp0   p0      b      x0      vdd pmos_lvt l=20n nfin=2  $ 2 fins: two TGs in series to the output gate
Ntn90  p90     b      x0      vss nmos_lvt l=20n nfin=2  $ 2 fins: as Ntn0
Ntp90  p90     bn     x0      vdd pmos_lvt l=20n nfin=2  $ 2 fins: as Ntp0
Ntn270 p270    bn     x1      vss nmos_lvt l=20n nfin=2  $ 2 fins: as Ntn0
Ntp270 p270    b      x1      vdd pmos_lvt l=20n nfin=2  $ 2 fins: as Ntp0
Ntn180 p180    b      x1      vss nmos_lvt l=20n nfin=2  $ 2 fins: as Ntn0
Ntp180 p180    bn     x1      vdd pmos_lvt l=20n nfin=2  $ 2 fins: as Ntp0
Ntnx0  x0      an     tree    vss nmos_lvt l=20n nfin=2  $ 2 fins: second TG level
Ntpx0  x0      a      tree    vdd pmos_lvt l=20n nfin=2  $ 2 fins: second TG level
Ntnx1  x1      a      tree    vss nmos_lvt l=20n nfin=2  $ 2 fins: second TG level
Ntpx1  x1      an     tree    vdd pmos_lvt l=20n nfin=2  $ 2 fins: second TG level

* -----------------------------------------------------------------------------
* Output, held low while en is low
* -----------------------------------------------------------------------------
Nopa   outn    tree   vdd     vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the 3-fin output inverter
Nope   outn    en     vdd     vdd pmos_lvt l=20n nfin=2  $ 2 fins: enable leg
Nona   outn    tree   omid    vss nmos_lvt l=20n nfin=3  $ 3 fins: series pair, fast rise of out
None   omid    en     vss     vss nmos_lvt l=20n nfin=3  $ 3 fins: series pair, fast rise of out
Nop    out     outn   vdd     vdd pmos_lvt l=20n nfin=3  $ 3 fins: counter and retime clocks plus 1 fF wire
Non    out     outn   vss     vss nmos_lvt l=20n nfin=3  $ 3 fins: counter and retime clocks plus 1 fF wire

* -----------------------------------------------------------------------------
* Move clocks
* -----------------------------------------------------------------------------
* Bit a can only move on a rising edge of clock_a = (b ? p180 : p0), bit b on
* clock_b = (a ? p270 : p90). Whenever a bit moves, the other bit's clock swaps
* from a high phase to a low one, so no false clock edge is made.
Ncn0   p0      bn     clock_a vss nmos_lvt l=20n nfin=1  $ 1 fin: drives one flop clock gate
Ncp0   p0      b      clock_a vdd pmos_lvt l=20n nfin=1  $ 1 fin: drives one flop clock gate
Ncn180 p180    b      clock_a vss nmos_lvt l=20n nfin=1  $ 1 fin: as Ncn0
Ncp180 p180    bn     clock_a vdd pmos_lvt l=20n nfin=1  $ 1 fin: as Ncp0
Ncn90  p90     an     clock_b vss nmos_lvt l=20n nfin=1  $ 1 fin: as Ncn0
Ncp90  p90     a      clock_b vdd pmos_lvt l=20n nfin=1  $ 1 fin: as Ncp0
Ncn270 p270    a      clock_b vss nmos_lvt l=20n nfin=1  $ 1 fin: as Ncn0
Ncp270 p270    an     clock_b vdd pmos_lvt l=20n nfin=1  $ 1 fin: as Ncp0

* -----------------------------------------------------------------------------
* One move per request
* -----------------------------------------------------------------------------
* The counter holds swallow high until the next rising edge of out. After a
* move, the successor of the new phase rises while the request is still high,
* so a plain enable would move the selection again at each later phase edge
* and the prescaler would stall. armed is therefore cleared in each overlap
* window and set again only while out is low, which allows one move per
* prescaler cycle.
xwindow  clock_a clock_b window_n vdd vss nand2
xarm     out disarmed armed vdd vss nand2
xdisarm  window_n armed disarmed vdd vss nand2
xmove    armed swallow moven vdd vss nand2
xmovei   moven move vdd vss inverter

* -----------------------------------------------------------------------------
* Gray state
* -----------------------------------------------------------------------------
* On a move a takes b and b takes an, otherwise both hold.
Ndan   b       move   da      vss nmos_lvt l=20n nfin=1  $ 1 fin: D mux into one master gate
Ndap   b       moven  da      vdd pmos_lvt l=20n nfin=1  $ 1 fin: D mux into one master gate
Nhan   a       moven  da      vss nmos_lvt l=20n nfin=1  $ 1 fin: hold path, as Ndan
Nhap   a       move   da      vdd pmos_lvt l=20n nfin=1  $ 1 fin: hold path, as Ndap
Ndbn   an      move   db      vss nmos_lvt l=20n nfin=1  $ 1 fin: as Ndan
Ndbp   an      moven  db      vdd pmos_lvt l=20n nfin=1  $ 1 fin: as Ndap
Nhbn   b       moven  db      vss nmos_lvt l=20n nfin=1  $ 1 fin: as Nhan
Nhbp   b       move   db      vdd pmos_lvt l=20n nfin=1  $ 1 fin: as Nhap
xflopa   vdd vss en clock_a da a an flop
xflopb   vdd vss en clock_b db b bn flop

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_x0       x0       vss {0.15f*wire_scale}
Cw_x1       x1       vss {0.15f*wire_scale}
Cw_tree     tree     vss {0.15f*wire_scale}
Cw_outn     outn     vss {0.15f*wire_scale}
Cw_omid     omid     vss {0.15f*wire_scale}
Cw_clock_a  clock_a  vss {0.15f*wire_scale}
Cw_clock_b  clock_b  vss {0.15f*wire_scale}
Cw_window_n window_n vss {0.15f*wire_scale}
Cw_armed    armed    vss {0.15f*wire_scale}
Cw_disarmed disarmed vss {0.15f*wire_scale}
Cw_moven    moven    vss {0.15f*wire_scale}
Cw_move     move     vss {0.15f*wire_scale}
Cw_da       da       vss {0.15f*wire_scale}
Cw_db       db       vss {0.15f*wire_scale}
Cw_a        a        vss {0.15f*wire_scale}
Cw_an       an       vss {0.15f*wire_scale}
Cw_b        b        vss {0.15f*wire_scale}
Cw_bn       bn       vss {0.15f*wire_scale}

.ends phase_select
