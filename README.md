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
| 3 | TRIM_TARGET | [15:0], code × dcount × 256 / N at GATE 2048 | 36811 | not 0 |
| 4 | REFRESH | [19:0] reference cycles | 12500 | 2048 or more |
| 5 | WAKE_OPEN | [9:0] reference cycles | 150 | 16 to 250 |
| 6 | PRESET_WAIT | [15:0] reference cycles | 2048 | 256 or more |
| 7 | GATE | [15:0] reference cycles | 2048 | 512 to 16384 |
| 8 | STATUS | [3:0] state, [7:4] fail cause, [8] locked, [9] cal_done, [10] recal, [11] refused | | read only |
| 9 | CODES | [1:0] coarse, [6:2] band, [13:7] fine, [19:14] trim | | read only |

Spread is refused below N = 13.0653, where the down-spread would ask the divider for ratio 11. The fail causes are 1 (target above the range), 2 (target below the range), 3 (trim code below 16), 4 (trim code above 63) and 5 (no lock).

## 2 Results

The tables give the figures of a whole `.ci/run` on a clean clone of revision 54cec44 with an empty HOME (`make test`, which ends in `signoff run signoff/mitrel.toml`). Its spec check ended OPEN with 48 of 54 items met, every failure on the pending list, but the run ended in SIGNOFF FAIL with exit 2, because one of the three planted faults was not counted as caught. With pump_bit4_slice applied, the model bench's DC deck lost its start-up operating point at ff and -40 °C, and signoff takes a run with no value as no catch, although bandwidth_low read 3.63 MHz at tt with the same patch (a single `signoff sim` of the model bench at tt on 57da203). Revision 288da13 makes the deck try two other shunts when that point fails (the deck solved at 1e11 and 1e13 ohm and failed at 1e12 and 3e12 ohm in single ngspice runs of the failing deck), and changes no figure of a run in which the first shunt solves. A `signoff sim` of the model bench at ff on a copy with the patch and that retry then solved the deck at 1e13 ohm and read bandwidth_low 3.53 MHz, so the fault moves the row at tt and ff. No whole run was made of 288da13. replica_inputs_swapped and lock_window_reset were caught. Each cell is the worst figure over the temperatures that the row names at that corner (-40 and 125 °C for the range rows, -40, 25 and 125 °C for the project's vco rows, -40 and 125 °C for bias_start, the corner's own temperature otherwise), and a row with two limits gives its range. Every transistor figure comes from schematic netlists with estimated wire loads, and every model figure from the loop model with its parameters measured on those netlists by the model bench at the same corner. Nothing is drawn or extracted. The later revisions change only documents, the pending list, the benches that the crossing script runs and the shunt retry of the model bench's DC deck (288da13).

A whole `.ci/run` of 5906220, after the third round of CPU cuts, gave the loop figures in the tables (lock_tt 105.4 ns, model_match_tt 7.97% on a 180 ns run) and met every row it judged at tt and ss, but its spec check ended in ERROR with 46 of 54 items, because the settle bench at ff stopped with "timestep too small" 90 ps into its behavioural loop run at the new 8 ps step with KLU, so lock and model_match had no value at ff. The settle step is back at 5 ps, and `signoff sim` of the settle bench on 74cbc88 (schematic) read lock 97.49, 101.5 and 97.26 ns and model_match 8.55, 5.96 and 8.46% at tt, ss and ff. No whole run was made after that change.

