* =============================================================================
* vco.sp  Current-starved three-stage ring with coarse and band control
* =============================================================================

.subckt vco vdd vss vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out outb

* -----------------------------------------------------------------------------
* Local gates
* -----------------------------------------------------------------------------

.subckt vco_inv a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt  l=20n  nfin=2   $ 2 fins: static control levels only
Nn  y  a  vss  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: static control levels only
.ends vco_inv

.subckt vco_pass a y s sb vdd vss
Nn  a  s   y  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: passes a DC bias into gate load
Np  a  sb  y  vdd  pmos_lvt  l=20n  nfin=2   $ 2 fins: passes a DC bias into gate load
.ends vco_pass

* -----------------------------------------------------------------------------
* Ring stage with its band bank
* -----------------------------------------------------------------------------

* Coarse slices scale the stage drive by 0.67, 1, 1.5 and 2.25 of coarse 01.
* A slice is switched at the gates of its starving devices, so that no switch
* sits in series with the ring current.
.subckt vco_stage in out pb pb0 pb1 pb10 nb nb0 nb1 nb10 band4 band3 band2 band1 band0 hold4 hold3 hold2 hold1 hold0 vdd vss

* base slice
Npb    topb   pb    vdd   vdd  pmos_lvt  l=40n  nfin=40   $ 40 fins: coarse 00 at 2/3 of coarse 01
Npib   out    in    topb  vdd  pmos_lvt  l=20n  nfin=32   $ 0.8 of the starving width
Nnib   out    in    botb  vss  nmos_lvt  l=20n  nfin=24   $ 0.6 of the starving width
Nnb    botb   nb    vss   vss  nmos_lvt  l=40n  nfin=40   $ 40 fins: coarse 00 at 2/3 of coarse 01

* coarse0 slice
Np0    top0   pb0   vdd   vdd  pmos_lvt  l=40n  nfin=20   $ with the base: 60 fins at coarse 01
Npi0   out    in    top0  vdd  pmos_lvt  l=20n  nfin=16   $ 0.8 of the starving width
Nni0   out    in    bot0  vss  nmos_lvt  l=20n  nfin=12   $ 0.6 of the starving width
Nn0    bot0   nb0   vss   vss  nmos_lvt  l=40n  nfin=20   $ with the base: 60 fins at coarse 01

* coarse1 slice
Np1    top1   pb1   vdd   vdd  pmos_lvt  l=40n  nfin=50   $ with the base: 1.5 times coarse 01
Npi1   out    in    top1  vdd  pmos_lvt  l=20n  nfin=40   $ 0.8 of the starving width
Nni1   out    in    bot1  vss  nmos_lvt  l=20n  nfin=30   $ 0.6 of the starving width
Nn1    bot1   nb1   vss   vss  nmos_lvt  l=40n  nfin=50   $ with the base: 1.5 times coarse 01

* slice for both coarse bits set
Np10   top10  pb10  vdd   vdd  pmos_lvt  l=40n  nfin=25   $ all slices: 1.5 times coarse 10
Npi10  out    in    top10 vdd  pmos_lvt  l=20n  nfin=20   $ 0.8 of the starving width
Nni10  out    in    bot10 vss  nmos_lvt  l=20n  nfin=15   $ 0.6 of the starving width
Nn10   bot10  nb10  vss   vss  nmos_lvt  l=40n  nfin=25   $ all slices: 1.5 times coarse 10

* fixed and switched capacitance
Cfix  out  vss   {15.2f*cap_scale}   $ with the stage devices, sets band 31
C4    out  cap4  {8.7f*cap_scale}    $ bank spans about 1.7 : 1 over 32 codes
C3    out  cap3  {4.43f*cap_scale}
C2    out  cap2  {2.26f*cap_scale}
C1    out  cap1  {1.18f*cap_scale}
C0    out  cap0  {0.62f*cap_scale}
Ns4   cap4 band4 vdd  vdd  pmos_lvt  l=20n  nfin=32   $ 2 fins per unit: RC well under a period
Ns3   cap3 band3 vdd  vdd  pmos_lvt  l=20n  nfin=16   $ 2 fins per unit
Ns2   cap2 band2 vdd  vdd  pmos_lvt  l=20n  nfin=8    $ 2 fins per unit
Ns1   cap1 band1 vdd  vdd  pmos_lvt  l=20n  nfin=4    $ 2 fins per unit
Ns0   cap0 band0 vdd  vdd  pmos_lvt  l=20n  nfin=2    $ 2 fins per unit

