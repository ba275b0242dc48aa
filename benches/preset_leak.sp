preset_leak  loop-filter preset switches off: leakage into vctrl
* =============================================================================
* preset_leak.sp  Leakage of the loop filter's preset switches
* =============================================================================
* DC operating points only, so no time step applies. No row reads these
* figures; the deck serves the block's own checks (make benches). It is apart
* from preset.sp because with both preset switches off the operating point at
* ss, 0.665 V and -40 C does not converge, and an ngspice error voids a whole
* run: the preset rows then stay measured at that crossing.

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* code1 code0 select the preset, both off here; vctrl is held at vdd/2
* through 1 ohm.
.param code1   = 0
.param code0   = 0
.param probe_v = {vdd/2}

Vsup     vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bias, en high, with diode loads in place of the pump and the vco
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre  bias
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10   $ pump reference diode
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4    $ vco diode load
Cw_cp    ib_cp    0        {1f*wire_scale}
Cw_vco   ib_vco   0        {1f*wire_scale}
Cw_pre   ib_pre   0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------
Vp1      p1s      0        {code1*vdd}
Vp0      p0s      0        {code0*vdd}
Rp1      p1s      preset1  1k
Rp0      p0s      preset0  1k
xdut     vdd 0 vctrl vtune nz preset1 preset0 ib_pre  loop_filter
Vprobe   probe    0        {probe_v}
Rprobe   probe    vctrl    1

* Nodes between off switches are held only by femtoamps at -40 C, so every
* node gets a 1e14 ohm shunt: 3.5 fA at vdd/2.
.options rshunt=1e14 itl1=1000

.control
* switch leakage with the preset off
op
let leak_na = 1e9 * abs(i(Vprobe))
echo "preset_leak_na = $&leak_na"
.endc

.end
