# Mitrel

Mitrel is a spread-spectrum fractional-N clock generator IP for a system on chip, at transistor level on the ASAP7 predictive FinFET models at 0.7 V. It multiplies a 250 MHz reference to 3.4 to 5.0 GHz with a charge-pump loop, calibrates its own band and pump current, and keeps its codes in a standby state that relocks fast.

What sets Mitrel apart is its divider. Two static latch divide-by-two stages give four phases at a quarter of the output rate, and a glitch-free phase selector makes a 4/5 prescaler from them. The selector moves to the next lagging phase only while the old and the new phase are both high, so every switch in its selection tree changes between two high inputs and the prescaler output cannot glitch. A swallow request allows exactly one move: the move consumes it and the next rising edge of the output re-arms it, because a request held by the counter would otherwise move the selection again at every later phase edge and stall the prescaler. The modulus counter and a second-order MASH modulator then swing the instantaneous ratio from 12 to 22.

## 1 Block diagram

The loop is drawn below. Every analog block is a hand-written transistor subcircuit in `circuits/`, wired by `circuits/mitrel_core.sp` with a 1 fF wire load on every net between blocks. The logic is synthesisable SystemVerilog in `rtl/` under one top, `mitrel_ctrl`.

```
 ref 250 MHz ──► pfd ──up/dn──► charge_pump ──vctrl──► loop_filter ──vtune──► vco ──► clock_buffer ──► clk_out (20 fF)
                  ▲                ▲ trim[5:0]            ▲ preset[1:0]      ▲ coarse[1:0] band[4:0] fine[6:0]
                  │ div_clk        │                      │ nz ──► vctrl_monitor ──► hi, lo
                retime ◄── modulus_counter ◄── phase_select ◄── div2 ◄── div2 ◄┘
                  │          ▲ m[2:0] s[1:0]     (4/5)          p0 p90 p180 p270 at fvco/4
                  ▼          │
               div_clk ──► mash2, spread_profile                     (div_clk domain)
               ref_clk ──► regs, sequencer, band_search, cp_trim,    (ref_clk domain)
                           lock_detect, track, standby
        bias (constant gm, CTAT share on ib_vco) ──► ib_cp, ib_vco, ib_pre
```

The ring takes its fixed share and its fine unit from ib_vco through a gate filter of 320 ns (pole near 500 kHz), and only its two resistor-degenerated tuning paths convert vtune. ib_vco adds a CTAT current (one Vgs forced across a resistor by an amplifier biased from the core) to a degenerated constant-gm share, so it holds within 1% over temperature, and the sequencer waits 640 reference cycles after enabling the bias so that the filter settles. Start-up calibration runs at the middle preset with the divider at ratio 20. Band search raises coarse until the fastest band passes the target, searches the bank, keeps the nearer of two neighbouring bands and ends with a binary search of fine. The trim then counts the divided clock at the low and high presets and sets the pump current so that code × Δf / N meets TRIM_TARGET, which holds the bandwidth near 5 MHz. In lock, track strobes vctrl_monitor every 4096 reference cycles and steps fine by one against the C1 voltage, which keeps the loop centred as temperature drifts. Standby gates the output glitch-free, stops the ring at its starving gates behind the filter, stops the dividers and refreshes the loop every 50 µs. The bias cell and the filter stay on. An exit opens the output gate from a timer (WAKE_OPEN, 150 reference cycles) without waiting for lock.

The register port of mitrel_ctrl runs on ref_clk. A write of an illegal value is refused, the register keeps its value and STATUS.refused is set until STATUS is read.

| Address | Register | Bits | Reset | Legal values |
|---|---|---|---|---|
| 0 | CTRL | [0] run, [1] standby, [2] spread_en, [3] recal | 0 | recal only in lock or in the fail state |
| 1 | N_INT | [4:0] | 19 | 13 to 20 |
| 2 | FRAC | [23:0] of 2^24 | 0 | 0 with N_INT = 20 |
| 3 | TRIM_TARGET | [15:0], code × dcount × 256 / N at GATE 2048 | 36811 | 29952 to 42752 |
| 4 | REFRESH | [19:0] reference cycles | 12500 | 2048 or more |
| 5 | WAKE_OPEN | [9:0] reference cycles | 150 | 16 to 250 |
| 6 | PRESET_WAIT | [15:0] reference cycles | 2048 | 256 or more |
| 7 | GATE | [15:0] reference cycles | 2048 | 512 to 16384 |
| 8 | STATUS | [3:0] state, [7:4] fail cause, [8] locked, [9] cal_done, [10] recal, [11] refused | | read only |
| 9 | CODES | [1:0] coarse, [6:2] band, [13:7] fine, [19:14] trim | | read only |

