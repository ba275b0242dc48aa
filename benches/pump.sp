pump  current against code and up/down match of the charge pump
* =============================================================================
* pump.sp  Current and up/down match of the charge pump
* =============================================================================
* DC analysis only, so no time step applies. The pump is fed by the real bias
* cell, and vctrl is held by the measuring source. Mismatch is 2(Iup - Idn) /
* (Iup + Idn) over 0.20 V to vdd - 0.20 V, worst over codes 16, 40 and 63.
* Every node carries a 100 Tohm shunt (rshunt), as in pump_leak.sp; it adds
* under 0.01 pA to currents read in microamps. The leakage has its own deck, so
* that an operating point that fails there cannot void the match rows.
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

* current against code at vdd/2
let half = nominal / 2
set half_vdd = "$&half"
foreach code 16 32 40 63
  let b5 = floor($code / 32)
  let b4 = floor($code / 16) - 2 * b5
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b0 = $code - 2 * floor($code / 2)
  alterparam bit5 = $&b5
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam state_up = 1
  alterparam state_dn = 0
  reset
  alter vctrl dc = $half_vdd
  op
  let i_up = abs(i(vctrl))
  set up_current = "$&i_up"
  alterparam state_up = 0
  alterparam state_dn = 1
  reset
  alter vctrl dc = $half_vdd
  op
  let icp = 0.5e6 * ($up_current + abs(i(vctrl)))
  echo "icp{$code}_ua = $&icp"
end

* up/down mismatch over the window
set pass = 0
foreach supply $nominal_vdd 0.665
  alterparam vdd = $supply
  let worst = 0
  set worst_pct = 0
  foreach code 16 40 63
    let b5 = floor($code / 32)
    let b4 = floor($code / 16) - 2 * b5
    let b3 = floor($code / 8) - 2 * floor($code / 16)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b0 = $code - 2 * floor($code / 2)
    alterparam bit5 = $&b5
    alterparam bit4 = $&b4
    alterparam bit3 = $&b3
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    alterparam state_up = 1
    alterparam state_dn = 0
    reset
    dc vctrl 0.2 0.54 0.005
    let i_up = abs(i(vctrl))
    set up_plot = $curplot
    alterparam state_up = 0
    alterparam state_dn = 1
    reset
    dc vctrl 0.2 0.54 0.005
    let i_dn = abs(i(vctrl))
    let i_upc = {$up_plot}.i_up
    let mismatch = 200 * (i_upc - i_dn) / (i_upc + i_dn)
    let top = $supply - 0.2 + 1e-6
    let sweep = v(vctrl)
    let worst = $worst_pct
    let k = 0
    while k < length(sweep)
      if sweep[k] le top
        if abs(mismatch[k]) gt worst
          let worst = abs(mismatch[k])
        end
      end
      let k = k + 1
    end
    set worst_pct = "$&worst"
  end
  if $pass eq 0
    echo "mismatch_max_pct = $worst_pct"
  else
    echo "mismatch_max_pct_0v665 = $worst_pct"
  end
  set pass = 1
end

.endc

.end
