* =============================================================================
* modulus_counter.sp  Loadable M and S counter for N = 4M + S
* =============================================================================

.subckt modulus_counter vdd vss en clk m2 m1 m0 s1 s0 tc swallow

* -----------------------------------------------------------------------------
* Local gates
* -----------------------------------------------------------------------------
.subckt nor2 a b y vdd vss
Npa  mid     a      vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: series pair matches the pull-down
Npb  y       b      mid    vdd pmos_lvt l=20n nfin=2  $ 2 fins: series pair matches the pull-down
Nna  y       a      vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: light local load
Nnb  y       b      vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: light local load
Cw_mid mid vss {0.15f*wire_scale}
.ends nor2

* y = not (a1 a2 + b1 b2)
.subckt aoi22 a1 a2 b1 b2 y vdd vss
Npa1 pmid    a1     vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Npa2 pmid    a2     vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Npb1 y       b1     pmid   vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Npb2 y       b2     pmid   vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Nna1 y       a1     na     vss nmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Nna2 na      a2     vss    vss nmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Nnb1 y       b1     nb     vss nmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Nnb2 nb      b2     vss    vss nmos_lvt l=20n nfin=2  $ 2 fins: two in series to y
Cw_pmid pmid vss {0.15f*wire_scale}
Cw_na   na   vss {0.15f*wire_scale}
Cw_nb   nb   vss {0.15f*wire_scale}
.ends aoi22

* Flops take d on the rising edge of ck, with q = d and qn = not d. The master
* is dynamic because it is opaque for one prescaler high time at most, and en
* low holds the clock low. The clocked keeper presets qn while en is low: high
* in flop_set (NAND with en), low in flop_clear (NOR with enb).
.subckt flop_set vdd vss en ck ckn d q qn
Nmn  d       ckn    master vss nmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Nmp  d       ck     master vdd pmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Npm  masterb master vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: one TG into one gate
Nnm  masterb master vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: one TG into one gate
Nsn  masterb ck     qn     vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Nsp  masterb ckn    qn     vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Npq  q       qn     vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: two gate loads
Nnq  q       qn     vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: two gate loads
Npr1 kp      q      vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper, NAND with en
Npr2 kp      en     vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: preset leg of the keeper
Npr3 qn      ck     kp     vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper clock
Nnr3 qn      ckn    kn1    vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper clock
Nnr1 kn1     q      kn2    vss nmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper, NAND with en
Nnr2 kn2     en     vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: preset leg of the keeper
Cw_master  master  vss {0.15f*wire_scale}
Cw_masterb masterb vss {0.15f*wire_scale}
Cw_kp      kp      vss {0.15f*wire_scale}
Cw_kn1     kn1     vss {0.15f*wire_scale}
Cw_kn2     kn2     vss {0.15f*wire_scale}
.ends flop_set

.subckt flop_clear vdd vss enb ck ckn d q qn
Nmn  d       ckn    master vss nmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Nmp  d       ck     master vdd pmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Npm  masterb master vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: one TG into one gate
Nnm  masterb master vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: one TG into one gate
Nsn  masterb ck     qn     vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Nsp  masterb ckn    qn     vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Npq  q       qn     vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: two gate loads
Nnq  q       qn     vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: two gate loads
Npr1 kp1     q      vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper, NOR with enb
Npr2 kp2     enb    kp1    vdd pmos_lvt l=20n nfin=1  $ 1 fin: preset leg of the keeper
Npr3 qn      ck     kp2    vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper clock
Nnr3 qn      ckn    kn     vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper clock
Nnr1 kn      q      vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper, NOR with enb
Nnr2 kn      enb    vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: preset leg of the keeper
Cw_master  master  vss {0.15f*wire_scale}
Cw_masterb masterb vss {0.15f*wire_scale}
Cw_kp1     kp1     vss {0.15f*wire_scale}
Cw_kp2     kp2     vss {0.15f*wire_scale}
Cw_kn      kn      vss {0.15f*wire_scale}
.ends flop_clear

* -----------------------------------------------------------------------------
* Clock and enable
* -----------------------------------------------------------------------------
* en low presets c = 010 and w = 00. The first prescaler edge after release
* then raises tc, and the second loads M and S as retime makes the first
* divided edge, whatever state retime was left in.
Npc  ckn     clk    vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: ten TG gates on ckn
Npe  ckn     en     vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: enable leg
Nnc  ckn     clk    cmid   vss nmos_lvt l=20n nfin=3  $ 3 fins: series pair, fast clock edge
Nne  cmid    en     vss    vss nmos_lvt l=20n nfin=3  $ 3 fins: series pair, fast clock edge
Npk  ck      ckn    vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: ten TG gates on ck
Nnk  ck      ckn    vss    vss nmos_lvt l=20n nfin=2  $ 2 fins: ten TG gates on ck
Npb  enb     en     vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: static preset line
Nnb  enb     en     vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: static preset line

