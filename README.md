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

The tables give the figures of `make test` on a clean clone of revision ebb606a with an empty HOME (`signoff run signoff/mitrel.toml` after the tests), which ended in SIGNOFF OPEN with exit 0 and caught all three planted faults. Each cell is the worst figure over the temperatures that the row names at that corner (-40 and 125 °C for the range rows, -40, 25 and 125 °C for the project's vco rows, the corner's own temperature otherwise); a row with two limits gives its range. Every transistor figure comes from schematic netlists with estimated wire loads, and every model figure from the loop model with its parameters measured on those netlists by the model bench at the same corner. Nothing is drawn or extracted. Of the benches, the later revision e5d1daa changes only how the model bench pairs the divider's edges, which gives the same pair wherever the divider's delay is under one period, as it is at every corner here.

The rows of the specification are listed below. jitter and the five flow rows have no bench yet and stand on the pending list.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| out_low | ≤ 3.4 GHz | 1.718 | 1.177 | 2.517 |
| out_high | ≥ 5 GHz | 10.33 | 7.452 | 14.09 |
| band_overlap | ≥ 3 % | 10.37 | 9.045 | 10.91 |
| relock | ≤ 1 us | 0.904 | 0.864 | 0.884 |
| bandwidth_low | ≥ 4 MHz | 5.152 | 5.112 | 5.084 |
| bandwidth_high | ≤ 6 MHz | 5.191 | 5.136 | 5.147 |
| peaking | ≤ 2 dB | 1.136 | 1.432 | 1.359 |
| spread_jitter | ≤ 30 ps | 5.256 | 6.989 | 3.956 |
| spread_low | ≥ 0.45 % | 0.4997 | 0.4999 | 0.5003 |
| spread_high | ≤ 0.55 % | 0.502 | 0.502 | 0.5023 |
| spur | ≤ -35 dBc | -109 | -108.6 | -105.6 |
| power | ≤ 16 mW | 0.7269 |  |  |
| lock_tt | ≤ 300 ns | 85.42 |  |  |
| lock_tt_count | ≤ 0  | 0 |  |  |
| lock | ≤ 300 ns | 77.48 | 181.5 | 85.25 |
| lock_count | ≤ 0  | 0 | 0 | 0 |
| lock_sign | ≤ 0  | 0 | 0 | 0 |
| model_match_tt | ≤ 20 % | 6.01 |  |  |
| model_match | ≤ 20 % | 6.02 | 3.99 | 5.66 |
| logic_failures | ≤ 0  | 0 |  |  |
| logic_cases | ≥ 8  | 13 |  |  |
| reset_unknown | ≤ 0  | 0 |  |  |
| quadrature (stretch) | ≤ 3 deg | 3.352 |  |  |

The bench for each row: out_low, out_high, band_overlap from vco; relock, bandwidth, peaking and spread from model; spur from spur; power from power; lock_tt, lock_tt_count, model_match_tt from loop; lock and model_match from settle; lock_count and lock_sign from cycles; logic and reset from the RTL benches; quadrature from quad.

The project's own rows are listed below.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low_mid | ≤ 3.4 GHz | 1.845 | 1.249 | 2.718 |
| range_high_mid | ≥ 5 GHz | 9.777 | 7.036 | 13.3 |
| out_low_25 | ≤ 3.4 GHz | 1.694 | 1.159 | 2.465 |
| out_high_25 | ≥ 5 GHz | 10.45 | 7.442 | 14.44 |
| band_overlap_25 | ≥ 3 % | 11.29 | 10 | 12.33 |
| band_tuning | ≥ 8.5 % | 12.14 | 11.19 | 12.93 |
| local_gain | ≤ 8 % | 4.965 | 5.151 | 5.33 |
| fine_span_low | ≥ 4.5 % | 6.437 | 6.136 | 6.685 |
| fine_span_high | ≥ 4.5 % | 5.829 | 5.569 | 6.028 |
| fine_monotonic | ≥ 1  | 1 | 1 | 1 |
| gate_runts | ≤ 0  |  | 0 |  |
| gate_edge | ≤ 20 ps | 11.81 | 16.97 | 8.732 |
| gate_duty | ≥ 45 and ≤ 55 % | 49.94 | 49.67 | 50.04 |
| pump_match | ≤ 5 % | 1.102 | 1.043 | 1.181 |
| pump_match_0v665 | ≤ 5 % | 0.9883 | 1.043 | 0.964 |
| preset_ratio | ≥ 0.4301 and ≤ 0.4567  | 0.4434 | 0.4436 | 0.4379 |
| monitor_hi | ≥ 40 and ≤ 60 mV | 49.58 | 47.06 | 52.11 |
| monitor_lo | ≥ -60 and ≤ -40 mV | -50.58 | -48.06 | -52.61 |
| monitor_kickback | ≤ 100 uV | 2.355 | 1.784 | 3.308 |
| monitor_decision | ≤ 1 ns | 0.07508 | 0.09964 | 0.0565 |
| ramp_lock_losses | ≤ 0  | 0 | 0 | 0 |
| ramp_fine_low | ≥ 1  | 57 | 56 | 44 |
| ramp_fine_high | ≤ 126  | 68 | 71 | 95 |
| ramp_fine_excursion (stretch) | ≤ 37 ps | 0 | 0 | 47.86 |
| ramp_cal_failures | ≤ 0  | 0 | 0 | 0 |

