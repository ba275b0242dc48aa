* =============================================================================
* loop_filter.sp  Passive loop filter with third pole and presets
* =============================================================================

.subckt loop_filter vdd vss vctrl vtune preset1 preset0 ib_pre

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
* pushed in or pulled out, which gives dV = ib_pre x R_t, about 100 mV.
Rtop    vdd    np     {20k*res_scale}
Rbot    np     vss    {20k*res_scale}

* -----------------------------------------------------------------------------
* Preset decode
* -----------------------------------------------------------------------------
Np0b_p  p0b     preset0  vdd  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Np0b_n  p0b     preset0  vss  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Np1b_p  p1b     preset1  vdd  vdd  pmos_rvt   l=20n  nfin=1  $ 1 fin: static level only
Np1b_n  p1b     preset1  vss  vss  nmos_rvt   l=20n  nfin=1  $ 1 fin: static level only

* -----------------------------------------------------------------------------
* Trim offset current
* -----------------------------------------------------------------------------
* ib_pre (10 uA) is halved and sourced into np for the high preset (11) or
* turned round and sunk from np for the low preset (01).
Npd     ib_pre  ib_pre   vdd  vdd  pmos_lvt   l=40n  nfin=4  $ 4 fins: ib_pre termination
Nsrc    ns      ib_pre   vdd  vdd  pmos_lvt   l=40n  nfin=2  $ 2 fins: 5 uA source
Nhi1    nh      p1b      ns   vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: high preset, preset1 set
Nhi0    np      p0b      nh   vdd  pmos_lvt   l=20n  nfin=1  $ 1 fin: high preset, preset0 set
Nmir    nm      ib_pre   vdd  vdd  pmos_lvt   l=40n  nfin=2  $ 2 fins: 5 uA for the sink
Ndio    nm      nm       vss  vss  nmos_lvt   l=40n  nfin=2  $ 2 fins: sink diode
Nsnk    nk      nm       vss  vss  nmos_lvt   l=40n  nfin=2  $ 2 fins: 5 uA sink
Nlo1    nl      p1b      nk   vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: low preset, preset1 clear
Nlo0    np      preset0  nl   vss  nmos_lvt   l=20n  nfin=1  $ 1 fin: low preset, preset0 set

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
Cw_nz   nz     vss    {0.15f*wire_scale}
Cw_np   np     vss    {0.15f*wire_scale}
Cw_p0b  p0b    vss    {0.15f*wire_scale}
Cw_p1b  p1b    vss    {0.15f*wire_scale}
Cw_ns   ns     vss    {0.15f*wire_scale}
Cw_nh   nh     vss    {0.15f*wire_scale}
Cw_nm   nm     vss    {0.15f*wire_scale}
Cw_nk   nk     vss    {0.15f*wire_scale}
Cw_nl   nl     vss    {0.15f*wire_scale}

.ends loop_filter
