=====================================
Mitrel design review of the loop plan
=====================================

1 Findings
==========

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each finding below was worked through a concrete case, and the plan was fixed before any circuit was drawn. No limit was eased. The last column names the test or run that covers the finding, and says plainly where that run does not exist yet. Every run named in the tables of this review simulates schematic netlists with estimated wire loads, and the model bench's figures come from the loop model with its parameters measured on those netlists; nothing is drawn or extracted. The figures in the failing cases are the reviewers' hand calculations on the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ring range with the bias spread: at ff, 0.735 V, 125 °C, R -20% the lowest band sits near 4 GHz, and at ss, 0.665 V, -40 °C, R +20% the top band falls to about 4.8 GHz.
     - high
     - Coarse ring current (coarse[1:0], steps of about 1.5) chosen before a bank of about 2.2 to 1.
     - The vco bench (rows out_low, out_high at -40 and 125 °C, and the project rows range_low_mid, range_high_mid, out_low_25, out_high_25) over every coarse setting and band at tt, ss and ff, in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN) on the ring fed from the bias cell: out_low at most 2.30 GHz and out_high at least 7.60 GHz. The crossing runs of 9e5e69d (``make crossings``, doc/crossings.rst) ran it at ss, -40 °C and at ff, 0.665 V, 125 °C, where its rows were met, and with the passives of the other corner, where band_tuning, both fine spans and supply pushing miss with ss devices and ff passives (pending row crossing-vco-passives). The doubled wire-load runs of f735703 (doc/wireload.rst) met every range row.
   * - 2
     - Overlap of the top bands: a binary bank's top step is the largest, and at 0.665 V the overlap fell to about 2%.
     - high
     - Smaller bank span, at least 8% tuning per band at 0.665 V, 4% design overlap at both temperature ends.
     - The vco bench (rows band_overlap and band_overlap_25 over every adjacent pair of every coarse step at -40, 25 and 125 °C, and band_tuning) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): least overlap 8.33% at ss and 125 °C, least tuning 10.47%. With every wire load doubled the least overlap falls to 7.90% at ss and 125 °C (doc/wireload.rst, runs of f735703).
   * - 3
     - Presets drift out of the window: an ib_pre × R middle preset reached 0.47 V at ss and 125 °C.
     - high
     - Middle preset vdd/2 from a resistor divider; trim presets vdd/2 ± ib_pre·R_t/2; neighbour comparison in band search.
     - The preset bench at every corner (row preset_ratio) and the model bench's calibration at every corner. The crossing runs of 9e5e69d met it at the slow-cold and fast-hot crossings and missed it with the passives of the other corner (pending row crossing-preset-passives).
   * - 4
     - Relock after a long standby: vctrl droops 14 mV/ms and the ring drifts 0.3%/K, so relock failed after about 1.3 ms.
     - high
     - Refresh every 50 µs in standby; pfd held in reset; ring started before the divider is released; pump enabled on the first divided edge.
     - The model bench (row relock at every corner, at the end of a 50 µs standby with the measured leakage and wake delay) and the logic bench's refresh case. There is no separate transistor wake bench. The model bench measures the wake delay on the divider chain.
   * - 5
     - Replica amplifier headroom: an RVT complementary input pair is dead between about 0.27 and 0.40 V at 0.665 V.
     - medium
     - LVT or SLVT inputs, or a topology that spans the window.
     - The pump bench (project rows pump_match and pump_match_0v665 at -40 and 125 °C at every corner, so ss at 0.665 V and -40 °C is slow and cold) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN), at most 1.18%, and the planted fault replica_inputs_swapped, caught in that run.
   * - 6
     - CPU budget: the whole transistor loop takes 40 to 60 minutes and repeated sweeps pushed CI past its limit.
     - medium
     - Loop starts first and is budgeted honestly; sweeps run once per bench in one ngspice session; faults on short benches; CPU times recorded.
     - Every command bench prints cpu_s, and the README records them with the wall time. The whole ``.ci/run`` of 54cec44 used 327.5 core-minutes and that of 5906220, after a third round of cuts, 260.2. The whole ``.ci/run`` of b2a948a used 182.3 core-minutes (2718 s of wall time on 8 cores), within the 200 allowed but over the 150 aimed at, mostly because its machine ran the same benches in 0.6 to 0.75 of the time; ci-cpu-budget stays on the pending list with its three recorded attempts.
   * - 7
     - Preset accuracy of the lock run: 1.5 mV of vctrl start error leaves an 18 ps/mV phase tail decaying with R1·C1.
     - high
     - Lock voltage found to 0.2 mV by an open-loop oscillator run on the real loads; transistors and model start from it.
     - The loop bench (rows lock_tt, lock_tt_count and model_match_tt). The model starts from the same lock voltage and uses the open-loop points nearest it.
   * - 8
     - Trim gain against local gain: a local gain 0.6 times the average gave 2.9 MHz.
     - high
     - ±8% linearity budget over the middle ±70 mV, 2048-cycle count gate, codes 16 to 63, ±15.7% error budget.
     - The model bench (rows bandwidth_low, bandwidth_high and peaking at N = 13.53, 16.8 and 20.0 at every corner, after calibration). The vco bench's local_gain row holds the local gain within 8% of the average over the presets at every corner and temperature.
   * - 9
     - Calibration not testable in the model: no preset path, and presets applied at once.
     - medium
     - Preset voltages and source resistance measured per corner and modelled; sequencer waits five time constants; a logic case with too short a wait must fail.
     - The model bench (presets and their source resistance measured at every corner and modelled as a switch and resistance) and the logic bench's preset_wait_short case.
   * - 10
     - Double move in phase_select: a held swallow request moves the selection at every later phase edge and the prescaler stalls.
     - medium
     - One move per request, re-armed by the output's rising edge; the counter path budgeted against one output period.
     - The divider bench (exact 4 and 5 periods for 0 to 3 swallows in a row and back-to-back across a load, at 5 GHz and 9 GHz) and the loop bench's count_errors. The cycles bench checks every count at every corner.
   * - 11
     - Slow slips missed by lock detection: a slip of less than one count a window is never flagged.
     - medium
     - The count difference accumulates across windows.
     - The logic bench's slow_slip case.
   * - 12
     - Concurrent assertions: Icarus 13 rejects assert property.
     - low
     - Immediate assertions only.
     - The model builds and runs in Icarus in the model, loop and logic benches, with immediate assertions only.

