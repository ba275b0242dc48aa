vco_bands  band, tuning and coarse sweep of the vco with its loads
* =============================================================================
* vco_bands.sp  Band, tuning and coarse sweep of the vco
* =============================================================================
* Converged at a 2 ps maximum step. At 1 ps the fine step and spans moved by
* under 0.01 points (tt). Runs 1 to 3 were checked at 1 ps before the bias
* cell and the gated buffer went in: every frequency, gain and power figure
* moved by less than 0.3%, edge_ps by 0.2 ps and kvco_dev_pct by 0.2 points.
* Every run starts from uic with the ring disabled, because with the bias
* cell in place the operating point fails at -40 C. The bias starts within
* 0.2 ns and no window is read before 3.7 ns.

* -----------------------------------------------------------------------------
* Sweep timing
* -----------------------------------------------------------------------------

* Run 1 moves vtune by one level in every slot (0.20 V, vdd/2, vdd - 0.20 V,
* then back) and counts the band up every three slots. Run 2 holds the band
* nearest 4.84 GHz and steps vtune around vdd/2, then holds band 15 at vdd/2
* and counts the coarse code up. Run 3 visits the lowest setting and then the
* highest.
.param slot     = 1.6n
.param edge     = 20p
.param swing    = {vdd/2-0.2}
.param start2   = 3n
.param stair    = 2n
.param coarse2  = 13n
.param cslot    = 1.2n
.param top3     = 5.5n

* run selectors and control timing, changed by alterparam between runs
.param run1 = 1  run2 = 0  run3 = 0  run4 = 0
.param fslot    = 5n
.param cl1 = 0      ch1 = 0      ctd1 = {coarse2+2*cslot}  cpw1 = 1          cper1 = 2
.param cl0 = {vdd}  ch0 = {vdd}  ctd0 = {coarse2}          cpw0 = {cslot}    cper0 = {2*cslot}
.param bl4 = 0  bh4 = {vdd}  td4 = {48*slot}  pw4 = {48*slot-edge}  per4 = {96*slot}
.param bl3 = 0  bh3 = {vdd}  td3 = {24*slot}  pw3 = {24*slot-edge}  per3 = {48*slot}
.param bl2 = 0  bh2 = {vdd}  td2 = {12*slot}  pw2 = {12*slot-edge}  per2 = {24*slot}
.param bl1 = 0  bh1 = {vdd}  td1 = {6*slot}   pw1 = {6*slot-edge}   per1 = {12*slot}
.param bl0 = 0  bh0 = {vdd}  td0 = {3*slot}   pw0 = {3*slot-edge}   per0 = {6*slot}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vvco     vdd_vco  0  {vdd}
Vbuf     vdd_buf  0  {vdd}
Vctl     vdd_ctl  0  {vdd}

* ib_vco from the bias cell, with the pump and filter diodes on its other
* outputs. The bias has its own supply, so power_mw holds the vco alone.
Vbsup    vdd_bias 0        {vdd}
xbias    vdd_bias 0  vdd_bias  ib_cp  ib_vco  ib_pre  bias
Nl_cp    ib_cp    ib_cp    vdd_bias  vdd_bias  pmos_lvt  l=40n  nfin=10   $ pump reference diode
Nl_pre   ib_pre   ib_pre   vdd_bias  vdd_bias  pmos_lvt  l=40n  nfin=4    $ filter diode load
Cw_cp    ib_cp    0        {1f*wire_scale}
Cw_vco   ib_vco   0        {1f*wire_scale}
Cw_pre   ib_pre   0        {1f*wire_scale}

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------

