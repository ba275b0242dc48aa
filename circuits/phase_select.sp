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

* Input gates of the output stage and of the flop clock gate, as phase loads
.subckt stage_load vdd vss en in
Nopa   outn    in     vdd     vdd pmos_lvt l=20n nfin=2  $ as Nopa of the output stage
Nope   outn    en     vdd     vdd pmos_lvt l=20n nfin=2  $ as Nope
Nona   outn    in     omid    vss nmos_lvt l=20n nfin=3  $ as Nona
None   omid    en     vss     vss nmos_lvt l=20n nfin=3  $ as None
Cw_outn outn vss {0.15f*wire_scale}
Cw_omid omid vss {0.15f*wire_scale}
.ends stage_load

.subckt clock_load vdd vss en clock
Npc    clockn  clock  vdd     vdd pmos_lvt l=20n nfin=1  $ as Npc of the flop
Npe    clockn  en     vdd     vdd pmos_lvt l=20n nfin=1  $ as Npe
Nnc    clockn  clock  cmid    vss nmos_lvt l=20n nfin=2  $ as Nnc
Nne    cmid    en     vss     vss nmos_lvt l=20n nfin=2  $ as Nne
Cw_clockn clockn vss {0.15f*wire_scale}
Cw_cmid   cmid   vss {0.15f*wire_scale}
.ends clock_load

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
* Balancing tree
* -----------------------------------------------------------------------------
* The selected phase drives the output stage, so the load on each phase
* followed the state and the phase spacing of div2 was off by up to 1.5
* degrees at 5 GHz. A mirror tree on the complementary phases, and second
* levels that pass the unselected x nets to copies of the output stage, give
* every phase one on and one off TG with the same load behind them in every
* state. The mirror switches from its own copies of a and b, so each flop
* output carries one more gate only.
Nmn180 p180    bnm    x2      vss nmos_lvt l=20n nfin=2  $ as Ntn0, mirror of p0
Nmp180 p180    bm     x2      vdd pmos_lvt l=20n nfin=2  $ as Ntp0
Nmn270 p270    bm     x2      vss nmos_lvt l=20n nfin=2  $ as Ntn90, mirror of p90
Nmp270 p270    bnm    x2      vdd pmos_lvt l=20n nfin=2  $ as Ntp90
Nmn90  p90     bnm    x3      vss nmos_lvt l=20n nfin=2  $ as Ntn270, mirror of p270
Nmp90  p90     bm     x3      vdd pmos_lvt l=20n nfin=2  $ as Ntp270
Nmn0   p0      bm     x3      vss nmos_lvt l=20n nfin=2  $ as Ntn180, mirror of p180
Nmp0   p0      bnm    x3      vdd pmos_lvt l=20n nfin=2  $ as Ntp180
Ndnx0  x0      am     spare   vss nmos_lvt l=20n nfin=2  $ as Ntnx0, on while x1 is selected
Ndpx0  x0      anm    spare   vdd pmos_lvt l=20n nfin=2  $ as Ntpx0
Ndnx1  x1      anm    spare   vss nmos_lvt l=20n nfin=2  $ as Ntnx1, on while x0 is selected
Ndpx1  x1      am     spare   vdd pmos_lvt l=20n nfin=2  $ as Ntpx1
Nmnx2  x2      vdd    mirror  vss nmos_lvt l=20n nfin=2  $ as Ntnx0, always on
Nmpx2  x2      vss    mirror  vdd pmos_lvt l=20n nfin=2  $ as Ntpx0, always on
Nmnx3  x3      vss    mirror  vss nmos_lvt l=20n nfin=2  $ as Ntnx1, always off
Nmpx3  x3      vdd    mirror  vdd pmos_lvt l=20n nfin=2  $ as Ntpx1, always off
Nsnx3  x3      vdd    mirror_spare vss nmos_lvt l=20n nfin=2  $ as Ndnx1, always on
Nspx3  x3      vss    mirror_spare vdd pmos_lvt l=20n nfin=2  $ as Ndpx1, always on
Nsnx2  x2      vss    mirror_spare vss nmos_lvt l=20n nfin=2  $ as Ndnx0, always off
Nspx2  x2      vdd    mirror_spare vdd pmos_lvt l=20n nfin=2  $ as Ndpx0, always off
xspare        vdd vss en spare        stage_load
xmirror       vdd vss en mirror       stage_load
xmirror_spare vdd vss en mirror_spare stage_load
xcopya  an am  vdd vss inverter
xcopyan a  anm vdd vss inverter
xcopyb  bn bm  vdd vss inverter
xcopybn b  bnm vdd vss inverter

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

* The mirror clocks take the two phases that clock_a and clock_b leave, and
* carry the same gates, so each phase drives one clock in every state.
Nkn180 p180    bnm    clock_am vss nmos_lvt l=20n nfin=1  $ as Ncn0, mirror of p0
Nkp180 p180    bm     clock_am vdd pmos_lvt l=20n nfin=1  $ as Ncp0
Nkn0   p0      bm     clock_am vss nmos_lvt l=20n nfin=1  $ as Ncn180, mirror of p180
Nkp0   p0      bnm    clock_am vdd pmos_lvt l=20n nfin=1  $ as Ncp180
Nkn270 p270    anm    clock_bm vss nmos_lvt l=20n nfin=1  $ as Ncn90, mirror of p90
Nkp270 p270    am     clock_bm vdd pmos_lvt l=20n nfin=1  $ as Ncp90
Nkn90  p90     am     clock_bm vss nmos_lvt l=20n nfin=1  $ as Ncn270, mirror of p270
Nkp90  p90     anm    clock_bm vdd pmos_lvt l=20n nfin=1  $ as Ncp270
xclock_am vdd vss en clock_am clock_load
xclock_bm vdd vss en clock_bm clock_load
xwindowm  clock_am clock_bm window_m vdd vss nand2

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
* swallow, the late input, takes the device next to the output. With armed
* there, the series node floated near armed less a threshold and a fast
* swallow edge threw it below ground in the first Newton step (ff, 4 ps).
xmove    swallow armed moven vdd vss nand2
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
Cw_x2       x2       vss {0.15f*wire_scale}
Cw_x3       x3       vss {0.15f*wire_scale}
Cw_spare    spare    vss {0.15f*wire_scale}
Cw_mirror   mirror   vss {0.15f*wire_scale}
Cw_mspare   mirror_spare vss {0.15f*wire_scale}
Cw_clock_am clock_am vss {0.15f*wire_scale}
Cw_clock_bm clock_bm vss {0.15f*wire_scale}
Cw_window_m window_m vss {0.15f*wire_scale}
Cw_am       am       vss {0.15f*wire_scale}
Cw_anm      anm      vss {0.15f*wire_scale}
Cw_bm       bm       vss {0.15f*wire_scale}
Cw_bnm      bnm      vss {0.15f*wire_scale}

.ends phase_select