2 Review of the changed plan
============================

After the first loop locked, the plan changed in its blocks, presets, oscillator range, centring, standby, logic, model and verification. One fresh reviewer, who saw only the specification and the changed plan, worked concrete cases through the changes by reading and hand calculation. The findings were fixed in the plan before the work below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Relock could not be shown at clk_out within 1 µs: with the output gate opening 800 ns after the exit request, the first 64-cycle average made wholly of clk_out edges ends at 1.056 µs.
     - high
     - The gate opens from a timer, wake_open, default 150 reference cycles (600 ns). Each average is dated at its end and must lie wholly after the gate opening.
     - The model bench (row relock at every corner, the worse of the two first-edge cases, judged at clk_out from the exit request) and the logic bench's gate_timer case (en_buf rises exactly WAKE_OPEN cycles after the exit).
   * - 14
     - Top pair of bands at ss: a 2.2:1 bank in 31 binary steps has a 3.9% top step, and with 6.4% tuning a band the top pair overlaps by about 2.4%.
     - high
     - The bank spans about 1.7:1 within a coarse step, each band tunes at least 8.5% at 0.665 V, and band search ends with a binary fine search.
     - The vco bench (rows band_overlap, band_overlap_25 and band_tuning, every pair, every corner, -40, 25 and 125 °C) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): least overlap 8.33% and least tuning 10.47%, both at ss and 125 °C. The fine search is in rtl/band_search.sv and is exercised by the logic bench.
   * - 15
     - Fine range smaller than the drift: at ff the ring falls 3.7% from 25 to 125 °C, more than a 6-bit fine at 0.1% a step spans.
     - medium
     - fine[6:0], about 0.08% a step, at least ±4.5% around code 64, and the lock point centred by the fine search.
     - The vco bench (rows fine_span_low, fine_span_high and fine_monotonic at every corner and at -40, 25 and 125 °C) and the model bench's temperature ramps from -40, 25 and 125 °C (rows ramp_lock_losses, ramp_fine_low and ramp_fine_high).
   * - 16
     - Temperature treated as monotonic: tt and ff run fastest near 25 °C, so a lowest setting can pass at both ends and miss 3.4 GHz at 25 °C.
     - medium
     - Tuning tables at -40, 25 and 125 °C with piecewise interpolation; project range rows repeated at 25 °C; ramps start from 25 °C too.
     - The model bench measures the tuning at -40, 25 and 125 °C and interpolates piecewise, and its ramps start from 25 °C as well. The vco bench's rows out_low_25, out_high_25 and band_overlap_25 repeat the range rows at 25 °C, met at every corner in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN) (out_low_25 at most 2.28 GHz, out_high_25 at least 7.78 GHz).
   * - 17
     - Output gate enable not synchronised: the timer runs on ref_clk, so its enable reaches the gate latch at a random phase of the 5 GHz output and can cut a short first pulse.
     - medium
     - The enable passes two flops clocked on the falling edge of the oscillator output, then a latch transparent while that output is low.
     - The clock_gate bench (row gate_runts at ss: the enable swept over a whole 5 GHz period in 1 ps steps, every opening and closing checked for a runt).

