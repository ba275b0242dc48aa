=====================================
Mitrel design review of the loop plan
=====================================

1 Findings
==========

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each finding below was worked through a concrete case, and the plan was fixed before any circuit was drawn. No limit was eased. The last column names the test or run that covers the finding, and says plainly where that run does not exist yet. The figures in the failing cases are the reviewers' hand calculations on the plan, not simulations.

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
     - Not run yet. The vco bench over every coarse setting, corner and temperature end (rows out_low, out_high) does not exist yet; vco_bands covers one coarse setting at tt.
   * - 2
     - Overlap of the top bands: a binary bank's top step is the largest, and at 0.665 V the overlap fell to about 2%.
     - high
     - Smaller bank span, at least 8% tuning per band at 0.665 V, 4% design overlap at both temperature ends.
     - Partly: vco_bands reports the least overlap over all bands at one coarse setting at tt. The row band_overlap at every corner and both temperatures does not exist yet.
   * - 3
     - Presets drift out of the window: an ib_pre × R middle preset reached 0.47 V at ss and 125 °C.
     - high
     - Middle preset vdd/2 from a resistor divider; trim presets vdd/2 ± ib_pre·R_t/2; neighbour comparison in band search.
     - Partly: the preset bench measures the three presets at tt. The corner and crossing runs and the model's calibration do not exist yet.
   * - 4
     - Relock after a long standby: vctrl droops 14 mV/ms and the ring drifts 0.3%/K, so relock failed after about 1.3 ms.
     - high
     - Refresh every 50 µs in standby; pfd held in reset; ring started before the divider is released; pump enabled on the first divided edge.
     - Not run yet. The model bench (row relock), the wake bench and the logic-bench refresh case do not exist yet.
   * - 5
     - Replica amplifier headroom: an RVT complementary input pair is dead between about 0.27 and 0.40 V at 0.665 V.
     - medium
     - LVT or SLVT inputs, or a topology that spans the window.
     - The pump bench sweeps vctrl over the window at 0.7 V and 0.665 V at tt and reports the worst up/down mismatch. The slow-and-cold crossing is not run yet.
   * - 6
     - CPU budget: the whole transistor loop takes 40 to 60 minutes and repeated sweeps pushed CI past its limit.
     - medium
     - Loop starts first and is budgeted honestly; sweeps run once per bench in one ngspice session; faults on short benches; CPU times recorded.
     - The loop bench prints cpu_s and the README records it with CI's wall time.
   * - 7
     - Preset accuracy of the lock run: 1.5 mV of vctrl start error leaves an 18 ps/mV phase tail decaying with R1·C1.
     - high
     - Lock voltage found to 0.2 mV by an open-loop oscillator run on the real loads; transistors and model start from it.
     - The loop bench (rows lock_tt, lock_tt_count). The model half (row model_match_tt) does not exist yet.
   * - 8
     - Trim gain against local gain: a local gain 0.6 times the average gave 2.9 MHz.
     - high
     - ±8% linearity budget over the middle ±70 mV, 2048-cycle count gate, codes 16 to 63, ±15.7% error budget.
     - Partly: vco_bands reports the local gain near the middle of the window at tt. The model bench's bandwidth rows do not exist yet.
   * - 9
     - Calibration not testable in the model: no preset path, and presets applied at once.
     - medium
     - Preset voltages and source resistance measured per corner and modelled; sequencer waits five time constants; a logic case with too short a wait must fail.
     - Partly: the preset bench measures the source resistance at tt. The model and logic benches do not exist yet.
   * - 10
     - Double move in phase_select: a held swallow request moves the selection at every later phase edge and the prescaler stalls.
     - medium
     - One move per request, re-armed by the output's rising edge; the counter path budgeted against one output period.
     - The divider bench (exact 4 and 5 periods for 0 to 3 swallows in a row and back-to-back across a load, at 5 GHz and 9 GHz) and the loop bench's count_errors. The cycles bench at every corner does not exist yet.
   * - 11
     - Slow slips missed by lock detection: a slip of less than one count a window is never flagged.
     - medium
     - The count difference accumulates across windows.
     - Not run yet. The logic bench's slow-slip case does not exist yet.
   * - 12
     - Concurrent assertions: Icarus 13 rejects assert property.
     - low
     - Immediate assertions only.
     - Not run yet for the model, which does not exist yet. The modulator builds in Icarus in CI.
