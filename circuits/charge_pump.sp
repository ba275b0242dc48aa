* =============================================================================
* charge_pump.sp  Current-steering charge pump with replica bias
* =============================================================================

.subckt charge_pump vdd vss up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en vctrl

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
* With en low ib_cp is pulled to vdd, which stops the DAC and both amplifiers,
* so vbn and vbp can be clamped hard and vctrl sees only off-state leakage.
Nenb_p   enb    en     vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: static level only
Nenb_n   enb    en     vss    vss  nmos_rvt   l=20n  nfin=1   $ 1 fin: static level only
Noffn    vbn    enb    vss    vss  nmos_rvt   l=20n  nfin=1   $ 1 fin: clamps vbn, kills sink
Noffp    vbp    en     vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: clamps vbp, kills source
Noffr    ib_cp  en     vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: stops the DAC and both tails

* -----------------------------------------------------------------------------
* Trim DAC
* -----------------------------------------------------------------------------
* ib_cp (11 uA at tt, 25 C) sets 1.1 uA a fin. Each bit is switched at its
* gate, either to ib_cp or to vdd, so no switch sits in the current path. The
* selected bits sum into the vbn diode and the sink copies it, so Icp = trim x
* ib_cp / 10.
Nref     ib_cp  ib_cp  vdd    vdd  pmos_lvt   l=40n  nfin=10  $ 10 fins: 1.1 uA a fin
Nb0      vbn    g0     vdd    vdd  pmos_lvt   l=40n  nfin=1   $ 1 fin: 1.1 uA
Nb1      vbn    g1     vdd    vdd  pmos_lvt   l=40n  nfin=2   $ 2 fins: 2.2 uA
Nb2      vbn    g2     vdd    vdd  pmos_lvt   l=40n  nfin=4   $ 4 fins: 4.4 uA
Nb3      vbn    g3     vdd    vdd  pmos_lvt   l=40n  nfin=8   $ 8 fins: 8.8 uA
Nb4      vbn    g4     vdd    vdd  pmos_lvt   l=40n  nfin=16  $ 16 fins: 18 uA
Nb5      vbn    g5     vdd    vdd  pmos_lvt   l=40n  nfin=32  $ 32 fins: 35 uA
Np0      g0     trim0  ib_cp  vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: gate pass, no DC current
Np1      g1     trim1  ib_cp  vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: gate pass, no DC current
Np2      g2     trim2  ib_cp  vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: gate pass, no DC current
Np3      g3     trim3  ib_cp  vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: gate pass, no DC current
Np4      g4     trim4  ib_cp  vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: gate pass, no DC current
Np5      g5     trim5  ib_cp  vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: gate pass, no DC current
Nu0      g0     trim0  vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: holds bit off
Nu1      g1     trim1  vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: holds bit off
Nu2      g2     trim2  vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: holds bit off
Nu3      g3     trim3  vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: holds bit off
Nu4      g4     trim4  vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: holds bit off
Nu5      g5     trim5  vdd    vdd  pmos_rvt   l=20n  nfin=1   $ 1 fin: holds bit off
Ndiode   vbn    vbn    vss    vss  nmos_lvt   l=40n  nfin=32  $ 32 fins: 2.1 uA a fin at code 63, tt

* -----------------------------------------------------------------------------
* Output branch
* -----------------------------------------------------------------------------
* The sink copies the diode 1:1. The source is set by the replica loop to match
* it, so neither needs a cascode.
Nsrc     nu     vbp    vdd    vdd  pmos_lvt   l=40n  nfin=32  $ 32 fins: 67 uA within 0.2 V of vdd
Nsink    nd     vbn    vss    vss  nmos_lvt   l=40n  nfin=32  $ 32 fins: 1:1 with Ndiode
Nup_on   vctrl  upb    nu     vdd  pmos_lvt   l=20n  nfin=8   $ 8 fins: 56 uA at ss, 125 C, 0.665 V
Nup_off  dummy  up     nu     vdd  pmos_lvt   l=20n  nfin=8   $ 8 fins: same as Nup_on
Ndn_on   vctrl  dn     nd     vss  nmos_lvt   l=20n  nfin=4   $ 4 fins: 67 uA at low drop
Ndn_off  dummy  dnb    nd     vss  nmos_lvt   l=20n  nfin=4   $ 4 fins: same as Ndn_on