Spread is refused below N = 13.0653, where the down-spread would ask the divider for ratio 11. The fail causes are 1 (target above the range), 2 (target below the range), 3 (trim code below 16), 4 (trim code above 63) and 5 (no lock). No legal TRIM_TARGET gives fail cause 3 or 4 at tt, ss or ff in the model (doc/trim_range.rst), and the bandwidth runs from 4.06 to 4.41 MHz at 29952 and from 5.66 to 5.95 MHz at 42752 over the three corners.

## 2 Results

The tables give the figures of a whole `.ci/run` on a clean clone of revision b2a948a with an empty HOME (`make test`, which ends in `signoff run signoff/mitrel.toml`). Its spec check ended OPEN with 48 of 54 items met, and the six that failed (jitter and the five flow rows, which have no bench yet) are on the pending list. The three planted faults that it runs (replica_inputs_swapped, pump_bit4_slice and lock_window_reset) were caught; the fourth, source_steer_from_dn, runs only with --release and stands on the pending list as not caught. The run ended in SIGNOFF OPEN with exit 0. Each cell is the worst figure over the temperatures that the row names at that corner (-40 and 125 °C for the range rows, -40, 25 and 125 °C for the project's vco rows, -40 and 125 °C for bias_start, the corner's own temperature otherwise). Every transistor figure comes from schematic netlists with estimated wire loads, and every model figure from the loop model with its parameters measured on those netlists by the model bench at the same corner. Nothing is drawn or extracted. The later revisions change only documents and the pending list.

The rows of the specification are listed below.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| out_low | ≤ 3.4 GHz | 1.684 | 1.239 | 2.296 |
| out_high | ≥ 5 GHz | 10.18 | 7.595 | 13.45 |
| band_overlap | ≥ 3 % | 11.16 | 8.332 | 13.72 |
| relock | ≤ 1 us | 0.9 | 0.864 | 0.888 |
| bandwidth_low | ≥ 4 MHz | 5.17 | 5.138 | 5.017 |
| bandwidth_high | ≤ 6 MHz | 5.194 | 5.153 | 5.162 |
| peaking | ≤ 2 dB | 1.136 | 1.441 | 1.368 |
| spread_jitter | ≤ 30 ps | 5.252 | 6.996 | 3.951 |
| spread_low | ≥ 0.45 % | 0.4997 | 0.4998 | 0.5002 |
| spread_high | ≤ 0.55 % | 0.502 | 0.502 | 0.5023 |
| jitter | ≤ 25 ps | not built | not built | not built |
| spur | ≤ -35 dBc | -108.9 | -109.9 | -103.1 |
| power | ≤ 16 mW | 0.7477 |  |  |
| lock_tt | ≤ 300 ns | 105.4 |  |  |
| lock_tt_count | ≤ 0 | 0 |  |  |
| lock | ≤ 300 ns | 97.49 | 101.5 | 97.26 |
| lock_count | ≤ 0 | 0 | 0 | 0 |
| lock_sign | ≤ 0 | 0 | 0 | 0 |
| model_match_tt | ≤ 20 % | 7.97 |  |  |
| model_match | ≤ 20 % | 8.55 | 5.96 | 8.46 |
| logic_failures | ≤ 0 | 0 |  |  |
| logic_cases | ≥ 8 | 13 |  |  |
| reset_unknown | ≤ 0 | 0 |  |  |
| flow_route | ≤ 0 | not built |  |  |
| flow_setup_slow | ≥ 0 ns | not built |  |  |
| flow_hold_slow | ≥ 0 ns | not built |  |  |
| flow_setup_fast | ≥ 0 ns | not built |  |  |
| flow_hold_fast | ≥ 0 ns | not built |  |  |
| quadrature (stretch) | ≤ 3 deg | 3.446 (missed) |  |  |

The bench for each row: out_low, out_high, band_overlap from vco; relock, bandwidth, peaking and spread from model; spur from spur; power from power; lock_tt, lock_tt_count, model_match_tt from loop; lock and model_match from settle; lock_count and lock_sign from cycles; logic and reset from the RTL benches; quadrature from quad.

