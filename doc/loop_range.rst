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

.. list-table:: Loop bench at the ends of the ratio range
   :header-rows: 1

   * - Corner
     - N
     - Revision
     - Coarse, band
     - Trim
     - Model settle (ns)
     - run_ns
     - settle_ns
     - count_errors
     - sign_errors
     - step_error_pct
     - locked_cycles
     - CPU (s)
     - Result
   * - tt
     - 13.53
     - cb4d5b4
     - 1, 15
     - 27
     - 127.57
     - 223.57
     - 139.57
     - 0
     - 0 of 18
     - 11.01
     - 20
     - 2312.6
     - pass
   * - ss
     - 13.53
     - cb4d5b4
     - 2, 9
     - 29
     - 231.80
     - 327.80
     -
     -
     -
     -
     -
     - 383.3
     - refused, CPU
   * - ff
     - 13.53
     - 13d577b
     - 0, 20
     - 29
     - 123.40
     - 219.40
     -
     - 0
     -
     -
     -
     - 2702.3
     - fail, slip at the end
   * - tt
     - 20.0
     - cb4d5b4
     - 2, 13
     - 27
     - 85.31
     - 181.31
     -
     - 0
     -
     -
     -
     - 2128.2
     - fail, slip at the end
   * - ss
     - 20.0
     - cb4d5b4
     - 3, 7
     - 28
     - 89.55
     - 185.55
     - 89.55
     - 0
     - 1 judged
     - 21.03
     - 24
     - 1958.1
     - fail, signs and model
   * - ff
     - 20.0
     - dc36da3
     - 1, 20
     - 29
     - 77.13
     - 175.13
     - 101.13
     - 0
     - 1 judged
     - 21.00
     - 18
     - 2249.9
     - fail, signs and model

3 Failures
==========

Only the run at N = 13.53 at tt meets every lock row (lock, lock_count, lock_sign and model_match). Its static phase reads -72.2 ps, against -39.7 ps at N = 19.37. The other runs failed as follows.

- At N = 13.53 at ss the model from the same state settles at 231.8 ns (97.6 ns at N = 19.37), so the run would last 327.8 ns, and the bench refuses it by its own estimate of 2055 s of CPU against the 1800 s allowed.
- At N = 13.53 at ff and at N = 20.0 at tt the run ended 75 ps and 27 ps after a divided edge that led its reference edge, so loopmeas read the last edge as a slip. Both counted every cycle right before it. The run now ends in the middle of a reference cycle (dc36da3), and these two runs were not repeated.
- At N = 20.0 the modulator leaves every locked cycle within a few picoseconds of the mean offset, so at ss and at ff only 1 locked cycle lay 10 ps or more from it, against the 8 that the sign check needs, and the bench failed. The same runs read step_error_pct 21.03 and 21.00% against at most 20%, with static phases of -28.6 and -41.2 ps. Their locked_cycles (24 and 18) were taken from the run's waveform by the same measure after the bench, because the bench stops at the sign check before printing them.
