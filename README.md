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
        bias (constant gm) ──► ib_cp, ib_vco, ib_pre
```

Start-up calibration runs at the middle preset with the divider at ratio 20. Band search raises coarse until the fastest band passes the target, searches the bank, keeps the nearer of two neighbouring bands and ends with a binary search of fine. The trim then counts the divided clock at the low and high presets and sets the pump current so that code × Δf / N meets TRIM_TARGET, which holds the bandwidth near 5 MHz. In lock, track strobes vctrl_monitor every 4096 reference cycles and steps fine by one against the C1 voltage, which keeps the loop centred as temperature drifts. Standby gates the output glitch-free, stops the ring and dividers and refreshes the loop every 50 µs. An exit opens the output gate from a timer (WAKE_OPEN, 150 reference cycles) without waiting for lock.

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

The oscillator was reworked after the run below, and the vco, settle, cycles, spur, power and quad benches were added. Their figures come from single-bench `signoff sim` runs on schematic netlists, given in section 2.1, and from the whole run of fcc464a given after it. The ring's current is now set by resistors from vdd, and a whole run is estimated at about 270 core-minutes, over the 200 allowed. Both stand on the pending list.

The tables give the figures of one whole run of `.ci/run` on a clean clone of revision e0b84ca (`signoff run signoff/mitrel.toml`). Every figure comes from schematic netlists with estimated wire loads, or from the loop model with its parameters measured on those netlists in the same bench at the same corner. Nothing is drawn or extracted.

The rows of the specification that this revision meets are listed below.

| Row (limit) | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| lock_tt, settling from a 100 ps phase step to ±20 ps (at most 300 ns) | 97.7 ns | | | schematic, loop |
| lock_tt_count, divided cycles with a wrong count (0) | 0 of 74 | | | schematic, loop |
| model_match_tt, model against transistors after the step (at most 20%) | 7.27% | | | model and schematic, loop |
| relock, from the exit request at clk_out to 100 ppm (at most 1 µs) | 0.908 µs | 0.904 µs | 0.888 µs | model, model |
| bandwidth_low, least over N = 13.53, 16.8, 20.0 (at least 4 MHz) | 5.08 MHz | 4.79 MHz | 4.93 MHz | model, model |
| bandwidth_high, most over the same ratios (at most 6 MHz) | 5.19 MHz | 4.86 MHz | 5.19 MHz | model, model |
| peaking (at most 2 dB) | 1.14 dB | 1.30 dB | 1.38 dB | model, model |
| spread_jitter, after removing the ideal profile (at most 30 ps) | 5.35 ps | 7.55 ps | 4.00 ps | model, model |
| spread_low and spread_high (0.45 to 0.55%) | 0.4998 to 0.5020% | 0.5000 to 0.5020% | 0.5002 to 0.5023% | model, model |
| logic_failures, logic_cases (0 failures, at least 8 cases) | 0 of 13 | | | RTL with the model at typical parameters, logic |
| reset_unknown (0) | 0 | | | RTL, reset |

The project's own rows are met at every corner they name, except the one calibration refused at ff (see below). They are listed in the next table.

| Row (limit) | tt | ss | ff | Bench |
|---|---|---|---|---|
| fine_span_low, fine_span_high, code 64 to 0 and to 127 (at least 4.5%) | -8.02, +5.77% | -7.12, +4.77% | -10.0, +7.75% | vco_bands |
| fine_monotonic | yes | yes | yes | vco_bands |
| gate_runts, enable swept over a 5 GHz period in 1 ps steps (0) | | 0 | | clock_gate |
| gate_edge (at most 20 ps), gate_duty (45 to 55%) | 11.8 ps, 49.9% | 17.0 ps, 49.7% | 8.7 ps, 50.0% | clock_gate |
| preset_ratio, ΔV / (Icp·R1) at code 40 (within 3% of tt) | 0.4434 | 0.4436 (+0.04%) | 0.4379 (-1.25%) | preset |
| monitor_hi, monitor_lo against vdd/2 (±40 to 60 mV) | +49.6, -50.6 mV | +47.1, -48.1 mV | +52.1, -52.6 mV | monitor |
| monitor_kickback (at most 100 µV), monitor_decision (at most 1 ns) | 2.4 µV, 0.075 ns | 1.8 µV, 0.100 ns | 3.3 µV, 0.057 ns | monitor |
| ramp_cal_failures, calibrations refused at a ramp's start (0) | 0 | 0 | 1 (at 125 °C) | model |
| ramp_lock_losses (0) | 0 | 0 | 0 in the two ramps run | model |
| fine codes reached in the ramps (1 to 126) | 58 to 73 | 57 to 92 | 64 to 107 in the two ramps run | model |
| ramp_fine_excursion, stretch (at most 37 ps) | 90.2 ps | 83.8 ps | 82.0 ps in the two ramps run | model |

At ff the ring's gain at vdd/2 falls from 3.65 GHz/V at -40 °C to 1.35 GHz/V at 125 °C, so a calibration at ff and 125 °C needs a trim code near 78 and is refused with cause 4. The rows of that ramp stay on the pending list with this reason, and the ring's gain over temperature is mended with the vco bench. The fine step is 0.107% at 25 °C, larger than the planned 0.08% so that fine spans +4.5% at ss, and one step moves the output phase by up to 90 ps.

The calibration and the measured blocks behind the model rows are given below, all from the model bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim code at N = 13.53, 16.8, 20.0 | 40, 40, 41 | 49, 50, 51 | 29, 29, 30 |
| Ring gain at vdd/2, -40, 25, 125 °C (GHz/V) | 2.47, 1.61, 1.04 | 1.54, 1.08, 0.77 | 3.65, 2.28, 1.35 |
| Pump current at code 40 | 41.4 µA | 38.5 µA | 44.4 µA |
| Detector reset pulse | 56.1 ps | 79.7 ps | 40.8 ps |
| Preset source resistance into C1 | 12.2 kΩ | 15.2 kΩ | 9.5 kΩ |
| First divided edge after en_div | 4 periods + 127 ps | 4 periods + 166 ps | 4 periods + 99 ps |

The loop bench gives these figures at tt.

| Figure | Value |
|---|---|
| Lock setting for N = 19.37 (4.8425 GHz) | coarse 1, band 18, fine 64, vtune 326.0 mV |
| Oscillator gain at the lock setting | 1.71 GHz/V |
| Largest phase error from the final value | 118.0 ps |
| Static phase offset at 300 ns (the model reads -11.0 ps by the same measure, with no detector offset) | -17.7 ps |

The loop bench places the reference 100 ps early against a grid fitted to the settled divided edges of an open-loop run at the lock voltage (found to 0.2 mV), runs the whole transistor loop for 300 ns with the modulator acting through d_cosim, and then runs the model's loop-only scenario from the same state with the same modulator sequence. step_error_pct is the largest difference between the two 4-cycle-mean phase responses after the step, as a percentage of the step. The run uses a 2 ps maximum step. At 1 ps the open-loop frequency moved by 0.03%, and the closed loop has not been run at 1 ps.

![Lock transient at tt](doc/figures/lock_tt.png)

Bandwidth is the -3 dB point of the closed-loop reference-to-output phase transfer. The model runs each cold start twice from reset, once with a 20 ps step on every reference edge from a fixed cycle after lock and once without, and the difference of the two divided-edge phase records is the pure step response, because the modulator's sequence is the same in both. Its derivative is the impulse response, and its discrete Fourier transform gives the transfer. In a development run with hand-written typical parameters (not measured), the continuous-time loop with the same filter, pump current and gain gave 5.232 MHz and 1.128 dB at N = 20 against 5.250 MHz and 1.130 dB from the model.

The CPU time of each bench in that run is given below. The deck benches do not print their own CPU time, so for them the table gives the duration of the single-threaded ngspice run from its files.

| Bench | CPU time a corner |
|---|---|
| loop (tt) | 2486 s |
| model | 587, 567 and 555 s at tt, ss and ff, of which 314 to 356 s are block measurements |
| vco_bands | 528, 493 and 564 s (run duration) |
| clock_gate | 149, 137 and 131 s (run duration) |
| monitor | 131, 129 and 128 s (run duration) |
| preset | 26, 26 and 29 s (run duration) |
| logic | 26 s, and 26 s again for its planted fault |
| reset | 0.1 s |

CI's wall time for `.ci/run` on 8 cores was 44.1 minutes (2646 s), with another run of `.ci/run` sharing the machine for its first 15 minutes, and its CPU time was 109 core-minutes, the loop bench's 2545 s included. Every other row of the specification is still open and is printed from `signoff/pending` with its reason.

### 2.1 Single-bench runs on the reworked oscillator

Each figure below comes from one `signoff sim signoff/mitrel.toml BENCH --corner C` run on schematic netlists with the reworked ring, worst over the temperatures the bench ran.

| Figure (limit) | tt | ss | ff | Bench |
|---|---|---|---|---|
| out_low, lowest setting at 0.20 V (at most 3.4 GHz), -40/25/125 °C | 1.72 GHz | 1.18 GHz | 2.52 GHz | vco |
| out_high, highest setting at vdd - 0.20 V (at least 5.0 GHz) | 10.35 GHz | 7.45 GHz | 14.15 GHz | vco |
| band_overlap, least adjacent overlap (at least 3%) | 10.40% | 9.06% | 10.97% | vco |
| band_tuning, least tuning of a band (at least 8.5%) | 12.20% | 11.18% | 12.98% | vco |
| local_gain, worst against the trim presets' average (at most 8%) | 4.53% | 5.29% | 4.07% | vco |
| fine step, span from code 64 (at least ±4.5%) | 0.097 to 0.101%, -6.44/+5.84% | 0.090 to 0.094%, -5.95/+5.53% | 0.100 to 0.104%, -6.69/+6.04% | vco |
| lock, settling with behavioural ring and dividers (at most 300 ns) | 77.5 ns | 181.5 ns | 85.3 ns | settle |
| model_match (at most 20%) | 6.02% | 3.99% | 5.66% | settle |
| lock_count, lock_sign (0) | 0, 0 | 0, 0 (earlier ring) | 0, 0 (earlier ring) | cycles |
| spur, worst of nominal and 8 seeds (at most -35 dBc) | -108.9 dBc | -108.6 dBc | -105.5 dBc | spur |
| power at 5.0 GHz (at most 16 mW) | 0.726 mW | | | power |
| quadrature, stretch (at most 3°) | 3.35° | | | quad |
| lock_tt, model_match_tt | 77.4 ns, 5.50% | | | loop |
| relock, bandwidth, peaking | 0.90 µs, 5.16 to 5.20 MHz, 1.14 dB | 0.864 µs, 5.12 to 5.13 MHz, 1.43 dB | 0.872 µs, 5.09 to 5.15 MHz, 1.36 dB | model |
| trim codes at N = 13.53, 16.8, 20.0 | 29, 29, 29 | 27, 27, 27 | 34, 34, 35 | model |

A whole `.ci/run` of revision fcc464a on a clean clone with an empty HOME ended in SIGNOFF OPEN (exit 0) after 4294 s of wall time on 8 cores, with all three planted faults caught (1405 s of that run). On schematic netlists it gave lock 77.5, 181.5 and 85.3 ns, model_match 6.02, 3.99 and 5.66%, lock_count and lock_sign 0, and spur -108.96, -108.66 and -105.61 dBc (tt, ss, ff). It gave power 0.726 mW at tt and out_low at most 2.52 GHz, out_high at least 7.46 GHz and band_overlap at least 9.06% over every corner at -40 and 125 °C. Its CPU time was not summed; the estimate of about 270 core-minutes stands on the pending list.

The crossing runs (`make crossings`) were made once on revision 12d937a, on schematic netlists, and are recorded in `doc/crossings.rst`. Every block met its rows at the slow-cold and fast-hot crossings except the preset bench, whose operating point does not converge at ss, 0.665 V and -40 °C. The vco bench's fine_span_high read 4.447% (at least 4.5%) with ss devices and ff passives. signoff refused the passive crossings of the other six benches because their decks do not name res_scale or cap_scale. All three stand on the pending list. The doubled wire-load run (`make wireload`) has not been made.

The settle bench runs every corner at trim code 40, not at the calibrated code. The cycles bench ran at ss and ff only on the earlier ring. The CPU time of one run was 460 to 640 s for vco, 325 to 428 s for settle, 417 to 564 s for cycles, 222 to 255 s for spur, 570 s for power, 114 s for quad and 2477 s for loop.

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
