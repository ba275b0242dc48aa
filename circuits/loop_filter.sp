* =============================================================================
* loop_filter.sp  Passive loop filter with third pole and presets
* =============================================================================

.subckt loop_filter vdd vss vctrl vtune nz preset1 preset0 ib_pre

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------
R1      vctrl  nz     {5.6k*res_scale}
C1      nz     vss    {68p*cap_scale}
C2      vctrl  vss    {1.4p*cap_scale}
R3      vctrl  vtune  {20k*res_scale}
C3      vtune  vss    {0.66p*cap_scale}

* -----------------------------------------------------------------------------
* Preset divider
* -----------------------------------------------------------------------------
* The divider is always on (17.5 uA), so no switch sits in it and the middle
* preset is vdd/2. Its Thevenin resistance (10k) is R_t. Half of ib_pre is
* pushed in or pulled out, which gives dV = ib_pre x R_t, about 110 mV.
Rtop    vdd    np     {20k*res_scale}
Rbot    np     vss    {20k*res_scale}

* -----------------------------------------------------------------------------
* Preset decode
* -----------------------------------------------------------------------------
* One decoded switch on each side, so the source and the sink each see a
* single drop in series.
Np0b_p  p0b     preset0  vdd  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Np0b_n  p0b     preset0  vss  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only

* hib = nand(preset1, preset0), low for the high preset (11)
Nhd_p1  hib     preset1  vdd  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Nhd_p0  hib     preset0  vdd  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Nhd_n1  hib     preset1  hdm  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Nhd_n0  hdm     preset0  vss  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only

* lo = nor(p0b, preset1), high for the low preset (01)
Nld_p0  ldm     p0b      vdd  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Nld_p1  lo      preset1  ldm  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Nld_n0  lo      p0b      vss  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Nld_n1  lo      preset1  vss  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only

* -----------------------------------------------------------------------------
* Trim offset current
* -----------------------------------------------------------------------------
* ib_pre (11 uA) is halved and sourced into np for the high preset (11) or
* turned round and sunk from np for the low preset (01). The mirrors run at
* 80 nm and low density, because dV must follow ib_pre within 1% while the
* source has only about 0.27 V across it at ss.
Npd     ib_pre  ib_pre   vdd  vdd  pmos_lvt   l=80n  nfin=16  $ 16 fins: ib_pre termination
Nsrc    ns      ib_pre   vdd  vdd  pmos_lvt   l=80n  nfin=8   $ 8 fins: 5.5 uA source
Nhi     np      hib      ns   vdd  pmos_slvt  l=20n  nfin=4   $ 4 fins SLVT: a few mV at 5.5 uA
Nmir    nm      ib_pre   vdd  vdd  pmos_lvt   l=80n  nfin=8   $ 8 fins: 5.5 uA for the sink
Ndio    nm      nm       vss  vss  nmos_lvt   l=80n  nfin=8   $ 8 fins: sink diode
Nsnk    nk      nm       vss  vss  nmos_lvt   l=80n  nfin=8   $ 8 fins: 5.5 uA sink
Nlo     np      lo       nk   vss  nmos_slvt  l=20n  nfin=4   $ 4 fins SLVT: a few mV at 5.5 uA

* -----------------------------------------------------------------------------
* Preset switch
* -----------------------------------------------------------------------------
* Two NMOS in parallel, one a bit, so no OR gate is needed. At vdd/2 with the
* preset off both have Vds near zero, which keeps their leakage small.
Nsw0    vctrl   preset0  np   vss  nmos_slvt  l=20n  nfin=4  $ 4 fins SLVT: low on-resistance at vdd/2
Nsw1    vctrl   preset1  np   vss  nmos_slvt  l=20n  nfin=4  $ 4 fins SLVT: low on-resistance at vdd/2

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_np   np     vss    {0.15f*wire_scale}
Cw_p0b  p0b    vss    {0.15f*wire_scale}
Cw_hib  hib    vss    {0.15f*wire_scale}
Cw_hdm  hdm    vss    {0.15f*wire_scale}
Cw_lo   lo     vss    {0.15f*wire_scale}
Cw_ldm  ldm    vss    {0.15f*wire_scale}
Cw_ns   ns     vss    {0.15f*wire_scale}
Cw_nm   nm     vss    {0.15f*wire_scale}
Cw_nk   nk     vss    {0.15f*wire_scale}

.ends loop_filter