* vtune through 2 kohm. The filter's 20 kohm R3 would slow the settling of
* every slot, and the loop bench carries the real filter.
Vtmid    tmid     0        {vdd/2}
Vtrun1   tstep1   tmid     pwl(0 {-run1*swing} {slot-edge} {-run1*swing} {slot} 0
+                              {2*slot-edge} 0 {2*slot} {run1*swing}
+                              {4*slot-edge} {run1*swing} {4*slot} 0
+                              {5*slot-edge} 0 {5*slot} {-run1*swing} {6*slot} {-run1*swing}) r=0
Vtrun2   tsource  tstep1   pwl(0 {-run2*0.07} {start2+stair} {-run2*0.07}
+                              {start2+stair+edge} {-run2*0.05} {start2+2*stair} {-run2*0.05}
+                              {start2+2*stair+edge} 0 {start2+3*stair} 0
+                              {start2+3*stair+edge} {run2*0.05} {start2+4*stair} {run2*0.05}
+                              {start2+4*stair+edge} {run2*0.07} {start2+5*stair} {run2*0.07}
+                              {start2+5*stair+edge} 0)
Vtrun3   tsource3 tsource  pwl(0 {-run3*swing} {top3} {-run3*swing} {top3+edge} {run3*swing})
Rtune    tsource3 vtune    {2k*res_scale}

* band bits count up every three slots in run 1 and step once in runs 2 and 3
Vb4  b4src  0  pulse({bl4} {bh4} {td4} {edge} {edge} {pw4} {per4})
Vb3  b3src  0  pulse({bl3} {bh3} {td3} {edge} {edge} {pw3} {per3})
Vb2  b2src  0  pulse({bl2} {bh2} {td2} {edge} {edge} {pw2} {per2})
Vb1  b1src  0  pulse({bl1} {bh1} {td1} {edge} {edge} {pw1} {per1})
Vb0  b0src  0  pulse({bl0} {bh0} {td0} {edge} {edge} {pw0} {per0})
Rb4  b4src  band4  1k
Rb3  b3src  band3  1k
Rb2  b2src  band2  1k
Rb1  b1src  band1  1k
Rb0  b0src  band0  1k

* coarse code 01 in run 1, counted from 00 to 11 at the end of run 2, and
* 00 then 11 in run 3
Vc1  c1src  0  pulse({cl1} {ch1} {ctd1} {edge} {edge} {cpw1} {cper1})
Vc0  c0src  0  pulse({cl0} {ch0} {ctd0} {edge} {edge} {cpw0} {cper0})
Rc1  c1src  coarse1  1k
Rc0  c0src  coarse0  1k

