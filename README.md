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
        bias (constant gm with CTAT shares) ──► ib_cp, ib_vco, ib_pre
```

The ring takes its fixed share and its fine unit from ib_vco through a gate filter of 320 ns (pole near 500 kHz), and only its two resistor-degenerated tuning paths convert vtune. ib_vco adds a CTAT current (one Vgs forced across a resistor by an amplifier biased from the core) to a degenerated constant-gm share, so it holds within 1% over temperature, and the sequencer waits 640 reference cycles after enabling the bias so that the filter settles. ib_cp and ib_pre mix the same two kinds of current so that they rise by 16 to 23% from -40 to 125 °C (bias bench, schematic, whole run of 39788b5), which offsets the fall of the ring's gain at fixed codes. Start-up calibration runs at the middle preset with the divider at ratio 20. Band search raises coarse until the fastest band passes the target, searches the bank, keeps the nearer of two neighbouring bands and ends with a binary search of fine. The trim then counts the divided clock at the low and high presets and sets the pump current so that code × Δf / N meets TRIM_TARGET, which puts the bandwidth near 5 MHz at the temperature of the calibration. Band and trim are then held, and when the temperature moves afterwards from one end of the range to the other the bandwidth stays within 4.79 to 5.47 MHz (model bench, whole run of 39788b5). In lock, track strobes vctrl_monitor every 4096 reference cycles and steps fine by one against the C1 voltage, which keeps the loop centred as temperature drifts. Standby gates the output glitch-free, stops the ring at its starving gates behind the filter, stops the dividers and refreshes the loop every 50 µs. The bias cell and the filter stay on. An exit opens the output gate from a timer (WAKE_OPEN, 150 reference cycles) without waiting for lock. Relock time is measured from the reference edge that takes the exit request, made at the end of the longest refresh interval with the spread off. The ring's frequency, which clk_out carries once the gate is open, is averaged over 64 reference cycles, each average dated at its end. Relock is the end of the first window that starts after the gate opens and from which every later window stays within 100 ppm of N × 250 MHz, and the worse of two wake timings (the first divided edge one output period early or late) is given. The window matters, because in steady lock at a fractional ratio the modulator alone moves a one-cycle average by up to 570 ppm and a 64-cycle average by up to 45 ppm (model bench at tt on 4ce8fee, N = 13.53 and 16.8).

The register port of mitrel_ctrl runs on ref_clk. A write of an illegal value is refused, the register keeps its value and STATUS.refused is set until STATUS is read.

| Address | Register | Bits | Reset | Legal values |
|---|---|---|---|---|
| 0 | CTRL | [0] run, [1] standby, [2] spread_en, [3] recal | 0 | recal only in lock or in the fail state |
| 1 | N_INT | [4:0] | 19 | 13 to 20 |
| 2 | FRAC | [23:0] of 2^24 | 0 | 0 with N_INT = 20 |
| 3 | TRIM_TARGET | [15:0], code × dcount × 256 / N at GATE 2048 | 36811 | 29952 to 42496 |
| 4 | REFRESH | [19:0] reference cycles | 12500 | 2048 or more |
| 5 | WAKE_OPEN | [9:0] reference cycles | 150 | 16 to 250 |
| 6 | PRESET_WAIT | [15:0] reference cycles | 2048 | 256 or more |
| 7 | GATE | [15:0] reference cycles | 2048 | 512 to 16384 |
| 8 | STATUS | [3:0] state, [7:4] fail cause, [8] locked, [9] cal_done, [10] recal, [11] refused | | read only |
| 9 | CODES | [1:0] coarse, [6:2] band, [13:7] fine, [19:14] trim | | read only |

Spread is refused below N = 13.0653, where the down-spread would ask the divider for ratio 11. The fail causes are 1 (target above the range), 2 (target below the range), 3 (trim code below 16), 4 (trim code above 63) and 5 (no lock). No legal TRIM_TARGET gives fail cause 3 or 4 at tt, ss or ff in the model (doc/trim_range.rst), and the bandwidth runs from 4.07 to 4.37 MHz at 29952 and from 5.68 to 5.95 MHz at 42496 over the three corners (model, `make trim-range` on 59301da). At ff a temperature change after calibration takes it to 3.88 MHz at 29952 and 6.28 MHz at 42496, and CTRL.recal brings it back.

## 2 Results

The tables give the figures of one whole `.ci/run` on a clean clone of revision 39788b5 with an empty HOME and a fresh Python environment (`make test`, which ends in `signoff run signoff/mitrel.toml`), generated by `scripts/datasheet.py` from its report. Its spec check ended OPEN with 53 of 58 items met. The five that failed are the flow rows, which are on the pending list: their bench (`make flow`) is kept out of CI for its CPU and met every row in its own run on ea43383 (doc/flow.rst), before the upper bound of TRIM_TARGET moved from 42752 to 42496 (59301da), after which the flow was not run. The three planted faults that CI runs (replica_inputs_swapped, pump_bit4_slice and lock_window_reset) were caught. The layout fault runs only with `make flow`, and source_steer_from_dn only with --release. The run ended in SIGNOFF OPEN with exit 0. Each cell is the worst figure over the temperatures that the row names at that corner. Every transistor figure comes from schematic netlists with estimated wire loads, and every model figure from the loop model with its parameters measured on those netlists by the model bench at the same corner. Nothing is drawn or extracted. The loop bench ran at 4 ps at every corner. The datasheet (`doc/datasheet.rst`) gives the same tables with ports, registers and plots.

The rows of the specification are listed below.

| Row | Limit | tt | ss | ff | Least margin | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| out_low | ≤ 3.4 GHz | 1.684 | 1.239 | 2.295 | +1.105 | schematic | vco at -40, 125 °C | met |
| out_high | ≥ 5 GHz | 10.18 | 7.584 | 13.45 | +2.584 | schematic | vco at -40, 125 °C | met |
| band_overlap | ≥ 3 % | 11.13 | 8.332 | 13.62 | +5.332 | schematic | vco at -40, 125 °C | met |
| relock | ≤ 1 µs | 0.9 | 0.864 | 0.9 | +0.1 | model | model | met |
| bandwidth_low | ≥ 4 MHz | 5.166 | 5.023 | 5.065 | +1.023 | model | model | met |
| bandwidth_high | ≤ 6 MHz | 5.186 | 5.166 | 5.194 | +0.8064 | model | model | met |
| peaking | ≤ 2 dB | 1.136 | 1.448 | 1.362 | +0.5521 | model | model | met |
| spread_jitter | ≤ 30 ps | 5.262 | 7.031 | 3.93 | +22.97 | model | model | met |
| spread_low | ≥ 0.45 % | 0.5001 | 0.4998 | 0.5003 | +0.04977 | model | model | met |
| spread_high | ≤ 0.55 % | 0.502 | 0.502 | 0.5023 | +0.04765 | model | model | met |
| jitter | ≤ 25 ps | 15.59 | 14.42 | 16.12 | +8.88 | schematic | jitter | met |
| spur | ≤ -35 dBc | -108.4 | -109.8 | -102.8 | +67.85 | schematic | spur | met |
| power | ≤ 16 mW | 0.7546 |  |  | +15.25 | schematic | power | met |
| lock_tt | ≤ 300 ns | 105.5 |  |  | +194.5 | schematic | loop | met |
| lock_tt_count | ≤ 0 | 0 |  |  | +0 | schematic | loop | met |
| lock | ≤ 300 ns | 105.5 | 109.6 | 97.29 | +190.4 | schematic | loop | met |
| lock_count | ≤ 0 | 0 | 0 | 0 | +0 | schematic | loop | met |
| lock_sign | ≤ 0 | 0 | 0 | 0 | +0 | schematic | loop | met |
| model_match_tt | ≤ 20 % | 6.99 |  |  | +13.01 | model against schematic | loop | met |
| model_match | ≤ 20 % | 6.99 | 12.26 | 4.76 | +7.74 | model against schematic | loop | met |
| logic_failures | ≤ 0 | 0 |  |  | +0 | RTL | logic | met |
| logic_cases | ≥ 8 | 13 |  |  | +5 | RTL | logic | met |
| reset_unknown | ≤ 0 | 0 |  |  | +0 | RTL | reset | met |
| flow_route | ≤ 0 |  |  |  |  |  | flow | pending, no figure (there is no [[bench]] named flow yet) |
| flow_setup_slow | ≥ 0 ns |  |  |  |  |  | flow | pending, no figure (there is no [[bench]] named flow yet) |
| flow_hold_slow | ≥ 0 ns |  |  |  |  |  | flow | pending, no figure (there is no [[bench]] named flow yet) |
| flow_setup_fast | ≥ 0 ns |  |  |  |  |  | flow | pending, no figure (there is no [[bench]] named flow yet) |
| flow_hold_fast | ≥ 0 ns |  |  |  |  |  | flow | pending, no figure (there is no [[bench]] named flow yet) |
| quadrature | ≤ 3 deg | 3.446 (missed) |  |  | -0.4461 | schematic | quad | stretch, missed |

The project's own rows are listed below.

| Row | Limit | tt | ss | ff | Least margin | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| range_low_mid | ≤ 3.4 GHz | 1.832 | 1.329 | 2.532 | +0.8679 | schematic | vco at -40, 25, 125 °C | met |
| range_high_mid | ≥ 5 GHz | 9.601 | 7.236 | 12.57 | +2.236 | schematic | vco at -40, 25, 125 °C | met |
| out_low_25 | ≤ 3.4 GHz | 1.671 | 1.222 | 2.282 | +1.118 | schematic | vco at 25 °C | met |
| out_high_25 | ≥ 5 GHz | 10.44 | 7.767 | 13.83 | +2.767 | schematic | vco at 25 °C | met |
| band_overlap_25 | ≥ 3 % | 12.54 | 9.513 | 15.45 | +6.513 | schematic | vco at 25 °C | met |
| band_tuning | ≥ 8.5 % | 12.93 | 10.44 | 15.24 | +1.943 | schematic | vco at -40, 25, 125 °C | met |
| local_gain | ≤ 8 % | 4.808 | 5.076 | 4.36 | +2.924 | schematic | vco at -40, 25, 125 °C | met |
| fine_span_low | ≥ 4.5 % | 6.284 | 5.225 | 6.843 | +0.7248 | schematic | vco at -40, 25, 125 °C | met |
| fine_span_high | ≥ 4.5 % | 5.694 | 4.656 | 6.207 | +0.1563 | schematic | vco at -40, 25, 125 °C | met |
| fine_monotonic | ≥ 1 | 1 | 1 | 1 | +0 | schematic | vco at -40, 25, 125 °C | met |
| supply_pushing | ≤ 165 %/V | 56.66 | 114.8 | 12.24 | +50.22 | schematic | vco at -40, 25, 125 °C | met |
| gate_runts | ≤ 0 |  | 0 |  | +0 | schematic | clock_gate | met |
| gate_edge | ≤ 20 ps | 11.8 | 16.97 | 8.712 | +3.027 | schematic | clock_gate | met |
| gate_duty | 45 to 55 % | 49.95 | 49.66 | 50.04 | +4.664 | schematic | clock_gate | met |
| pump_match | ≤ 5 % | 0.9877 | 1.055 | 0.9787 | +3.945 | schematic | pump at -40, 125 °C | met |
| pump_match_0v665 | ≤ 5 % | 0.9436 | 1.055 | 0.8936 | +3.945 | schematic | pump at -40, 125 °C | met |
| preset_ratio | 0.4301 to 0.4567 | 0.4448 | 0.4439 | 0.4404 | +0.01032 | schematic | preset | met |
| monitor_hi | 40 to 60 mV | 49.58 | 46.56 | 52.11 | +6.557 | schematic | monitor | met |
| monitor_lo | -60 to -40 mV | -50.58 | -48.06 | -52.61 | +7.392 | schematic | monitor | met |
| monitor_kickback | ≤ 100 µV | 2.355 | 1.782 | 3.308 | +96.69 | schematic | monitor | met |
| monitor_decision | ≤ 1 ns | 0.07508 | 0.09964 | 0.0565 | +0.9004 | schematic | monitor | met |
| ramp_lock_losses | ≤ 0 | 0 | 0 | 0 | +0 | model | model | met |
| ramp_fine_low | ≥ 1 | 56 | 59 | 44 | +43 | model | model | met |
| ramp_fine_high | ≤ 126 | 70 | 95 | 79 | +31 | model | model | met |
| ramp_fine_excursion | ≤ 37 ps | 49 (missed) | 47.38 (missed) | 47.73 (missed) | -12 | model | model | stretch, missed |
| ramp_cal_failures | ≤ 0 | 0 | 0 | 0 | +0 | model | model | met |
| bandwidth_low_tt | ≥ 4 MHz | 5.166 |  |  | +1.166 | model | model | met |
| drift_bandwidth_low | ≥ 4 MHz | 5.05 | 4.789 | 4.975 | +0.7893 | model | model | met |
| drift_bandwidth_high | ≤ 6 MHz | 5.257 | 5.14 | 5.466 | +0.534 | model | model | met |
| drift_peaking | ≤ 2 dB | 1.142 | 1.42 | 1.382 | +0.5804 | model | model | met |
| bias_start | ≤ 100 ns | 6.648 | 11.39 | 3.816 | +88.61 | schematic | bias at -40, 125 °C | met |

The loop bench locks the whole transistor loop at N = 19.37 at every corner with the modulator acting through d_cosim. It takes the trim code that calibration would pick from its own ring (25, 30 and 25 at tt, ss and ff), starts every deck from a held state of the whole deck instead of an operating point, and runs for the model's settling time from the same state plus 24 reference cycles (191.5, 195.6 and 183.3 ns). The lock transients below are drawn from that run's waveforms (`scripts/plot_lock.py`).

![Lock transient at tt](doc/figures/lock_tt.png)

The jitter row is an estimate from simulated sensitivities and device noise (the ring's impulse sensitivity from charge kicks, .noise of the ring, bias, pump and filter at their operating points, and the modulator's sequence), each shaped by the loop at its corner. The bias line (11.0 ps at tt) and the ring's mirrors (10.5 ps) dominate, and doc/design_notes.rst, section 1.16, gives the cures if margin is needed.

### 2.1 CPU and wall time

The whole `.ci/run` of 39788b5 used 185.5 core-minutes of CPU (11083 s user and 45 s system, installs and faults included, measured with `/usr/bin/time`) in 56.1 minutes of wall time on 8 cores, with `signoff run` taking four benches at a time and no other work on the machine. That is within the 200 core-minutes allowed, and every loop run took under 30 minutes. The runs of 2c1933c and f7294f6 (279.9 and 270.3 core-minutes) shared the machine with other work, and the benches whose circuits did not change since printed 35 to 66% more CPU there (quad 204 s against 151 s, the vco bench 3885 s against 2334 s), so the figure depends on the load of the machine. The CPU time that each bench printed in the run of 39788b5 is given below.

| Bench | Runs | CPU time (s) |
|---|---|---|
| loop (tt, ss, ff) | 3 | 1436, 1219, 1310 |
| vco (tt, ss, ff at -40, 25 and 125 °C) | 9 | 233 to 286, 2334 in all |
| model (tt, ss, ff) | 3 | 676, 681, 697 |
| spur (tt, ss, ff) | 3 | 151, 130, 145 |
| jitter (tt, ss, ff) | 3 | 154, 124, 155 |
| power (tt) | 1 | 186 |
| quad (tt) | 1 | 151 |
| bias (tt, ss, ff at -40 and 125 °C) | 6 | 8 to 11, 58 in all |
| logic | 1 | 29 |

The command benches printed 9635 s together (160.6 core-minutes), and the loop alone 3965 s. The model bench now also measures the pump and presets at the two other temperatures and runs the twelve drift scenarios. The spec stage took 2636 s of wall time and the three planted faults 661 s, of which pump_bit4_slice reruns the model bench at tt alone.

### 2.2 Crossings and doubled wire loads

The crossing runs (`make crossings`) were made on revision 9e5e69d, whose circuits and benches equal those of 54cec44, and are recorded in `doc/crossings.rst`. The monitor, clock gate, preset and vco benches that they run were shortened after that (doc/design_notes.rst, section 1.12), and the crossings were not run again. Every block met its rows at the slow-cold crossing (ss, 0.665 V, -40 °C) and at fast devices with a low supply and the hot end (ff, 0.665 V, 125 °C). The passive crossings run through corners of their own in `signoff/crossings.toml`, because signoff refuses res_scale and cap_scale as settings for a deck that leaves them to its cells. With ss devices and ff passives the vco bench misses band_tuning (8.18%), both fine spans (4.14 and 3.69%) and supply_pushing (179%/V), and the preset bench reads preset_ratio 0.4596. With ff devices and ss passives preset_ratio reads 0.4292, and the monitor bench stops with "timestep too small". Each stands on the pending list.

The doubled wire-load report (`scripts/wireload.py`, which `make wireload` runs) is recorded in `doc/wireload.rst` for every bench that feeds a row, run again on schematic netlists at wire_scale = 2 on revision f735703 (30 runs) and b2a948a (the three clock_gate runs), against the whole run of b2a948a. The two revisions differ only in the clock gate deck's width measure, which failed at ff with doubled wires on f735703 and was mended (doc/design_notes.rst, section 1.13). No run failed, and every row that was met at wire_scale 1 stays met at wire_scale 2. The stretch row quadrature reads 4.88 deg against 3.446 deg, and the stretch row ramp_fine_excursion, missed at wire_scale 1, reads 48.3 to 52.8 ps. The largest losses of margin are ramp_fine_high at ss (95 to 114 against at most 126), model_match_tt (7.97 to 11.55%), relock at tt (0.90 to 0.92 µs), band_overlap at ff and 125 °C (13.72 to 11.69%), model_match at ff (8.46 to 10.4%) and supply_pushing at ss and 125 °C (104 to 112.3%/V).

The pump and preset currents took their CTAT shares after those runs (4ce8fee). The bias, pump and preset benches were run again at the four crossings on 79dd80a, outside CI, and met their rows there except preset_ratio with ss devices and ff passives (0.470, pending row crossing-preset-passives). The model bench was run again at wire_scale = 2 at tt, ss and ff on 4ce8fee and met every row but the stretch row ramp_fine_excursion, with drift bandwidths of 4.79 to 5.46 MHz. No other bench was run at the crossings or with doubled wires after the change (doc/design_notes.rst, section 1.30).

## 3 Getting started

Two commands set up and check a fresh machine:

```
make lock     # closed loop at tt on transistors, then doc/figures/lock_tt.png
make test     # builds, runs the tests, then signoff run, four benches at a time
```

`make test` is the command that `.ci/run` calls. Both commands first run `make setup` (`scripts/setup.sh`), which installs the pinned Python packages of `requirements.txt` and any missing apt package, and stops if a design tool is missing. The two commands were run as a new user would on revision 66abd78, each on a clean clone with an empty HOME and a fresh Python virtual environment first on the PATH. `make lock` installed the packages, built the logic, locked the loop at tt (settle 109.47 ns, 0 count errors, 0 of 19 wrong signs, model difference 10.56%, 2088 s of bench CPU) and drew `doc/figures/lock_tt.png`, in 38 minutes of wall time beside a whole run, and exited 0. `make test` ran as `.ci/run` on revision 39788b5 in the same way and exited 0 in 56.1 minutes, with the result given in section 2. `make lock` was not run again after the loop bench moved to 4 ps.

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