* An open capacitor would float and pump its own bias through the switch, so
* its bottom plate is pulled low through a resistor with RC near 0.2 ns. The
* resistor carries no current while the switch is closed.
Rh4   cap4 hold4  {23k*res_scale}
Rh3   cap3 hold3  {45.1k*res_scale}
Rh2   cap2 hold2  {88.5k*res_scale}
Rh1   cap1 hold1  {169k*res_scale}
Rh0   cap0 hold0  {322k*res_scale}

Cw_topb   topb   vss  {0.15f*wire_scale}
Cw_botb   botb   vss  {0.15f*wire_scale}
Cw_top0   top0   vss  {0.15f*wire_scale}
Cw_bot0   bot0   vss  {0.15f*wire_scale}
Cw_top1   top1   vss  {0.15f*wire_scale}
Cw_bot1   bot1   vss  {0.15f*wire_scale}
Cw_top10  top10  vss  {0.15f*wire_scale}
Cw_bot10  bot10  vss  {0.15f*wire_scale}
Cw_cap4  cap4  vss  {0.15f*wire_scale}
Cw_cap3  cap3  vss  {0.15f*wire_scale}
Cw_cap2  cap2  vss  {0.15f*wire_scale}
Cw_cap1  cap1  vss  {0.15f*wire_scale}
Cw_cap0  cap0  vss  {0.15f*wire_scale}
.ends vco_stage

* -----------------------------------------------------------------------------
* Control decode
* -----------------------------------------------------------------------------

xinv_en   en       enb      vdd vss vco_inv
xinv_c0   coarse0  c0b      vdd vss vco_inv
xinv_c1   coarse1  c1b      vdd vss vco_inv
xinv_c10  c10b     c10      vdd vss vco_inv

* coarse1 and coarse0 both set
Nna1  c10b  coarse1  mid10  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: static level
Nna0  mid10 coarse0  vss    vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: static level
Npa1  c10b  coarse1  vdd    vdd  pmos_lvt  l=20n  nfin=2   $ 2 fins: static level
Npa0  c10b  coarse0  vdd    vdd  pmos_lvt  l=20n  nfin=2   $ 2 fins: static level

* A band bit low connects its capacitor, so a higher code runs faster.
xinv_b4   band4  hold4  vdd vss vco_inv
xinv_b3   band3  hold3  vdd vss vco_inv
xinv_b2   band2  hold2  vdd vss vco_inv
xinv_b1   band1  hold1  vdd vss vco_inv
xinv_b0   band0  hold0  vdd vss vco_inv

* -----------------------------------------------------------------------------
* Bias and tuning current
* -----------------------------------------------------------------------------

* ib_vco diode and gate filter
Nib     ib_vco  ib_vco  vdd    vdd  pmos_lvt   l=40n  nfin=4    $ 4 fins: 5 uA a fin, the density of every mirror below

* The filter holds the mirror gate through standby and the ring is stopped at
* its starving gates instead, so a wake finds the gate settled. Its capacitor
* goes to vdd to keep the mirror's Vsg steady against supply ripple above the
* pole. The resistor is kept small and the capacitor large, because at one
* pole the resistor's own noise above it falls with the square root of R.
Rgate   ib_vco     bias_gate  {40k*res_scale}                    $ 40k x 8 pF: 320 ns, pole near 500 kHz
Cgate   bias_gate  vdd        {8p*cap_scale}

* fixed share
Nfix    fixsrc  bias_gate  vdd  vdd  pmos_lvt   l=40n  nfin=18   $ 18:4 of the 20 uA ib_vco
Nfixen  nbias   enb     fixsrc vdd  pmos_lvt   l=20n  nfin=12   $ 12 fins: small drop at the fixed share

* The NMOS and PMOS paths add their slopes at nbias. Each one bends where its
* device nears threshold at one end of the window, and the bends cancel around
* vdd/2, as do their temperature drifts.

