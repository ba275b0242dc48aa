pfd  reset pulse and phase transfer of the detector
* =============================================================================
* pfd.sp  Reset pulse and phase transfer of the pfd
* =============================================================================
* Converged at a 1 ps maximum step (0.5 ps moved reset_ps and slope by less
* than 0.1%).

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* A 1 GHz ref keeps the run short. div follows with a different offset in each
* cycle, in ps: 0 0 0 -2 +2 -5 +5 -10 +10 -20 +20, then two cycles with en
* low. The first cycle clears the state left by the operating point.
* Positive means div lags ref, so up must be the wider pulse.
.param period = 1n
.param edge   = 15p

Vsup     vdd      0        {vdd}
Vref     ref_src  0        pulse(0 {vdd} {period+100p} {edge} {edge} {period/2-edge} {period})
Vdiv     div_src  0        pwl(0 0 1100p 0 1115p {vdd} 1600p {vdd} 1615p 0 2100p 0
+                              2115p {vdd} 2600p {vdd} 2615p 0 3100p 0 3115p {vdd}
+                              3600p {vdd} 3615p 0 4098p 0 4113p {vdd} 4598p {vdd}
+                              4613p 0 5102p 0 5117p {vdd} 5602p {vdd} 5617p 0
+                              6095p 0 6110p {vdd} 6595p {vdd} 6610p 0 7105p 0
+                              7120p {vdd} 7605p {vdd} 7620p 0 8090p 0 8105p {vdd}
+                              8590p {vdd} 8605p 0 9110p 0 9125p {vdd} 9610p {vdd}
+                              9625p 0 10080p 0 10095p {vdd} 10580p {vdd} 10595p 0
+                              11120p 0 11135p {vdd} 11620p {vdd} 11635p 0 12100p 0
+                              12115p {vdd} 12600p {vdd} 12615p 0 13100p 0
+                              13115p {vdd} 13600p {vdd} 13615p 0)
Ven      en_src   0        pwl(0 {vdd} 11.8n {vdd} 11.82n 0)

* Input drivers
Nr1_p    ref_a    ref_src  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nr1_n    ref_a    ref_src  0    0    nmos_rvt  l=20n  nfin=2
Nr2_p    ref      ref_a    vdd  vdd  pmos_rvt  l=20n  nfin=2
Nr2_n    ref      ref_a    0    0    nmos_rvt  l=20n  nfin=2
Nd1_p    div_a    div_src  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nd1_n    div_a    div_src  0    0    nmos_rvt  l=20n  nfin=2
Nd2_p    div      div_a    vdd  vdd  pmos_rvt  l=20n  nfin=2
Nd2_n    div      div_a    0    0    nmos_rvt  l=20n  nfin=2
Ne1_p    en_a     en_src   vdd  vdd  pmos_rvt  l=20n  nfin=1
Ne1_n    en_a     en_src   0    0    nmos_rvt  l=20n  nfin=1
Ne2_p    en       en_a     vdd  vdd  pmos_rvt  l=20n  nfin=1
Ne2_n    en       en_a     0    0    nmos_rvt  l=20n  nfin=1

* -----------------------------------------------------------------------------
* Detector and its load
* -----------------------------------------------------------------------------
xdut     vdd 0 en ref div up upb dn dnb  pfd

* Steering-switch gates of the charge pump, with source and drain held near
* their operating points, plus 1 fF of wire on each output.
Vnu      nu       0        {vdd-0.2}
Vnd      nd       0        0.15
Nl_upb   nu       upb      nu   vdd  pmos_lvt  l=20n  nfin=8
Nl_up    nu       up       nu   vdd  pmos_lvt  l=20n  nfin=8
Nl_dn    nd       dn       nd   0    nmos_lvt  l=20n  nfin=4
Nl_dnb   nd       dnb      nd   0    nmos_lvt  l=20n  nfin=4
Cw_up    up       0        {1f*wire_scale}
Cw_upb   upb      0        {1f*wire_scale}
Cw_dn    dn       0        {1f*wire_scale}
Cw_dnb   dnb      0        {1f*wire_scale}
Cw_ref   ref      0        {1f*wire_scale}
Cw_div   div      0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* At ss and -40 C the dynamic nodes are held only by femtoamps and the
* operating point fails, so every node gets a 1e13 ohm shunt (70 fA at vdd).
.options method=trap rshunt=1e13
.tran 1p 13.9n 0 1p

.control
run
let half = v(vdd)[0] / 2
let offsets = vector(10)
let offsets[0] = 0
let offsets[1] = 0
let offsets[2] = -2
let offsets[3] = 2
let offsets[4] = -5
let offsets[5] = 5
let offsets[6] = -10
let offsets[7] = 10
let offsets[8] = -20
let offsets[9] = 20
let up_ps = vector(10)
let dn_ps = vector(10)
let net_ps = vector(10)

* pulse widths, one cycle at a time
let k = 0
while k < 10
  let start = (k + 2) * 1e-9 - 0.1e-9
  let stop = start + 0.6e-9
  meas tran up_rise when v(up)=$&half rise=1 from=$&start to=$&stop
  meas tran up_fall when v(up)=$&half fall=1 from=$&start to=$&stop
  meas tran dn_rise when v(dn)=$&half rise=1 from=$&start to=$&stop
  meas tran dn_fall when v(dn)=$&half fall=1 from=$&start to=$&stop
  let up_ps[k] = (up_fall - up_rise) * 1e12
  let dn_ps[k] = (dn_fall - dn_rise) * 1e12
  let net_ps[k] = up_ps[k] - dn_ps[k]
  let up_rise = 0
  let up_fall = 0
  let dn_rise = 0
  let dn_fall = 0
  let k = k + 1
end
print offsets up_ps dn_ps net_ps

* reset pulse at coincident edges
let reset_ps = (up_ps[0] + dn_ps[0] + up_ps[1] + dn_ps[1]) / 4

* slope through the offset-free residue
let residue = (net_ps[0] + net_ps[1]) / 2
let sxy = 0
let sxx = 0
let deadzone_ps = 0
let k = 2
while k < 10
  let sxy = sxy + offsets[k] * (net_ps[k] - residue)
  let sxx = sxx + offsets[k] * offsets[k]
  if net_ps[k] * offsets[k] le 0
    if abs(offsets[k]) gt deadzone_ps
      let deadzone_ps = abs(offsets[k])
    end
  end
  let k = k + 1
end
let slope = sxy / sxx
let offset_ps = residue

* en low: neither output may pulse in the last two cycles
meas tran up_max_off max v(up) from=12e-9 to=13.9e-9
meas tran dn_max_off max v(dn) from=12e-9 to=13.9e-9
let disabled_pulses = 0
if up_max_off gt half
  let disabled_pulses = disabled_pulses + 1
end
if dn_max_off gt half
  let disabled_pulses = disabled_pulses + 1
end

echo "reset_ps = $&reset_ps"
echo "deadzone_ps = $&deadzone_ps"
echo "slope = $&slope"
echo "offset_ps = $&offset_ps"
echo "disabled_pulses = $&disabled_pulses"
.endc

.end
