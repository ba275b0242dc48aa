pump_lock  charge per cycle of detector and pump near lock
* =============================================================================
* pump_lock.sp  Charge per cycle of the pfd and pump near lock
* =============================================================================
* Converged at a 1 ps maximum step (0.5 ps moved every figure by less than
* 0.1%, except dyn_mismatch_pct, which moved by 0.0006 points).

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* 250 MHz ref. div is coincident for two cycles, then lags and leads by 100 ps.
* With Q0, Qlag and Qlead the charge of those cycles:
*   Icp      = (Qlag - Qlead) / (2 x 100 ps)
*   mismatch = (Qlag + Qlead - 2 Q0) / (Qlag - Qlead), since the reset overlap
*              and the switch charge cancel out of the numerator.
.param period = 4n
.param edge   = 15p
.param shift  = 100p

Vsup     vdd      0        {vdd}
Vref     ref_src  0        pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vdiv     div_src  0        pwl(0 0 1n 0 {1n+edge} {vdd} 3n {vdd} {3n+edge} 0
+                              5n 0 {5n+edge} {vdd} 7n {vdd} {7n+edge} 0
+                              {9n+shift} 0 {9n+shift+edge} {vdd} {11n+shift} {vdd}
+                              {11n+shift+edge} 0 {13n-shift} 0 {13n-shift+edge} {vdd}
+                              {15n-shift} {vdd} {15n-shift+edge} 0)

* Input drivers
Nr1_p    ref_a    ref_src  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nr1_n    ref_a    ref_src  0    0    nmos_rvt  l=20n  nfin=2
Nr2_p    ref      ref_a    vdd  vdd  pmos_rvt  l=20n  nfin=2
Nr2_n    ref      ref_a    0    0    nmos_rvt  l=20n  nfin=2
Nd1_p    div_a    div_src  vdd  vdd  pmos_rvt  l=20n  nfin=2
Nd1_n    div_a    div_src  0    0    nmos_rvt  l=20n  nfin=2
Nd2_p    div      div_a    vdd  vdd  pmos_rvt  l=20n  nfin=2
Nd2_n    div      div_a    0    0    nmos_rvt  l=20n  nfin=2

* -----------------------------------------------------------------------------
* Bias, detector and pump at trim 40
* -----------------------------------------------------------------------------
xbias    vdd 0 vdd ib_cp ib_vco ib_pre  bias
Nl_vco   ib_vco   ib_vco   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ vco diode load
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4   $ filter diode load

xpfd     vdd 0 vdd ref div up upb dn dnb  pfd
xdut     vdd 0 up upb dn dnb ib_cp vdd 0 vdd 0 0 0 vdd vctrl  charge_pump
Cw_up    up       0        {1f*wire_scale}
Cw_upb   upb      0        {1f*wire_scale}
Cw_dn    dn       0        {1f*wire_scale}
Cw_dnb   dnb      0        {1f*wire_scale}
Cw_ib    ib_cp    0        {1f*wire_scale}

* vctrl is held at vdd/2 by the measuring source, which stands in for C2 and C1
Vctrl    vctrl    0        {vdd/2}

* At ss and -40 C the pfd's dynamic nodes are held only by femtoamps and the
* operating point fails, so every node gets a 1e11 ohm shunt (7 pA at vdd).
* At tt it moved no figure in the fourth digit except dyn_mismatch_pct, which
* went from 0.0121 to 0.0122.
.options method=trap rshunt=1e11
.tran 1p 17n 0 1p

.control
run
let charge = integ(i(vctrl))
meas tran q_a find charge at=4.5e-9
meas tran q_b find charge at=8.5e-9
meas tran q_c find charge at=12.5e-9
meas tran q_d find charge at=16.5e-9
let q_zero = q_b - q_a
let q_lag = q_c - q_b
let q_lead = q_d - q_c
let icp_ua = 1e6 * (q_lag - q_lead) / 200e-12
let dyn_mismatch_pct = 100 * (q_lag + q_lead - 2 * q_zero) / (q_lag - q_lead)
let lock_charge_fc = 1e15 * q_zero
let static_offset_ps = -1e12 * q_zero / (icp_ua * 1e-6)
echo "icp_dyn_ua = $&icp_ua"
echo "dyn_mismatch_pct = $&dyn_mismatch_pct"
echo "lock_charge_fc = $&lock_charge_fc"
echo "static_offset_ps = $&static_offset_ps"
meas tran dummy_low min v(xdut.dummy) from=9e-9 to=17e-9
meas tran dummy_high max v(xdut.dummy) from=9e-9 to=17e-9
let dummy_swing_mv = 1000 * (dummy_high - dummy_low)
echo "dummy_swing_mv = $&dummy_swing_mv"
.endc

.end
