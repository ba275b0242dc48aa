preset  loop-filter presets and bias start-up
* =============================================================================
* preset.sp  Loop-filter presets and bias start-up
* =============================================================================
* The presets are DC operating points. The start-up transient converged at a
* 5 ps maximum step (2 ps moved bias_start_ns by 0.7%, 10 ps was 1.5% off).

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* code1 code0 select the preset. probe_r is the probe resistance on vctrl,
* open (1T) for the preset voltages and 1 ohm to force vctrl.
.param code1   = 0
.param code0   = 1
.param probe_r = 1e12
.param probe_v = 0.35
.param en_start = {vdd}

Vsup     vdd      0        {vdd}
Vbsup    vdd_bias 0        {vdd}
Vbgnd    vss_bias 0        0

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* en starts at en_start and is high from 1 ns, through an inverter pair. The
* bias has its own ground, which carries its own current and all three outputs.
Ven      en_src   0        pwl(0 {en_start} 1n {en_start} 1.02n {vdd})
Ne1_p    en_a     en_src   vdd  vdd  pmos_rvt  l=20n  nfin=1
Ne1_n    en_a     en_src   0    0    nmos_rvt  l=20n  nfin=1
Ne2_p    en       en_a     vdd  vdd  pmos_rvt  l=20n  nfin=1
Ne2_n    en       en_a     0    0    nmos_rvt  l=20n  nfin=1
xbias    vdd_bias vss_bias en ib_cp ib_vco ib_pre  bias

* Consumer loads: the pump and the vco diode, with ib_cp read through Vm_cp
Vm_cp    ib_cp    ib_cp_p  0
Nl_vco   ib_vco   ib_vco   vdd     vdd     pmos_lvt  l=40n  nfin=4    $ vco diode load
Cw_cp    ib_cp    0        {1f*wire_scale}
Cw_vco   ib_vco   0        {1f*wire_scale}
Cw_pre   ib_pre   0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Pump at code 40
* -----------------------------------------------------------------------------
* The pump shares en with the bias, and its output is held at
* vdd/2 by Vpump, which reads Icp. pump_up selects up alone or dn alone.
.param pump_up = 1
Vs_up    up_s     0        {pump_up*vdd}
Vs_dn    dn_s     0        {(1-pump_up)*vdd}
Nub_p    upb      up_s     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nub_n    upb      up_s     0    0    nmos_lvt  l=20n  nfin=2
Nu_p     up       upb      vdd  vdd  pmos_lvt  l=20n  nfin=2
Nu_n     up       upb      0    0    nmos_lvt  l=20n  nfin=2
Ndb_p    dnb      dn_s     vdd  vdd  pmos_lvt  l=20n  nfin=2
Ndb_n    dnb      dn_s     0    0    nmos_lvt  l=20n  nfin=2
Nd_p     dn       dnb      vdd  vdd  pmos_lvt  l=20n  nfin=2
Nd_n     dn       dnb      0    0    nmos_lvt  l=20n  nfin=2
Vpump    vpump    0        {vdd/2}
xcp      vdd 0 up upb dn dnb ib_cp_p  vdd 0 vdd 0 0 0  en vpump  charge_pump

* res_scale as a node voltage, for R1 in the ratio
Vscale   scale    0        {res_scale}

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------
Vp1      p1s      0        {code1*vdd}
Vp0      p0s      0        {code0*vdd}
Rp1      p1s      preset1  1k
Rp0      p0s      preset0  1k
xdut     vdd 0 vctrl vtune nz preset1 preset0 ib_pre  loop_filter
Vprobe   probe    0        {probe_v}
Rprobe   probe    vctrl    {probe_r}

* With the bias off, nodes between off switches in the filter are held only by
* femtoamps at -40 C and the operating point fails, so every node gets a 1e14
* ohm shunt. That is 3.5 fA at vdd/2, under 0.2% of preset_leak_na (preset_leak.sp). With the
* pump in place the operating point at -40 C also needs 1000 iterations.
.options method=trap rshunt=1e14 itl1=1000
.tran 5p 30n 0 5p

.control
op
let nominal = v(vdd)
set nominal_vdd = "$&nominal"

* preset voltages, en high in the operating point
alterparam code1 = 0
alterparam code0 = 1
reset
op
let preset_low_v = v(vctrl)
set low_v = "$&preset_low_v"
echo "preset_low_v = $&preset_low_v"
alterparam code1 = 1
alterparam code0 = 0
reset
op
let preset_mid_v = v(vctrl)
set mid_v = "$&preset_mid_v"
echo "preset_mid_v = $&preset_mid_v"
let bias_op_ua = 1e6 * abs(i(Vm_cp))
echo "bias_op_ua = $&bias_op_ua"
alterparam code1 = 1
alterparam code0 = 1
reset
op
let preset_high_v = v(vctrl)
echo "preset_high_v = $&preset_high_v"
let dv_mv = 1000 * (preset_high_v - $low_v)
echo "dv_mv = $&dv_mv"
set dv = "$&dv_mv"
let i_up = abs(i(Vpump))
set up_current = "$&i_up"
alterparam pump_up = 0
reset
op
let icp40_ua = 0.5e6 * ($up_current + abs(i(Vpump)))
echo "icp40_ua = $&icp40_ua"
let r1_kohm = 5.6 * v(scale)
let preset_ratio = $dv / (icp40_ua * r1_kohm)
echo "preset_ratio = $&preset_ratio"
alterparam pump_up = 1

* source resistance at the middle preset, vctrl forced 10 mV either side
alterparam code1 = 1
alterparam code0 = 0
alterparam probe_r = 1
let probe_high = $mid_v + 0.01
alterparam probe_v = $&probe_high
reset
op
let i_high = i(Vprobe)
set current_high = "$&i_high"
let probe_low = $mid_v - 0.01
alterparam probe_v = $&probe_low
reset
op
let rsrc_kohm = 0.02 / abs($current_high - i(Vprobe)) / 1000
echo "rsrc_kohm = $&rsrc_kohm"

* the switch leakage with the preset off is read by preset_leak.sp

* bias start-up from en low, and power once running
alterparam probe_r = 1e12
alterparam code1 = 1
alterparam code0 = 0
alterparam en_start = 0
reset

* With the bias and the pump both off, the operating point at -40 C fails,
* so the start-up run begins from uic. Every node has settled long before en
* rises at 1 ns.
* The run ends at 30 ns, not 100 ns. At ss the bias current still rose by
* 0.5% between 10 and 20 ns, and over 20 to 30 ns it was within 1 ppm of 80
* to 100 ns. At tt, ss and ff every figure kept its value (bias_uw 43.8134
* against 43.8133 at ss), and at tt the bench fell from 37 s to 13 s of wall
* time (signoff sim, b0258f4).
tran 5p 30n 0 5p uic
let i_cp = abs(i(Vm_cp))
meas tran i_final avg i_cp from=20n to=30n
let i_target = 0.9 * i_final
meas tran t_up when i_cp=$&i_target rise=1
let bias_start_ns = (t_up - 1.01e-9) * 1e9
echo "bias_start_ns = $&bias_start_ns"
let i_bias = abs(i(Vbgnd))
meas tran i_run avg i_bias from=20n to=30n
let bias_uw = 1e6 * $nominal_vdd * i_run
echo "bias_uw = $&bias_uw"
.endc

.end
