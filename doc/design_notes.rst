===================
Mitrel design notes
===================

1 Failures met in design
========================

Each note gives what failed, its cause and the fix. Every figure is from a schematic run at the typical corner unless the note names another corner. The runs are the block benches named in each section's first sentence, made on the version of the circuit that the note describes during design, so a figure before a fix has not been rerun on the current circuit.

1.1 Bias, detector, pump and filter
-----------------------------------

Runs: the pfd, pump, pump_lock and preset benches, and their runs at ss, ff and the two crossings.

- **Trailing device comments.** A ``*`` after an element line is not a comment in ngspice, and the netlist failed with "unknown parameter (*)". Device comments use ``$``.
- **Reset pulse too wide.** The first pfd, on RVT devices with 2 fF of delay load, gave an 86 ps reset pulse. LVT logic and an SLVT delay stage with 1.35 fF bring it to 56 ps at tt, 79 ps at ss and 41 ps at ff.
- **Starved trim DAC.** NMOS bit switches and an enable switch in the current path left about 0.33 V of gate drive, so code 40 gave 23 µA. Each bit is now switched at its gate, with no switch in series with the current.
- **Replica amplifier with NMOS inputs.** The pair's tail rose to its load node at the top of the window, the replica node drifted 13 mV from vctrl and the mismatch reached 3.2% at 0.5 V. The input pair is SLVT PMOS.
- **Replica amplifier output swing.** A plain PMOS-input stage could not drive vbp above its tail at low common mode, and at 125 °C with code 16 the mismatch was 5 to 9%. The pair currents are mirrored to the output, so vbp swings over most of the supply.
- **Source headroom at ss and 125 °C.** At code 63 a 16-fin source with 4-fin switches ran out of headroom at the top of the window (17 to 32% mismatch). The source is 32 fins of LVT with 8-fin switches, and the replica is scaled to match.
- **Tri-state leakage.** With only vbn clamped, the DAC current flowed into the clamp and held vbn tens of mV up, so 104 nA leaked. ib_cp is pulled to vdd while en is low.
- **Operating point at ss and -40 °C.** Several nodes are held only by femtoamps of leakage and the DC solution failed in the preset, pfd and pump_lock benches. Those decks place a shunt of 1e11 to 1e14 Ω on every node, which moved no figure at tt by more than 0.1%. The preset bench at ff and -40 °C also failed with vctrl floating, and starts from the middle preset.
- **Values across ngspice resets.** Vectors do not survive ``reset``, and ``$v.txt`` is read as a variable named ``v.txt``. Control blocks carry values in ``set`` variables and read earlier plots as ``{$plot}.vector``.

1.2 Oscillator and clock buffer
-------------------------------

Runs: the vco_bands bench at tt, ss and ff, and hand decks of the oscillator alone.

- **Coarse steps too small.** With one inverter per stage and coarse switching only starving legs, 1.5x current steps gave 1.26, 1.19 and 1.14x in frequency, because a lightly starved ring is partly limited by its own inverter devices. Each coarse slice has its own inverter devices, switched at the starving gates, and the steps are about 1.5x.
- **Fast corner above the low limit.** With 1.5x steps from the base, the lowest setting at ff and -40 °C measured 3.41 GHz. The base slice was cut from 40 to 34 fins and the coarse0 slice raised from 20 to 26, so coarse 00 is 0.57 of coarse 01 and the lowest setting at ff is 2.85 GHz (bench with a resistor-fed ib_vco, not the bias cell).
- **Tuning headroom.** The enable switch sat in the tuning device's drain and the diode was a 4-fin LVT, so the tuning device left saturation above about 0.4 V. The enable moved below the degeneration resistor and the diode is SLVT.
- **Gain linearity.** A degenerated SLVT transconductor gave local gains 13% off the average over vdd/2 ± 70 mV, because the ring's frequency against current compresses. A 12-fin LVT tuning device with 6 kΩ offsets that compression, and the local gain is within 5.9% of its average.
- **Floating capacitor plates.** An off capacitor floated and pumped its own bias through the off switch, so the frequency depended on history and two runs disagreed by 0.5%. PMOS switches to vdd are driven by the band pin, and the open plate is pulled low through a resistor from the inverted band bit.
- **Uneven bank steps.** The steps at the upper code transitions (15 to 16, 23 to 24, 27 to 28) were 3.5 to 3.9% against 2 to 2.7% elsewhere, from the fixed wire and switch load of the small bits. The capacitors were re-weighted from a fit of period against the band bits (C0 +8.5%, C4 -5%), and the least overlap rose from 3.9% to 5.0%.
- **Slow output edges at ss.** The buffer gave 23.7 ps edges at ss. Its last stage went from 32/24 to 40/30 fins, which gives 19.6 ps at ss.
- **Bench settling.** A 20 kΩ vtune source and 50 fF of bias decoupling left a 0.25 ns time constant that biased 1 ns measuring slots. Decoupling is 20 fF, the bench source 2 kΩ, vtune steps one level at a time, and the second run waits 3 ns for start-up.
- **Failed measurements.** Slots too short for two rising edges made a .meas fail, which voids a run, and failed slots left index values in the table. The second edge is searched past the slot with a one-period fallback, and vectors start at zero.
- **Unscaled bench wire loads.** The bench's 1 fF output loads lacked wire_scale, so the doubled-load run was refused. They carry ``{1f*wire_scale}``.

