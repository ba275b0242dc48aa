monitor  thresholds, decision time and kickback of the vctrl monitor
* =============================================================================
* monitor.sp  Thresholds, decision time and kickback of vctrl_monitor
* =============================================================================
* Run 1 uses a 2 ps maximum step and run 2 a 1 ps step. At ff the thresholds
* were the same at 1 ps and 2 ps, but run 2 stopped at 2 ps with a time step
* too small in the decision at 1 mV overdrive, and at 5 ps run 1 stopped at its
* first strobe.

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Run 1 ramps nz up through the upper threshold and then down through the
* lower one, 0.5 mV a strobe, with a strobe every 2 ns. Run 2 uses the real
* 4 ns strobe and sets nz to vdd/2, then 1 mV either side of each threshold
* found in run 1. nz sits on C1 and is fed through 10 ohm. Single decisions
* from the operating point put the upper threshold between 398 and 400 mV at
* tt, so the 2 ns strobe rate of run 1 does not move it.
* Each ramp spans 39 to 61 mV from vdd/2, 1 mV past the row limits. The span
* was 35 to 65 mV before. The narrower span, together with KLU, gave the
* same thresholds at tt (49.583 and -50.582 mV) and ff (52.109 and -52.608
* mV) and took the bench from 228 s to 182 s of wall time at tt (signoff
* sim, b0258f4). At ss the upper threshold read 46.557 mV against 47.057,
* one strobe step lower, with or without KLU.
.param speriod = 2n
.param shigh   = 1n
.param edge    = 20p
.param ramp    = 1
.param span    = 0.011
.param nz0 = 0  nz1 = 0  nz2 = 0  nz3 = 0  nz4 = 0
.param en_level = {vdd}

Vsup     vdd      0        {vdd}
Vdut     vdd_dut  0        {vdd}

* cap_scale as a node voltage, for the kickback arithmetic
Vscale   scale    0        {cap_scale}

* strobe and en from inverter pairs, as from the logic. The sources drive the
* gates directly, because 1k into a bare gate is a 0.1 ps pole that stalls the
* time step.
Vst      st_src   0        pulse(0 {vdd} {speriod} {edge} {edge} {shigh-edge} {speriod})
Ns1_p    st_a     st_src   vdd  vdd  pmos_lvt  l=20n  nfin=2
Ns1_n    st_a     st_src   0    0    nmos_lvt  l=20n  nfin=2
Ns2_p    strobe   st_a     vdd  vdd  pmos_lvt  l=20n  nfin=2
Ns2_n    strobe   st_a     0    0    nmos_lvt  l=20n  nfin=2
Ven      en_src   0        {en_level}
Ne1_p    en_a     en_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Ne1_n    en_a     en_src   0    0    nmos_lvt  l=20n  nfin=1
Ne2_p    en       en_a     vdd  vdd  pmos_lvt  l=20n  nfin=1
Ne2_n    en       en_a     0    0    nmos_lvt  l=20n  nfin=1

* nz: run 1 ramps start at vdd/2 + 50 mV - span and vdd/2 - 50 mV + span, run
* 2 holds five levels, one for each strobe
.param tturn = {speriod*(1+2*span/0.0005)}
Vmid     nz_mid   0        {vdd/2}
Vramp    nz_ramp  nz_mid   pwl(0 {ramp*(0.05-span)} {speriod} {ramp*(0.05-span)}
+                              {tturn} {ramp*(0.05+span)} {tturn+edge} {ramp*(-0.05+span)}
+                              {tturn+speriod} {ramp*(-0.05+span)}
+                              {2*tturn} {ramp*(-0.05-span)})
Vhold    nz_src   nz_ramp  pwl(0 {nz0} {1.5*speriod} {nz0} {1.5*speriod+edge} {nz1}
+                              {2.5*speriod} {nz1} {2.5*speriod+edge} {nz2}
+                              {3.5*speriod} {nz2} {3.5*speriod+edge} {nz3}
+                              {4.5*speriod} {nz3} {4.5*speriod+edge} {nz4})
Rnz      nz_src   nz_c1    10
C1       nz_c1    0        {68p*cap_scale}
Vsense   nz_c1    nz       0

* -----------------------------------------------------------------------------
* Monitor and its loads
* -----------------------------------------------------------------------------
xdut     vdd_dut 0 en strobe nz hi lo  vctrl_monitor

* track's synchroniser inputs and 1 fF of wire on each net between blocks
Nlh_p    hi_l     hi       vdd  vdd  pmos_lvt  l=20n  nfin=1
Nlh_n    hi_l     hi       0    0    nmos_lvt  l=20n  nfin=1
Nll_p    lo_l     lo       vdd  vdd  pmos_lvt  l=20n  nfin=1
Nll_n    lo_l     lo       0    0    nmos_lvt  l=20n  nfin=1
Cw_hi    hi       0        {1f*wire_scale}
Cw_lo    lo       0        {1f*wire_scale}
Cw_st    strobe   0        {1f*wire_scale}
Cw_nz    nz       0        {1f*wire_scale}

* KLU took a 40 ns slice of run 1 from 30.0 s to 22.3 s of CPU at tt. Its
* operating points now pass through gmin stepping, and off_current_na moved
* by 0.3% at tt and 1.6% at ff.
.options klu

