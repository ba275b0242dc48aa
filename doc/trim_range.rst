=========================
Mitrel trim target range
=========================

1 Trim target
=============

Calibration counts the divided clock at the low and high trim presets and picks the pump code for which code × dcount × 256 / N meets TRIM_TARGET at a 2048-cycle gate. The code, and with it the pump current and the loop bandwidth, grows nearly in proportion to TRIM_TARGET. At the reset value (36811) the code is 24 to 29 and the bandwidth 5.0 to 5.2 MHz. A target calibrates at a corner when the model's cold start ends in lock with a trim code of 16 to 63 and a bandwidth of 4 to 6 MHz at each ratio of the model bench (13.53, 16.8 and 20.0).

The register port takes only the targets that calibrate at tt, ss and ff, as the table below gives. A write of any other value is refused, the register keeps its value and STATUS.refused is set until STATUS is read.

=============  =====  ======  =======
Register       Reset  Lowest  Highest
=============  =====  ======  =======
TRIM_TARGET    36811  29952   42496
=============  =====  ======  =======

The bounds are the common range of section 2 rounded inward to a multiple of 256. They are set by calibration and run at each corner's own temperature, and they carry no allowance for a temperature change after calibration (section 4) or for device mismatch, which the kit does not model.

2 Range at each corner
======================

The lowest and highest target that calibrates at each corner are listed below, with the bandwidth (least to most over the three ratios, in MHz) and the trim code at each. Below the lowest target the bandwidth falls under 4 MHz, and at 16384 calibration ends in fail cause 3 (trim code below 16) at every corner. Above the highest target the bandwidth exceeds 6 MHz. No 16-bit target gives a code above 63, so fail cause 4 is not reached. The common range, 29760 to 42624, is set by ff at both ends. At ff the code is 24 at the reset value, so the bandwidth moves in steps of about 4% and reaches 6 MHz sooner than at tt and ss.

======  ======  =======  ==================  ==================
Corner  Lowest  Highest  At lowest           At highest
======  ======  =======  ==================  ==================
tt      28800   43008    4.15-4.16 (20)      5.91-5.94 (29)
ss      27840   45440    4.11-4.11 (22)      5.91-5.92 (35)
ff      29760   42624    4.07-4.20 (19-20)   5.87-5.95 (27-28)
======  ======  =======  ==================  ==================

3 Bandwidth against TRIM_TARGET
===============================

The table below gives the bandwidth in MHz (least to most over the three ratios) with the trim code in parentheses, on a grid of 4096. A cell that names a cause is a calibration that ended in the fail state.

===========  =================  =================  =================
TRIM_TARGET  tt                 ss                 ff
===========  =================  =================  =================
16384        cause 3            cause 3            cause 3
20480        cause 3            3.04-3.04 (16)     cause 3
24576        3.50-3.52 (17)     3.59-3.60 (19)     3.35-3.43 (16)
28672        3.94-4.16 (19-20)  4.11-4.11 (22)     3.86-3.98 (18-19)
32768        4.56-4.58 (22)     4.59-4.74 (25-26)  4.52-4.63 (21-22)
36864        5.17-5.19 (25)     5.16-5.17 (29)     5.06-5.19 (24)
40960        5.73-5.75 (28)     5.55-5.56 (32)     5.64-5.73 (26-27)
45056        6.25-6.29 (31)     5.91-5.92 (35)     6.30-6.38 (29-30)
49152        6.59-6.80 (33-34)  6.25-6.25 (38)     6.81-7.01 (32-33)
53248        7.09-7.11 (36)     6.55-6.66 (41-42)  7.39-7.43 (34-35)
57344        7.54-7.56 (39)     6.84-6.94 (44-45)  7.96-8.02 (37-38)
61440        7.96-7.98 (42)     7.19-7.20 (48)     8.41-8.59 (40-41)
65535        8.22-8.38 (44-45)  7.43-7.44 (51)     8.96-8.99 (42-43)
===========  =================  =================  =================

4 Ends of the legal range
=========================