3 Cases of a second review
==========================

A second review of the plan worked four cases by reading, with no simulation. Each was then run in the shortest simulation that shows it, and each stays as a row of the project's configuration or on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Warming after calibration drives the locked loop out of its control window. Codes are set at start-up only, and a band tunes only 6.4% over the window at ss, while temperature moves the ring by up to 3.7% at fixed codes. Every row calibrates and runs at one temperature, so all of them pass.
     - high
     - Centring: track strobes vctrl_monitor on the C1 node every 4096 reference cycles and steps fine against the error, so nz stays within vdd/2 ± 50 mV over the temperature range.
     - The model bench's temperature ramps at every corner (rows ramp_lock_losses, ramp_fine_low and ramp_fine_high, and the stretch row ramp_fine_excursion) and the logic bench's fine_end_stop case.
   * - B
     - The range rows can pass at ss and -40 °C while calibration refuses 5.0 GHz, because the rows take the highest setting at the top of the window and the coarse search works at the middle preset.
     - high
     - Project rows at -40, 25 and 125 °C at every corner: the highest setting above 5.0 GHz and the lowest below 3.4 GHz at vtune = vdd/2 with fine at its middle code.
     - The vco bench (project rows range_low_mid and range_high_mid at every corner at -40, 25 and 125 °C, lowest and highest settings at vtune = vdd/2 with fine at 64) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): range_high_mid at least 7.24 GHz and range_low_mid at most 2.53 GHz.
   * - C
     - On wake the pfd can miss the first divided edge when it lands before the reference edge, and the loop then sees a whole reference cycle of error instead of the first-edge error.
     - high
     - pfd and pump are released together on the falling edge of ref_clk half a reference cycle before the first divided edge is due. Relock is judged with that edge one output period before and one after the reference edge.
     - The model bench's relock row, with the first divided edge one output period before and one after its measured position, and the logic bench's gate_timer and wake_after cases (release at least 0.25 ns from every edge, first comparison shorter than half a reference period). The transistor counter gives its first edge about 1 ns after the release, so the first-edge error is about 1 ns (design notes, section 1.4).
   * - D
     - The output's reopening after standby was not defined. Waiting for lock_detect takes 4.1 µs, and opening at once clocks the SoC while the loop still corrects.
     - medium
     - A fixed gate timer, wake_open (default 150 reference cycles, 600 ns), opens the glitch-free gate without waiting for lock. Relock is measured at clk_out from the exit request.
     - The logic bench's gate_timer case, the clock_gate bench (row gate_runts) and the model bench's relock row, judged at clk_out from the exit request.

4 Review of the corners
=======================

