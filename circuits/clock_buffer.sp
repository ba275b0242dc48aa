* =============================================================================
* clock_buffer.sp  Gated inverter chain into the clock tree
* =============================================================================

.subckt clock_buffer vdd vss en in out

* input gate
Npin    gated  in     vdd    vdd  pmos_lvt  l=20n  nfin=2    $ 2 fins: keeps the ring output load small
Npen    gated  en     vdd    vdd  pmos_lvt  l=20n  nfin=2    $ 2 fins: holds gated high while off
Nnin    gated  in     stack  vss  nmos_lvt  l=20n  nfin=3    $ 3 fins: series pair, fall matched to rise
Nnen    stack  en     vss    vss  nmos_lvt  l=20n  nfin=3    $ 3 fins: series pair

* taper
Np2     drive1 gated  vdd    vdd  pmos_lvt  l=20n  nfin=5    $ fan-out near 3 from the gate
Nn2     drive1 gated  vss    vss  nmos_lvt  l=20n  nfin=4    $ 4 fins: matched to the PMOS
Np3     drive2 drive1 vdd    vdd  pmos_lvt  l=20n  nfin=14   $ fan-out near 3
Nn3     drive2 drive1 vss    vss  nmos_lvt  l=20n  nfin=11   $ 11 fins: matched to the PMOS
Np4     out    drive2 vdd    vdd  pmos_lvt  l=20n  nfin=40   $ 40 fins: 20 fF tree under 20 ps at ss
Nn4     out    drive2 vss    vss  nmos_lvt  l=20n  nfin=30   $ 30 fins: matched to the PMOS

Cw_gated   gated   vss  {0.15f*wire_scale}
Cw_stack   stack   vss  {0.15f*wire_scale}
Cw_drive1  drive1  vss  {0.15f*wire_scale}
Cw_drive2  drive2  vss  {0.15f*wire_scale}

.ends clock_buffer
