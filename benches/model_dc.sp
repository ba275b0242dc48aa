Mitrel model bench: pump current and bias start-up at the corner
* =============================================================================
* model_dc.sp  Pump current, leakage and bias start-up
* =============================================================================
* Fields between @ signs are filled in by benches/model.py. Operating points,
* then one start-up transient at a 20 ps maximum step, the step at which the
* bias bench's start-up converged. The header may set another temperature.

.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
.param state_up = 0  state_dn = 0  pump_en = 1  en_start = 1
.param bit5 = 1  bit4 = 0  bit3 = 1  bit2 = 0  bit1 = 0  bit0 = 0

Vdd      vdd      0        {vdd}

* -----------------------------------------------------------------------------
* Bias with its three consumers
* -----------------------------------------------------------------------------
* ib_cp reaches the pump through Vm_cp, which reads the start-up. A source
* from a node to ground reads positive for current that the circuit pushes
* into that node.
Ven      en_src   0        pwl(0 {en_start*vdd} 5n {en_start*vdd} 5.02n {vdd})
Ren      en_src   en       1k
xbias    vdd 0 en ib_cp_out ib_vco ib_pre bias
Vm_cp    ib_cp    ib_cp_out  0
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco termination diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter termination diode
Cw_cp    ib_cp    0        {1f*wire_scale}
Cw_vco   ib_vco   0        {1f*wire_scale}
Cw_pre   ib_pre   0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Pump, driven as the pfd drives it, output held by Vcp
* -----------------------------------------------------------------------------
Vup      up_s     0        {state_up*vdd}
Vdn      dn_s     0        {state_dn*vdd}
Rup      up_s     up_r     1k
Rdn      dn_s     dn_r     1k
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
Vcpen    cpens    0        {pump_en*vdd}
Rt5      t5s      trim5    1k
Rt4      t4s      trim4    1k
Rt3      t3s      trim3    1k
Rt2      t2s      trim2    1k
Rt1      t1s      trim1    1k
Rt0      t0s      trim0    1k
Rcpen    cpens    en_cp    1k

xpump    vdd 0 up upb dn dnb ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en_cp vcp charge_pump
Vcp      vcp      0        {vdd/2}
Cw_up    up       0        {1f*wire_scale}
Cw_upb   upb      0        {1f*wire_scale}
Cw_dn    dn       0        {1f*wire_scale}
Cw_dnb   dnb      0        {1f*wire_scale}

* Every node gets a shunt, because the operating points fail without one.
* With the pump off, nodes between off switches are held only by femtoamps at
* -40 C, and the leakage point converges with 1e14 ohm (3.5 fA at vdd/2, far
* under the leakage read here). The pump current at each code failed at some
* codes at ff, -40 C with 1e14 and 1e13 ohm, and solved at every code and
* corner with 1e12 ohm (0.35 pA, under 1e-7 of the current read). So the deck
* runs twice (@PART@ selects the half). The filter has its own deck, because
* with it in this one the pump's operating points failed at ff. KLU is left
* off, because at tt it moved leak_pump by 3% and these operating points
* are the part of the deck that has failed before.
.options rshunt=@SHUNT@

.control
let part = @PART@
if part <> 2
* Each op opens a new plot, so values are carried in shell variables.

* =============================================================================
* Pump current against code, up and down at vdd/2
* =============================================================================
foreach code @CODES@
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
  op
  let current = i(Vcp)
  set up_current = "$&current"
  alterparam state_up = 0
  alterparam state_dn = 1
  reset
  op
  let current = -i(Vcp)
  echo "icp $code $up_current $&current"
end

* =============================================================================
* Bias start-up from en low
* =============================================================================
* Part 3 reads the pump currents alone, for the tables at the other temperatures.
if part = 1
* The operating point with the bias off failed at tt, so the run starts from
* zero (uic) and holds en low for 5 ns, in which the bias cell's clamps set
* its off state. The cell with its CTAT loop takes up to 12 ns to come within
* 1% (bias bench, ss, 125 C), so the final current is read at 40 to 45 ns.
alterparam en_start = 0
reset
tran @STEP@ 45n 0 @STEP@ uic
rusage traniter tranpoints
let i_cp = i(Vm_cp)
meas tran i_final avg i_cp from=40n to=45n
let i_target = 0.9 * i_final
meas tran t_up when i_cp=$&i_target rise=1 from=5n
let bias_start = t_up - 5.01n
echo "bias_start = $&bias_start"
echo "bias_current = $&i_final"
end
else

* =============================================================================
* Leakage onto vctrl at vdd/2, pump off
* =============================================================================
* Read as current into vctrl, which raises it.
alterparam state_up = 0
alterparam state_dn = 0
alterparam pump_en = 0
reset
op
let leak_pump = i(Vcp)
echo "leak_pump = $&leak_pump"
alterparam pump_en = 1

end
.endc

.end
