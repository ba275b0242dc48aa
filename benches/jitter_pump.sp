Mitrel jitter bench: pump current and noise at the lock voltage
* =============================================================================
* jitter_pump.sp  Pump current and output noise at the trim code
* =============================================================================
* Fields between @ signs are filled in by benches/jitter.py. The pump is
* driven as in the model bench's pump deck, with its output held at the lock
* voltage by Vcp and its current read through Hcp.

.include @HEADER@
.include @NETLIST@

.param state_up = 1  state_dn = 1

Vdd      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bias with its three consumers
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre @BIAS@
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco termination diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter termination diode

* -----------------------------------------------------------------------------
* Pump with its switch drivers
* -----------------------------------------------------------------------------
* The drive resistors are noiseless, because they stand for the detector's
* output stage, whose noise is not part of this line.
Vup      up_s     0        {state_up*vdd}
Vdn      dn_s     0        {state_dn*vdd}
Rup      up_s     up_r     1k  noisy=0
Rdn      dn_s     dn_r     1k  noisy=0
Nub_p    upb      up_r     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nub_n    upb      up_r     0    0    nmos_lvt  l=20n  nfin=2
Nu_p     up       upb      vdd  vdd  pmos_lvt  l=20n  nfin=2
Nu_n     up       upb      0    0    nmos_lvt  l=20n  nfin=2
Ndb_p    dnb      dn_r     vdd  vdd  pmos_lvt  l=20n  nfin=2
Ndb_n    dnb      dn_r     0    0    nmos_lvt  l=20n  nfin=2
Nd_p     dn       dnb      vdd  vdd  pmos_lvt  l=20n  nfin=2
Nd_n     dn       dnb      0    0    nmos_lvt  l=20n  nfin=2

Vt5      trim5    0        @TRIM5@
Vt4      trim4    0        @TRIM4@
Vt3      trim3    0        @TRIM3@
Vt2      trim2    0        @TRIM2@
Vt1      trim1    0        @TRIM1@
Vt0      trim0    0        @TRIM0@

xpump    vdd 0 up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 vdd vcp @CHARGE_PUMP@
Vcp      vcp      0        dc @VLOCK@ ac 1
Hcp      icp      0        Vcp  1

* The model bench's pump deck needs a shunt on every node for its operating
* points, and 1e12 ohm solved at every code and corner.
.options rshunt=1e12

.control
set filetype=ascii
alterparam state_up = 1
alterparam state_dn = 0
reset
op
let current = i(Vcp)
echo "pump_up $&current"
alterparam state_up = 0
alterparam state_dn = 1
reset
op
let current = -i(Vcp)
echo "pump_down $&current"
alterparam state_up = 1
alterparam state_dn = 1
reset
noise v(icp) Vcp dec @POINTS@ @LOW@ @HIGH@ 1
setplot previous
write @RAW@
.endc

.end
