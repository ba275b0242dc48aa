=========================
Mitrel trim target range
=========================

1 Trim target
=============

Calibration counts the divided clock at the low and high trim presets and picks the pump code for which code × dcount × 256 / N meets TRIM_TARGET at a 2048-cycle gate. The code, and with it the pump current and the loop bandwidth, grows nearly in proportion to TRIM_TARGET. At the reset value (36811) the code is 27 to 29 and the bandwidth 5.0 to 5.2 MHz. A target calibrates at a corner when the model's cold start ends in lock with a trim code of 16 to 63 and a bandwidth of 4 to 6 MHz at each ratio of the model bench (13.53, 16.8 and 20.0).

The register port takes only the targets that calibrate at tt, ss and ff, as the table below gives. A write of any other value is refused, the register keeps its value and STATUS.refused is set until STATUS is read.

=============  =====  ======  =======
Register       Reset  Lowest  Highest
=============  =====  ======  =======
TRIM_TARGET    36811  29952   42752
=============  =====  ======  =======

The bounds are the common range of section 2 rounded inward to a multiple of 256. They carry no allowance for device mismatch, which the kit does not model.

2 Range at each corner
======================

The lowest and highest target that calibrates at each corner are listed below, with the bandwidth (least to most over the three ratios, in MHz) and the trim code at each. Below the lowest target the bandwidth falls under 4 MHz, and at 16384 calibration ends in fail cause 3 (trim code below 16) at every corner. Above the highest target the bandwidth exceeds 6 MHz. No 16-bit target gives a code above 63, so fail cause 4 is not reached. The ff corner sets both ends of the common range, 29824 to 42816.

======  ======  =======  ==================  ==================
Corner  Lowest  Highest  At lowest           At highest
======  ======  =======  ==================  ==================
tt      28352   43200    4.04-4.05 (21)      5.88-5.89 (31)
ss      27712   44864    4.09-4.10 (22)      5.89-5.91 (35)
ff      29824   42816    4.06-4.16 (23)      5.87-5.95 (32-33)
======  ======  =======  ==================  ==================

3 Bandwidth against TRIM_TARGET
===============================

The table below gives the bandwidth in MHz (least to most over the three ratios) with the trim code in parentheses, on a grid of 4096. A cell that names a cause is a calibration that ended in the fail state.

===========  =================  =================  =================
TRIM_TARGET  tt                 ss                 ff
===========  =================  =================  =================
16384        cause 3            cause 3            cause 3
20480        cause 3            3.02-3.03 (16)     cause 3
24576        3.44-3.46 (18)     3.57-3.58 (19)     3.35-3.44 (19)
28672        4.04-4.05 (21)     4.09-4.25 (22-23)  3.88-3.97 (22)
32768        4.61-4.64 (24)     4.57-4.73 (25-26)  4.46-4.61 (25-26)
36864        5.17-5.19 (27)     5.14-5.15 (29)     5.02-5.16 (28-29)
40960        5.70-5.72 (30)     5.53-5.55 (32)     5.68-5.76 (31-32)
45056        6.18-6.22 (33)     5.89-6.01 (35-36)  6.19-6.30 (34-35)
49152        6.64-6.69 (36)     6.19-6.33 (38-39)  6.78-6.86 (37-38)
53248        7.10-7.14 (39)     6.52-6.65 (41-42)  7.38-7.49 (40-42)
57344        7.42-7.54 (41-42)  6.90-6.93 (45)     7.84-7.99 (43-45)
61440        7.77-7.94 (44-45)  7.17-7.25 (48-49)  8.34-8.47 (46-48)
65535        8.16-8.32 (47-48)  7.42-7.48 (51-52)  8.84-8.98 (49-51)
===========  =================  =================  =================

4 Ends of the legal range
=========================

Every scenario of the model bench was run at both ends of the legal range at each corner, on ``rtl/`` itself: the cold-start pairs, the spread and the standby exits at the three ratios, and the temperature ramps, which calibrate again at -40, 25 and 125 °C. Every row that the model bench feeds is met at both ends, as the table below shows. Jitter is the spread's tracking jitter, Spread the least and most down-spread, Losses the losses of lock in the ramps and Fine codes the lowest and highest fine code that the ramps reach. No ramp's calibration failed. The least margins are relock at 29952 and tt (0.956 µs against at most 1 µs) and peaking at 42752 and ss (1.85 dB against at most 2 dB).

======  ===========  ===============  ============  ===========  ===========  ===========  ======  ==========
Corner  TRIM_TARGET  Bandwidth (MHz)  Peaking (dB)  Relock (µs)  Jitter (ps)  Spread (%)   Losses  Fine codes
======  ===========  ===============  ============  ===========  ===========  ===========  ======  ==========
tt      29952        4.23-4.25        1.23          0.956        6.28         0.500-0.502  0       56-70
tt      42752        5.88-5.89        1.14          0.864        4.77         0.500-0.502  0       56-70
ss      29952        4.25-4.41        1.16          0.924        8.70         0.500-0.502  0       59-95
ss      42752        5.66-5.77        1.85          0.864        6.26         0.500-0.502  0       59-95
ff      29952        4.06-4.16        1.54          0.904        4.37         0.500-0.502  0       43-78
ff      42752        5.87-5.95        1.26          0.864        3.87         0.500-0.502  0       43-78
======  ===========  ===============  ============  ===========  ===========  ===========  ======  ==========

5 Runs
======

Every figure comes from the loop model, with its parameters measured by the model bench at the same corner on schematic netlists with estimated wire loads. Nothing is drawn or extracted. The runs are listed below.

- Measurements: ``signoff sim signoff/mitrel.toml model --corner tt`` (and ss, ff) on revision 59f6815, whose circuits, model and model bench equal those of f1b9196. Each corner runs at its own temperature and supply (tt at 25 °C and 0.70 V, ss at 125 °C and 0.665 V, ff at -40 °C and 0.735 V).
- Sweep: ``python3 scripts/trim_range.py --corners tt --reuse`` (and ss, ff) on revision a5c1dc2, one corner at a time. Each target runs the model bench's cold-start pair (with and without a 20 ps reference step) at the three ratios. The grid runs from 16384 to 65535 in steps of 4096, and each edge is then bisected to 64. The sweep compiles the model against a copy of ``rtl/`` whose port takes every target from 1 to 65535, because the port refuses the targets that the sweep must reach. Apart from those bounds, ``rtl/`` of a5c1dc2 equals that of f1b9196.
- Ends and tables: ``make trim-range REPORT_JOBS=2 TRIM_RANGE_ARGS=--reuse`` on revision f1b9196, which read the measurements and sweep points back and ran section 4 on ``rtl/`` itself.

Calibration at the other temperatures of a corner is covered only by the temperature ramps of section 4. The crossings, doubled wire loads and mismatch were not run.

The CPU time of each step is given below.

==========================================  ======  ======  ======
Step                                        tt (s)  ss (s)  ff (s)
==========================================  ======  ======  ======
Model bench, measurements and scenarios     979     983     1185
Sweep, 25 targets at each corner            658     791     672
==========================================  ======  ======  ======

The ends took 2546 s of CPU for the three corners together, and the whole ``make trim-range`` run 2575 s (28.7 minutes of wall time on two cores).
