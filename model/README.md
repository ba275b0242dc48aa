# Mitrel loop model

## 1 Design

The model is real-number SystemVerilog for Icarus Verilog 13 (`-g2012`), event-driven, with immediate assertions only. `mitrel_analog.sv` holds the analog loop and `mitrel_model.sv` closes it around the real logic of `rtl/` (mitrel_ctrl) with a 250 MHz reference source. `mitrel_loop.sv` runs the analog loop with fixed codes and `rtl/mash2.sv` alone, for the comparison with the transistor loop.

Events are the reference edges, the divided edges, code and enable changes, strobes and the gate opening. Nothing happens per oscillator edge. Between events the filter (states vctrl, nz and vtune) is evaluated in closed form from the eigen decomposition of its state matrix, closed or with the preset switch on. The oscillator phase is the integral of the tuning table of the active coarse setting, linearised at the start of each segment and scaled by the band bank and the fine code, interpolated piecewise between -40, 25 and 125 °C. The pump current and the preset voltages are interpolated between the same temperatures, because they follow ib_cp and ib_pre. The next divided edge is found by a Newton step on that phase integral, N = 4M + S output periods after the previous terminal count, and the retimed div_clk follows P_T_DIV later.

A pfd comparison shorter than 0.5 ns is delivered as two charge packets at the centres of the up and dn pulses, which both end P_T_RESET after the later edge. Longer comparisons run as a pump current in the closed form. With the pump disabled its leakage P_I_LEAK flows into vctrl, and with en_pfd low the detector is held in reset. The monitor compares nz with its two thresholds on the rising edge of strobe, and its outputs are valid P_T_MON later. The output gate takes en_buf on the second falling edge of the ring and opens on the next rising one, so clk_out always starts with a whole pulse.

The assertions stop the run with `$fatal` when vctrl leaves the rails, when M and S ask for a ratio outside 12 to 22 or change within one output period before a counter load, when an enable rises before the one it depends on (en_vco and en_cp need en_bias, en_div needs en_vco, en_pfd needs en_div, en_buf needs en_vco), when a preset is applied with the loop closed, and when the filter data does not rebuild the state matrix from R and C.

## 2 Parameters

The parameters come from a generated include, one a corner (`params_<corner>.svh`, written by `scripts/modelfit.py`). Icarus has no unpacked array parameters, so scalars are `localparam` and tables are module-level `real` arrays with initialisers. All values are in SI units. The table lists them.

| Name | Meaning |
|---|---|
| P_VDD, P_TEMP_NOM, P_F_REF | supply, corner temperature (°C), reference frequency |
| P_R1, P_C1, P_C2, P_R3, P_C3 | filter elements with the corner's scale |
| P_R_PRE; P_V_PRE_LO, P_V_PRE_MID, P_V_PRE_HI | preset source resistance into vctrl; presets 01, 10, 11, per temperature |
| P_LAMBDA_CL, P_V_CL, P_VINV_CL | eigenvalues, eigenvectors (columns, row-major) and inverse, loop closed |
| P_LAMBDA_PR, P_V_PR, P_VINV_PR | the same with the preset switch on |
| P_ICP [0:191], P_ICP_MISMATCH | pump current, index temperature × 64 + trim code; 2 (Iup - Idn) / (Iup + Idn) |
| P_I_LEAK, P_T_RESET | current into vctrl with the pump disabled; detector reset pulse |
| P_TEMPS, P_VT_START, P_VT_STEP, P_VT_POINTS | temperatures of the tables; tuning grid (20 mV or finer) |
| P_F_TAB | frequency at band P_BAND_REF and fine 64, index (coarse × 3 + temperature) × points + point |
| P_BAND_REF, P_C_FIXED, P_C_BIT | band of the table; fixed and per-bit bank capacitance (a bit at 0 connects its capacitor) |
| P_FINE_STEP | relative frequency change per fine code, per temperature |
| P_T_VCO_START, P_T_BIAS | ring start after en_vco; bias start after en_bias |
| P_T_DIV | terminal count's oscillator edge to the div_clk rising edge |
| P_WAKE_PERIODS, P_T_WAKE | output periods and delay from en_div to the first divided edge |
| P_VMON_HI, P_VMON_LO, P_T_MON | monitor thresholds on nz; strobe to valid outputs |
| P_T_BUF | oscillator edge to clk_out edge |

The state matrix, with x = [vctrl, nz, vtune] and the current i into vctrl, is given below. The preset mode subtracts 1/(R_PRE C2) from its first element and adds V_preset / R_PRE to i.

```
dx/dt = A x + [1/C2, 0, 0]' i
A = [ -(1/R1 + 1/R3)/C2   1/(R1 C2)    1/(R3 C2)
       1/(R1 C1)          -1/(R1 C1)   0
       1/(R3 C3)           0          -1/(R3 C3) ]
```

