clock_gate  glitch-free output gate of the clock buffer at 5 GHz
* =============================================================================
* clock_gate.sp  Enable phase sweep, edges and duty of clock_buffer
* =============================================================================
* Converged at a 2 ps maximum step. At 1 ps the ss run gave the same pulse
* counts and moved edge_ps by 0.1 ps and duty_pct by 0.01 points.

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* in runs at 5 GHz. In run 1 en toggles every 2 periods plus 0.5 ps, so each
* opening and each closing lands 1 ps later in the period of in than the one
* before, and 200 of each cover one whole period. Run 2 holds en high.
* en was held for 3 periods before. 2 periods still leave a gap of about 2.5
* periods on out after each closing. At tt, ss and ff the counts (200
* openings, 200 closings, no runts) were unchanged and edge_ps and duty_pct
* moved by 0.02 or less, while the bench fell from 178 s to 133 s of wall
* time at tt together with KLU (signoff sim, b0258f4).
.param period  = 200p
.param edge    = 20p
.param hold    = {2*period+0.5p}
.param cycles  = 200
.param sweep   = 1

Vsup     vdd      0        {vdd}
Vdut     vdd_dut  0        {vdd}

* in from an inverter sized as the vco's output stage, with the first
* divider's clock input and wire beside the buffer. The first inverter is
* skewed so that in itself has a duty cycle near 50% at tt.
Vin      in_src   0        pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Ni1_p    in_b     in_src   vdd  vdd  pmos_lvt  l=20n  nfin=3
Ni1_n    in_b     in_src   0    0    nmos_lvt  l=20n  nfin=2
Ni2_p    in       in_b     vdd  vdd  pmos_lvt  l=20n  nfin=6
Ni2_n    in       in_b     0    0    nmos_lvt  l=20n  nfin=4
Cdiv     in       0        1.5f
Cw_in    in       0        {1f*wire_scale}

* en from an inverter pair, as from the logic. Sources drive gates directly,
* because 1k into a bare gate is a 0.1 ps pole that stalls the time step.
Ven      en_src   0        pulse(0 {sweep*vdd} {2n} {edge} {edge} {hold-edge} {2*hold} {cycles})
Vstatic  en_top   en_src   {(1-sweep)*vdd}
Ne1_p    en_b     en_top   vdd  vdd  pmos_lvt  l=20n  nfin=1
Ne1_n    en_b     en_top   0    0    nmos_lvt  l=20n  nfin=1
Ne2_p    en       en_b     vdd  vdd  pmos_lvt  l=20n  nfin=1
Ne2_n    en       en_b     0    0    nmos_lvt  l=20n  nfin=1
Cw_en    en       0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Buffer and clock tree
* -----------------------------------------------------------------------------
xdut     vdd_dut 0 en in out  clock_buffer
Ctree    out      0        20f

* KLU took a 40 ns slice of run 1 from 37.6 s to 26.8 s of CPU at tt. The
* operating point of run 2 now needs source stepping on the way.
.options klu

.control

* =============================================================================
* Run 1: enable phase sweep
* =============================================================================

tran 2p 165n 0 2p
meas tran vsupply find v(vdd) at=1n
let vmid    = vsupply/2
let vdetect = 0.25*vsupply
let vfull   = 0.75*vsupply
let tperiod = 200e-12
let tend    = 165e-9

* Every excursion of out above vdd/4 is a pulse. A pulse is a runt if it
* stays under vdd/2 + 25% of vdd or is narrower than 40% of a period at
* vdd/2. A pulse after a gap of more than 1.5 periods is an opening, and one
* before such a gap, or the last one, a closing. The run ends 3 ns after the
* last closing, so no pulse is cut off.
let pulses   = 0
let runts    = 0
let openings = 0
let closings = 0
let last_end = 0
let overflow = 0
let t = 1e-9
let searching = 1
while searching > 0
  meas tran rest max v(out) from=$&t to=$&tend
  if rest < vdetect + 0.01*vsupply
    let searching = 0
  else
    meas tran tr when v(out)=$&vdetect rise=1 from=$&t
    meas tran tf when v(out)=$&vdetect fall=1 from=$&tr
    meas tran peak max v(out) from=$&tr to=$&tf
    let width = 0
    if peak > vmid
      * From t, where out is below vdd/4, and not from tr: with doubled wires at
      * ff both crossings of an opening edge fell between the same two time
      * points, so the first point after tr was already above vdd/2 and the
      * measure found no rise (make wireload, f735703).
      meas tran w1 when v(out)=$&vmid rise=1 from=$&t to=$&tf
      meas tran w2 when v(out)=$&vmid fall=1 from=$&w1 to=$&tf
      let width = w2 - w1
    end
    let pulses = pulses + 1
    if peak < vfull
      let runts = runts + 1
    else
      if width < 0.4*tperiod
        let runts = runts + 1
      end
    end
    if tr - last_end > 1.5*tperiod
      let openings = openings + 1
      if pulses > 1
        let closings = closings + 1
      end
    end
    let last_end = tf
    let t = tf + 1e-12
    if pulses > 2000
      let searching = 0
      let overflow = 1
    end
  end
end
if pulses > 0
  let closings = closings + 1
end

* The sweep has 200 rising and 200 falling edges of en before the end.
* A runaway count leaves runt_pulses unprinted, so its row fails.
if overflow > 0
  echo "clock_gate: more than 2000 pulses, the count is not trusted"
else
  echo "runt_pulses = $&runts"
end
echo "gate_openings = $&openings"
echo "gate_closings = $&closings"
echo "gate_pulses = $&pulses"

* =============================================================================
* Run 2: edges and duty cycle with en high
* =============================================================================

alterparam sweep=0
reset
tran 2p 6n 0 2p
let v10 = 0.1*tran1.vsupply
let v90 = 0.9*tran1.vsupply
meas tran r10 when v(out)=$&v10 rise=1 from=3n
meas tran r90 when v(out)=$&v90 rise=1 from=$&r10
meas tran f90 when v(out)=$&v90 fall=1 from=$&r90
meas tran f10 when v(out)=$&v10 fall=1 from=$&f90
let rise_ps = (r90-r10)*1e12
let fall_ps = (f10-f90)*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end
meas tran up1 when v(out)=$&tran1.vmid rise=1 from=3n
meas tran dn1 when v(out)=$&tran1.vmid fall=1 from=$&up1
meas tran up11 when v(out)=$&tran1.vmid rise=11 from=3n
let duty_pct = (dn1-up1)/((up11-up1)/10)*100
meas tran in1 when v(in)=$&tran1.vmid rise=1 from=3n
meas tran in2 when v(in)=$&tran1.vmid fall=1 from=$&in1
let in_duty_pct = (in2-in1)/((up11-up1)/10)*100
meas tran idut avg i(Vdut) from=3n to=5n
let buffer_power_mw = -idut*tran1.vsupply*1e3
echo "edge_ps = $&edge_ps"
echo "duty_pct = $&duty_pct"
echo "in_duty_pct = $&in_duty_pct"
echo "buffer_power_mw = $&buffer_power_mw"
.endc

.end
