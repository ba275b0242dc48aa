================
Mitrel datasheet
================

1 Design
========

Mitrel is a spread-spectrum fractional-N clock generator for a system on chip, designed at
transistor level on the ASAP7 predictive FinFET models. It multiplies a 250 MHz reference to
3.4 to 5.0 GHz from a 0.7 V supply (5% either way) over -40 to 125 °C. A charge-pump loop
with a bandwidth near 5 MHz drives a three-stage current-starved ring. The divider is a
glitch-free phase-switching 4/5 prescaler built from two static latch divide-by-two stages,
followed by a modulus counter and a retiming flop. A second-order MASH modulator moves the
instantaneous ratio between 12 and 22 about a mean of 13.53 to 20.0, and a triangular
down-spread of 0.5% at 31.25 kHz can ride on the fraction.

The analog core is the SPICE subcircuit ``mitrel_core`` (``circuits/mitrel_core.sp``), which
wires one transistor subcircuit for each block with a 1 fF wire load on every net between
blocks. The logic is synthesisable SystemVerilog under the top ``mitrel_ctrl`` (``rtl/``).
The two are connected as section 2 lists, and the loop is drawn below.

::

   ref 250 MHz ──► pfd ──up/dn──► charge_pump ──vctrl──► loop_filter ──vtune──► vco ──► clock_buffer ──► clk_out (20 fF)
                    ▲                ▲ trim[5:0]            ▲ preset[1:0]      ▲ coarse[1:0] band[4:0] fine[6:0]
                    │ div_clk        │                      │ nz ──► vctrl_monitor ──► hi, lo
                  retime ◄── modulus_counter ◄── phase_select ◄── div2 ◄── div2 ◄┘
                    │          ▲ m[2:0] s[1:0]     (4/5)          p0 p90 p180 p270 at fvco/4
                    ▼          │
                 div_clk ──► mash2, spread_profile                     (div_clk domain)
                 ref_clk ──► regs, sequencer, band_search, cp_trim,    (ref_clk domain)
                             lock_detect, track, standby
          bias (constant gm with CTAT shares) ──► ib_cp, ib_vco, ib_pre

After ``run`` is set, the sequencer enables the bias cell and waits 640 reference cycles for
the ring's gate filter to settle. Calibration then runs at the middle preset (vdd/2) with the
divider at ratio 20. Band search raises coarse until the fastest band passes the target,
searches the 32 bands, keeps the nearer of two neighbouring bands and ends with a binary
search of fine. The pump trim counts the divided clock for GATE reference cycles at the low
and high trim presets and sets the pump current so that code × Δcount / N meets
TRIM_TARGET. This cancels the spread of the filter resistor, the bias current and the ring's
gain together and puts the bandwidth near 5 MHz over ratio, band and corner at the temperature
of the calibration. The loop is then closed and ``locked`` is asserted after four clean
256-cycle windows of lock_detect.

Band and trim are held after calibration. The pump current and the trim presets come from a
mix of constant-gm and CTAT current that rises by 16 to 23% from -40 to 125 °C (bias bench,
schematic), which offsets the fall of the ring's gain at fixed codes. A part calibrated at one
end of the temperature range and run at the other therefore keeps a bandwidth of 4.79 to
5.47 MHz with peaking under 1.5 dB (model, rows drift_bandwidth_low, drift_bandwidth_high and
drift_peaking). Both figures come from the whole run of 39788b5.

In lock, track strobes vctrl_monitor every 4096 reference cycles and steps fine by one
against the voltage on C1, which keeps the loop centred as temperature drifts. ``recal`` is
asserted when fine reaches either end, and a write of CTRL.recal then calibrates again.

Standby gates the output glitch-free, stops the ring at its starving gates behind the gate
filter and stops the dividers. The bias cell and the filter stay on, and every code is kept.
The loop is refreshed by a short relock with the output still gated every REFRESH reference
cycles (50 µs by default). On exit the output gate opens WAKE_OPEN reference cycles after the
request (600 ns by default) without waiting for lock, and the output carries no runt pulse.
Relock time is measured from the reference edge that takes the exit request, made at the
end of the longest refresh interval with the spread off. The ring's frequency, which clk_out
carries once the gate is open, is averaged over 64 reference cycles, each average dated at its
end. Relock is the end of the first window that starts after the gate opens and from which
every later window stays within 100 ppm of N × 250 MHz, and the worse of two wake timings (the
first divided edge one output period early or late) is given. The window matters, because in
steady lock at a fractional ratio the modulator alone moves a one-cycle average by up to
570 ppm and a 64-cycle average by up to 45 ppm (model bench at tt on 4ce8fee, N = 13.53 and
16.8).