The rows of the specification are listed below. jitter and the five flow rows have no bench yet and stand on the pending list.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| out_low | ≤ 3.4 GHz | 1.684 | 1.239 | 2.296 |
| out_high | ≥ 5 GHz | 10.18 | 7.595 | 13.44 |
| band_overlap | ≥ 3 % | 11.15 | 8.373 | 13.71 |
| relock | ≤ 1 us | 0.916 | 0.864 | 0.872 |
| bandwidth_low | ≥ 4 MHz | 5.171 | 5.128 | 4.977 |
| bandwidth_high | ≤ 6 MHz | 5.194 | 5.146 | 5.105 |
| peaking | ≤ 2 dB | 1.135 | 1.437 | 1.375 |
| spread_jitter | ≤ 30 ps | 5.253 | 6.995 | 3.951 |
| spread_low | ≥ 0.45 % | 0.5001 | 0.4998 | 0.5003 |
| spread_high | ≤ 0.55 % | 0.502 | 0.502 | 0.5023 |
| jitter | ≤ 25 ps |  |  |  |
| spur | ≤ -35 dBc | -108.9 | -109.9 | -103.1 |
| power | ≤ 16 mW | 0.7477 |  |  |
| lock_tt | ≤ 300 ns | 105.4 |  |  |
| lock_tt_count | ≤ 0 | 0 |  |  |
| lock | ≤ 300 ns | 97.49 | 101.5 | 97.26 |
| lock_count | ≤ 0 | 0 | 0 | 0 |
| lock_sign | ≤ 0 | 0 | 0 | 0 |
| model_match_tt | ≤ 20 % | 7.97 |  |  |
| model_match | ≤ 20 % | 8.55 | 5.97 | 8.43 |
| logic_failures | ≤ 0 | 0 |  |  |
| logic_cases | ≥ 8 | 13 |  |  |
| reset_unknown | ≤ 0 | 0 |  |  |
| flow_route | ≤ 0 |  |  |  |
| flow_setup_slow | ≥ 0 ns |  |  |  |
| flow_hold_slow | ≥ 0 ns |  |  |  |
| flow_setup_fast | ≥ 0 ns |  |  |  |
| flow_hold_fast | ≥ 0 ns |  |  |  |
| quadrature (stretch) | ≤ 3 deg | 3.455 |  |  |

The bench for each row: out_low, out_high, band_overlap from vco; relock, bandwidth, peaking and spread from model; spur from spur; power from power; lock_tt, lock_tt_count, model_match_tt from loop; lock and model_match from settle; lock_count and lock_sign from cycles; logic and reset from the RTL benches; quadrature from quad.

The project's own rows are listed below. supply_pushing comes from the vco bench and bias_start from the bias bench.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low_mid | ≤ 3.4 GHz | 1.832 | 1.329 | 2.532 |
| range_high_mid | ≥ 5 GHz | 9.601 | 7.236 | 12.57 |
| out_low_25 | ≤ 3.4 GHz | 1.671 | 1.223 | 2.281 |
| out_high_25 | ≥ 5 GHz | 10.44 | 7.779 | 13.82 |
| band_overlap_25 | ≥ 3 % | 12.53 | 9.544 | 15.47 |
| band_tuning | ≥ 8.5 % | 12.94 | 10.24 | 15.26 |
| local_gain | ≤ 8 % | 4.834 | 5.281 | 4.336 |
| fine_span_low | ≥ 4.5 % | 6.284 | 5.225 | 6.843 |
| fine_span_high | ≥ 4.5 % | 5.698 | 4.672 | 6.213 |
| fine_monotonic | ≥ 1 | 1 | 1 | 1 |
| supply_pushing | ≤ 165 %/V | 56.59 | 114.7 | 19.55 |
| gate_runts | ≤ 0 |  | 0 |  |
| gate_edge | ≤ 20 ps | 11.81 | 16.97 | 8.732 |
| gate_duty | ≥ 45 and ≤ 55 % | 49.94 | 49.67 | 50.04 |
| bias_start | ≤ 100 ns | 7.048 | 11.95 | 4.056 |
| pump_match | ≤ 5 % | 1.102 | 1.043 | 1.181 |
| pump_match_0v665 | ≤ 5 % | 0.9883 | 1.043 | 0.964 |
| preset_ratio | ≥ 0.4301 and ≤ 0.4567 | 0.4434 | 0.4436 | 0.4379 |
| monitor_hi | ≥ 40 and ≤ 60 mV | 49.58 | 47.06 | 52.11 |
| monitor_lo | ≥ -60 and ≤ -40 mV | -50.58 | -48.06 | -52.61 |
| monitor_kickback | ≤ 100 uV | 2.355 | 1.784 | 3.308 |
| monitor_decision | ≤ 1 ns | 0.07508 | 0.09964 | 0.0565 |
| ramp_lock_losses | ≤ 0 | 0 | 0 | 0 |
| ramp_fine_low | ≥ 1 | 57 | 59 | 43 |
| ramp_fine_high | ≤ 126 | 70 | 95 | 78 |
| ramp_fine_excursion (stretch) | ≤ 37 ps | 53.32 | 49.06 | 51.8 |
| ramp_cal_failures | ≤ 0 | 0 | 0 | 0 |