Every scenario of the model bench was run at both ends of the legal range at each corner, on ``rtl/`` itself: the cold-start pairs, the spread and the standby exits at the three ratios, the temperature ramps, which calibrate again at -40, 25 and 125 °C, and the drift pairs, which calibrate at one end of -40 to 125 °C and take the step pair at the other. The table below gives the figures. Jitter is the spread's tracking jitter, Spread the least and most down-spread, Losses the losses of lock in the ramps, Fine codes the lowest and highest fine code that the ramps reach, and Drift the least and most bandwidth of the drift pairs with their peaking. No ramp's calibration failed.

Every row that the model bench feeds is met at both ends at tt and ss. At ff the drift rows are missed at both ends: a part calibrated at 125 °C and run at -40 °C reads 3.88 MHz at 29952, and one calibrated at -40 °C and run at 125 °C reads 6.28 MHz at 42496. Every other row is met there. A write of CTRL.recal after the temperature has moved calibrates again and brings the bandwidth back within 4 to 6 MHz. Among the rows that are met, the least margins are relock at 29952 and tt (0.960 µs against at most 1 µs), drift_bandwidth_high at 42496 and tt (5.97 MHz) and peaking at 42496 and ss (1.78 dB).

======  ===========  ===============  ============  ===========  ===========  ===========  ======  ==========  ===============  ==========
Corner  TRIM_TARGET  Bandwidth (MHz)  Peaking (dB)  Relock (µs)  Jitter (ps)  Spread (%)   Losses  Fine codes  Drift (MHz)      Drift (dB)
======  ===========  ===============  ============  ===========  ===========  ===========  ======  ==========  ===============  ==========
tt      29952        4.15-4.37        1.24          0.960        6.40         0.500-0.502  0       56-70       4.04-4.29        1.25
tt      42496        5.91-5.94        1.15          0.864        4.75         0.500-0.502  0       56-70       5.80-5.97        1.15
ss      29952        4.27-4.28        1.14          0.924        8.60         0.500-0.502  0       59-95       4.05-4.22        1.14
ss      42496        5.68-5.69        1.78          0.864        6.20         0.500-0.502  0       59-95       5.31-5.67        1.77
ff      29952        4.07-4.20        1.54          0.912        4.43         0.500-0.502  0       44-79       3.88-4.48        1.58
ff      42496        5.87-5.95        1.26          0.864        3.87         0.500-0.502  0       44-79       5.66-6.28        1.28
======  ===========  ===============  ============  ===========  ===========  ===========  ======  ==========  ===============  ==========

5 Runs
======

Every figure comes from the loop model, with its parameters measured by the model bench at the same corner on schematic netlists with estimated wire loads. Nothing is drawn or extracted. The runs are listed below.

- Measurements: ``signoff sim signoff/mitrel.toml model --corner tt`` (and ss, ff) on revision 4ce8fee, one corner a run, into the folders that the sweep reads. Each corner runs at its own temperature and supply (tt at 25 °C and 0.70 V, ss at 125 °C and 0.665 V, ff at -40 °C and 0.735 V), and the pump and preset tables are also measured at the other two temperatures.
- Sweep: ``make trim-range REPORT_JOBS=3 TRIM_RANGE_ARGS=--reuse`` on revision c9f0576, whose circuits, model and model bench equal those of 4ce8fee. Each target runs the model bench's cold-start pair (with and without a 20 ps reference step) at the three ratios. The grid runs from 16384 to 65535 in steps of 4096, and each edge is then bisected to 64, 25 targets at each corner. The sweep compiles the model against a copy of ``rtl/`` whose port takes every target from 1 to 65535, because the port refuses the targets that the sweep must reach. That run stopped before section 4, because the register's upper bound (42752 then) lay above the common range.
- Ends and tables: the same command on revision 59301da, which takes 42496 as the upper bound, read the measurements and sweep points back and ran section 4 on ``rtl/`` itself.

The crossings and mismatch were not run. The CPU time of each step is given below.

==========================================  ======  ======  ======
Step                                        tt (s)  ss (s)  ff (s)
==========================================  ======  ======  ======
Model bench, measurements and scenarios     631     601     647
Sweep, 25 targets at each corner            317     345     312
==========================================  ======  ======  ======

The ends took 2299 s of CPU for the three corners together.