2 Ports
=======

2.1 Analog core
---------------

The ports of ``mitrel_core`` are listed below. Directions are those of the core. Every bus
is brought out one bit a pin, most significant bit first (``coarse1 coarse0``).

=============  =========  ===========================================================================
Port           Direction  Description
=============  =========  ===========================================================================
vdd, vss       supply     0.7 V supply and ground
ref            input      250 MHz reference, into the pfd
en_bias        input      bias cell enable, held high through standby
en_pfd         input      pfd enable, the pfd is held in reset while low
en_cp          input      charge pump and vctrl_monitor enable, the pump output is tri-state while low
en_vco         input      ring enable, low clamps the starving gates behind the gate filter
en_buf         input      output gate enable, synchronised to the ring inside clock_buffer
en_div         input      enable of both div2 stages, phase_select and modulus_counter
coarse[1:0]    input      ring current range, steps of about 1.5
band[4:0]      input      switched-capacitor band, the frequency rises with the code
fine[6:0]      input      fine current of the ring, middle code 64, the frequency rises with the code
trim[5:0]      input      charge-pump current code, 16 to 63 in use
preset[1:0]    input      vctrl preset: 00 none, 01 low trim preset, 10 middle (vdd/2), 11 high trim preset
strobe         input      vctrl_monitor strobe, both comparators decide on its rising edge
m[2:0]         input      prescaler cycles M of the next divided cycle, 3 to 5
s[1:0]         input      divide-by-5 cycles S of the next divided cycle, 0 to 3 and never above M
clk_out        output     gated output clock into 20 fF of clock tree
div_clk        output     divided clock at fvco / (4M + S), into the pfd and mitrel_ctrl
hi             output     high while nz is above vdd/2 + 50 mV at the last strobe
lo             output     high while nz is below vdd/2 - 50 mV at the last strobe
=============  =========  ===========================================================================

2.2 Logic
---------

The ports of ``mitrel_ctrl`` are listed below. Every port but ``div_clk``, ``m`` and ``s``
belongs to the ref_clk domain. ``mon_hi`` and ``mon_lo`` are synchronised inside.

=================  =========  ======================================================================
Port               Direction  Description
=================  =========  ======================================================================
ref_clk            input      250 MHz reference
div_clk            input      divided clock from the core
rst_n              input      asynchronous reset, active low
reg_we             input      register write strobe, one cycle a write
reg_addr[3:0]      input      register address
reg_wdata[31:0]    input      write data
reg_rdata[31:0]    output     read data of the register at reg_addr, from combinational logic
en_bias, en_vco    output     block enables to the core of the same names
en_div, en_pfd     output     block enables to the core of the same names
en_cp, en_buf      output     block enables to the core of the same names
coarse[1:0]        output     ring current range
band[4:0]          output     capacitor band
fine[6:0]          output     fine code, moved by band search and by track
trim[5:0]          output     pump current code from cp_trim
preset[1:0]        output     vctrl preset
strobe             output     vctrl_monitor strobe
mon_hi, mon_lo     input      hi and lo of the core
m[2:0], s[1:0]     output     modulator output, div_clk domain
locked             output     lock_detect reports lock
cal_done           output     calibration has completed
fail               output     the sequencer is in the fail state
recal              output     fine has reached an end, so recalibration is due
=================  =========  ======================================================================

3 Registers
===========

The register port runs on ref_clk. A write of an illegal value is refused, the register keeps
its value and STATUS.refused is set until STATUS is read. The registers are listed below.

=======  ===========  ==========================================================  =====  ========================================
Address  Register     Bits                                                        Reset  Legal values
=======  ===========  ==========================================================  =====  ========================================
0        CTRL         [0] run, [1] standby, [2] spread_en, [3] recal              0      recal only in lock or in the fail state
1        N_INT        [4:0]                                                       19     13 to 20
2        FRAC         [23:0] of 2^24                                              0      0 with N_INT = 20
3        TRIM_TARGET  [15:0], code × dcount × 256 / N at GATE 2048                36811  |trim_target_legal|
4        REFRESH      [19:0] reference cycles                                     12500  2048 or more
5        WAKE_OPEN    [9:0] reference cycles                                      150    16 to 250
6        PRESET_WAIT  [15:0] reference cycles                                     2048   256 or more
7        GATE         [15:0] reference cycles                                     2048   512 to 16384
8        STATUS       [3:0] state, [7:4] fail cause, [8] locked, [9] cal_done,           read only
                      [10] recal, [11] refused