The model bench calibrates at trim code 27 (tt), 29 (ss) and 28 (ff) over N = 13.53, 16.8 and 20.0. The settle bench derives codes 27, 30 and 29 from its own ring at the trim presets, and the loop bench 27 at tt. At tt and 25 °C the calibration setting for 4.84 GHz runs at 4.824 GHz with a gain of 2.42 GHz/V at vdd/2, and its supply pushing is +56.6%/V. Over the nine vco points the pushing reads +9.2 to +114.7%/V, against +165%/V for the resistor-fed ring that came before. The power bench gives 0.748 mW at 5.0 GHz, of which the ring takes 0.494 mW, the clock buffer 0.083 mW, the pump 0.081 mW, the dividers 0.034 mW and the bias cell 0.022 mW. The loop bench locks N = 19.37 with 765 devices. In the whole run of 5906220 its largest phase error after the 100 ps step is 126.6 ps, and the static phase offset at the end of the 180 ns run reads -26.6 ps.

![Lock transient at tt](doc/figures/lock_tt.png)

The loop bench places the reference 100 ps early against a grid fitted to the settled divided edges of an open-loop run at the lock voltage (found to 0.2 mV), runs the whole transistor loop for 180 ns at a 3 ps maximum step with the modulator acting through d_cosim, and then runs the model's loop-only scenario from the same state with the same modulator sequence. step_error_pct is the largest difference between the two 4-cycle-mean phase responses after the step, as a percentage of the step. The settle and loop benches each derive the trim code that calibration would pick at TRIM_TARGET from their own ring at the two trim presets, as cp_trim does, and run and model the loop at that code.

Bandwidth is the -3 dB point of the closed-loop reference-to-output phase transfer. The model runs each cold start twice from reset, once with a 20 ps step on every reference edge from a fixed cycle after lock and once without, and the difference of the two divided-edge phase records is the pure step response, because the modulator's sequence is the same in both. Its derivative is the impulse response, and its discrete Fourier transform gives the transfer.

### 2.1 CPU and wall time

The whole `.ci/run` of 54cec44 used 327.5 core-minutes of CPU (19588 s user and 60 s system, installs and faults included, measured with `/usr/bin/time`) in 5362 s of wall time on 8 cores, far over the 150 core-minutes aimed at and over the 200 allowed. A third round of cuts followed (doc/design_notes.rst, section 1.12): one shared lock-point search with KLU decks for loop, cycles and power, a 180 ns loop run, a secant band search and an 8 ps behavioural step in settle, shorter vco and model windows, and shorter deck benches. The CPU time that each bench printed in the whole `.ci/run` of 5906220 on a clean clone is given below (deck benches print none). The machine ran eight benches at a time, which makes each bench's CPU time 10 to 25% higher than on a quiet machine.

| Bench | CPU time a run (s), 54cec44 | CPU time a run (s), 5906220 |
|---|---|---|
| vco (tt, ss, ff at -40, 25 and 125 °C) | 436, 511, 405; 471, 476, 450; 419, 407, 364 | 450, 414, 389; 402, 381, 382; 444, 393, 338 |
| model (tt, ss, ff) | 890, 853, 986 | 889, 876, 871 |
| loop (tt) | 3447 | 1703 |
| settle (tt, ss, ff) | 754, 763, 795 | 554, 476, 288 |
| cycles (tt, ss, ff) | 657, 524, 751 | 530, 483, 610 |
| spur (tt, ss, ff) | 321, 279, 307 | 236, 276, 278 |
| power (tt) | 501 | 378 |
| quad (tt) | 267 | 234 |
| bias (tt, ss, ff at -40 and 125 °C) | 13, 14; 14, 10; 15, 16 | 10, 11; 10, 11; 9, 10 |
| logic | 50 | 67 |