The review after the corner runs read the ring, the bias cell, the settle, spur and power benches and the pending list, and ran short decks on the landed netlists. It found the ring's currents set by resistors from vdd instead of the constant-gm bias cell. The change back to a bias-fed ring was then reviewed by one fresh reviewer, who saw the specification, the plan and the two circuits, by reading and hand calculation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Ring fed from resistors to vdd: at tt, 25 °C, coarse 01, band 16, fine 64 and vtune 0.35 V the ring runs at 3.422, 3.480 and 3.537 GHz at 0.69, 0.70 and 0.71 V, +165%/V of supply pushing against a tuning gain of 1.64 GHz/V.
     - high
     - Fixed share and fine unit mirrored from ib_vco of the bias cell, temperature compensation inside the bias cell, and a supply-pushing row at or under 165%/V.
     - The vco bench (project row supply_pushing at every corner at -40, 25 and 125 °C, with every range, overlap, tuning, gain and fine row) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): supply pushing +9.1 to +114.8%/V over the nine points, against +165%/V before, with every range, overlap, tuning, gain and fine row met. With every wire load doubled it reads at most 115.9%/V (doc/wireload.rst, runs of f735703). With ss devices and ff passives it reads 179%/V and three other rows miss (doc/crossings.rst, pending row crossing-vco-passives).
   * - 19
     - Bias noise outside the loop bandwidth: a mirrored core current with about 3e-7/√Hz of relative noise gives about 14 ps rms into a ring that follows its current.
     - high
     - An RC filter on the ring's bias gate with its pole near 500 kHz (40 kΩ and 8 pF in circuits/vco.sp), and a line for it in the jitter budget.
     - Not covered yet. The jitter budget that must carry the bias and filter lines is not built (pending rows jitter and jitter-budget). A hand .noise run of the new bias cell at tt gave 4.9e-7/√Hz at 10 MHz and 5.2e-7/√Hz at 1 MHz on ib_vco, above the 3e-7 that the review assumed.
   * - 20
     - Bias filter clamped in standby: a discharged 500 kHz filter settles to 1% only about 1.4 µs after a restart, past the 1 µs relock.
     - medium
     - The bias cell and the filtered node stay on through standby, and clamps on the starving gates behind the filter stop the ring.
     - A short deck of the ring alone at tt, 25 °C and ss, -40 °C on 85e01fa: after 6 ns stopped, the first edge came 0.43 and 0.48 ns after en, within 1% of the running frequency from 0.87 ns at ss, and the filter node moved by 0.04 mV or less. The model bench's relock row in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN) (0.900, 0.864 and 0.888 µs at tt, ss and ff) uses the wake delay that it measures on the divider chain.
   * - 21
     - Tuning paths are not bias: the NMOS path alone bends its gain by -17% and +10% of the preset average 70 mV either side of vdd/2.
     - high
     - Both resistor-degenerated tuning paths stay, with SLVT tuning devices and a 2/5 sink mirror.
     - The vco bench (rows local_gain and supply_pushing at every corner at -40, 25 and 125 °C) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): local gain at most 5.14% off its average (ss).
   * - 22
     - Start-up of the CTAT loop: a Vgs-over-R loop can rest at zero current while the core runs, leaving the ring on about half its current.
     - high
     - One Vgs forced across a resistor by an amplifier biased from the core, with its own start-up sense, and a start-up row at the two crossings.
     - The bias bench (project row bias_start at every corner at -40 and 125 °C, so ss at -40 °C and 0.665 V and ff at 125 °C and 0.735 V among them) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): start within 2.65 to 11.95 ns at every point. The crossing runs of 9e5e69d (doc/crossings.rst) ran it at ss, -40 °C and at ff, 0.665 V, 125 °C as well.
   * - 23
     - Lock judged away from the calibrated pump current: settle and loop ran at trim code 40 while calibration picks 29 at tt, 27 at ss and 34 to 35 at ff.
     - medium
     - Each bench derives the code that the trim would pick from its own ring at the two trim presets and prints it.
     - The settle bench at every corner and the loop bench at tt (rows lock, model_match, lock_tt and model_match_tt, figure trim_code) in the whole ``.ci/run`` of b2a948a on a clean clone (SIGNOFF OPEN): codes 27, 30 and 29 at tt, ss and ff with lock 97.5, 101.5 and 97.3 ns and model_match 8.55, 5.96 and 8.46%, and code 27 in the loop bench with lock_tt 105.4 ns and model_match_tt 7.97% on its 180 ns run.

