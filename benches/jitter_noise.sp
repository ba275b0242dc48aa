Mitrel jitter bench: device noise of the ring and its bias
* =============================================================================
* jitter_noise.sp  Ring and bias noise at held operating points
* =============================================================================
* Fields between @ signs are filled in by benches/jitter.py. The three ring
* nodes are held by sources at points of the cycle, and the current that each
* point's devices push into ring1 is read through Vring1.

.include @HEADER@
.include @NETLIST@
.include @PROBE@

* -----------------------------------------------------------------------------
* Supplies and settings
* -----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vtune    vtune    0  dc @VTUNE@ ac 1
Vcoarse1 coarse1  0  @COARSE1@
Vcoarse0 coarse0  0  @COARSE0@
Vband4   band4    0  @BAND4@
Vband3   band3    0  @BAND3@
Vband2   band2    0  @BAND2@
Vband1   band1    0  @BAND1@
Vband0   band0    0  @BAND0@
Vfine6   fine6    0  @FINE6@
Vfine5   fine5    0  @FINE5@
Vfine4   fine4    0  @FINE4@
Vfine3   fine3    0  @FINE3@
Vfine2   fine2    0  @FINE2@
Vfine1   fine1    0  @FINE1@
Vfine0   fine0    0  @FINE0@

* -----------------------------------------------------------------------------
* Bias cell and ring with its nodes held
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre @BIAS@
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10   $ pump reference diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4    $ filter diode load
xvco     vdd 0 vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd out outb ring1 ring2 ring3
+        nbias pbias nbias0 pbias0 nbias1 pbias1 nbias10 pbias10 vco_probe
Cw_out   out      0  {1f*wire_scale}
Cw_outb  outb     0  {1f*wire_scale}
Vring1   ring1    0  @RING1@
Vring2   ring2    0  @RING2@
Vring3   ring3    0  @RING3@
Hring1   iring1   0  Vring1  1

* starving gates held for the stage points, free for the bias points
@HOLD@

.options rshunt=1e10

.control
set filetype=ascii
@CONTROL@
.endc

.end