* NMOS tuning path
Ntune   tunep   vtune   tunesrc vss nmos_slvt  l=40n  nfin=24   $ 24 fins, SLVT: stays on at the window bottom at ss, -40 C
Rtune   tunesrc tuneen  {13k*res_scale}                          $ 13k: sets the NMOS path's gain
Ntunen  tuneen  en      vss    vss  nmos_lvt   l=20n  nfin=8    $ 8 fins: a few hundred ohms beside Rtune
Ntuned  tunep   tunep   vdd    vdd  pmos_slvt  l=40n  nfin=6    $ 6 fins: low Vsg keeps Ntune saturated
Ntunem  tunesrc2 tunep  vdd    vdd  pmos_slvt  l=40n  nfin=4    $ 2/3 mirror: tilts the gain against the ring
Ntuneon nbias   enb     tunesrc2 vdd pmos_lvt  l=20n  nfin=4    $ 4 fins: small drop at 5 uA

* PMOS tuning path
Ntupen  tupen   enb     vdd    vdd  pmos_lvt   l=20n  nfin=8    $ 8 fins: a few hundred ohms beside Rtunp
Rtunp   tupen   tupsrc  {13k*res_scale}                          $ 13k: equal to Rtune
Ntup    tupn    vtune   tupsrc vdd  pmos_slvt  l=40n  nfin=48   $ 48 fins: twice Ntune; SLVT keeps its gain to the window top at ss
Ntupd   tupn    tupn    vss    vss  nmos_lvt   l=40n  nfin=5    $ 5 fins: diode of the sink mirror
Ntupm   nbias   tupn    vss    vss  nmos_lvt   l=40n  nfin=2    $ 2/5 mirror out of nbias, balances the NMOS path

* -----------------------------------------------------------------------------
* Fine current DAC
* -----------------------------------------------------------------------------

* A 5-fin copy of ib_vco feeds the 6-fin diode fdn, so the unit tracks the
* fixed share. A 1:6 mirror and a 32-fin slice diode give a 130 nA unit at
* tt. The DAC sources fine x unit into nbias and a 2-fin sink takes 64 units
* back out, so code 64 leaves the ring current where it was without the DAC.
Nfina   fina    bias_gate  vdd  vdd  pmos_lvt   l=40n  nfin=5    $ 5 fins: 25 uA into the 6-fin fdn, a 130 nA unit at tt
Nfineen fdn     enb     fina   vdd  pmos_lvt   l=20n  nfin=2    $ 2 fins: switch only, the mirror sets the current
Nfdn    fdn     fdn     vss    vss  nmos_lvt   l=40n  nfin=6    $ 6 fins: near the density of Nbias
Nfsink  nbias   fdn     vss    vss  nmos_lvt   l=40n  nfin=2    $ 2 fins: takes back code 64
Nfineb  fdp     fdn     vss    vss  nmos_lvt   l=40n  nfin=1    $ 1 fin: a sixth into the slice diode
Nfdp    fdp     fdp     vdd    vdd  pmos_rvt   l=40n  nfin=32   $ 32 fins: 130 nA a fin

* Each slice gate is passed from fdp or pulled to vdd, so no switch carries
* ring current. RVT keeps an off slice under 0.5% of its on current at 125 C,
* where an LVT slice at this density leaks 3%. The pull-ups are RVT as well,
* because an off LVT pull-up leaks through its conducting pass device into fdp
* and made the step at the middle carry 15% large at 125 C.
Nf6      nbias   fg6     vdd    vdd  pmos_rvt   l=40n  nfin=64   $ 64 units
Nf5      nbias   fg5     vdd    vdd  pmos_rvt   l=40n  nfin=32   $ 32 units
Nf4      nbias   fg4     vdd    vdd  pmos_rvt   l=40n  nfin=16   $ 16 units
Nf3      nbias   fg3     vdd    vdd  pmos_rvt   l=40n  nfin=8    $ 8 units
Nf2      nbias   fg2     vdd    vdd  pmos_rvt   l=40n  nfin=4    $ 4 units
Nf1      nbias   fg1     vdd    vdd  pmos_rvt   l=40n  nfin=2    $ 2 units
Nf0      nbias   fg0     vdd    vdd  pmos_rvt   l=40n  nfin=1    $ 1 unit
Nfp6     fg6     fine6   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfp5     fg5     fine5   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfp4     fg4     fine4   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfp3     fg3     fine3   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfp2     fg2     fine2   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfp1     fg1     fine1   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfp0     fg0     fine0   fdp    vss  nmos_slvt  l=20n  nfin=1    $ 1 fin: gate pass, no DC current
Nfu6     fg6     fine6   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off
Nfu5     fg5     fine5   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off
Nfu4     fg4     fine4   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off
Nfu3     fg3     fine3   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off
Nfu2     fg2     fine2   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off
Nfu1     fg1     fine1   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off
Nfu0     fg0     fine0   vdd    vdd  pmos_rvt   l=20n  nfin=1    $ 1 fin: holds the slice off