The project's own rows are listed below. supply_pushing comes from the vco bench and bias_start from the bias bench.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low_mid | ≤ 3.4 GHz | 1.831 | 1.329 | 2.532 |
| range_high_mid | ≥ 5 GHz | 9.601 | 7.236 | 12.57 |
| out_low_25 | ≤ 3.4 GHz | 1.671 | 1.222 | 2.282 |
| out_high_25 | ≥ 5 GHz | 10.44 | 7.778 | 13.83 |
| band_overlap_25 | ≥ 3 % | 12.5 | 9.513 | 15.45 |
| band_tuning | ≥ 8.5 % | 12.94 | 10.47 | 15.24 |
| local_gain | ≤ 8 % | 4.834 | 5.138 | 4.336 |
| fine_span_low | ≥ 4.5 % | 6.285 | 5.225 | 6.836 |
| fine_span_high | ≥ 4.5 % | 5.696 | 4.658 | 6.207 |
| fine_monotonic | ≥ 1 | 1 | 1 | 1 |
| supply_pushing | ≤ 165 %/V | 56.66 | 114.8 | 19.5 |
| gate_runts | ≤ 0 |  | 0 |  |
| gate_edge | ≤ 20 ps | 11.8 | 16.97 | 8.712 |
| gate_duty | ≥ 45 and ≤ 55 % | 49.95 | 49.66 | 50.04 |
| bias_start | ≤ 100 ns | 7.048 | 11.95 | 4.056 |
| pump_match | ≤ 5 % | 1.102 | 1.043 | 1.181 |
| pump_match_0v665 | ≤ 5 % | 0.9883 | 1.043 | 0.964 |
| preset_ratio | ≥ 0.4301 and ≤ 0.4567 | 0.4434 | 0.4436 | 0.4379 |
| monitor_hi | ≥ 40 and ≤ 60 mV | 49.58 | 46.56 | 52.11 |
| monitor_lo | ≥ -60 and ≤ -40 mV | -50.58 | -48.06 | -52.61 |
| monitor_kickback | ≤ 100 uV | 2.355 | 1.782 | 3.308 |
| monitor_decision | ≤ 1 ns | 0.07508 | 0.09964 | 0.0565 |
| ramp_lock_losses | ≤ 0 | 0 | 0 | 0 |
| ramp_fine_low | ≥ 1 | 56 | 59 | 43 |
| ramp_fine_high | ≤ 126 | 70 | 95 | 78 |
| ramp_fine_excursion (stretch) | ≤ 37 ps | 53.32 (missed) | 49.04 (missed) | 50.52 (missed) |
| ramp_cal_failures | ≤ 0 | 0 | 0 | 0 |

The model bench calibrates at trim code 27 (tt), 29 (ss) and 28 to 29 (ff) over N = 13.53, 16.8 and 20.0. The settle bench derives codes 27, 30 and 29 from its own ring at the trim presets, and the loop bench 27 at tt. At tt and 25 °C the calibration setting for 4.84 GHz runs at 4.824 GHz with a gain of 2.42 GHz/V at vdd/2, and its supply pushing is +56.7%/V. Over the nine vco points the pushing reads +9.1 to +114.8%/V, against +165%/V for the resistor-fed ring that came before. The power bench gives 0.748 mW at 5.0 GHz, of which the ring takes 0.494 mW, the clock buffer 0.083 mW, the pump 0.081 mW, the dividers 0.034 mW and the bias cell 0.022 mW. The loop bench locks N = 19.37 with 765 devices. Its largest phase error after the 100 ps step is 126.6 ps, and the static phase offset at the end of the 180 ns run reads -26.6 ps. The lock transient below is drawn from the loop bench's run in the same whole run of b2a948a (`scripts/plot_lock.py` on its loop_wave.txt).

![Lock transient at tt](doc/figures/lock_tt.png)

The loop bench places the reference 100 ps early against a grid fitted to the settled divided edges of an open-loop run at the lock voltage (found to 0.2 mV), runs the whole transistor loop for 180 ns at a 3 ps maximum step with the modulator acting through d_cosim, and then runs the model's loop-only scenario from the same state with the same modulator sequence. step_error_pct is the largest difference between the two 4-cycle-mean phase responses after the step, as a percentage of the step. The settle and loop benches each derive the trim code that calibration would pick at TRIM_TARGET from their own ring at the two trim presets, as cp_trim does, and run and model the loop at that code.

Bandwidth is the -3 dB point of the closed-loop reference-to-output phase transfer. The model runs each cold start twice from reset, once with a 20 ps step on every reference edge from a fixed cycle after lock and once without, and the difference of the two divided-edge phase records is the pure step response, because the modulator's sequence is the same in both. Its derivative is the impulse response, and its discrete Fourier transform gives the transfer.

