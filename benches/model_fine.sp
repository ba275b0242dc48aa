Mitrel model bench: fine code and tuning against the ring bias
* =============================================================================
* model_fine.sp  Ring bias voltage against fine code and vtune
* =============================================================================
* Fields between @ signs are filled in by benches/model.py. Operating points
* only. The fine DAC runs on a 77 nA unit and needs several nanoseconds to
* settle after a code change, far longer than a transient slot, so the fine
* step is read through nbias, the node that sets the ring current.

.include @HEADER@
.include @NETLIST@
.temp @TEMP@

.param f6 = 1  f5 = 0  f4 = 0  f3 = 0  f2 = 0  f1 = 0  f0 = 0

Vdd      vdd      0        {vdd}
Vtune    vtune    0        {vdd/2}
@CODES@
Vf6      fine6    0        {f6*vdd}
Vf5      fine5    0        {f5*vdd}
Vf4      fine4    0        {f4*vdd}
Vf3      fine3    0        {f3*vdd}
Vf2      fine2    0        {f2*vdd}
Vf1      fine1    0        {f1*vdd}
Vf0      fine0    0        {f0*vdd}

xbias    vdd 0 vdd ib_cp ib_vco ib_pre bias
xvco     vdd 0 vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd out outb vco
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10  $ pump reference diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter termination diode
Cw_ibvco ib_vco   0        {1f*wire_scale}

* Nodes between off devices can leave an operating point unsolved at -40 C
* (ss, fine 96). benches/model.py then reruns the deck with a shunt on every
* node, given here.
@SHUNT@

.control
set wr_singlescale
set wr_vecnames

* nbias against vtune at fine 64
dc Vtune @GRID_START@ @GRID_STOP@ @GRID_STEP@
wrdata @TABLE@ v(xvco.nbias)

* nbias against fine code at vdd/2
foreach code @FINE_CODES@
  let b6 = floor($code / 64)
  let b5 = floor($code / 32) - 2 * b6
  let b4 = floor($code / 16) - 2 * floor($code / 32)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b0 = $code - 2 * floor($code / 2)
  alterparam f6 = $&b6
  alterparam f5 = $&b5
  alterparam f4 = $&b4
  alterparam f3 = $&b3
  alterparam f2 = $&b2
  alterparam f1 = $&b1
  alterparam f0 = $&b0
  reset
  op
  echo "fine $code $&v(xvco.nbias)"
end
.endc

.end
