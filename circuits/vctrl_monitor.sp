* =============================================================================
* vctrl_monitor.sp  Clocked window comparator on the C1 node
* =============================================================================

.subckt vctrl_monitor vdd vss en strobe nz hi lo

* -----------------------------------------------------------------------------
* StrongARM comparator with SR output latch
* -----------------------------------------------------------------------------

* out goes high when inp is above inn at the rising edge of clk and holds
* until the next decision, and is low while enb is high.
.subckt monitor_compare inp inn clk enb out vdd vss

* precharge
Npo1   outa   clk    vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: 2 fF in well under 1 ns
Npo2   outb   clk    vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: 2 fF in well under 1 ns
Npx1   xa     clk    vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: clears the input drains
Npx2   xb     clk    vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: clears the input drains

* input pair and tail
Nin1   xa     inp    tail   vss  nmos_slvt  l=20n  nfin=4   $ SLVT: conducts at 0.30 V at ss
Nin2   xb     inn    tail   vss  nmos_slvt  l=20n  nfin=4   $ SLVT: conducts at 0.30 V at ss
Ntail  tail   clk    vss    vss  nmos_lvt   l=20n  nfin=4   $ 4 fins: decides within 0.3 ns at ss

* regenerative latch
Nla    outa   outb   xa     vss  nmos_lvt   l=20n  nfin=2   $ 2 fins: regeneration
Nlb    outb   outa   xb     vss  nmos_lvt   l=20n  nfin=2   $ 2 fins: regeneration
Npla   outa   outb   vdd    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: regeneration
Nplb   outb   outa   vdd    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: regeneration

* Inverters isolate the latch from the SR stage, whose input load would
* otherwise depend on the stored state and give several mV of hysteresis.
Nia_p  wona   outa   vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: equal load on both sides
Nia_n  wona   outa   vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: equal load on both sides
Nib_p  wonb   outb   vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: equal load on both sides
Nib_n  wonb   outb   vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: equal load on both sides

* NOR SR latch, set by wona, cleared by wonb or while off
Nqp1   qp1    wonb   vdd    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: three-high stack
Nqp2   qp2    enb    qp1    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: three-high stack
Nqp3   q      qn     qp2    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: three-high stack
Nqn1   q      wonb   vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: static gate
Nqn2   q      enb    vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: holds q low while off
Nqn3   q      qn     vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: static gate
Nnp1   np1    wona   vdd    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: series pair
Nnp2   qn     q      np1    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: series pair
Nnn1   qn     wona   vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: static gate
Nnn2   qn     q      vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: static gate

* output buffer
Nbp    out    qn     vdd    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: wire and logic input
Nbn    out    qn     vss    vss  nmos_lvt   l=20n  nfin=2   $ 2 fins: wire and logic input

Cw_outa  outa  vss  {0.15f*wire_scale}
Cw_outb  outb  vss  {0.15f*wire_scale}
Cw_xa    xa    vss  {0.15f*wire_scale}
Cw_xb    xb    vss  {0.15f*wire_scale}
Cw_tail  tail  vss  {0.15f*wire_scale}
Cw_wona  wona  vss  {0.15f*wire_scale}
Cw_wonb  wonb  vss  {0.15f*wire_scale}
Cw_qp1   qp1   vss  {0.15f*wire_scale}
Cw_qp2   qp2   vss  {0.15f*wire_scale}
Cw_q     q     vss  {0.15f*wire_scale}
Cw_qn    qn    vss  {0.15f*wire_scale}
Cw_np1   np1   vss  {0.15f*wire_scale}
.ends monitor_compare

* -----------------------------------------------------------------------------
* Enable and strobe gating
* -----------------------------------------------------------------------------

Nep    enb     en      vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: static level
Nen    enb     en      vss    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: static level

Ncp1   clkb    strobe  vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: 4 ns strobe, no speed needed
Ncp2   clkb    en      vdd    vdd  pmos_lvt   l=20n  nfin=1   $ 1 fin: holds clk low while off
Ncn1   clkb    strobe  cm     vss  nmos_lvt   l=20n  nfin=2   $ 2 fins: series pair
Ncn2   cm      en      vss    vss  nmos_lvt   l=20n  nfin=2   $ 2 fins: series pair
Nkp    clk     clkb    vdd    vdd  pmos_lvt   l=20n  nfin=4   $ 4 fins: eight precharge gates
Nkn    clk     clkb    vss    vss  nmos_lvt   l=20n  nfin=4   $ 4 fins: two tails, sharp edge

* -----------------------------------------------------------------------------
* Threshold ladder
* -----------------------------------------------------------------------------

* The taps sit at 4/7 and 3/7 of vdd, which is vdd/2 +- 50 mV at 0.70 V and
* follows the supply. Only the top is switched, so the taps fall to vss while
* off and no node floats. The switch is wide so that its on-resistance moves
* the taps by under 1 mV.
Nlen   ltop    enb     vdd    vdd  pmos_lvt   l=20n  nfin=8   $ 8 fins: under 1 kohm against 700 kohm
Rl3    ltop    ref_hi  {300k*res_scale}
Rl2    ref_hi  ref_lo  {100k*res_scale}
Rl1    ref_lo  vss     {300k*res_scale}

* The taps are held against the comparators' kickback, which they would
* otherwise see as an offset.
Chi    ref_hi  vss     {200f*cap_scale}
Clo    ref_lo  vss     {200f*cap_scale}

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------

xhi    nz      ref_hi  clk  enb  hi  vdd vss  monitor_compare
xlo    ref_lo  nz      clk  enb  lo  vdd vss  monitor_compare

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_enb     enb     vss  {0.15f*wire_scale}
Cw_clkb    clkb    vss  {0.15f*wire_scale}
Cw_cm      cm      vss  {0.15f*wire_scale}
Cw_clk     clk     vss  {0.15f*wire_scale}
Cw_ltop    ltop    vss  {0.15f*wire_scale}
Cw_ref_hi  ref_hi  vss  {0.15f*wire_scale}
Cw_ref_lo  ref_lo  vss  {0.15f*wire_scale}

.ends vctrl_monitor
