* =============================================================================
* retime.sp  Terminal-count retiming flop, output is the divided clock
* =============================================================================

.subckt retime vdd vss clk d q

* -----------------------------------------------------------------------------
* Local clock
* -----------------------------------------------------------------------------
Npk  clkn    clk    vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: two TG and one keeper gate
Nnk  clkn    clk    vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: two TG and one keeper gate

* -----------------------------------------------------------------------------
* Master, transparent while clk is low
* -----------------------------------------------------------------------------
* Dynamic: it is opaque for one prescaler high time at most.
Nmn  d       clkn   master vss nmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Nmp  d       clk    master vdd pmos_lvt l=20n nfin=1  $ 1 fin: one gate load
Npm  masterb master vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: drives the slave TG
Nnm  masterb master vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: drives the slave TG

* -----------------------------------------------------------------------------
* Slave, transparent while clk is high
* -----------------------------------------------------------------------------
Nsn  masterb clk    qn     vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Nsp  masterb clkn   qn     vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper is off while it writes
Npq  q       qn     vdd    vdd pmos_lvt l=20n nfin=3  $ 3 fins: pfd input and modulator clock plus 1 fF
Nnq  q       qn     vss    vss nmos_lvt l=20n nfin=3  $ 3 fins: pfd input and modulator clock plus 1 fF
Npr1 kp      q      vdd    vdd pmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper
Npr2 qn      clk    kp     vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper clock, on while clk is low
Nnr2 qn      clkn   kn     vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper clock, on while clk is low
Nnr1 kn      q      vss    vss nmos_lvt l=20n nfin=1  $ 1 fin: clocked keeper

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_clkn    clkn    vss {0.15f*wire_scale}
Cw_master  master  vss {0.15f*wire_scale}
Cw_masterb masterb vss {0.15f*wire_scale}
Cw_qn      qn      vss {0.15f*wire_scale}
Cw_kp      kp      vss {0.15f*wire_scale}
Cw_kn      kn      vss {0.15f*wire_scale}

.ends retime
