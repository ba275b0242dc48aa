* =============================================================================
* clock_buffer.sp  Glitch-free gated inverter chain into the clock tree
* =============================================================================

.subckt clock_buffer vdd vss en in out

* -----------------------------------------------------------------------------
* Static flip-flop, rising edge of ck
* -----------------------------------------------------------------------------

.subckt gate_flop d q ck ckb vdd vss

* master, transparent while ck is low
Nma_n  d      ckb    ma     vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: input pass
Nma_p  d      ck     ma     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: input pass
Nmi_p  mb     ma     vdd    vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: storage
Nmi_n  mb     ma     vss    vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: storage
Nmf_p  mf     mb     vdd    vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: keeper
Nmf_n  mf     mb     vss    vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: keeper
Nmk_n  mf     ck     ma     vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: keeper pass
Nmk_p  mf     ckb    ma     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: keeper pass

* slave, transparent while ck is high
Nsa_n  mb     ck     sa     vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: input pass
Nsa_p  mb     ckb    sa     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: input pass
Nsi_p  q      sa     vdd    vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: storage
Nsi_n  q      sa     vss    vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: storage
Nsf_p  sf     q      vdd    vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: keeper
Nsf_n  sf     q      vss    vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: keeper
Nsk_n  sf     ckb    sa     vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: keeper pass
Nsk_p  sf     ck     sa     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: keeper pass

Cw_ma  ma  vss  {0.15f*wire_scale}
Cw_mb  mb  vss  {0.15f*wire_scale}
Cw_mf  mf  vss  {0.15f*wire_scale}
Cw_sa  sa  vss  {0.15f*wire_scale}
Cw_sf  sf  vss  {0.15f*wire_scale}
.ends gate_flop

* -----------------------------------------------------------------------------
* Input and local clock
* -----------------------------------------------------------------------------

* inb is both the gate input and the flops' clock, so the falling edge of in
* clocks them and the latch is open while in is low.
Npin   inb    in     vdd    vdd  pmos_lvt  l=20n  nfin=4    $ 4 fins: with the NMOS, six as before
Nnin   inb    in     vss    vss  nmos_lvt  l=20n  nfin=2    $ 2 fins: skewed against the nor's fall
Npck   ckb    inb    vdd    vdd  pmos_lvt  l=20n  nfin=3    $ 3 fins: five pass gates
Nnck   ckb    inb    vss    vss  nmos_lvt  l=20n  nfin=2    $ 2 fins: five pass gates

* -----------------------------------------------------------------------------
* Enable synchroniser and latch
* -----------------------------------------------------------------------------

xsync1 en     sync1  inb  ckb  vdd vss  gate_flop
xsync2 sync1  sync2  inb  ckb  vdd vss  gate_flop

* The latch holds while in is high, so a late sync2 change can only reach
* the gate in the next low phase of in.
Nla_n  sync2  inb    la     vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: input pass
Nla_p  sync2  ckb    la     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: input pass
Nli_p  gateb  la     vdd    vdd  pmos_lvt  l=20n  nfin=2   $ 2 fins: drives the gate stack
Nli_n  gateb  la     vss    vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: drives the gate stack
Nlf_p  lf     gateb  vdd    vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: keeper
Nlf_n  lf     gateb  vss    vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: keeper
Nlk_n  lf     ckb    la     vss  nmos_lvt  l=20n  nfin=1   $ 1 fin: keeper pass
Nlk_p  lf     inb    la     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: keeper pass

* -----------------------------------------------------------------------------
* Gate and taper
* -----------------------------------------------------------------------------

* nor of inb and gateb, which is in and the latched enable
Npgs   gtop   gateb  vdd    vdd  pmos_lvt  l=20n  nfin=10   $ 10 fins: static, on while open
Npgi   gated  inb    gtop   vdd  pmos_lvt  l=20n  nfin=10   $ 10 fins: series pair rise near fall
Nngi   gated  inb    vss    vss  nmos_lvt  l=20n  nfin=4    $ 4 fins: duty near 50% at 5 GHz
Nngs   gated  gateb  vss    vss  nmos_lvt  l=20n  nfin=3    $ 3 fins: holds gated low while off

Np3    drive2 gated  vdd    vdd  pmos_lvt  l=20n  nfin=16   $ fan-out near 3
Nn3    drive2 gated  vss    vss  nmos_lvt  l=20n  nfin=13   $ 13 fins: matched to the PMOS
Np4    out    drive2 vdd    vdd  pmos_lvt  l=20n  nfin=48   $ 48 fins: 20 fF tree in 17 ps at ss
Nn4    out    drive2 vss    vss  nmos_lvt  l=20n  nfin=36   $ 36 fins: matched to the PMOS

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_inb     inb     vss  {0.15f*wire_scale}
Cw_ckb     ckb     vss  {0.15f*wire_scale}
Cw_sync1   sync1   vss  {0.15f*wire_scale}
Cw_sync2   sync2   vss  {0.15f*wire_scale}
Cw_la      la      vss  {0.15f*wire_scale}
Cw_gateb   gateb   vss  {0.15f*wire_scale}
Cw_lf      lf      vss  {0.15f*wire_scale}
Cw_gtop    gtop    vss  {0.15f*wire_scale}
Cw_gated   gated   vss  {0.15f*wire_scale}
Cw_drive2  drive2  vss  {0.15f*wire_scale}

.ends clock_buffer