* fine at 64 in runs 1 to 3. Run 4 holds each of these codes for one fslot:
* 64, 0, 1, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 65, 127.
Vf6  f6src  0  pwl(0 {vdd} {fslot} {vdd} {fslot+edge} {(1-run4)*vdd}
+                  {12*fslot} {(1-run4)*vdd} {12*fslot+edge} {vdd})
Vf5  f5src  0  pwl(0 0 {10*fslot} 0 {10*fslot+edge} {run4*vdd} {12*fslot} {run4*vdd}
+                  {12*fslot+edge} 0 {14*fslot} 0 {14*fslot+edge} {run4*vdd})
Vf4  f4src  0  pwl(0 0 {8*fslot} 0 {8*fslot+edge} {run4*vdd} {10*fslot} {run4*vdd}
+                  {10*fslot+edge} 0 {11*fslot} 0 {11*fslot+edge} {run4*vdd}
+                  {12*fslot} {run4*vdd} {12*fslot+edge} 0 {14*fslot} 0
+                  {14*fslot+edge} {run4*vdd})
Vf3  f3src  0  pwl(0 0 {6*fslot} 0 {6*fslot+edge} {run4*vdd} {8*fslot} {run4*vdd}
+                  {8*fslot+edge} 0 {9*fslot} 0 {9*fslot+edge} {run4*vdd}
+                  {10*fslot} {run4*vdd} {10*fslot+edge} 0 {11*fslot} 0
+                  {11*fslot+edge} {run4*vdd} {12*fslot} {run4*vdd} {12*fslot+edge} 0
+                  {14*fslot} 0 {14*fslot+edge} {run4*vdd})
Vf2  f2src  0  pwl(0 0 {4*fslot} 0 {4*fslot+edge} {run4*vdd} {6*fslot} {run4*vdd}
+                  {6*fslot+edge} 0 {7*fslot} 0 {7*fslot+edge} {run4*vdd}
+                  {8*fslot} {run4*vdd} {8*fslot+edge} 0 {9*fslot} 0
+                  {9*fslot+edge} {run4*vdd} {10*fslot} {run4*vdd} {10*fslot+edge} 0
+                  {11*fslot} 0 {11*fslot+edge} {run4*vdd} {12*fslot} {run4*vdd}
+                  {12*fslot+edge} 0 {14*fslot} 0 {14*fslot+edge} {run4*vdd})
Vf1  f1src  0  pwl(0 0 {3*fslot} 0 {3*fslot+edge} {run4*vdd} {4*fslot} {run4*vdd}
+                  {4*fslot+edge} 0 {5*fslot} 0 {5*fslot+edge} {run4*vdd}
+                  {6*fslot} {run4*vdd} {6*fslot+edge} 0 {7*fslot} 0
+                  {7*fslot+edge} {run4*vdd} {8*fslot} {run4*vdd} {8*fslot+edge} 0
+                  {9*fslot} 0 {9*fslot+edge} {run4*vdd} {10*fslot} {run4*vdd}
+                  {10*fslot+edge} 0 {11*fslot} 0 {11*fslot+edge} {run4*vdd}
+                  {12*fslot} {run4*vdd} {12*fslot+edge} 0 {14*fslot} 0
+                  {14*fslot+edge} {run4*vdd})
Vf0  f0src  0  pwl(0 0 {2*fslot} 0 {2*fslot+edge} {run4*vdd} {4*fslot} {run4*vdd}
+                  {4*fslot+edge} 0 {5*fslot} 0 {5*fslot+edge} {run4*vdd}
+                  {6*fslot} {run4*vdd} {6*fslot+edge} 0 {7*fslot} 0
+                  {7*fslot+edge} {run4*vdd} {8*fslot} {run4*vdd} {8*fslot+edge} 0
+                  {9*fslot} 0 {9*fslot+edge} {run4*vdd} {10*fslot} {run4*vdd}
+                  {10*fslot+edge} 0 {11*fslot} 0 {11*fslot+edge} {run4*vdd}
+                  {12*fslot} {run4*vdd} {12*fslot+edge} 0 {13*fslot} 0
+                  {13*fslot+edge} {run4*vdd})
Rf6  f6src  fine6  1k
Rf5  f5src  fine5  1k
Rf4  f4src  fine4  1k
Rf3  f3src  fine3  1k
Rf2  f2src  fine2  1k
Rf1  f1src  fine1  1k
Rf0  f0src  fine0  1k

* the ring starts from en low in each run
Ven   ensrc  0  pulse(0 {vdd} 50p {edge} {edge} 1 2)
Ren   ensrc  en      1k
Rbuf  vdd_ctl  en_buf  1k

* -----------------------------------------------------------------------------
* Device under test and loads
* -----------------------------------------------------------------------------

xdut     vdd_vco  0  vtune  ib_vco  coarse1 coarse0 band4 band3 band2 band1 band0
+        fine6 fine5 fine4 fine3 fine2 fine1 fine0  en  out  outb  vco
xbuffer  vdd_buf  0  en_buf  out  clk_out  clock_buffer

* div2 clock inputs and wires, taken as 1.5 fF and 1 fF on each output
Cdiv_out   out      0  1.5f
Cdiv_outb  outb     0  1.5f
Cwire_out  out      0  {1f*wire_scale}
Cwire_outb outb     0  {1f*wire_scale}
Ctree      clk_out  0  20f

.control

* =============================================================================
* Run 1: every band at three vtune levels
* =============================================================================

tran 2p 164n 0 2p uic
meas tran vsupply find v(vdd_vco) at=1n
let vmid   = vsupply/2
let slot   = 1.6e-9
let settle = 0.6e-9
* Frequency is the mean period between the first and last rising edges of a
* window. A window too short for two edges falls back to the first period,
* which then runs past the window, so windows are 1 ns long and hold two
* rising edges down to 2 GHz.
let freq   = vector(102)*0
let s = 6
while s < 102
  let ts = s*slot + settle
  let te = (s+1)*slot
  meas tran ta when v(out)=$&vmid rise=1 from=$&ts to=$&te
  meas tran tb when v(out)=$&vmid rise=2 from=$&ts
  meas tran tl when v(out)=$&vmid rise=last from=$&ts to=$&te
  let cycles = floor((tl-ta)/(tb-ta)+0.5)
  let freq[s] = 1/(tb-ta)/1e9
  if cycles > 0
    let freq[s] = cycles/(tl-ta)/1e9
  end
  let s = s + 1