The command benches of that run printed 12404 s of CPU together (206.7 core-minutes) in a spec stage of 2160 s of wall time, before the deck benches, the installs and the planted faults, of which the model bench's alone runs it again at three corners (about 2600 s). So `make test` still uses well over 200 core-minutes, and ci-cpu-budget stays on the pending list with its three recorded attempts. The whole run used 260.2 core-minutes (15566 s user and 47 s system, installs and faults included, measured with `/usr/bin/time`) in 3603 s of wall time on 8 cores, with the machine to itself. Its three planted faults were all caught (1400 s of wall time), and it ended in SIGNOFF FAIL only because of the settle stop at ff.

### 2.2 Crossings and doubled wire loads

The crossing runs (`make crossings`) were made on revision 9e5e69d, whose circuits and benches equal those of 54cec44, and are recorded in `doc/crossings.rst`. Every block met its rows at the slow-cold crossing (ss, 0.665 V, -40 °C) and at fast devices with a low supply and the hot end (ff, 0.665 V, 125 °C). The passive crossings run through corners of their own in `signoff/crossings.toml`, because signoff refuses res_scale and cap_scale as settings for a deck that leaves them to its cells. With ss devices and ff passives the vco bench misses band_tuning (8.18%), both fine spans (4.14 and 3.69%) and supply_pushing (179%/V), and the preset bench reads preset_ratio 0.4596. With ff devices and ss passives preset_ratio reads 0.4292, and the monitor bench stops with "timestep too small". Each stands on the pending list.

The doubled wire-load report (`scripts/wireload.py`, which `make wireload` runs) is recorded in `doc/wireload.rst` for every bench that feeds a row, run again on schematic netlists at wire_scale = 2 on the re-biased ring (revisions b0258f4 and 73f468d) against the whole run of 54cec44. Every row that was met stays met except the stretch row quadrature, which reads 4.88 deg at tt against 3.455 deg. The largest losses of margin are model_match (9.95% against 6.76% in the loop bench at tt), band_overlap at ff and 125 °C (13.71 to 11.69%), fine_span_high at ss and 25 °C (to 4.83%), supply_pushing at ss and 125 °C (104 to 112.4 %/V) and spur (up to 5.6 dB). In that report the model bench failed at every corner, because it read the ring's start from a start-up glitch on out before the enable. With that mended, `signoff sim` of the model bench at wire_scale = 2 on 5906220 (loop model with its parameters measured on the schematic) meets every model row at tt, ss and ff except the stretch row ramp_fine_excursion (52.8, 48.3 and 50.2 ps). The report itself was not made again with those runs, and this stands on the pending list (wireload-model-report).

## 3 Getting started

Two commands set up and check a fresh machine:

```
make lock     # closed loop at tt on transistors, then doc/figures/lock_tt.png
make test     # builds, runs the tests, then signoff run on all cores
```

`make test` is the command that `.ci/run` calls after installing what it uses. `make benches` runs the block benches at tt, and `make params` regenerates the model's typical parameters (`model/params_tt.svh`, used by the logic bench) from the model bench at tt.

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at the corners of `signoff/mitrel.limits.toml` and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The other tools are ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, Yosys with read_slang, and Python 3 with numpy, matplotlib and pytest.

## 4 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `circuits/` | one transistor subcircuit a block, and `mitrel_core.sp`, the wiring that decks include |
| `rtl/` | `mitrel_ctrl` and its modules, one a file, and `mash2.sv`, the second-order MASH modulator |
| `model/` | the real-number loop model (`mitrel_analog.sv`, `mitrel_model.sv`, `mitrel_loop.sv`), its own datasheet and the generated typical parameters |
| `benches/` | block benches; `model.py`, the model bench (measure, fit, run); `loop.py`, the loop bench, which goes on from the same measurements to the whole transistor deck and the comparison; the logic bench and reset test; behavioural stand-ins for debugging the loop |
| `scripts/` | measurement and fitting code (`loopmeas.py`, `modelmeas.py`, `modelfit.py`, `wrdata.py`), the trim code that calibration picks (`trimcode.py`), the DC start of the bias cell and the ring's gate filter (`ringstart.py`), the ngspice and model runners, `kitcell.py`, `plot_lock.py`, the crossing and wire-load reports |
| `signoff/` | the configuration, the locked limits, the project's own rows, the pending list, and `crossings.toml`, whose passive-crossing corners only `make crossings` uses |
| `tests/` | pytest tests of the measurements, fits and checkers, Icarus unit benches of the logic, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the crossing report, figures |