The model bench calibrates at trim codes 29 (tt), 27 (ss) and 34 to 35 (ff) over N = 13.53, 16.8 and 20.0, with the ring's gain at vdd/2 from 1.75 to 1.50 GHz/V (tt), 1.27 to 1.12 GHz/V (ss) and 2.39 to 2.02 GHz/V (ff) from -40 to 125 °C. It measures the pump at 41.4, 38.5 and 44.4 µA at code 40 and the divider's delay at 104, 139 and 79 ps. The loop bench locks N = 19.37 at coarse 2, band 11, vtune 343.3 mV (2.31 GHz/V); its largest phase error after the 100 ps step is 124.9 ps, and the static phase offset 200 ns after the step reads -25.3 ps, against -17.7 ps at 300 ns in the run of e0b84ca, because the R1·C1 tail has not finished. At 5.0 GHz the ring takes 0.486 mW of the 0.727 mW, the clock buffer 0.083 mW and the pump 0.081 mW.

![Lock transient at tt](doc/figures/lock_tt.png)

The loop bench places the reference 100 ps early against a grid fitted to the settled divided edges of an open-loop run at the lock voltage (found to 0.2 mV), runs the whole transistor loop for 200 ns at a 3 ps maximum step with the modulator acting through d_cosim, and then runs the model's loop-only scenario from the same state with the same modulator sequence. step_error_pct is the largest difference between the two 4-cycle-mean phase responses after the step, as a percentage of the step. A single loop-bench run before ebb606a, at 2 ps for 300 ns, gave lock_tt 77.4 ns and model_match_tt 5.50%; this run gives 85.4 ns and 6.01%. The step and the length changed together, so their shares are not separated; the final mean is now taken 100 ns earlier on the R1·C1 tail. The settle bench runs every corner at trim code 40, not at the calibrated code.

Bandwidth is the -3 dB point of the closed-loop reference-to-output phase transfer. The model runs each cold start twice from reset, once with a 20 ps step on every reference edge from a fixed cycle after lock and once without, and the difference of the two divided-edge phase records is the pure step response, because the modulator's sequence is the same in both. Its derivative is the impulse response, and its discrete Fourier transform gives the transfer.

### 2.1 CPU and wall time

`make test` used 227.4 core-minutes of CPU (13589 s user and 56 s system, measured with `/usr/bin/time`), over the 200 allowed, and took 4508 s of wall time on 8 cores that it shared with the doubled wire-load and crossing runs; it stands on the pending list (ci-cpu-budget). The CPU time that each bench printed in that run is given below (deck benches print none).

| Bench | CPU time a run (tt, ss, ff) |
|---|---|
| vco, at -40, 25 and 125 °C | 443, 406, 434 s; 492, 446, 486 s; 417, 370, 406 s |
| model | 577, 562, 565 s |
| loop (tt) | 1455 s |
| settle | 389, 412, 462 s |
| cycles | 443, 415, 456 s |
| spur | 250, 232, 271 s |
| power (tt) | 417 s |
| quad (tt) | 125 s |
| logic | 27 s |

The three planted faults took 1155 s of wall time in that run, the model bench's at three corners among them. The last whole `.ci/run`, of revision aef99e2 on a clean clone with an empty HOME and the machine to itself, ended in SIGNOFF OPEN (exit 0) after 2822 s (47.0 minutes) of wall time on 8 cores: 46 of 52 spec items passed in 1730 s, the six open items being jitter and the five flow rows, and all three faults were caught in 1061 s. A second whole `.ci/run`, of 82a2112 (comments and documents changed since aef99e2), alone on the machine, used 203.7 core-minutes of CPU (12177 s user and 43 s system, installs and faults included) in 2790 s of wall time, still over the 200 allowed; it also ended in SIGNOFF OPEN with exit 0 and all three faults caught.

### 2.2 Crossings and doubled wire loads

The crossing runs (`make crossings`) were made on revision ebb606a and are recorded in `doc/crossings.rst`. Every block met its rows at the slow-cold and fast-hot crossings; the preset bench now gives preset_ratio 0.4496 at ss, 0.665 V and -40 °C, where the leakage deck (preset_leak, no row) still does not converge. The vco bench's fine_span_high read 4.442% (at least 4.5%) with ss devices and ff passives. signoff refused the passive crossings of the other six benches because their decks do not name res_scale or cap_scale. Both stand on the pending list.

The doubled wire-load report (`make wireload`) is recorded in `doc/wireload.rst`: every row bench at wire_scale = 2 at every corner, on revision ebb606a and, for the model and settle benches at ss, on e5d1daa, against the run above. No run failed, and every row stays met except the two stretch rows that miss at wire_scale 1 as well (quadrature 4.84°, ramp_fine_excursion 48.3 ps). The largest losses of margin are band_overlap at ff and 125 °C (1.97 points, to 8.94%), spur (up to 4.7 dB), lock_tt (4.1 ns) and local_gain at ff and -40 °C (1.6 points). The divider's delay at ss grows from 139 to 207 ps, past one 5 GHz period, and it still counts every ratio.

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
| `scripts/` | measurement and fitting code (`loopmeas.py`, `modelmeas.py`, `modelfit.py`, `wrdata.py`), the ngspice and model runners, `kitcell.py`, `plot_lock.py` |
| `signoff/` | the configuration, the locked limits, the project's own rows and the pending list |
| `tests/` | pytest tests of the measurements, fits and checkers, Icarus unit benches of the logic, test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the crossing report, figures |