end

* Slots 0 to 5 hold the start-up and are not read. Bands 0 and 1 come from
* slots 96 to 101 instead. The level order turns round in every other band.
let fband = vector(96)
let s = 6
while s < 102
  let b = floor(s/3) - 32*floor(s/96)
  let phase = s - 6*floor(s/6)
  let level = phase
  if phase > 2
    let level = 5 - phase
  end
  let index = 3*b + level
  let fband[index] = freq[s]
  let s = s + 1
end

* figures over the bank
let f_low_ghz  = fband[0]
let f_high_ghz = fband[95]
let tune_min_pct = 1000
let overlap_min_pct = 1000
let nonmonotonic = 0
let kband = 0
let kerror = 1000
let b = 0
while b < 32
  let lo  = fband[3*b]
  let mid = fband[3*b+1]
  let hi  = fband[3*b+2]
  let tune = (hi-lo)/mid*100
  if tune < tune_min_pct
    let tune_min_pct = tune
  end
  if abs(mid-4.84) < kerror
    let kerror = abs(mid-4.84)
    let kband = b
  end
  if b < 31
    let lo2  = fband[3*b+3]
    let mid2 = fband[3*b+4]
    let hi2  = fband[3*b+5]
    let top = hi
    if hi2 < hi
      let top = hi2
    end
    let bottom = lo2
    if lo > lo2
      let bottom = lo
    end
    let overlap = (top-bottom)/bottom*100
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
    if mid2 <= mid
      let nonmonotonic = nonmonotonic + 1
    end
  end
  let b = b + 1
end

* table of band, vtune and frequency in the run folder
let tband  = vector(96)
let tvtune = vector(96)
let s = 0
while s < 96
  let tband[s] = floor(s/3)
  let tvtune[s] = 0.2 + (s - 3*floor(s/3))*(vmid-0.2)
  let s = s + 1
end
let tfreq = fband
setplot new
let band = tran1.tband
let vtune = tran1.tvtune
let freq_ghz = tran1.tfreq
setscale band
set wr_singlescale
set wr_vecnames
wrdata vco_bands_table.txt vtune freq_ghz
setplot tran1

* =============================================================================
* Run 2: gain, power and buffer at the band nearest 4.84 GHz, then coarse
* =============================================================================

let rest = kband
foreach bit 0 1 2 3 4
  let level = (rest - 2*floor(rest/2))*vsupply
  alterparam bl$bit=$&level
  alterparam td$bit=13n
  alterparam pw$bit=1
  alterparam per$bit=2
  let rest = floor(rest/2)
end
foreach bit 0 1 2 3
  alterparam bh$bit=$&vsupply
end
alterparam bh4=0
alterparam cl1=0
alterparam ch1=$&vsupply
alterparam cl0=$&vsupply
alterparam ch0=0
alterparam run1=0
alterparam run2=1
reset
tran 2p 18.3n 0 2p uic

* vtune stairs at vdd/2 -70, -50, 0, +50 and +70 mV, then coarse 00 to 11
let tstart = vector(9)
let tend   = vector(9)
let i = 0
while i < 5
  let tstart[i] = 3e-9 + i*2e-9 + 0.7e-9
  let tend[i]   = 3e-9 + (i+1)*2e-9
  let i = i + 1
end
while i < 9
  let tstart[i] = 13e-9 + (i-5)*1.2e-9 + 0.5e-9
  let tend[i]   = 13e-9 + (i-4)*1.2e-9
  let i = i + 1