* ring bias and PMOS replica
* Standby clamps nbias low and pbias high, and the coarse leg gates follow
* them through their pass gates, so the ring stops while the ib_vco diode and
* the gate filter stay biased.
Nbias   nbias   nbias   vss    vss  nmos_lvt   l=40n  nfin=16   $ 16 fins: starving devices near 0.37 V
Nbiasoff nbias  enb     vss    vss  nmos_lvt   l=20n  nfin=2    $ 2 fins: holds nbias low when off
Nrep    pbias   nbias   vss    vss  nmos_lvt   l=40n  nfin=16   $ equal to Nbias: replica current
Nprep   pbias   pbias   vdd    vdd  pmos_lvt   l=40n  nfin=16   $ equal to Nbias: same starving ratio
Npbiasoff pbias en      vdd    vdd  pmos_lvt   l=20n  nfin=2    $ 2 fins: holds pbias high when off
Cnbias  nbias   vss     {20f*cap_scale}
Cpbias  pbias   vdd     {20f*cap_scale}

* coarse leg gate nets, pulled off when their leg is not selected
xpass_n0   nbias  nbias0   coarse0  c0b   vdd vss vco_pass
xpass_p0   pbias  pbias0   coarse0  c0b   vdd vss vco_pass
xpass_n1   nbias  nbias1   coarse1  c1b   vdd vss vco_pass
xpass_p1   pbias  pbias1   coarse1  c1b   vdd vss vco_pass
xpass_n10  nbias  nbias10  c10      c10b  vdd vss vco_pass
xpass_p10  pbias  pbias10  c10      c10b  vdd vss vco_pass
Nnoff0   nbias0   c0b     vss  vss  nmos_lvt  l=20n  nfin=1 $ 1 fin: DC hold
Npoff0   pbias0   coarse0 vdd  vdd  pmos_lvt  l=20n  nfin=1 $ 1 fin: DC hold
Nnoff1   nbias1   c1b     vss  vss  nmos_lvt  l=20n  nfin=1 $ 1 fin: DC hold
Npoff1   pbias1   coarse1 vdd  vdd  pmos_lvt  l=20n  nfin=1 $ 1 fin: DC hold
Nnoff10  nbias10  c10b    vss  vss  nmos_lvt  l=20n  nfin=1 $ 1 fin: DC hold
Npoff10  pbias10  c10     vdd  vdd  pmos_lvt  l=20n  nfin=1 $ 1 fin: DC hold

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------

xstage1  ring3 ring1 pbias pbias0 pbias1 pbias10 nbias nbias0 nbias1 nbias10 band4 band3 band2 band1 band0 hold4 hold3 hold2 hold1 hold0 vdd vss vco_stage
xstage2  ring1 ring2 pbias pbias0 pbias1 pbias10 nbias nbias0 nbias1 nbias10 band4 band3 band2 band1 band0 hold4 hold3 hold2 hold1 hold0 vdd vss vco_stage
xstage3  ring2 ring3 pbias pbias0 pbias1 pbias10 nbias nbias0 nbias1 nbias10 band4 band3 band2 band1 band0 hold4 hold3 hold2 hold1 hold0 vdd vss vco_stage

* A ring node held low while disabled gives a defined restart without a kick.
Nstop   ring3  enb  vss  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: beats leakage of the starved stage

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