### 2.1 CPU and wall time

The whole `.ci/run` of b2a948a used 182.3 core-minutes of CPU (10894 s user and 45 s system, installs and faults included, measured with `/usr/bin/time`) in 2718 s of wall time on 8 cores, with the machine to itself. That is within the 200 core-minutes allowed, but over the 150 aimed at, so ci-cpu-budget stays on the pending list with its three recorded attempts (doc/design_notes.rst, sections 1.9, 1.11 and 1.12). The spec stage took 1574 s of wall time and the three planted faults 1116 s. The CPU time that each bench printed is given below beside the whole run of 5906220 (deck benches print none).

Most of the fall from 260.2 core-minutes in the run of 5906220 comes from the machine, not from the project. Between the two revisions only the settle bench (its band search and its 5 ps step), the clock gate deck's width measure and the removal of an unused search from the loop bench changed, and the benches whose code is the same printed 0.57 to 0.91 times their CPU time, most of them 0.6 to 0.75. A `signoff sim` of the model bench at tt on f735703 on this machine, with one other bench beside it, printed 464 s against 563 s in the whole run, so eight benches side by side add about a fifth. On a machine as slow as that of 5906220, `make test` would again take about 260 to 280 core-minutes.

| Bench | CPU time a run (s), 5906220 | CPU time a run (s), b2a948a |
|---|---|---|
| vco (tt, ss, ff at -40, 25 and 125 °C) | 450, 414, 389; 402, 381, 382; 444, 393, 338 | 296, 250, 250; 284, 257, 270; 261, 250, 238 |
| model (tt, ss, ff) | 889, 876, 871 | 563, 534, 567 |
| loop (tt) | 1703 | 1235 |
| settle (tt, ss, ff) | 554, 476, 288 (stopped) | 353, 323, 432 |
| cycles (tt, ss, ff) | 530, 483, 610 | 309, 277, 422 |
| spur (tt, ss, ff) | 236, 276, 278 | 216, 208, 204 |
| power (tt) | 378 | 282 |
| quad (tt) | 234 | 133 |
| bias (tt, ss, ff at -40 and 125 °C) | 10, 11; 10, 11; 9, 10 | 9, 8; 8, 9; 8, 7 |
| logic | 67 | 26 |

The command benches of the run of b2a948a printed 8488 s of CPU together (141.5 core-minutes). The rest is the deck benches, the installs, the tests and the planted faults, of which the model bench's runs the whole bench again at three corners (about 1650 s if each run takes what it took in the spec stage; the fault stage does not print its benches' CPU time).

### 2.2 Crossings and doubled wire loads

The crossing runs (`make crossings`) were made on revision 9e5e69d, whose circuits and benches equal those of 54cec44, and are recorded in `doc/crossings.rst`. The monitor, clock gate, preset and vco benches that they run were shortened after that (doc/design_notes.rst, section 1.12), and the crossings were not run again. Every block met its rows at the slow-cold crossing (ss, 0.665 V, -40 °C) and at fast devices with a low supply and the hot end (ff, 0.665 V, 125 °C). The passive crossings run through corners of their own in `signoff/crossings.toml`, because signoff refuses res_scale and cap_scale as settings for a deck that leaves them to its cells. With ss devices and ff passives the vco bench misses band_tuning (8.18%), both fine spans (4.14 and 3.69%) and supply_pushing (179%/V), and the preset bench reads preset_ratio 0.4596. With ff devices and ss passives preset_ratio reads 0.4292, and the monitor bench stops with "timestep too small". Each stands on the pending list.

The doubled wire-load report (`scripts/wireload.py`, which `make wireload` runs) is recorded in `doc/wireload.rst` for every bench that feeds a row, run again on schematic netlists at wire_scale = 2 on revision f735703 (30 runs) and b2a948a (the three clock_gate runs), against the whole run of b2a948a. The two revisions differ only in the clock gate deck's width measure, which failed at ff with doubled wires on f735703 and was mended (doc/design_notes.rst, section 1.13). No run failed, and every row that was met at wire_scale 1 stays met at wire_scale 2. The stretch row quadrature reads 4.88 deg against 3.446 deg, and the stretch row ramp_fine_excursion, missed at wire_scale 1, reads 48.3 to 52.8 ps. The largest losses of margin are ramp_fine_high at ss (95 to 114 against at most 126), model_match_tt (7.97 to 11.55%), relock at tt (0.90 to 0.92 µs), band_overlap at ff and 125 °C (13.72 to 11.69%), model_match at ff (8.46 to 10.4%) and supply_pushing at ss and 125 °C (104 to 112.3%/V).