9        CODES        [1:0] coarse, [6:2] band, [13:7] fine, [19:14] trim                read only
=======  ===========  ==========================================================  =====  ========================================

.. |trim_target_legal| replace:: 29952 to 42496

Spread is refused below N = 13.0653, where the down-spread would ask the divider for ratio
11. The output frequency is 250 MHz × (N_INT + FRAC / 2^24) with the spread off, so the
specified range of 3.4 to 5.0 GHz is N = 13.6 to 20.0, or 13.53 to 20.0 with the down-spread.

The states that STATUS reports are listed below.

=====  ==========  ==========================================================================
Code   State       Meaning
=====  ==========  ==========================================================================
0      off         run is low
1      bias        bias cell enabled, waiting 640 cycles for the gate filter
2      start       middle preset applied, waiting PRESET_WAIT cycles
3      band        coarse, band and fine search
4      trim        counting at the two trim presets
5      centre      middle preset applied again, waiting PRESET_WAIT cycles
6      lock wait   loop closed, waiting for lock_detect
7      locked      in lock, with track running
8      standby     output gated, ring and dividers stopped
9      refresh     standby refresh relock, output gated
10     wake        standby exit, output gate opening after WAKE_OPEN cycles
11     stop        run cleared, blocks switching off
15     fail        calibration ended without lock, cause in STATUS[7:4]
=====  ==========  ==========================================================================

The fail causes are listed below.

=====  ===================================================
Cause  Meaning
=====  ===================================================
1      target above the reachable range
2      target below the reachable range
3      trim code below 16
4      trim code above 63
5      no lock after calibration
=====  ===================================================

4 Results
=========

The tables of this section are generated by ``scripts/datasheet.py`` from the report of one
whole run of ``make test`` (``signoff run signoff/mitrel.toml`` after the build and the
tests) and from the limits in ``signoff/``. The first paragraph below names the run's revision
and verdict. Transistor figures come from schematic netlists with estimated wire loads, and
model figures from the loop model with its parameters measured on those netlists by the
model bench at the same corner. No block is drawn or extracted. After a whole run the tables
are written again with ``make datasheet RUN_REVISION=<revision>`` (and
``CI_TIME=<log of /usr/bin/time -v>`` for the wall time), which also prints the two row tables
as Markdown for the README.

.. include:: datasheet_results.rst

5 Corner crossings and doubled wire loads
=========================================

Each block's shortest bench is also run outside CI at the crossings that the specification's
ranges allow (``make crossings``), and every bench that feeds a row is run again with every
estimated wire load doubled (``make wireload``), because no block is drawn. The tables below
are generated by ``scripts/datasheet.py margins`` from ``doc/crossings.rst`` and
``doc/wireload.rst``, which give every figure and the reason of every failed run.

.. include:: datasheet_margins.rst

6 Plots
=======

6.1 Tuning curves
-----------------

The tuning curves at tt and 25 °C are drawn below from the vco bench's sweep by
``make figures``. Each setting of coarse and band is measured at the two ends of the control window
(0.20 V and vdd - 0.20 V) with fine at 64, and the two points are joined by a straight line.
The local gain about vdd/2 is judged by the row local_gain. The curves come from the vco
bench on schematic netlists in the whole run of 39788b5, which the title names.

.. image:: figures/tuning_tt.png
   :alt: Output frequency against vtune for every coarse and band setting at tt

6.2 Lock transient
------------------

