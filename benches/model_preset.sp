Mitrel model bench: filter presets at the corner
* =============================================================================
* model_preset.sp  Preset voltages, source resistance and switch leakage
* =============================================================================
* Fields between @ signs are filled in by benches/model.py. Operating points
* only.

.include @HEADER@
.include @NETLIST@

.param code1 = 1  code0 = 0
.param probe_r = 1e12  probe_v = {vdd/2}

Vdd      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bias with its three consumers
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre bias
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10  $ pump reference diode
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco termination diode
Cw_cp    ib_cp    0        {1f*wire_scale}
Cw_vco   ib_vco   0        {1f*wire_scale}
Cw_pre   ib_pre   0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Filter, vctrl open or forced through 1 ohm
* -----------------------------------------------------------------------------
* The filter sits at its middle preset unless a step below moves it, because
* with the presets open and vctrl not forced the -40 C operating point fails.
Vp1      p1s      0        {code1*vdd}
Vp0      p0s      0        {code0*vdd}
Rp1      p1s      preset1  1k
Rp0      p0s      preset0  1k
xfilter  vdd 0 vctrl vtune nz preset1 preset0 ib_pre loop_filter
Vprobe   probe    0        {probe_v}
Rprobe   probe    vctrl    {probe_r}
Cw_vctrl vctrl    0        {1f*wire_scale}
Cw_vtune vtune    0        {1f*wire_scale}
Cw_nz    nz       0        {1f*wire_scale}

* Nodes between off switches are held only by femtoamps at -40 C, so every
* node gets a shunt. At ff the leakage point converged only with 1e14 ohm and
* vctrl forced through 1 kohm, and the forced middle preset only with 1e13
* ohm, so the deck runs twice (@PART@ selects the half). 1e13 ohm draws 35 fA
* at vdd/2, 1e14 ohm 3.5 fA, both far under the leakage read here.
.options rshunt=@SHUNT@

.control
* Each op opens a new plot, so values are carried in shell variables.
let part = @PART@
if part = 1

* =============================================================================
* Switch leakage onto vctrl at vdd/2, presets open
* =============================================================================
* Read as current into vctrl, which raises it.
alterparam code1 = 0
alterparam code0 = 0
alterparam probe_r = 1k
reset
op
let leak_filter = i(Vprobe)
echo "leak_filter = $&leak_filter"
else

* =============================================================================
* Preset voltages and source resistance
* =============================================================================
alterparam probe_r = 1e12
alterparam code1 = 0
alterparam code0 = 1
reset
op
echo "preset_low = $&v(vctrl)"
alterparam code1 = 1
alterparam code0 = 1
reset
op
echo "preset_high = $&v(vctrl)"
alterparam code1 = 1
alterparam code0 = 0
reset
op
let middle = v(vctrl)
set preset_mid = "$&middle"
echo "preset_mid = $preset_mid"

* vctrl forced 10 mV either side of the middle preset
alterparam probe_r = 1
let forced = $preset_mid + 0.01
alterparam probe_v = $&forced
reset
op
let current = i(Vprobe)
set current_high = "$&current"
let forced = $preset_mid - 0.01
alterparam probe_v = $&forced
reset
op
let preset_r = 0.02 / abs($current_high - i(Vprobe))
echo "preset_r = $&preset_r"
end
.endc

.end