* -----------------------------------------------------------------------------
* Replica
* -----------------------------------------------------------------------------
* Quarter-size copy of the output branch with both switches on. Amplifier A
* moves vbp until rep sits at vctrl, which equalises source and sink there.
Nsrc_r   nur    vbp    vdd    vdd  pmos_lvt   l=40n  nfin=8   $ 8 fins: quarter of Nsrc
Nsink_r  ndr    vbn    vss    vss  nmos_lvt   l=40n  nfin=8   $ 8 fins: quarter of Nsink
Nup_r    rep    vss    nur    vdd  pmos_lvt   l=20n  nfin=2   $ 2 fins: quarter of Nup_on
Ndn_r    rep    vdd    ndr    vss  nmos_lvt   l=20n  nfin=1   $ 1 fin: quarter of Ndn_on

* -----------------------------------------------------------------------------
* Amplifier A, replica loop
* -----------------------------------------------------------------------------
* SLVT PMOS inputs in weak inversion span 0.20 V to vdd - 0.20 V at 0.665 V,
* where an RVT pair goes dead in mid-window. The pair currents are mirrored to
* the output because vbp has to reach from near vss to above vdd/2 over
* corners and codes, which a mirror-loaded pair cannot do at both ends of the
* common-mode range.
Nat      ta     ib_cp  vdd    vdd  pmos_lvt   l=40n  nfin=2   $ 2 fins: 2.2 uA tail from Nref
Na1      n1     vctrl  ta     vdd  pmos_slvt  l=40n  nfin=4   $ 4 fins: weak inversion input
Na2      n2     rep    ta     vdd  pmos_slvt  l=40n  nfin=4   $ 4 fins: weak inversion input
Na3      n1     n1     vss    vss  nmos_slvt  l=40n  nfin=1   $ 1 fin SLVT: low diode drop
Na4      n2     n2     vss    vss  nmos_slvt  l=40n  nfin=1   $ 1 fin SLVT: low diode drop
Na5      m1     n1     vss    vss  nmos_slvt  l=40n  nfin=1   $ 1 fin: copies Na1 current
Na6      m1     m1     vdd    vdd  pmos_lvt   l=40n  nfin=1   $ 1 fin: folds it to the PMOS side
Na7      vbp    m1     vdd    vdd  pmos_lvt   l=40n  nfin=1   $ 1 fin: output pull-up
Na8      vbp    n2     vss    vss  nmos_slvt  l=40n  nfin=1   $ 1 fin: output pull-down
Cvbp      vbp    vdd  {100f*cap_scale}  $ dominant pole of the replica loop

* -----------------------------------------------------------------------------
* Amplifier B, dummy buffer
* -----------------------------------------------------------------------------
Nb_1     lb     vctrl  tb     vdd  pmos_slvt  l=40n  nfin=8   $ 8 fins: weak inversion input
Nb_2     dummy  dummy  tb     vdd  pmos_slvt  l=40n  nfin=8   $ 8 fins: weak inversion input
Nb_3     lb     lb     vss    vss  nmos_lvt   l=40n  nfin=2   $ 2 fins: mirror load
Nb_4     dummy  lb     vss    vss  nmos_lvt   l=40n  nfin=2   $ 2 fins: mirror load
Nbt      tb     ib_cp  vdd    vdd  pmos_lvt   l=40n  nfin=8   $ 8 fins: 8.8 uA tail from Nref
Cdummy    dummy  vss  {200f*cap_scale}  $ holds dummy through a lone up or dn pulse

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_enb    enb    vss  {0.15f*wire_scale}
Cw_g0     g0     vss  {0.15f*wire_scale}
Cw_g1     g1     vss  {0.15f*wire_scale}
Cw_g2     g2     vss  {0.15f*wire_scale}
Cw_g3     g3     vss  {0.15f*wire_scale}
Cw_g4     g4     vss  {0.15f*wire_scale}
Cw_g5     g5     vss  {0.15f*wire_scale}
Cw_vbn    vbn    vss  {0.15f*wire_scale}
Cw_vbp    vbp    vss  {0.15f*wire_scale}
Cw_nu     nu     vss  {0.15f*wire_scale}
Cw_nd     nd     vss  {0.15f*wire_scale}
Cw_dummy  dummy  vss  {0.15f*wire_scale}
Cw_nur    nur    vss  {0.15f*wire_scale}
Cw_ndr    ndr    vss  {0.15f*wire_scale}
Cw_rep    rep    vss  {0.15f*wire_scale}
Cw_ta     ta     vss  {0.15f*wire_scale}
Cw_n1     n1     vss  {0.15f*wire_scale}
Cw_n2     n2     vss  {0.15f*wire_scale}
Cw_m1     m1     vss  {0.15f*wire_scale}
Cw_lb     lb     vss  {0.15f*wire_scale}
Cw_tb     tb     vss  {0.15f*wire_scale}

.ends charge_pump
