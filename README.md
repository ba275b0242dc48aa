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

The table gives the figures measured so far at the typical corner (tt, 0.70 V, 25 °C). All of them come from schematic netlists with estimated wire loads; nothing is drawn or extracted. The loop figures come from the `loop` bench in a run of `.ci/run` on a clean clone of revision 3aa1593 (its circuits and benches differ from this revision's only in comments), and the block figures from `make benches` (`signoff sim signoff/mitrel.toml BENCH --corner tt`) on the same sources.

| Figure | Value | Run | Source |
|---|---|---|---|
| Phase settling from a 100 ps error to ±20 ps (row lock_tt, limit 300 ns) | 89.4 ns | loop, CI | schematic |
| Largest phase error from the final value | 113.9 ps | loop, CI | schematic |
| Divided cycles with a wrong count (row lock_tt_count, limit 0) | 0 of 99 | loop, CI | schematic |
| Lock setting for N = 19.37 (4.8425 GHz) | coarse 1, band 18, vtune 323.3 mV | loop, CI | schematic |
| Oscillator gain at the lock setting | 1.73 GHz/V | loop, CI | schematic |
| Loop bench CPU time (2 ps step, 549 devices) | 2543 s | loop, CI | schematic |
| Band range at coarse 01 (band 0 at 0.20 V to band 31 at 0.50 V) | 3.23 to 7.20 GHz | vco_bands | schematic |
| Least overlap of adjacent bands, least tuning of a band | 5.54%, 8.22% | vco_bands | schematic |
| Oscillator gain near 4.84 GHz, local against average | 1.72 GHz/V, 5.9% | vco_bands | schematic |
| Oscillator and buffer power near 4.88 GHz | 0.41 mW, 0.07 mW | vco_bands | schematic |
| Clock buffer edge and duty cycle into 20 fF | 13.5 ps, 49.5% | vco_bands | schematic |
| Divider count errors at 5 GHz and 9 GHz, glitches | 0, 0, 0 | divider | schematic |
| Swallow request margin at 5 GHz | 127 ps | divider | schematic |
| Detector reset pulse, dead zone | 55.8 ps, none | pfd | schematic |
| Pump current at codes 16, 40, 63 | 17.2, 41.4, 62.8 µA | pump | schematic |
| Worst up/down mismatch over 0.20 V to vdd - 0.20 V, at 0.70 V and 0.665 V | 0.26%, 0.25% | pump | schematic |
| Static phase offset at lock (trim 40) | -5.1 ps | pump_lock | schematic |
| Presets low, middle, high | 0.301, 0.350, 0.396 V | preset | schematic |
| Bias power, start-up time | 42.8 µW, 0.17 ns | preset | schematic |

CI's wall time for `.ci/run` on 8 cores was 44.5 minutes (2667 s), most of it the loop bench. Every other row of the specification is still open and is printed from `signoff/pending` with its reason.

The loop bench (`benches/loop.py`) first picks the coarse setting and band for N = 19.37 from short oscillator runs on the real loads, then finds the lock voltage to 0.2 mV by a secant search over open-loop runs of the oscillator, buffer and divider chain. The closed-loop run starts the whole core from that voltage with the modulator acting through d_cosim, pump trim 40 (about 40 µA) and the reference placed 100 ps early against the locked divided edges. The phase error is taken at every divided edge, less the modulator's own accumulated quantization offset, and the settling time is the start of the last stretch in which its 4-cycle mean stays within 20 ps of the mean of the last 16 cycles. The run uses a 2 ps maximum step. At 1 ps the open-loop frequency moved by 0.03%, but that comparison ended at 11 ns with a time step failure, and the closed loop has not been run at 1 ps (doc/design_notes.rst).

![Lock transient at tt](doc/figures/lock_tt.png)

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
| `tests/` | pytest tests of the measurements, fits and checkers, Icarus unit benches of the logic, test inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | design review table, design notes, figures |