end
let fstep = vector(9)*0
let i = 0
while i < 9
  let ts = tstart[i]
  let te = tend[i]
  meas tran ta when v(out)=$&tran1.vmid rise=1 from=$&ts to=$&te
  meas tran tb when v(out)=$&tran1.vmid rise=2 from=$&ts
  meas tran tl when v(out)=$&tran1.vmid rise=last from=$&ts to=$&te
  let cycles = floor((tl-ta)/(tb-ta)+0.5)
  let fstep[i] = 1/(tb-ta)/1e9
  if cycles > 0
    let fstep[i] = cycles/(tl-ta)/1e9
  end
  let i = i + 1
end

* average gain over the trim presets and local gain around them
let kvco_ghz_per_v = (fstep[3]-fstep[1])/0.1
let gain_low  = (fstep[1]-fstep[0])/0.02
let gain_midl = (fstep[2]-fstep[1])/0.05
let gain_midh = (fstep[3]-fstep[2])/0.05
let gain_high = (fstep[4]-fstep[3])/0.02
let kvco_dev_pct = 0
foreach gain gain_low gain_midl gain_midh gain_high
  let dev = abs($gain/kvco_ghz_per_v-1)*100
  if dev > kvco_dev_pct
    let kvco_dev_pct = dev
  end
end

* power and buffer output on the vdd/2 stair
let ws = tstart[2]
let we = tend[2]
meas tran ivco avg i(Vvco) from=$&ws to=$&we
meas tran ibuf avg i(Vbuf) from=$&ws to=$&we
let power_mw = -ivco*tran1.vsupply*1e3
let buffer_power_mw = -ibuf*tran1.vsupply*1e3
let f_power_ghz = fstep[2]
let v10 = 0.1*tran1.vsupply
let v90 = 0.9*tran1.vsupply
meas tran r10 when v(clk_out)=$&v10 rise=1 from=$&ws to=$&we
meas tran r90 when v(clk_out)=$&v90 rise=1 from=$&r10 to=$&we
meas tran f90 when v(clk_out)=$&v90 fall=1 from=$&r90 to=$&we
meas tran f10 when v(clk_out)=$&v10 fall=1 from=$&f90 to=$&we
let rise_ps = (r90-r10)*1e12
let fall_ps = (f10-f90)*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end
meas tran up1 when v(clk_out)=$&tran1.vmid rise=1 from=$&ws to=$&we
meas tran dn1 when v(clk_out)=$&tran1.vmid fall=1 from=$&up1 to=$&we
meas tran up2 when v(clk_out)=$&tran1.vmid rise=1 from=$&dn1 to=$&we
let duty_pct = (dn1-up1)/(up2-up1)*100
let f_coarse0_ghz = fstep[5]
let f_coarse1_ghz = fstep[6]
let f_coarse2_ghz = fstep[7]
let f_coarse3_ghz = fstep[8]

* =============================================================================
* Run 3: coarse 00, band 0 at 0.20 V, then coarse 11, band 31 at vdd - 0.20 V
* =============================================================================

foreach bit 0 1 2 3 4
  alterparam bl$bit=0
  alterparam bh$bit=$&tran1.vsupply
  alterparam td$bit=5.5n
end
foreach bit 0 1
  alterparam cl$bit=0
  alterparam ch$bit=$&tran1.vsupply
  alterparam ctd$bit=5.5n
  alterparam cpw$bit=1
  alterparam cper$bit=2
end
alterparam run2=0
alterparam run3=1
reset
tran 2p 7.5n 0 2p uic

let fends = vector(2)*0
let tstart = vector(2)
let tend = vector(2)
let tstart[0] = 4e-9
let tend[0] = 5.5e-9
let tstart[1] = 6.1e-9
let tend[1] = 7e-9
let i = 0
while i < 2
  let ts = tstart[i]
  let te = tend[i]
  meas tran ta when v(out)=$&tran1.vmid rise=1 from=$&ts to=$&te
  meas tran tb when v(out)=$&tran1.vmid rise=2 from=$&ts
  meas tran tl when v(out)=$&tran1.vmid rise=last from=$&ts to=$&te
  let cycles = floor((tl-ta)/(tb-ta)+0.5)
  let fends[i] = 1/(tb-ta)/1e9
  if cycles > 0
    let fends[i] = cycles/(tl-ta)/1e9
  end
  let i = i + 1