## 3 Getting started

Two commands set up and check a fresh machine:

```
make lock     # closed loop at tt on transistors, then doc/figures/lock_tt.png
make test     # builds, runs the tests, then signoff run on all cores
```

`make test` is the command that `.ci/run` calls. Both commands first run `make setup` (`scripts/setup.sh`), which installs the pinned Python packages of `requirements.txt` and any missing apt package, and stops if a design tool is missing. The two commands were run as a new user would on revision 66abd78, each on a clean clone with an empty HOME and a fresh Python virtual environment first on the PATH. `make lock` installed the packages, built the logic, locked the loop at tt (settle 109.47 ns, 0 count errors, 0 of 19 wrong signs, model difference 10.56%, 2088 s of bench CPU) and drew `doc/figures/lock_tt.png`, in 38 minutes of wall time beside a whole run, and exited 0. `make test` ran as `.ci/run` on revision @CIREV@ in the same way, with the result given in section 2.

The longer runs are make targets outside CI, and their results are recorded in `doc/`.

| Target | Runs | Record |
|---|---|---|
| `make lock-corners` | the loop bench at tt, ss and ff, each lock transient drawn | `doc/figures/lock_*.png` |
| `make loop-range` | the loop bench at N = 13.53 and 20.0 at every corner | `doc/loop_range.rst` |
| `make trim-range` | the model's bandwidth against TRIM_TARGET and the range that calibrates | `doc/trim_range.rst` |
| `make flow` | the stock ORFS asap7 flow of mitrel_ctrl, timed at the slow and fast Liberty corners | `doc/flow.rst` |
| `make phase-noise` | the jitter bench at tt, its phase noise drawn by source | `doc/figures/phase_noise_tt.png` |
| `make settle CORNER=ff`, `make cycles CORNER=ff` | the two-run benches of the first loop | not run since they left CI |
| `make wireload`, `make crossings` | row benches at doubled wire loads and at the corner crossings | `doc/wireload.rst`, `doc/crossings.rst` |
| `make datasheet RUN_REVISION=rev CI_TIME=log`, `make figures RUN_REVISION=rev` | the datasheet's tables and tuning curves from a whole run | `doc/datasheet_results.rst`, `doc/figures/tuning_tt.png` |

`make benches` runs the block benches at tt, and `make params` regenerates the model's typical parameters (`model/params_tt.svh`, used by the logic bench) from the model bench at tt.

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at the corners of `signoff/mitrel.limits.toml` and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The other tools are ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, Yosys with read_slang, and Python 3 with numpy, matplotlib and pytest.

## 4 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `circuits/` | one transistor subcircuit a block, and `mitrel_core.sp`, the wiring that decks include |
| `rtl/` | `mitrel_ctrl` and its modules, one a file, and `mash2.sv`, the second-order MASH modulator |
| `model/` | the real-number loop model (`mitrel_analog.sv`, `mitrel_model.sv`, `mitrel_loop.sv`), its own datasheet and the generated typical parameters |
| `benches/` | block benches; `model.py`, the model bench (measure, fit, run); `loop.py`, the loop bench, which goes on from the same measurements to the whole transistor deck and the comparison; `jitter.py`, the jitter budget; `flow.py`, the logic through the ORFS flow; the logic bench and reset test; behavioural stand-ins for debugging the loop |
| `scripts/` | measurement and fitting code (`loopmeas.py`, `modelmeas.py`, `modelfit.py`, `wrdata.py`), the trim code that calibration picks (`trimcode.py`), the DC start of the bias cell and the ring's gate filter (`ringstart.py`), the ngspice and model runners, `kitcell.py`, `plot_lock.py`, the crossing and wire-load reports |
| `signoff/` | the configuration, the locked limits, the project's own rows, the pending list, and the configurations that only make targets use (`crossings.toml`, `flow.toml`, `loop_range.toml`, `settle.toml`, `cycles.toml`) |
| `flow/` | the ORFS design settings and the SDC of mitrel_ctrl |
| `tests/` | pytest tests of the measurements, fits and checkers, Icarus unit benches of the logic, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.rst`), the design review table, design notes, the crossing, wire-load, loop-range, trim-range and flow reports, figures |