The lock transients of the whole transistor loop at tt, ss and ff are drawn below from the
loop bench (``scripts/plot_lock.py`` on each corner's ``loop_wave.txt``). Each run starts from
the preset codes with a 100 ps phase error. The plots are drawn from the schematic runs of
the whole run of 39788b5, with the loop-only model beside them, and each title names its run.

.. image:: figures/lock_tt.png
   :alt: Phase error against time of the transistor loop at tt

.. image:: figures/lock_ss.png
   :alt: Phase error against time of the transistor loop at ss

.. image:: figures/lock_ff.png
   :alt: Phase error against time of the transistor loop at ff

6.3 Phase noise
---------------

The phase noise at tt, split by source, is drawn below from the jitter budget. It is an
estimate from the ring's impulse sensitivity function and from .noise of the pump, the bias
and the filter, shaped by the loop, with the modulator's quantization noise from the model.
The reference is ideal in every bench and is left out. The plot comes from the jitter bench
on schematic netlists in the whole run of 39788b5.

.. image:: figures/phase_noise_tt.png
   :alt: Phase noise at tt by source

7 Loop at the ends of the ratio range
=====================================

The whole transistor loop was run once at the lowest and highest mean ratio at every corner
with ``make loop-range`` (``signoff sim signoff/loop_range.toml``, schematic netlists, one
ngspice thread on a loaded machine). The six results are summarised below, and
``doc/loop_range.rst`` gives every figure of each run. Only N = 13.53 at tt met every lock row.

.. list-table:: Loop bench at N = 13.53 and 20.0
   :header-rows: 1

   * - N
     - Corner
     - Revision
     - Result
     - CPU (s)
   * - 13.53
     - tt
     - cb4d5b4
     - met: settle 139.57 ns, 0 count errors, 0 of 18 wrong signs, model 11.01%
     - 2312.6
   * - 13.53
     - ss
     - cb4d5b4
     - refused by the bench's CPU guard, because the model settles at 231.8 ns
     - 383.3
   * - 13.53
     - ff
     - 13d577b
     - failed: the run ended 75 ps after a leading divided edge and read a slip
     - 2702.3
   * - 20.0
     - tt
     - cb4d5b4
     - failed: the same slip at the end of the run
     - 2128.2
   * - 20.0
     - ss
     - cb4d5b4
     - failed: 1 locked cycle judged for signs (8 needed), model 21.03%, settle 89.55 ns
     - 1958.1
   * - 20.0
     - ff
     - dc36da3
     - failed: 1 locked cycle judged for signs, model 21.00%, settle 101.13 ns
     - 2249.9

Revision dc36da3 ends every run in the middle of a reference cycle, which removes the slip
at the end. The two runs that read it were not repeated. These runs stand on the pending list
as loop-range.

8 TRIM_TARGET range
===================

The bandwidth against TRIM_TARGET and the range that calibrates were found with the model
(``make trim-range``, revisions c9f0576 and 59301da, parameters measured on schematic
netlists by the model bench on 4ce8fee at each corner's own temperature). A target calibrates
when the trim code lies within 16 to 63, the loop locks and the bandwidth lies within 4 to
6 MHz at N = 13.53, 16.8 and 20.0. The range at each corner is given below, and
``doc/trim_range.rst`` gives the whole sweep.

.. list-table:: TRIM_TARGET that calibrates
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - Bandwidth at lowest (MHz)
     - Bandwidth at highest (MHz)
   * - tt
     - 28800
     - 43008
     - 4.15 to 4.16
     - 5.91 to 5.94
   * - ss
     - 27840
     - 45440
     - 4.11
     - 5.91 to 5.92
   * - ff
     - 29760
     - 42624
     - 4.07 to 4.20
     - 5.87 to 5.95

The register port accepts 29952 to 42496, the common range rounded inward to a multiple of
256, and refuses any other value. Every model row is met at both ends of that range at tt and
ss. At ff the bandwidth after a temperature change leaves 4 to 6 MHz at both ends: a part
calibrated at 125 °C and run at -40 °C reads 3.88 MHz at 29952, and one calibrated at -40 °C
and run at 125 °C reads 6.28 MHz at 42496. A write of CTRL.recal after the temperature has
moved calibrates again and brings the bandwidth back within 4 to 6 MHz. Every other model row
is met at both ends at ff. The range has no allowance for mismatch.

9 Logic flow
============

The logic was taken through the kit's stock OpenROAD flow (``make flow``,
``signoff sim signoff/flow.toml flow`` on revision ea43383, whose logic and flow settings
are those of 2c1933c; the flow was not run again after the upper bound of TRIM_TARGET
moved from 42752 to 42496 in 59301da). Timing is taken on the routed
and extracted layout of the logic, with parasitics from OpenRCX, propagated clocks and a 5% derate, at the kit's SS
(0.63 V, 100 °C) and FF (0.77 V, 25 °C) Liberty corners. The figures are given below, and
``doc/flow.rst`` describes the constraints.

.. list-table:: Logic flow of mitrel_ctrl
   :header-rows: 1

   * - Figure
     - Value
   * - Route violations
     - 0
   * - Setup slack, slow (ns)
     - 0.206
   * - Hold slack, slow (ns)
     - 0.058
   * - Setup slack, fast (ns)
     - 1.007
   * - Hold slack, fast (ns)
     - 0.028
   * - Area (µm²)
     - 1018
   * - Power, slow and fast (mW, default activity)
     - 1.151 and 1.913
   * - CPU of the run (s)
     - 1844

The flow is not part of CI. It takes 30.7 minutes on one thread, and its layout fault as much
again, so the five flow rows stand on the pending list with these figures.
