Mitrel bias bench: start-up, output currents and drift of the bias cell
* =============================================================================
* bias_start.sp  Bias cell deck run by benches/bias.py
* =============================================================================
* The start-up runs from uic with every node at zero, because operating points
* at -40 C fail with the cell off. en rises at 5 ns, long after the supply.
* Converged at a 20 ps maximum step. At tt, 25 C start_ns read 5.489 ns,
* against 5.529 ns at 10 ps and 5.520 ns at 5 ps.

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* en_start holds en high from the start for the operating points, and
* supply_scale moves the supply for the pushing figures.
.param en_start     = 0
.param supply_scale = 1

Vsup     vdd      0        {vdd*supply_scale}
Vbgnd    vss_bias 0        0

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* en comes through an inverter pair. The cell has its own ground, which
* carries its own current and all three outputs.
Ven      en_src   0        pwl(0 {en_start*vdd} 5n {en_start*vdd} 5.02n {vdd})
Ne1_p    en_a     en_src   vdd  vdd  pmos_rvt  l=20n  nfin=1
Ne1_n    en_a     en_src   0    0    nmos_rvt  l=20n  nfin=1
Ne2_p    en       en_a     vdd  vdd  pmos_rvt  l=20n  nfin=1
Ne2_n    en       en_a     0    0    nmos_rvt  l=20n  nfin=1
xdut     vdd vss_bias en ib_cp ib_vco ib_pre  bias

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* The vco, pump and filter diodes, each read through its own source
Vm_vco   ib_vco   vco_d    0
Vm_cp    ib_cp    cp_d     0
Vm_pre   ib_pre   pre_d    0
Nl_vco   vco_d    vco_d    vdd  vdd  pmos_lvt  l=40n  nfin=4    $ vco diode load
Nl_cp    cp_d     cp_d     vdd  vdd  pmos_lvt  l=40n  nfin=10   $ pump reference diode
Nl_pre   pre_d    pre_d    vdd  vdd  pmos_lvt  l=40n  nfin=4    $ filter diode load
Cw_vco   ib_vco   0        {1f*wire_scale}
Cw_cp    ib_cp    0        {1f*wire_scale}
Cw_pre   ib_pre   0        {1f*wire_scale}

* Every node gets a 1e14 ohm shunt, so that the temperature sweep converges
* at -40 C. It adds under 10 fA to currents read in microamps.
.options method=trap rshunt=1e14 itl1=1000

.control
* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* start_ns runs from en rising to the last time that ib_vco or the core current
* (ib_cp) lies more than 1% from its final value, the mean of the last 20 ns.
* The currents must then stay in that band for at least the last 100 ns, and
* neither may end under half its typical value. A run that fails either test
* reads the whole run as its start time.
tran 20p 400n 0 20p uic
let nominal = vecmax(v(vdd))
set nominal_vdd = "$&nominal"
let half = nominal / 2
set half_vdd = "$&half"
let i_vco = abs(i(Vm_vco))
let i_cp  = abs(i(Vm_cp))
let i_pre = abs(i(Vm_pre))
meas tran t_en when v(en)=$half_vdd rise=1
meas tran vco_final avg i_vco from=380n to=400n
meas tran cp_final  avg i_cp  from=380n to=400n
meas tran pre_final avg i_pre from=380n to=400n
meas tran ground    avg i(Vbgnd) from=380n to=400n

* The trapezoidal rule leaves a step-to-step ringing of about +-1% in the
* currents through the diode loads, which never decays after the uic start.
* The band is therefore judged on the mean of each pair of neighbouring
* samples, which cancels it.
let n        = length(time)
let t_pair   = 0.5 * (time[1,n-1] + time[0,n-2])
let vco_pair = 0.5 * (i_vco[1,n-1] + i_vco[0,n-2])
let cp_pair  = 0.5 * (i_cp[1,n-1] + i_cp[0,n-2])
let vco_out  = abs(vco_pair - vco_final) gt 0.01 * vco_final
let cp_out   = abs(cp_pair - cp_final) gt 0.01 * cp_final
let t_settle = vecmax(vco_out * t_pair)
if vecmax(cp_out * t_pair) gt t_settle
  let t_settle = vecmax(cp_out * t_pair)
end
let run_ns   = 1e9 * (400e-9 - t_en)
let start_ns = 1e9 * (t_settle - t_en)
if t_settle ge 300e-9
  let start_ns = run_ns
end
if vco_final lt 10e-6
  let start_ns = run_ns
end
if cp_final lt 5e-6
  let start_ns = run_ns
end
echo "start_ns = $&start_ns"

let ib_vco_ua = 1e6 * vco_final
let ib_cp_ua  = 1e6 * cp_final
let ib_pre_ua = 1e6 * pre_final
let power_uw  = 1e6 * $nominal_vdd * abs(ground)
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_pre_ua = $&ib_pre_ua"
echo "power_uw = $&power_uw"

* -----------------------------------------------------------------------------
* Supply pushing of ib_vco
* -----------------------------------------------------------------------------
alterparam en_start = 1
reset
op
let vco_op = abs(i(Vm_vco))
set vco_mid = "$&vco_op"
alterparam supply_scale = 1.01
reset
op
let vco_high_pct = 100 * (abs(i(Vm_vco)) / $vco_mid - 1)
echo "ib_vco_vdd_high_pct = $&vco_high_pct"
alterparam supply_scale = 0.99
reset
op
let vco_low_pct = 100 * (abs(i(Vm_vco)) / $vco_mid - 1)
echo "ib_vco_vdd_low_pct = $&vco_low_pct"

* -----------------------------------------------------------------------------
* ib_vco over temperature
* -----------------------------------------------------------------------------
* The drift is the largest change from the 25 C value, and the spread is half
* the range over the mean.
alterparam supply_scale = 1
reset
dc temp -40 125 5
let i_sweep = abs(i(Vm_vco))
let at_25   = i_sweep[13]
let top     = vecmax(i_sweep)
let bottom  = vecmin(i_sweep)
let ib_vco_m40_ua  = 1e6 * i_sweep[0]
let ib_vco_25_ua   = 1e6 * at_25
let ib_vco_125_ua  = 1e6 * i_sweep[33]
let drift_pct  = 100 * (top / at_25 - 1)
if 100 * (1 - bottom / at_25) gt drift_pct
  let drift_pct = 100 * (1 - bottom / at_25)
end
let spread_pct = 100 * (top - bottom) / (top + bottom)
echo "ib_vco_m40_ua = $&ib_vco_m40_ua"
echo "ib_vco_25_ua = $&ib_vco_25_ua"
echo "ib_vco_125_ua = $&ib_vco_125_ua"
echo "ib_vco_drift_pct = $&drift_pct"
echo "ib_vco_spread_pct = $&spread_pct"
.endc

.end