end
let f_lowest_ghz = fends[0]
let f_highest_ghz = fends[1]

* =============================================================================
* Run 4: fine codes at the band nearest 4.84 GHz, vtune at vdd/2
* =============================================================================

* The DAC slices share one gate reference and one drain node, so each code
* step is a sum of carries. Monotonic over every carry 2^k - 1 to 2^k
* therefore means monotonic over all 128 codes.
let rest = tran1.kband
foreach bit 0 1 2 3 4
  let level = (rest - 2*floor(rest/2))*tran1.vsupply
  alterparam bl$bit=$&level
  alterparam bh$bit=$&level
  let rest = floor(rest/2)
end
alterparam cl1=0
alterparam ch1=0
alterparam cl0=$&tran1.vsupply
alterparam ch0=$&tran1.vsupply
alterparam run3=0
alterparam run4=1
reset
tran 2p 75n 0 2p uic

* Each code settles for 3.8 ns, because the 64-unit slice takes about 3 ns
* to charge to within 0.01% of its current at ss.
let ffine = vector(15)*0
let i = 1
while i < 15
  let ts = i*5e-9 + 3.8e-9
  let te = (i+1)*5e-9
  meas tran ta when v(out)=$&tran1.vmid rise=1 from=$&ts to=$&te
  meas tran tb when v(out)=$&tran1.vmid rise=2 from=$&ts
  meas tran tl when v(out)=$&tran1.vmid rise=last from=$&ts to=$&te
  let cycles = floor((tl-ta)/(tb-ta)+0.5)
  let ffine[i] = 1/(tb-ta)/1e9
  if cycles > 0
    let ffine[i] = cycles/(tl-ta)/1e9
  end
  let i = i + 1
end

* slots 1 to 14 hold codes 0, 1, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 65, 127
let f_fine_mid_ghz = ffine[12]
let fine_step_pct = (ffine[13]-ffine[11])/2/ffine[12]*100
let fine_span_low_pct = (ffine[12]-ffine[1])/ffine[12]*100
let fine_span_high_pct = (ffine[14]-ffine[12])/ffine[12]*100
let fine_monotonic = 1
let i = 2
while i < 15
  if ffine[i] <= ffine[i-1]
    let fine_monotonic = 0
  end
  let i = i + 1
end

* =============================================================================
* Figures
* =============================================================================

echo "f_low_ghz = $&tran1.f_low_ghz"
echo "f_high_ghz = $&tran1.f_high_ghz"
echo "overlap_min_pct = $&tran1.overlap_min_pct"
echo "tune_min_pct = $&tran1.tune_min_pct"
echo "bands_nonmonotonic = $&tran1.nonmonotonic"
echo "kvco_band = $&tran1.kband"
echo "kvco_ghz_per_v = $&tran2.kvco_ghz_per_v"
echo "kvco_dev_pct = $&tran2.kvco_dev_pct"
echo "f_power_ghz = $&tran2.f_power_ghz"
echo "power_mw = $&tran2.power_mw"
echo "buffer_power_mw = $&tran2.buffer_power_mw"
echo "edge_ps = $&tran2.edge_ps"
echo "duty_pct = $&tran2.duty_pct"
echo "f_coarse0_ghz = $&tran2.f_coarse0_ghz"
echo "f_coarse1_ghz = $&tran2.f_coarse1_ghz"
echo "f_coarse2_ghz = $&tran2.f_coarse2_ghz"
echo "f_coarse3_ghz = $&tran2.f_coarse3_ghz"
echo "f_lowest_ghz = $&tran3.f_lowest_ghz"
echo "f_highest_ghz = $&tran3.f_highest_ghz"
echo "f_fine_mid_ghz = $&f_fine_mid_ghz"
echo "fine_step_pct = $&fine_step_pct"
echo "fine_span_low_pct = $&fine_span_low_pct"
echo "fine_span_high_pct = $&fine_span_high_pct"
echo "fine_monotonic = $&fine_monotonic"
.endc

.end
