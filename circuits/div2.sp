* =============================================================================
* div2.sp  Static master-slave divide-by-two with quadrature outputs
* =============================================================================

.subckt div2 vdd vss en clk clkb i ib q qb

* -----------------------------------------------------------------------------
* Master latch, transparent while clk is high, stores i = qb
* -----------------------------------------------------------------------------
Npi   i       ib   vdd     vdd pmos_lvt l=20n nfin=2   $ 2 fins: rise into the next stage or two TG inputs plus 1 fF
Nni   i       ib   vss     vss nmos_lvt l=20n nfin=1   $ 1 fin: holds i low, weak so the write wins
Npib  ib      i    vdd     vdd pmos_lvt l=20n nfin=2   $ matches Npi for equal rise on both outputs
Nnib  ib      i    vss     vss nmos_lvt l=20n nfin=1   $ matches Nni
Nwi   i       q    mtail   vss nmos_lvt l=20n nfin=8   $ 8 fins: 3-high write stack beats a 2-fin pull-up at 11 GHz with doubled wires
Nwib  ib      qb   mtail   vss nmos_lvt l=20n nfin=8   $ matches Nwi
Nclkm mtail   clk  menable vss nmos_lvt l=20n nfin=8   $ 8 fins: shared by both write sides
Nenm  menable en   vss     vss nmos_lvt l=20n nfin=12  $ 12 fins: keeps the enable foot out of the 9 GHz path
Nrstm ib      en   vdd     vdd pmos_lvt l=20n nfin=2   $ 2 fins: forces i low against the 1-fin hold device

* -----------------------------------------------------------------------------
* Slave latch, transparent while clkb is high, stores q = i
* -----------------------------------------------------------------------------
Npq   q       qb   vdd     vdd pmos_lvt l=20n nfin=2   $ 2 fins: rise into two TG inputs plus 1 fF
Nnq   q       qb   vss     vss nmos_lvt l=20n nfin=1   $ 1 fin: weak hold so the write wins
Npqb  qb      q    vdd     vdd pmos_lvt l=20n nfin=2   $ matches Npq
Nnqb  qb      q    vss     vss nmos_lvt l=20n nfin=1   $ matches Nnq
Nwq   q       ib   stail   vss nmos_lvt l=20n nfin=8   $ 8 fins: as Nwi, equal delay keeps quadrature
Nwqb  qb      i    stail   vss nmos_lvt l=20n nfin=8   $ matches Nwq
Nclks stail   clkb senable vss nmos_lvt l=20n nfin=8   $ 8 fins: shared by both write sides
Nens  senable en   vss     vss nmos_lvt l=20n nfin=12  $ matches Nenm so master and slave delays stay equal
Nrsts qb      en   vdd     vdd pmos_lvt l=20n nfin=2   $ 2 fins: forces q low against the 1-fin hold device

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_mtail   mtail   vss {0.15f*wire_scale}
Cw_menable menable vss {0.15f*wire_scale}
Cw_stail   stail   vss {0.15f*wire_scale}
Cw_senable senable vss {0.15f*wire_scale}

.ends div2