* -----------------------------------------------------------------------------
* Cycle counter
* -----------------------------------------------------------------------------
* c counts the prescaler cycles left: 5 = 101, 4 = 100, 3 = 011, 2 = 010 and
* 1 = 000, so M loads as it is. The AOI gates give the complement of each
* next bit, so every bit is read from its flop's qn. The next state of 000 is
* 000, so the load term is simply ORed in: D = next(c) + tc m.
* tc is high through the last cycle. The load and retime's sample both take
* the edge that ends it, so M and S change hands at the divided edge.
xtc    c2 c1 tc vdd vss nor2
xnext2 c2 c0 tc m2 d2n vdd vss aoi22
xnext0 c2 c0n tc m0 d0n vdd vss aoi22
* next(c1) = c2 ? not c0 : c0 + tc m1, built inverted
Npl3 pl1     c0     vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series
Npl1 d1h     tc     pl1    vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series
Npl2 d1h     m1     pl1    vdd pmos_lvt l=20n nfin=2  $ 2 fins: two in series
Nnl1 d1h     tc     nl1    vss nmos_lvt l=20n nfin=2  $ 2 fins: two in series
Nnl2 nl1     m1     vss    vss nmos_lvt l=20n nfin=2  $ 2 fins: two in series
Nnl3 d1h     c0     vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: single leg
Nxn0 c0      c2     d1n    vss nmos_lvt l=20n nfin=1  $ 1 fin: c2 = 1 leg of the next(c1) mux
Nxp0 c0      c2n    d1n    vdd pmos_lvt l=20n nfin=1  $ 1 fin: c2 = 1 leg of the next(c1) mux
Nxn1 d1h     c2n    d1n    vss nmos_lvt l=20n nfin=1  $ 1 fin: c2 = 0 leg of the next(c1) mux
Nxp1 d1h     c2     d1n    vdd pmos_lvt l=20n nfin=1  $ 1 fin: c2 = 0 leg of the next(c1) mux
xc2    vdd vss enb ck ckn d2n c2n c2 flop_clear
xc1    vdd vss en  ck ckn d1n c1n c1 flop_set
xc0    vdd vss enb ck ckn d0n c0n c0 flop_clear

* -----------------------------------------------------------------------------
* Swallow counter
* -----------------------------------------------------------------------------
* w counts the swallows left and saturates at 00. It is 00 or 01 at every
* terminal count because S never exceeds M, so the load term is ORed in too.
xnextw1 w1 w0 tc s1 e1n vdd vss aoi22
xnextw0 w1 w0n tc s0 e0n vdd vss aoi22
xw1    vdd vss enb ck ckn e1n w1n w1 flop_clear
xw0    vdd vss enb ck ckn e0n w0n w0 flop_clear
Nsp1 swallow w1n    vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: phase_select request gate plus 1 fF
Nsp0 swallow w0n    vdd    vdd pmos_lvt l=20n nfin=2  $ 2 fins: phase_select request gate plus 1 fF
Nsn1 swallow w1n    smid   vss nmos_lvt l=20n nfin=2  $ 2 fins: series pair
Nsn0 smid    w0n    vss    vss nmos_lvt l=20n nfin=2  $ 2 fins: series pair

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_ckn  ckn  vss {0.15f*wire_scale}
Cw_ck   ck   vss {0.15f*wire_scale}
Cw_cmid cmid vss {0.15f*wire_scale}
Cw_enb  enb  vss {0.15f*wire_scale}
Cw_c2   c2   vss {0.15f*wire_scale}
Cw_c2n  c2n  vss {0.15f*wire_scale}
Cw_c1   c1   vss {0.15f*wire_scale}
Cw_c1n  c1n  vss {0.15f*wire_scale}
Cw_c0   c0   vss {0.15f*wire_scale}
Cw_c0n  c0n  vss {0.15f*wire_scale}
Cw_d2n  d2n  vss {0.15f*wire_scale}
Cw_d1n  d1n  vss {0.15f*wire_scale}
Cw_d1h  d1h  vss {0.15f*wire_scale}
Cw_d0n  d0n  vss {0.15f*wire_scale}
Cw_pl1  pl1  vss {0.15f*wire_scale}
Cw_nl1  nl1  vss {0.15f*wire_scale}
Cw_w1   w1   vss {0.15f*wire_scale}
Cw_w1n  w1n  vss {0.15f*wire_scale}
Cw_w0   w0   vss {0.15f*wire_scale}
Cw_w0n  w0n  vss {0.15f*wire_scale}
Cw_e1n  e1n  vss {0.15f*wire_scale}
Cw_e0n  e0n  vss {0.15f*wire_scale}
Cw_smid smid vss {0.15f*wire_scale}

.ends modulus_counter