1.3 Divider chain
-----------------

Runs: the divider bench at tt, ss, ff, the two crossings and doubled wire loads, and hand decks of div2 alone.

- **Ratioed keepers.** A 1-fin keeper fought a 1-fin driver through the slave transmission gate, so an internal node of retime sat at 0.24 V, the divided clock never rose and counter bits stuck. A longer channel barely weakens these devices (43 µA at 20 nm, 25 µA at 80 nm). The keepers are clocked and turn off while the slave writes.
- **Quadrature skew of div2.** With the enable device in the master stack only, the phase spacing at 9 GHz was 97.6 and 124.6 ps. A matching enable device in the slave stack gives 111.0 and 111.2 ps.
- **div2 speed with doubled wire loads.** At tt with wire_scale = 2 the first stage failed at 9 GHz and the chain divided by 8. The write stack went from 4/6/8 fins (data, clock, enable) to 8/8/12, and div2 alone divides to 11 GHz at tt with doubled wires. It still fails at 9 GHz at ss with doubled wires (6 count errors), which the doubled wire-load report must carry.
- **Swapped phases in the core.** The core first wired the second div2 as p0 p90 p180 p270 onto i ib q qb, so "p90" was the complement of p0. The overlap window never opened, and the stand-in prescaler gave 2.06, 3.93 and 3.07 output periods instead of 4 and 5. The core wires i, q, ib, qb to p0, p90, p180, p270.
- **Bench input timing.** A guessed first divided edge (1.0 ns) put the m/s change ahead of it, so the first cycle loaded the wrong ratio. The edge time was measured, and the checker flags an input change less than 100 ps after a divided edge.
- **Operating point at -40 °C.** Nodes between two off devices in a stack float and the DC solution failed at tt and ff at -40 °C, where rshunt did not help the whole chain. The divider bench starts with uic and en low for the first 300 ps.
- **Trap stalled at ss.** With a 2 ps step the time step collapsed at 15.6 ns on a falling clock edge while the source drove gates directly. Bench sources drive through 100 Ω (clock) and 1 kΩ (enable).
- **Checker too strict.** Saved data repeats a time point at a 2 ps step, which the checker first refused as garbled. Repeated points are accepted and only time running backwards fails. A start-up crossing of retime's output under uic was counted as a cycle, so divided edges ahead of the first prescaler edge are ignored.
- **Logic slips found before simulation.** The counter's AOI21 pull-up had its series and parallel devices swapped, and the counter flops' preset polarity was inverted, because the bits are read at the complement output.

1.4 Modulator and closed loop
-----------------------------

Runs: the loop bench with stand-ins and with transistors at tt, the open-loop runs inside it, and the modulator's Icarus self-check.

- **Co-simulation stalled.** With the kit's extracted BUFx2, d_cosim runs stalled below 0.1 ns and the operating point failed, from the cell's parasitic network. The bench's cell extraction shorts its resistors and drops its capacitors.
- **$isunknown in Icarus 13.** ``$isunknown({m, s})`` in an automatic task returned 1 for known values, so the modulator's self-check failed every cycle. It tests ``(^{m, s}) !== 1'bx``.
- **Stand-in oscillator at the operating point.** ``u(time)`` is 1 at the operating point, so the stand-in phase integrator started at 2.4e15 cycles. It uses ``u(time - 1f)``.
- **Repeated wrdata times.** At 9 digits wrdata printed equal times late in the run. The run folder's start-up file sets numdgt=12.
- **Reference placed on the first divided edge.** The modulator's running error puts the locked position about 77 ps from the first divided edge, so a reference 100 ps from that edge barely moved the loop. The reference is placed 100 ps from the mean of the divided edges.
- **Detector started undefined.** With en_pfd high at the operating point, up and dn sat at 0.648 V, dn then stuck high and vctrl fell 48 mV. The loop bench raises en_pfd only at the wake step.
- **Gate leakage through R3.** The oscillator input leaks enough to drop about 0.3 mV across R3, so forcing both vctrl and vtune was inconsistent. Only vtune is set, and vctrl follows.
- **Step check of the loop bench cut short.** The open-loop run at a 1 ps step stopped with "timestep too small" at a reference edge near 11 ns, even with that edge moved. The 2 ps step is therefore supported only by the open-loop frequency over 3 to 11 ns, which moved 0.03% (4.844137 against 4.842659 GHz). A full 1 ps comparison of the closed loop has not been run.
- **Time step collapse in the closed loop.** Two whole-loop runs stopped with "timestep too small" at 2.5e-24 s, 273 ns in with trouble at the reference source's branch and 129 ns in at the trim0 source's branch. Both sources drive gates only, so their branch currents are picoamps, near the default abstol of 1 pA. That is taken as the likely cause, because the failure did not depend on the step size, but it has not been shown apart from the fix. The reference source drives its inverter through 200 Ω with 40 ps edges, and the loop decks set abstol to 100 pA and allow 30 iterations a time point.
- **Reference half an edge late.** The bench measured the reference driver's delay from the source's mid-rail crossing but placed the pulse by its start, so the reference came half a source edge (10 ps) later than intended and the phase step was not the stated 100 ps. The pulse start is moved back by half its edge (``REF_EDGE / 2`` in the loop bench).
