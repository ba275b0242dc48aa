pump_leak  tri-state leakage of the charge pump
* =============================================================================
* pump_leak.sp  Tri-state leakage of the charge pump
* =============================================================================
* DC analysis only, so no time step applies. The pump is fed by the real bias
* cell, and vctrl is held at vdd/2 by the measuring source. No row reads these
* figures yet; the deck serves the block's own checks (make benches).
* The operating point with the pump disabled fails at -40 C, so every node
* carries a 100 Tohm shunt (rshunt). It adds under 0.01 pA to the leakage.
.option rshunt=1e14

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* state_up and state_dn drive up and dn. bit5 .. bit0 hold the trim code.
.param state_up = 1
.param state_dn = 0
.param enable   = 1
.param bit5 = 1  bit4 = 0  bit3 = 1  bit2 = 0  bit1 = 0  bit0 = 0

Vsup     vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bias and its other loads
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre  bias
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco diode load
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter diode load

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------
* up/upb and dn/dnb come from inverters, as from the pfd. The static levels
* go through 1k.
Vsup_up  up_s     0        {state_up*vdd}
Vsup_dn  dn_s     0        {state_dn*vdd}
Rs_up    up_s     up_r     1k
Rs_dn    dn_s     dn_r     1k
Nub_p    upb      up_r     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nub_n    upb      up_r     0    0    nmos_lvt  l=20n  nfin=2
Nu_p     up       upb      vdd  vdd  pmos_lvt  l=20n  nfin=2
Nu_n     up       upb      0    0    nmos_lvt  l=20n  nfin=2
Ndb_p    dnb      dn_r     vdd  vdd  pmos_lvt  l=20n  nfin=2
Ndb_n    dnb      dn_r     0    0    nmos_lvt  l=20n  nfin=2
Nd_p     dn       dnb      vdd  vdd  pmos_lvt  l=20n  nfin=2
Nd_n     dn       dnb      0    0    nmos_lvt  l=20n  nfin=2

Vt5      t5s      0        {bit5*vdd}
Vt4      t4s      0        {bit4*vdd}
Vt3      t3s      0        {bit3*vdd}
Vt2      t2s      0        {bit2*vdd}
Vt1      t1s      0        {bit1*vdd}
Vt0      t0s      0        {bit0*vdd}
Ven      ens      0        {enable*vdd}
Rt5      t5s      trim5    1k
Rt4      t4s      trim4    1k
Rt3      t3s      trim3    1k
Rt2      t2s      trim2    1k
Rt1      t1s      trim1    1k
Rt0      t0s      trim0    1k
Ren      ens      en       1k

* -----------------------------------------------------------------------------
* Pump
* -----------------------------------------------------------------------------
Cw_up    up       0        {1f*wire_scale}
Cw_upb   upb      0        {1f*wire_scale}
Cw_dn    dn       0        {1f*wire_scale}
Cw_dnb   dnb      0        {1f*wire_scale}
Cw_ib    ib_cp    0        {1f*wire_scale}
Vctrl    vctrl    0        0.35
xdut     vdd 0 up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en vctrl  charge_pump

.control
op
let nominal = v(vdd)
set nominal_vdd = "$&nominal"
let half = nominal / 2
set half_vdd = "$&half"

* tri-state leakage at vdd/2 with en low. leak_na has up and dn low, as the
* pfd holds them in standby. The worst of up or dn left on is printed as well.
alterparam enable = 0
alterparam state_up = 0
alterparam state_dn = 0
reset
alter vctrl dc = $half_vdd
op
let leak_na = 1e9 * abs(i(vctrl))
echo "leak_na = $&leak_na"
alterparam state_up = 1
reset
alter vctrl dc = $half_vdd
op
let leak_up = abs(i(vctrl))
set leak_first = "$&leak_up"
alterparam state_up = 0
alterparam state_dn = 1
reset
alter vctrl dc = $half_vdd
op
let leak_on_na = 1e9 * abs(i(vctrl))
if $leak_first gt abs(i(vctrl))
  let leak_on_na = 1e9 * $leak_first
end
echo "leak_switch_on_na = $&leak_on_na"
.endc

.end
