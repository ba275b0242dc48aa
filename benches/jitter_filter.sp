Mitrel jitter bench: loop filter transimpedance and noise
* =============================================================================
* jitter_filter.sp  Filter transimpedance and resistor noise at vtune
* =============================================================================
* Fields between @ signs are filled in by benches/jitter.py. The pump is an
* ideal current into vctrl here. Rhold gives vctrl its DC level at the lock
* voltage and is noiseless, because in the loop that level comes from the pump.

.include @HEADER@
.include @NETLIST@

Vdd      vdd      0        {vdd}
Voff     off      0        0

* -----------------------------------------------------------------------------
* Bias and filter, presets off as in lock
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre @BIAS@
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10  $ pump reference diode
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco termination diode
xfilter  vdd 0 vctrl vtune nz off off ib_pre @LOOP_FILTER@
Cw_vctrl vctrl    0        {1f*wire_scale}
Cw_vtune vtune    0        {1f*wire_scale}
Cw_nz    nz       0        {1f*wire_scale}

Iin      0        vctrl    dc 0 ac 1
Vhold    hold     0        @VLOCK@
Rhold    hold     vctrl    1e12  noisy=0

* Every node gets a shunt. At ff the operating point failed at the bias
* cell's enable with 1e13 and 1e12 ohm and solved with 1e11 ohm, whose noise
* voltage on vtune is under 1% of the filter resistors' at every offset.
.options rshunt=@SHUNT@

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
ac dec 20 @AC_LOW@ @AC_HIGH@
let z_real = real(v(vtune))
let z_imag = imag(v(vtune))
wrdata @AC_WAVE@ z_real z_imag
noise v(vtune) Iin dec @POINTS@ @LOW@ @HIGH@ 1
setplot previous
write @RAW@
.endc

.end
