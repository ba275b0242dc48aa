======================================
Mitrel loop bench over the ratio range
======================================

1 Runs
======

The loop bench (``benches/loop.py``) runs the whole transistor loop with mash2 in co-simulation at any mean ratio from 13.53 to 20.0. Its band search, ring-alone windows, open-loop window, modulator offset and run length follow the target frequency, and the trim code is the one that calibration picks from the bench's own ring at the two trim presets. ``make loop-range`` runs it outside CI at N = 13.53 and 20.0 at tt, ss and ff through ``signoff/loop_range.toml`` (benches loop_low and loop_high), up to four runs at a time.

The six runs were made once through ``signoff sim signoff/loop_range.toml BENCH --corner CORNER`` on schematic netlists with estimated wire loads, as the make target does, with a 3 ps maximum step and a 100 ps initial phase error. Nothing is extracted. Every run used one ngspice thread on a machine with a load of 7 to 8 on its 8 cores, so the CPU times are about twice those of a machine alone (doc/design_notes.rst, section 1.14).

2 Results
=========

The table below gives the setting, the trim code, the model's settling time from the same state, the run length and the figures that the lock rows read for each run. sign_errors counts the locked cycles judged wrong, of those judged.

RESULTS_TABLE

3 Failures
==========

FAILURES