## 3 Scenarios

`scripts/model_run.py FOLDER SCENARIO PARAMS [+plusarg ...]` compiles and runs one scenario in its own folder (within one bench, a scenario whose top, sources and parameters match an earlier one reuses its compile) and fails on a compile error, an assertion, a time-out or a missing output. The scenarios are listed below.

| Scenario | Run |
|---|---|
| cold | reset, N_INT and FRAC written, calibration and lock; from the second strobe after lock 4096 reference cycles are recorded, and with `+step_ps` every reference edge from the 257th on is moved by the step |
| spread | cold start and lock, spread_en set, 18000 cycles recorded from 2000 cycles later |
| standby | cold start and lock, standby entered, then an exit 6 cycles before the second refresh would start; 2048 cycles recorded from 64 cycles before the exit |
| ramp | cold start at `+temp`, temperature linear to `+ramp_a` in `+ramp_ms` (2) and back, then to `+ramp_b` and back; fine-step windows recorded |
| drift | cold start at `+temp`, temperature linear to `+ramp_a` in `+ramp_ms`, strobes until one leaves fine unchanged, then the window of cold with `+step_ps` |
| loop | `mitrel_loop`: fixed codes, filter voltages and first divided edge, mash2 from reset, reference edges at a given lead |

The plusargs are given in the table below.

| Plusarg | Meaning |
|---|---|
| `+ratio=R` or `+n_int=I +frac=F` | division ratio (19.37 by default) |
| `+temp=C`, `+ramp_a=C`, `+ramp_b=C`, `+ramp_ms=T` | temperatures and ramp time |
| `+step_ps=P` | reference phase step (positive is later) |
| `+wake_first_edge=K` | first divided edge after every divider release K output periods later than measured |
| `+refresh=`, `+gate=`, `+preset_wait=`, `+trim_target=`, `+wake_open=` | register values written before the run |
| `+ref_ppm=P` | reference frequency offset |
| `+clkout` | clk_out toggles (an event per output edge) |
| `+exact_pump` | every pump pulse as a current, for checking the charge packets |
| `+coarse= +band= +fine= +trim= +vctrl= +nz= +vtune= +t_div0_ns= +ref_t0_ns= +ref_lead_ps= +cycles=` | loop-only start |

## 4 Outputs

Each file has a header line naming its columns. Times are in seconds and phase in oscillator cycles since time 0. The output's delay against an ideal clock is the phase over the nominal frequency with its sign reversed. The files are listed below.

| File | Line | Columns |
|---|---|---|
| summary.txt | `name = value` | codes, start and end temperature, fail cause, calibration and lock times, lock voltage, step and exit times, gate opening, fine codes reached, lock losses |
| ref.txt | reference cycle of a recorded window | k, nominal edge time, phase, frequency, last comparison error, fine, gate open |
| div.txt | pfd comparison | index, divided edge, reference edge, error, ratio loaded at that divided edge |
| events.txt | event | time, kind (locked, cal_done, fail, fine, recal, standby, refresh, exit, gate, temp), value |
| steps.txt | reference cycle after a fine change | window, k, nominal time, phase, frequency, fine, temperature |

`scripts/modelmeas.py` computes every figure from these files: bandwidth and peaking from the step pair (cold or drift), spread deviation and jitter, relock time, and the ramps' lock losses, fine codes and largest fine-step excursion.

## 5 Accuracy and CPU

The charge packets were checked against `+exact_pump` on 400 loop-only cycles from a 100 ps phase step, where the divided edges differed by 0.018 ps at most. With the example parameters at N = 20 the step pair gave 5.250 MHz and 1.130 dB, against 5.232 MHz and 1.128 dB from the continuous-time linear loop with the same filter, pump current and local oscillator gain. At tt with example parameters (not measured), every scenario together took 225 s of CPU on the shared design machine: 2.1 to 2.6 s for each of the six cold-start runs, 4.0 s for the spread, 2.5 and 2.8 s for the two standby exits, and 50.6, 101.1 and 49.9 s for the ramps from -40, 25 and 125 °C (16 ms of loop time, about 50 µs a reference cycle with the logic). The per-cycle steps of the analog loop are now macros rather than tasks, because every task call starts a thread in Icarus, and the scalar flags live in the state array. That took the loop model from about 205k to 169k instructions a reference cycle, and a short ramp from 13.8 and 14.9 s to 11.8 and 10.7 s (single runs on a shared machine). The ramps are still about 80% of the model's CPU, and the time left a cycle is mostly Icarus reading scalar signals in the logic and the testbench. The three ramp runs are independent and can run in parallel.