Npoutb  outb  ring3  vdd  vdd  pmos_lvt  l=20n  nfin=4   $ 4 fins: drives the out inverter, div2 and wire
Nnoutb  outb  ring3  vss  vss  nmos_lvt  l=20n  nfin=3   $ 3 fins: matched to the PMOS
Npout   out   outb   vdd  vdd  pmos_lvt  l=20n  nfin=6   $ 6 fins: buffer, div2 and wire near 3 fF
Nnout   out   outb   vss  vss  nmos_lvt  l=20n  nfin=4   $ 4 fins: matched to the PMOS

* The other two ring nodes carry equal taps to keep the stages balanced.
Npdum1  dummy1  ring1  vdd  vdd  pmos_lvt  l=20n  nfin=4   $ equal to Npoutb
Nndum1  dummy1  ring1  vss  vss  nmos_lvt  l=20n  nfin=3   $ equal to Nnoutb
Npdum2  dummy2  ring2  vdd  vdd  pmos_lvt  l=20n  nfin=4   $ equal to Npoutb
Nndum2  dummy2  ring2  vss  vss  nmos_lvt  l=20n  nfin=3   $ equal to Nnoutb

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

Cw_enb       enb       vss  {0.15f*wire_scale}
Cw_c0b       c0b       vss  {0.15f*wire_scale}
Cw_c1b       c1b       vss  {0.15f*wire_scale}
Cw_c10       c10       vss  {0.15f*wire_scale}
Cw_c10b      c10b      vss  {0.15f*wire_scale}
Cw_mid10     mid10     vss  {0.15f*wire_scale}
Cw_hold4     hold4     vss  {0.15f*wire_scale}
Cw_hold3     hold3     vss  {0.15f*wire_scale}
Cw_hold2     hold2     vss  {0.15f*wire_scale}
Cw_hold1     hold1     vss  {0.15f*wire_scale}
Cw_hold0     hold0     vss  {0.15f*wire_scale}
Cw_fixsrc    fixsrc    vss  {0.15f*wire_scale}
Cw_gate      bias_gate vss  {0.15f*wire_scale}
Cw_tupen     tupen     vss  {0.15f*wire_scale}
Cw_tupsrc    tupsrc    vss  {0.15f*wire_scale}
Cw_tupn      tupn      vss  {0.15f*wire_scale}
Cw_tunep     tunep     vss  {0.15f*wire_scale}
Cw_tunesrc   tunesrc   vss  {0.15f*wire_scale}
Cw_tuneen    tuneen    vss  {0.15f*wire_scale}
Cw_tunesrc2  tunesrc2  vss  {0.15f*wire_scale}
Cw_nbias     nbias     vss  {0.15f*wire_scale}
Cw_pbias     pbias     vss  {0.15f*wire_scale}
Cw_nbias0    nbias0    vss  {0.15f*wire_scale}
Cw_pbias0    pbias0    vss  {0.15f*wire_scale}
Cw_nbias1    nbias1    vss  {0.15f*wire_scale}
Cw_pbias1    pbias1    vss  {0.15f*wire_scale}
Cw_nbias10   nbias10   vss  {0.15f*wire_scale}
Cw_pbias10   pbias10   vss  {0.15f*wire_scale}
Cw_fina      fina      vss  {0.15f*wire_scale}
Cw_fdn       fdn       vss  {0.15f*wire_scale}
Cw_fdp       fdp       vss  {0.15f*wire_scale}
Cw_fg6       fg6       vss  {0.15f*wire_scale}
Cw_fg5       fg5       vss  {0.15f*wire_scale}
Cw_fg4       fg4       vss  {0.15f*wire_scale}
Cw_fg3       fg3       vss  {0.15f*wire_scale}
Cw_fg2       fg2       vss  {0.15f*wire_scale}
Cw_fg1       fg1       vss  {0.15f*wire_scale}
Cw_fg0       fg0       vss  {0.15f*wire_scale}
Cw_ring1     ring1     vss  {0.15f*wire_scale}
Cw_ring2     ring2     vss  {0.15f*wire_scale}
Cw_ring3     ring3     vss  {0.15f*wire_scale}
Cw_dummy1    dummy1    vss  {0.15f*wire_scale}
Cw_dummy2    dummy2    vss  {0.15f*wire_scale}

.ends vco