5 Review of the re-biased ring
==============================

The review after the re-biased ring read the bias cell, the ring, the pending list and the 'tool:' row, and ran the project's benches on revision 5474d94: the loop bench at tt, ss and ff, the settle bench at ff at the bottom of the range, the model on cases outside CI, and the operating point of the ff decks with variants. The plan's changes were then reviewed by one fresh reviewer, by reading. No limit was eased. The runs named below are ``signoff sim`` runs of single benches on the revisions given, and the whole ``.ci/run`` of section 6 of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Two-run form no longer allowed: the whole transistor loop took 1118 s of CPU at tt and 1001 s at ss, under the 30 minutes a corner that the settling run and ten transistor cycles need as a reason.
     - high
     - lock, lock_count, lock_sign and model_match read the loop bench at every corner, and settle and cycles leave CI (``make settle``, ``make cycles``).
     - The loop bench at tt, ss and ff on 13d577b (``signoff sim signoff/mitrel.toml loop``): settle 109.47, 109.64 and 109.29 ns, 0 count errors at each corner. In the whole ``.ci/run`` of 78ba7a9 on a clean clone (SIGNOFF OPEN): settle 109.47, 109.64 and 109.29 ns and 0 count errors at tt, ss and ff.
   * - 25
     - Loop bench cannot start at ff: the tuning deck's operating point fails at coarse 01, and the closed-loop deck's even with a 10 GΩ shunt on every node or with optran.
     - high
     - Tuning decks start with uic from the bias cell's and gate filter's own operating point. A held-state deck runs the whole deck from uic for 16 ns at a 2 ps step with the ring, dividers and detector in reset, and the open-loop and closed-loop decks start from every node of its last point. The open-loop run fails the bench on more than 60 ppm of drift. The modulator's co-simulation state cannot be carried into a new deck, so the closed-loop deck starts from the held state, not from a reference edge of the open-loop run (doc/design_notes.rst, section 1.14).
     - The loop bench at ff on 13d577b: it starts, locks in 109.29 ns with 0 count errors and 0 wrong signs, and its open loop drifts 31.9 ppm (10.5 and 2.4 ppm at tt and ss). model_match reads 20.99% at ff against at most 20% and stands on the pending list. In the whole ``.ci/run`` of 78ba7a9 on a clean clone (SIGNOFF OPEN): the loop bench started and locked at ff with 0 count errors and 0 wrong signs, and model_match read 20.99% there (pending).
   * - 26
     - Run shorter than the lock it must show: 180 ns left 16 locked cycles after 113.6 ns at ss.
     - medium
     - The model runs first from the same state, and the run lasts its settling time plus 24 reference cycles and ends in the middle of a reference cycle. The bench prints run_ns and locked_cycles.
     - The loop bench on 13d577b: run_ns 189.47, 193.64 and 181.29 with 20, 20 and 19 locked cycles at tt, ss and ff. Each run took 2251 to 2511 s of CPU on a loaded machine, over the 30 minutes allowed (pending row loop-cpu). In the whole ``.ci/run`` of 78ba7a9 on a clean clone (SIGNOFF OPEN): 20, 21 and 19 locked cycles, and 2184, 2096 and 2359 s of CPU at tt, ss and ff.
   * - 27
     - Sign check fails a correct loop: a locked loop sits a few ps off the reference edge, where a cycle can get a correction opposite to its edge order.
     - medium
     - Each locked cycle's charge less the run's mean charge is judged against its edge difference less the run's mean offset, cycles within 10 ps are skipped, and fewer than 8 judged cycles fail the bench (scripts/cyclemeas.py, with tests of lead, lag, a steady charge and a garbled input). The charge is taken less its mean as well, because the loop still closes on its R1·C1 tail (about -0.67 fC a cycle at tt).
     - tests/test_cyclemeas.py, and the loop bench on 13d577b, measured again with the committed measure: 0 of 19, 0 of 19 and 0 of 15 wrong signs at tt, ss and ff. At N = 20.0 (``make loop-range``) only one cycle is judged and the bench fails, as it must (doc/loop_range.rst). In the whole ``.ci/run`` of 78ba7a9 on a clean clone (SIGNOFF OPEN): 0 wrong signs at tt, ss and ff.
   * - 28
     - Clock crossings timed as synchronous: OpenSTA gives every snapshot path a 2 ps setup requirement between ref_clk at 4000 ps and div_clk at 2222 ps.
     - medium
     - The SDC (flow/mitrel_ctrl.sdc) declares the clocks asynchronous with -allow_paths and bounds the handshake and snapshot paths with a max delay of one destination period. Hold between the clocks is a false path.
     - OpenSTA on the flow's synthesised netlist with the SS Liberty and ideal clocks: the acknowledge synchroniser and the Gray snapshot go from -152 and -151 ps to 2006 and 3840 ps of slack (doc/design_notes.rst, section 1.15). The routed flow on 2e22c74 (``make flow``, doc/flow.rst) read setup slack 0.363 and 1.009 ns and hold slack 0.048 and 0.019 ns at the slow and fast corners, and the planted fault snapshot_bound_on_second_stage read -0.140 ns. The flow is kept out of CI for its CPU, so its rows stand on the pending list.
   * - 29
     - CPU with the loop at three corners: what is left of 200 core-minutes is less than the jitter and flow benches need.
     - medium
     - The pump fault acts on bandwidth_low_tt, a project row of the model bench held at tt, so its fault run reruns one model bench (943 s on a5c1dc2) instead of three.
     - The whole ``.ci/run`` of 78ba7a9 on a clean clone: 329.9 core-minutes in 69.5 minutes of wall time, over the 200 allowed, with the fault stage at 840 s of wall time. That of 39788b5, alone on its machine, used 185.5 core-minutes in 56.1 minutes, with the fault stage at 661 s and each loop run under 30 minutes. The aim of 150 stays open (pending rows ci-cpu-budget and flow-cpu), and the flow is kept out of CI.
   * - 30
     - README's first command fails on a fresh machine, because matplotlib is installed only by .ci/run.
     - medium
     - One set-up step (scripts/setup.sh, ``make setup``, pinned packages in requirements.txt) that both README commands run and .ci/run calls.
     - ``make lock`` and ``.ci/run`` (which runs ``make test``) each on a clean clone with an empty HOME and a fresh Python environment, on 66abd78 and 78ba7a9 (README, section 3).
   * - 31
     - Trim target range not given: TRIM_TARGET was legal whenever not 0, but calibration ends in fail cause 3 at half the reset value.
     - low
     - The register port refuses TRIM_TARGET outside 29952 to 42496, the range that calibrates at tt, ss and ff in the model, and the datasheet gives the bandwidth against TRIM_TARGET. The model stops on any refused write.
     - ``make trim-range`` on c9f0576 and 59301da (doc/trim_range.rst): every model row met at both ends at tt and ss, and at ff every row but the drift rows, which read 3.88 MHz at 29952 and 6.28 MHz at 42496 (pending row trim-range-drift). The register unit test and the logic bench's illegal_writes and trim cases check 29951 and 42497 refused and 29952 and 42496 accepted, and tests/test_model_refusal.py checks that the model stops on a refused target.
   * - 32
     - Bias filter resistor noise left out of the bias line.
     - low
     - The jitter budget takes the bias line from .noise of the ring's gate node with the 40 kΩ and 8 pF filter in place.
     - The jitter bench on effe399 at tt, ss and ff: bias line 11.02, 7.33 and 13.55 ps, of which the filter resistor alone gives 4.7 ps at tt, and 15.59, 14.45 and 16.40 ps in total against at most 25 ps (doc/design_notes.rst, section 1.16). In the whole ``.ci/run`` of 78ba7a9 on a clean clone (SIGNOFF OPEN): 15.55, 14.47 and 16.4 ps.
   * - 33
     - Calibrated at one temperature end, run at the other: bandwidth 3.7 to 7.1 MHz.
     - high
     - ib_cp and ib_pre mix constant-gm and CTAT current.
     - Model bench rows drift_bandwidth_low, drift_bandwidth_high, drift_peaking at tt, ss, ff; whole run of 39788b5.