.control

* =============================================================================
* Run 1: thresholds
* =============================================================================

tran 2p 182n 0 2p
meas tran vsupply find v(vdd) at=1n
let vmid    = vsupply/2
let period  = 2e-9
let strobes = 44
let turn    = 90e-9

* Strobe n rises at n periods, and each ramp takes 44 strobes. nz is read at
* the rising edge and the outputs 1.5 ns later, just before the next strobe.
let hi_mv = 1000
let lo_mv = 1000
let k = 1
while k <= strobes
  let tnow  = (k+1)*period + 10e-12
  let tprev = k*period + 10e-12
  meas tran vnow  find v(nz) at=$&tnow
  meas tran vprev find v(nz) at=$&tprev
  let tread = tnow + 1.5e-9
  let tback = tprev + 1.5e-9
  meas tran hnow  find v(hi) at=$&tread
  meas tran hprev find v(hi) at=$&tback
  if hnow > vmid
    if hprev < vmid
      if hi_mv > 999
        let hi_mv = ((vnow+vprev)/2 - vmid)*1000
      end
    end
  end
  let tnow  = tnow + turn
  let tprev = tprev + turn
  meas tran vnow  find v(nz) at=$&tnow
  meas tran vprev find v(nz) at=$&tprev
  let tread = tnow + 1.5e-9
  let tback = tprev + 1.5e-9
  meas tran lnow  find v(lo) at=$&tread
  meas tran lprev find v(lo) at=$&tback
  if lnow > vmid
    if lprev < vmid
      if lo_mv > 999
        let lo_mv = ((vnow+vprev)/2 - vmid)*1000
      end
    end
  end
  let k = k + 1
end

* A threshold outside its ramp leaves its figure unprinted, so the row fails.
if hi_mv < 999
  echo "hi_mv = $&hi_mv"
else
  echo "monitor: no hi decision inside vdd/2 + 39 to 61 mV"
end
if lo_mv < 999
  echo "lo_mv = $&lo_mv"
else
  echo "monitor: no lo decision inside vdd/2 - 39 to 61 mV"
end

* =============================================================================
* Run 2: decision time and kickback with the 4 ns strobe
* =============================================================================

* levels relative to vdd/2: 0, hi + 1 mV, hi - 1 mV, lo - 1 mV, lo + 1 mV
let level = vector(5)
let level[1] = (hi_mv + 1)/1000
let level[2] = (hi_mv - 1)/1000
let level[3] = (lo_mv - 1)/1000
let level[4] = (lo_mv + 1)/1000
foreach i 1 2 3 4
  let value = level[$i]
  alterparam nz$i=$&value
end
alterparam ramp=0
alterparam speriod=8n
alterparam shigh=4n
reset
tran 1p 48n 0 1p

* strobe k rises at 8k ns, k = 1 .. 5
let kick = integ(i(Vsense))
meas tran cscale find v(scale) at=1n
let c1 = 68e-12*cscale
let kickback_uv = 0
let decision_ns = 0
let k = 1
while k <= 5
  let ts = k*8e-9
  let te = ts + 8e-9
  meas tran q0   find kick at=$&ts
  meas tran qmax max kick from=$&ts to=$&te
  meas tran qmin min kick from=$&ts to=$&te
  let swing = qmax - q0
  if q0 - qmin > swing
    let swing = q0 - qmin
  end
  if swing/c1*1e6 > kickback_uv
    let kickback_uv = swing/c1*1e6
  end
  let k = k + 1
end

meas tran s2 when v(strobe)=$&tran1.vmid rise=2
meas tran s3 when v(strobe)=$&tran1.vmid rise=3
meas tran s4 when v(strobe)=$&tran1.vmid rise=4
meas tran s5 when v(strobe)=$&tran1.vmid rise=5
meas tran d2 when v(hi)=$&tran1.vmid rise=1 from=$&s2
meas tran d3 when v(hi)=$&tran1.vmid fall=1 from=$&s3
meas tran d4 when v(lo)=$&tran1.vmid rise=1 from=$&s4
meas tran d5 when v(lo)=$&tran1.vmid fall=1 from=$&s5
let delays = vector(4)
let delays[0] = d2 - s2
let delays[1] = d3 - s3
let delays[2] = d4 - s4
let delays[3] = d5 - s5
let decision_ns = vecmax(delays)*1e9

* each output must hold until the next strobe
meas tran hold_hi find v(hi) at=23.9n
meas tran hold_lo find v(lo) at=39.9n
let held = 0
if hold_hi > tran1.vmid
  if hold_lo > tran1.vmid
    let held = 1
  end
end

meas tran idut avg i(Vdut) from=8n to=48n
let monitor_uw = -idut*tran1.vsupply*1e6
echo "decision_ns = $&decision_ns"
echo "kickback_uv = $&kickback_uv"
echo "outputs_held = $&held"
echo "monitor_uw = $&monitor_uw"

* =============================================================================
* Run 3: en low
* =============================================================================

alterparam en_level=0
reset
op
let off_na = -i(Vdut)*1e9
let off_hi = v(hi)
let off_lo = v(lo)
if v(lo) > v(hi)
  let off_hi = v(lo)
end
echo "off_current_na = $&off_na"
echo "off_output_v = $&off_hi"
.endc

.end
