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
- **Preset step against the pump.** ΔV / (Icp·R1) at code 40 was 0.4095, 0.3804 and 0.4181 at tt, ss and ff (preset bench with the pump added), -7.1% and +2.1% against tt. The pump side held within 1.6%, but the preset currents were short (the 5 µA source gave 0.92, 0.82 and 0.96 of ib_pre/2), because each side passed two 1-fin switches in series and left the 40 nm source 0.15 to 0.19 V. One decoded 4-fin SLVT switch a side and 80 nm mirrors give 0.4434, 0.4436 and 0.4379 (+0.04% and -1.25%).
- **Preset bench at ff.** With the pump added the operating points at -40 °C failed at the pump's trim gates and in the bias start-up run. The deck sets itl1 = 1000 beside the shunts, the pump shares en with the bias, and the start-up run starts from uic.
- **Monitor hysteresis.** The first vctrl_monitor drove a NAND SR latch straight from the StrongARM outputs. The latch's load depends on its state, so the comparator favoured its last decision (+56.1 and -54.1 mV against taps at +49.5 and -50.4 mV, monitor bench at tt). An inverter on each comparator output gives an equal load whatever the state, and a NOR latch follows. The thresholds are now +49.6 and -50.6 mV.
- **Monitor bench time step.** A strobe driver fed through 1 kΩ into a bare gate made a 0.1 ps pole, and the run stopped with "timestep too small". At ff the run also stopped at a 5 ps step whatever the tolerances. The pulse source drives the driver gates directly and the bench runs at 2 ps.
- **Pump current offset (left as it is).** Icp is about 1.73 µA + 0.969 µA × code at vdd/2 (17.24 µA at code 16, 62.80 µA at code 63, pump bench at tt). The trim slices sit at a higher drain voltage than their reference, and the diode's drain sits at vbn while the output sinks sit near vctrl. A cure needs a regulated or cascoded diode, which moves the pump's match, headroom and spur at every corner, so the model uses the measured current against code and the trim's target absorbs the offset at tt.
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

- **Fine DAC leakage at ss.** The first fine DAC (two 1:8 mirror steps, 77 nA unit, LVT) was not monotonic at ss (-0.065% at 63 to 64), because an off LVT slice leaks 2.7% of its current at 125 °C and the diode node moved by 1.3 mV between those codes. RVT slices and a 7:32 second step with 4.3 µA in the diode (135 nA unit) make every carry monotonic at every corner.
- **Fine step larger than planned.** The ring's frequency moves only 0.28 to 0.40 times as fast as its nbias current, the top of the code range compresses, and the fixed share's output conductance takes back about a third of each step at ss. A 0.08% step reached only +2.8% at ss, so the unit was raised until +4.5% was met. The step is now 0.106, 0.102 and 0.137% at tt, ss and ff and the span at least -7.1/+4.8% (vco_bands). The model takes the measured step.
- **Oscillator benches on the bias cell.** With ib_vco from the bias cell the operating point failed at -40 °C in every vco_bands run. Every run starts from uic with the ring disabled. A 1 ns measuring slot read band 15 at 0.20 V as 3.19 GHz at ss, because the window held a single rising edge and the fallback period ran across the next band change. The slots are 1.6 ns with 0.6 ns of settling.
- **Band tuning at ss (open).** With the bias cell feeding the ring at coarse 01, 125 °C and 0.665 V, the least band tuning is 5.44%, the least adjacent overlap 2.46% and the local gain 9.1% off its average (vco_bands at ss). The same bench gave 6.70% and 3.75% for the earlier vco on a resistor-fed mirror. The fine DAC is not the cause, because the ring current with and without it agrees within 0.3%. The range rows come with the vco bench.
- **Gain against temperature.** The ring's tuning gain at vdd/2 falls from 2.45 to 1.60 and 1.02 GHz/V at -40, 25 and 125 °C at tt (model bench), while the tuning current moves by the same 29 mV of nbias at each temperature. The ring is only lightly starved, so at 125 °C its own inverter devices set more of the delay. The trim follows this, but the codes it needs span more of the 16 to 63 range than planned. At ff the gain falls from 3.65 to 1.35 GHz/V, so a calibration at ff and 125 °C needs a trim code near 78 and is refused with cause 4 (model bench at ff in the CI run on e0b84ca, row ramp_cal_failures). That is the one attempt recorded so far. Lowering TRIM_TARGET to the 5.0 MHz value of tt (35911) would bring the code only to about 76 and the bandwidth at ss to about 4.7 MHz, so the target stays at 36811. The cure is a ring starved harder, whose gain holds over temperature, which comes with the vco bench.
- **Gate duty cycle.** The first glitch-free gate gave 54.8% duty at tt, because the NOR's single pull-down fell slower than its PMOS pair rose. A 4/2 input inverter and a 4-fin pull-down give 49.9%.
- **Runaway measurement.** In the clock_gate bench the search for the next pulse started exactly on a vdd/4 crossing and looped on a failed measure. The search starts 1 ps after each pulse, needs 1% of vdd above the threshold, and stops after 2000 pulses with the figure unprinted.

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
- **Repeated time points.** A whole-loop run wrote five samples at one time after a time-step cut, the measurement refused the file as "time does not increase", and the bench failed although the loop had locked. One reader (scripts/wrdata.py) now serves the loop and divider measurements. It keeps the last sample at a repeated time and refuses only time running backwards.
- **Final phase is not the static offset.** The settled corrected error sits below the static offset by the mean of the modulator's cumulative quantization offset (about 127 ps at N = 19.37). The loop bench prints static_phase_ps, the corrected error plus that mean, and the plot draws the error about it. At 300 ns the R1·C1 tail has not finished, so the figure reads about 11 ps low (the model gives -11.0 ps by the same measure with no detector offset).
- **Phase step larger than stated.** The transistor ring runs slow for its first ten or so periods after the wake, so every later divided edge sat 14.2 ps behind the first one, and the reference placed on the first edge gave a step of about 114 ps. The reference is placed against a grid fitted to the settled divided edges after 3 ns, and the model's first edge starts on that grid. The model comparison of the same waveform fell from 22.8% to 8.0%.
- **Modulator sequence of the loop-only model.** The model first released the modulator's reset after the first divided edge, so its ratios ran one cycle late and its locked position moved by about 130 ps. The model releases the reset before that edge, and the loop bench refuses a comparison whose sequences differ.
- **First ratio after reset.** mash2 resets to M = 5, S = 0 (ratio 20). The loop bench's open-loop ratio check refused the old bench model of the modulator, as it should, and the bench's sequence now starts at 20.
- **First divided edge after a wake.** The counter presets two cycles before its terminal count, so the first divided edge comes 4 output periods plus about 0.13 ns after en_div rises, not one reference period later (model bench, divider measurement). The detector and pump are released on the falling edge of ref_clk 2 ns after the divider. The detector therefore never sees that first edge, and its first comparison pairs the next reference edge with the next divided edge, about 1 ns apart, with the right sign. The logic bench checks that the release lies at least 0.25 ns from every edge (841 to 1254 ps measured) and that the first comparison is shorter than half a reference period. The first-edge error is about 1 ns instead of one output period, and the relock row carries it.
- **Reference half an edge late.** The bench measured the reference driver's delay from the source's mid-rail crossing but placed the pulse by its start, so the reference came half a source edge (10 ps) later than intended and the phase step was not the stated 100 ps. The pulse start is moved back by half its edge (``REF_EDGE / 2`` in the loop bench).

1.5 Logic
---------

Runs: the unit benches under tests/rtl/, the reset test and the logic bench (``signoff sim signoff/mitrel.toml reset`` and ``logic``), ``make rtl`` and the flow bench (``signoff sim signoff/flow.toml flow``, one thread), all on ea43383, and the same flow bench on 11ad903, which differs only in its flop cells. The router markers come from the detailed router run again on the global route of the ea43383 flow and stopped after its first or its second pass. Cell counts come from the flow's synthesis on the asap7 RVT cells.

- **Track strobe period.** The first track restarted its 4096-cycle timer after the read, three cycles after the strobe, so strobes came every 4099 cycles (track unit bench). The timer now runs through the strobe and read steps and wraps at the strobe.
- **Reset test that could not fail.** With rst_n initialised to 0 in its declaration Icarus raises no negedge, so the flops were set only by the first clock edge under reset. The reset test starts rst_n at x, lowers it at 0.5 ns and checks at 1 ns, before any clock edge.
- **Spread at the bottom of the ratio range.** A 0.5% down-spread from N = 13.0 takes the integer part to 12, and the modulator then asks for ratio 11. regs refuses a write that leaves spread_en set with N below 13.0653.
- **Ordered stop.** Turning the ring off in the same cycle as the gate enable could leave clk_out high, because the gate needs falling edges of the ring to close. A 4-cycle STOP state closes the gate first, and standby entry does the same.
- **Enable order.** The first standby module dropped en_div and en_vco on the edge that requested the pump off, so en_pfd stayed high half a cycle after the divider stopped, and a recalibration from lock applied the middle preset before the pump was off. The model's sequence assertions flag both. Interlocks in the standby output stage now order every enable, and the preset pin lags the sequencer by two cycles, so every preset wait is PRESET_WAIT + 2.
- **Modulator reset timing.** The modulator reset came from ref_clk, so M and S could jump to 5 and 0 at any point of a divided cycle. The reset is synchronised into div_clk, so M and S change only just after a divided edge.
- **Centring steps lost in lock.** band_search applied track's steps only in its idle state, which the hold from the sequencer bypassed, so fine never moved in lock (logic bench, end-stop case: 55 strobes with hi held and fine unchanged). Steps are applied whenever the search is idle or held.
- **Calibration repeatability.** Two calibrations at the same point can pick neighbouring bands, because the target can lie near the middle of a pair and one count decides, and the trim then differs by one code through the local gain. The logic bench treats the same coarse code, a band within one and a trim within one as the same calibration.
- **Short preset wait.** The legal minimum of PRESET_WAIT (256 cycles) is about one time constant of the preset into C1, so the logic bench's short-wait case uses 256 cycles and must see the trim come out two or more codes away from a calibration with the normal wait.

1.6 Loop model and its fit
--------------------------

Runs: the model bench at tt, ss and ff, model runs with hand-written parameters during development, and the loop bench's comparison.

- **Timers that never die.** The first model scheduled every predicted event with fork and join_none. Icarus keeps every finished child of a process that never joins, so CPU grew with the square of the run (2000 cycles took 154 s). One sleeper process now waits for the next event and is disabled when the plan moves.
- **Tuning linearised too long.** The phase between events used the tuning curve linearised at the start of a segment. During calibration, with the detector off, nothing advanced the state between code changes, so the preset settling was integrated on one segment's slope, band search failed, and the step-response transfer showed a 4 dB spike at 8.8 MHz. Every divided edge now advances the state when the last advance is over 2 ns old.
- **Real variables in Icarus.** A read of a real scalar costs about 700 instructions and a task call about 2000 (callgrind). Every real of the event path lives in one array with named indices.
- **Temperature in a deck.** An ``option temp`` followed by ``reset`` left the BSIM-CMG devices at the header's temperature. The bench writes one deck per temperature with ``.temp`` after the includes.
- **Operating points at -40 °C.** The tuning deck's operating point failed even with shunts, so it starts from uic with the ring enabled after the bias has started. At ff the filter's operating point failed with the presets open, so the DC deck starts with a preset applied.
- **Ring period alternates.** The first div2 loads out and outb in turn, so the period alternates by about 0.5%. Frequencies are read over an even number of periods.
- **Fine step through a transient.** A fine code change at -40 °C was far from settled 1.5 ns later, so the step is read at DC through the ring's nbias node and mapped to frequency by the same temperature's tuning sweep.
- **Bank weights.** A linear fit of 1/f against the switched capacitors misses by up to 1.1% at tt (bands 16 and 31). The model's ring equation is linear in the bank, so that fit is used and its error is printed (bank_fit_error_pct).
- **Spread jitter and the digital depth.** Against the ideal 0.5% profile alone the residual drifted by 28 ps over 18000 cycles, because the logic's depth is 0.49993% and the mean frequency sits 0.4 ppm off. The measurement removes the best straight line with the profile, and a wrong profile period still shows.
- **Fine-step phase excursion.** One fine step moves the output phase by up to 90 ps in the temperature ramps at tt, against the 25 to 30 ps estimated for a 0.08% step. The step is 0.107% at 25 °C and 0.128% at -40 °C, and the loop's response to it is a clean single overshoot. The figure stands as the stretch row ramp_fine_excursion.

1.7 Oscillator mend and the corner benches
------------------------------------------

Runs: the vco bench at tt, ss and ff at -40, 25 and 125 °C, the model bench at tt, ss and ff, the loop bench at tt, and the settle, cycles, spur, power and quad benches, each through ``signoff sim`` on schematic netlists.

- **Ring barely starved.** The 4-fin nbias diode sat at 0.43 to 0.47 V, so frequency followed the nbias current with an exponent near 0.2. Bands tuned 5.4% at ss and 125 °C, the top pair of coarse 0 overlapped by 1.76%, and the local gain at coarse 3, band 31 was 18.7% off its average (vco bench, previous circuit, ss 125 °C). The nbias diode and its PMOS replica are now 16 fins, so nbias sits near 0.37 V and the exponent is 0.65 to 0.9.
- **Ring current against temperature.** ib_vco rises by half from -40 to 125 °C, and a starved ring follows its current, which the fine range can't track. The fixed share, the tuning paths and the fine unit now come from resistors from vdd, whose current holds within 1.3% over temperature. The ring therefore moves with the supply, and a temperature-flat current from the bias cell is listed as open (vco-bias).
- **Tuning linearity.** One degenerated NMOS at vtune bent by 12 to 32% over vdd/2 ± 70 mV. A matched PMOS path now subtracts a mirrored current, and the two bends and temperature drifts cancel around vdd/2. The worst local gain is 5.3% off its average (vco bench, ss -40 °C).
- **Bank span.** Once starved, the old bank spanned 2.05 to 2.26:1 within a coarse step. Every switched capacitor is scaled by 0.58, which gives about 1.7:1, and the least adjacent overlap is 9.06% (ss 125 °C).
- **Gain spread and trim.** The fractional gain at the calibration setting is 41.0 to 50.2 %/V over nine corner-temperatures, so the trim codes are 27 to 35 at every corner and the calibration at ff and 125 °C that needed code 78 is gone (model bench, ff).
- **Fine DAC leakage.** LVT pull-ups on the fine slices leaked into fdp and made the middle carry's step 14 to 17% large at 125 °C. The pull-ups are RVT.
- **Model tuning hold.** At ss and -40 °C coarse 01, band 0 runs at 1.9 GHz, and the model bench's 1.15 ns bank window caught two edges and stopped. HOLD is 2.4 ns and the coarse 00 ramps are 4.5 ns.
- **Pump start from uic.** Where the operating point fails at -40 °C, a start from uic leaves vbp near vdd and the dummy node near ground, so the first pump pulses draw charge the wrong way. The settle bench's step_error_pct at ff was 25.07% from this. The loop deck now finds its operating point with a 10 Gohm shunt on every node instead (5.66%). The cycles bench delays the wake by 15 ns below 0 °C for the same reason.
- **Spur fault not caught.** The pump's source pair gated from dn settles the loop about 2 ns from the reference, yet gives only -35.59 dBc at ff, because the filter turns even a square wave of the pump current into about -36 dBc. The circuit fault that CI runs is the replica amplifier with swapped inputs on the pump bench.
- **Quadrature.** phase_select loads the four div2 phases unequally, which gives 1.27° with nominal devices and 3.35° at the worst of 30 seeds (quad bench, tt).
- **CPU.** The vco bench costs 460 to 640 s a run and runs nine times, and the cycles, settle and power benches exceed their plans, so a whole CI run costs about 270 core-minutes against 200.

1.8 Faults voided by their own operating points
-----------------------------------------------

Runs: CI's whole ``.ci/run`` of revision 12d937a (exit 2, 2943 s); ``signoff sim`` on schematic netlists of the model bench at tt on 12d937a with the bit-4 patch applied, and of the pump bench at ss on the tree of 6e53cb8 with the replica patch applied; single ngspice runs of the model's DC deck at tt, ss and ff; then the whole ``.ci/run`` of fcc464a on a clean clone (exit 0, SIGNOFF OPEN, both faults caught).

- **Pump fault voided.** With the replica amplifier's inputs swapped, the pump bench printed 177% mismatch at ss and -40 °C, but a later operating point of the leakage section (pump disabled, up on) did not converge, and an ngspice error voids the whole run, so the fault check saw no value. No row reads the leakage, so it now has its own deck (benches/pump_leak.sp, bench pump_leak), and the match rows run alone: the fault gives 177.1 and 199.4% at ss, -40 and 125 °C, and fails pump_match.
- **Trim fault at codes no corner uses.** The fault on the DAC's top slice moved codes 32 to 63, but the reworked ring calibrates at codes 27 to 35, so tt and ss were untouched, and at ff, -40 °C the model bench's operating points for codes 32 and 45 did not converge with a 1e14 ohm shunt. The fault now halves the slice of bit 4, which the codes at tt (29) and ss (27) carry: bandwidth_low reads 3.76 MHz at tt. The model's DC deck runs twice: the pump current at each code with a 1e12 ohm shunt on every node (0.35 pA, under 1e-7 of the current read), and the leakage with 1e14 ohm as before. A 1e13 ohm shunt solved the fault's codes but left codes 16, 33, 48 and 58 unsolved at ff, -40 °C without the fault, and a node set on the bias cell's nodes did not help; with 1e12 ohm every code solved at tt, ss and ff with and without the fault (single ngspice runs of the DC deck on the model bench's netlists).

1.9 CPU of a whole run, and the preset at the slow-cold crossing
----------------------------------------------------------------

Runs: ``signoff sim`` on schematic netlists at tt of the vco, cycles, settle, power and model benches and of every deck bench on revision a230ed0, the same benches at 3 ps on the tree of ebb606a, and the preset bench at ss, 0.665 V, -40 °C on both; then ``make test`` on a clean clone of ebb606a (exit 0, SIGNOFF OPEN, 227.4 core-minutes of CPU, sharing the machine with the doubled wire-load and crossing runs).

- **Maximum step bound the sweeps.** The vco sweep of 194 ns held 98,660 time points at a 2 ps maximum step, one every 2 ps, so the maximum step and not the ring's edges set its CPU. At 3 ps the vco bench fell from 535 to 562 s to 390 to 396 s a run at tt; frequencies moved by at most 0.28% (10.6 GHz) and 0.055% at the calibration setting, and local_gain_dev_pct rose by 0.10 to 0.43 points. The cycles bench at 3 ps gave the same counts and signs with every phase within 0.2 ps (384 s against 472 s), the power bench 0.7269 against 0.7264 mW, and the model bench's tuning decks bw_min_mhz 5.152 against 5.179 MHz (547 s against 596 s). The loop bench runs the same whole deck as cycles and now runs at 3 ps as well.
- **Three whole-deck runs to find a lock voltage for power.** The power bench found its lock voltage to 0.2 mV with three open-loop runs of the whole deck (270 s of its 684 s). It now takes the secant on the ring alone and moves the voltage once by the ring's gain after one whole-deck run, as the cycles bench does.
- **Loop run longer than its measure needs.** The loop bench settled at 77.4 ns at tt in a 300 ns single run, and its measure needs the 16 reference cycles of the final mean after it, so the run is 200 ns instead of 300 ns. The settle bench keeps 300 ns, because at ss it settles at 181.5 ns.
- **Preset run voided at the slow-cold crossing.** At ss, 0.665 V and -40 °C the preset bench gave preset_ratio 0.44965, inside its row, but the operating point of the leakage section (both preset switches off) did not converge, and the ngspice error voided the run. A 1e12 ohm shunt in that step still failed; 1e10 ohm converged but read 0.20 nA, which is the shunts' own current and not the switches'; ``alter`` of the sources without ``reset`` failed the same way. The leakage now has its own deck (benches/preset_leak.sp, bench preset_leak; no row reads it), which reads 2.6 pA at tt and still does not converge at that crossing.
- **Divider delay past one period.** With every wire load doubled at ss, the model bench's divider measurement stopped: the divided edge came 7 ps after an oscillator edge at 5 GHz and 207 ps after one at 4 GHz, and the bench paired the edges by their place before the divided edge, which holds only while the delay is under one period of the faster run. The divider counted 12 periods at both frequencies; its delay had grown from 139 ps to 207 ps, past the 200 ps period. The bench now pairs the edges by delay (scripts/modelfit.py, common_delay, with its tests), which gives the same pair as before wherever the delay is under one period, and the model and settle benches at ss with doubled wires then ran and met their rows (``make wireload`` runs of e5d1daa, doc/wireload.rst).
- **CPU still over.** After these cuts ``make test`` used 227.4 core-minutes (13589 s user and 56 s system, faults included) against 200, measured while two other runs shared the machine. The vco bench takes 65 core-minutes over its nine runs and the model bench 57 with its planted fault. A whole ``.ci/run`` of 82a2112 with the machine to itself used 203.7 core-minutes, installs and faults included, so the sharing had added about a tenth. It stays on the pending list (ci-cpu-budget).
- **Divider margin at 9 GHz with doubled wires.** The divider bench at ss with every wire load doubled counts 6 of 16 cycles wrong at its 9 GHz margin input and none at 5 GHz, with 62.6 ps of swallow margin (``signoff sim`` at wire_scale = 2 on e5d1daa). No row reads that bench and the output stops at 5.0 GHz, so the margin is listed (divider-9ghz-doubled-wires) and not mended.

1.10 Ring fed from the bias cell
--------------------------------

Runs: the bias bench at tt, ss and ff at -40, 25 and 125 °C on revision cd407f7; the vco bench at the same nine points on 85e01fa and at the four crossings; short ngspice decks of the ring alone on 85e01fa; the model bench at tt, ss and ff on the branch that merged 0f0b9c3; the settle bench at tt, ss and ff and the loop bench at tt on the branches that merged the ring; each through ``signoff sim`` on schematic netlists.

- **Ring current from resistors.** The fixed share, the tuning paths and the fine unit took their currents from resistors to vdd, so the ring moved by +165%/V of supply (3.422, 3.480 and 3.537 GHz at 0.69, 0.70 and 0.71 V, tt, coarse 01, band 16). The fixed share (18:4) and the fine reference now mirror ib_vco from its diode through a gate filter of 40 kΩ and 8 pF (320 ns, pole near 500 kHz), and only the two degenerated tuning paths keep their resistors. The pushing row reads +9 to +115%/V over the nine points.
- **Bias current against temperature.** The constant-gm current rises by about 5% from -40 to 125 °C into the ring's diode, and the ring follows it. The bias cell adds a CTAT current (one RVT Vgs forced across 223 kΩ by an SLVT amplifier biased from the core) to a degenerated constant-gm share (Rweight 30 kΩ), which leaves ib_vco within 0.61% at tt and 0.90% at ss over the range. The middle setting at tt then moves by +1.20% at -40 °C and -1.79% at 125 °C against 25 °C.
- **Saturated CTAT feeds.** In the first sizings the 1-fin PMOS feeds of the CTAT loop ran out of headroom, so the amplifier sat at its limit with vres up to 87 mV from vgs, and the current was set by the PMOS drive instead of Vgs/R. The feeds are 4 and 2 fins, which also gives the headroom at ss, -40 °C and 0.665 V, and every sizing is checked for vres within 2 mV of vgs.
- **CTAT loop at rest.** Without its own kick the CTAT loop started from leakage, 184 ns after the core at tt. A start-up sense on vgs pulls the amplifier output down until the loop runs, and the cell starts in 2.7 to 12 ns at every corner and temperature end.
- **Bias bench readings.** The trapezoidal rule left a ±1% ringing from one time step to the next in the diode currents, and the first settling rule read it as never settling and passed a 5% drift. The bench judges the mean of neighbouring samples against the mean of the last 20 ns, and asks for the last 100 ns inside the 1% band.
- **Filter start in every bench.** From uic the gate filter would take microseconds to settle, and a capacitor to vdd starts as if vdd were 0. Every bench that holds the bias cell or the ring now starts the cell's nodes, ib_vco, the filter node and vdd at their DC values from a small operating point (scripts/ringstart.py). At ss and -40 °C that operating point needs a 10 GΩ shunt on every node, with 1 GΩ and 100 MΩ as fallbacks.
- **Local gain at ss.** The new current balance put the high setting at ss and 125 °C 7.3% off its average gain, and the low setting at ss and -40 °C then 8.0002%. The PMOS and NMOS tuning devices are SLVT and the PMOS path's sink mirror is 2/5, which gives at most 5.3%.
- **Fine span at ss.** fine_span_high reads 4.67% at ss and 125 °C against 4.5%. A larger fine reference (3:4 to 5:6) moved it by only 0.01 points, and the cause is not found.
- **Sequencer wait shorter than the filter.** The sequencer waited 64 reference cycles (256 ns) after enabling the bias, while the gate filter needs about 1.4 µs to settle to 1% (1.9 µs with slow passives). It now waits 640 cycles (2.56 µs). The loop model treats the ring as ready after that wait and does not model the filter.
- **Model decks on the new cell.** The model's fine deck at ss, -40 °C, fine 96 and its filter leakage point at ff, -40 °C lost their operating points. Both rerun with a smaller shunt when the first fails (fine codes moved by 2 µV or less against about 0.1 mV a code). In the whole run of 54cec44 the planted bit-4 fault then failed the DC deck's start-up point at ff, -40 °C with a 1e12 Ω shunt, so the fault gave no value there and was not counted as caught. The deck solved at 1e11 and 1e13 Ω and failed at 3e12 Ω (single ngspice runs), and it now tries 1e13 and 1e11 Ω in turn (288da13).
- **Crossing with ss devices and ff passives.** At 125 °C the vco bench reads band_tuning 8.18%, fine_span_low 4.14%, fine_span_high 3.69% and supply pushing 179%/V. The constant-gm fixed share grows about as 1/R² with the passives while the degenerated tuning paths grow as 1/R, so the ring runs at more current on slow devices, where its frequency follows current less. Tuning transconductance scaled from ib_vco would cure it. It is listed (crossing-vco-passives).

1.11 Lock at the calibrated trim and equal phase loads
------------------------------------------------------

Runs: the settle bench at tt, ss and ff and the loop bench at tt on the trim branch, the quad bench at tt and the divider bench at tt, ss and ff on b4a3492, and the passive crossings of f5b0ce4, each through ``signoff sim`` on schematic netlists.

- **Lock judged on a faster loop.** The settle and loop benches ran at trim code 40, while calibration picks 25 to 32. Each bench now derives the code from its own ring at the two trim presets, as cp_trim does (scripts/trimcode.py), and runs and models the loop at it (27 at tt, 30 at ss, 29 at ff). At the calibrated code the loop overshoots by about 10 ps at tt and recovers on the R1·C1 tail, and a 200 ns run left its final mean 9.4 ps off, so the loop run is 250 ns.
- **Unequal phase loads.** phase_select loaded the four div2 phases unequally (1.27° nominal quadrature error). Every phase now sees one on and one off switch with the same load behind it in every state, and the nominal error is 0.08°. The worst of 30 seeds rose from 3.35° to 3.46°, because the old offset had partly cancelled that seed's own error, and the phase_select grew from 92 to 152 devices.
- **Passive crossings refused.** signoff refuses res_scale and cap_scale as settings for a deck that leaves them to its cells, so twelve runs had not been made. signoff/crossings.toml, used only by ``make crossings``, pairs ss devices with ff passives and the reverse as corners of their own. There preset_ratio reads 0.4595 and 0.4292 (row 0.4301 to 0.4567), and the monitor bench stops with "timestep too small" at fast devices with slow passives. Both are listed.
- **Trim case out of reach on the new ring.** The logic bench's trim_high case set TRIM_TARGET to 65000 and expected calibration to stop with fail cause 4, which held on the resistor-fed ring (code about 71 there). On the bias-fed ring the gain near 4.84 GHz is about 1.5 times higher, the typical code is 27 and the code scales as 27 × TRIM_TARGET / 36811, so no legal target takes it above 63 and calibration locked at code 48 with the parameters of ``make params`` on b0258f4. The case now also holds the high trim preset at the middle voltage through a hook of the bench, which halves the count difference (103 to 53) as a weak ring would, and the code solution of 93 ends in cause 4. The bench passes 13 of 13 cases on the new parameters and on the old ones.

1.12 CPU of a whole run, third attempt
--------------------------------------

The whole run of 54cec44 used 327.5 core-minutes. The third attempt cut simulated time that no measurement reads and runs that repeat a search, and each cut is recorded beside its constant with the figures before and after.

- **Loop, cycles and power searches.** The three benches found their lock point each in its own way, the loop bench with three open-loop runs of the whole deck. They now share one search (loop.lock_point): a band search on the ring alone, one open-loop run of the whole deck and one correction by the ring's gain. Their decks use KLU and skip gmin stepping, which failed on every tuning deck before source stepping found the operating point, and they rerun with gmin stepping if source stepping fails.
- **Loop run longer than its measure.** At the calibrated code the loop settles at 101 to 105 ns and the final mean needs 16 reference cycles after that, so the run is 180 ns instead of 250 ns. At tt the loop bench (schematic, ``signoff sim`` on 881799c) read settle_ns 105.44 ns and step_error_pct 7.97% against 101.44 ns and 6.76% at 250 ns in the whole run of 54cec44, in 1863 s of CPU against 3447 s.
- **Settle bench.** The settle bench now takes the band search of the loop bench (loop.band_search), 5 tuning runs at tt instead of 11 for the bisection it used, with the same setting at every corner, and its own fitting decks use KLU. An 8 ps step of the behavioural loop ran at tt and ss but stopped with "timestep too small" 90 ps into the loop run at ff in the whole run of 5906220, so the loop stays at 5 ps. ``signoff sim`` of the settle bench on 74cbc88 (schematic) read settle_ns 97.49, 101.53 and 97.26 ns and step_error_pct 8.55, 5.96 and 8.46% at tt, ss and ff, with trim codes 27, 30 and 29, in 662, 626 and 809 s of CPU with the three runs side by side.
- **vco sweep windows.** Band settling, the window at each end of the tuning window, the probe, fine and pushing slots were shortened to what their measurements need, and sweeps may take a 6 ps step. The vtune step between the two passes of a sweep was too short at 0.3 ns (the top reading of band 16 at coarse 3 was 0.5% low), so it is 0.65 ns scaled by the passives, which raises tune_min_pct at ss and 125 °C from 10.24 to 10.47%. Time points fell by 15 to 19% at every corner (``signoff sim`` of the vco bench on 89969e0 at tt 25 °C, ss -40 and 125 °C and ff -40 and 125 °C, schematic), and every vco row stayed met.
- **Model bench holds.** Each band code's hold is shortened by its period against band 0, and the divider run ends 6 periods after the wake. The tuning decks hold 6.5% fewer time points and the divider 12% fewer, and every model row kept its state (``signoff sim`` of the model bench on c0c9edb at tt and ff, model with parameters from the schematic). KLU was slower or no faster on the model's decks and is not used there. The 18 Icarus runs take about 360 s of a corner's 720 s, about 400 s of it in the three temperature ramps, whose legs the architecture sets.
- **Deck benches.** The monitor ramps span 39 to 61 mV instead of 35 to 65 mV, the clock gate holds its enable for two periods instead of three, the preset start-up runs 30 ns instead of 100 ns, the quad bench runs at 3 ps except its 9 GHz run, and the spur reference starts at 1 ns. At ss the monitor's hi_mv reads 46.56 mV against 47.06 mV in the whole run of 54cec44, one strobe step, because the strobes fall on another grid (``signoff sim`` of the monitor bench on ab92002, schematic).
- **Ring start with doubled wires.** The model bench took the first rising edge of out as the ring's start. With every wire load doubled the start-up glitch on out crosses vdd/2 about 8 ps into the run, before the enable, so the start read about -300 ps, the model's ring never became ready and every calibration failed with cause 1 (make wireload runs of b0258f4). The bench now takes the first edge after the wake, and the model bench at wire_scale = 2 on 5906220 meets every model row at tt, ss and ff except the stretch row ramp_fine_excursion.
- **Still over.** In the whole run of 5906220 the command benches alone printed 12404 s of CPU (206.7 core-minutes), and the whole run used 260.2 core-minutes with installs and faults (3603 s of wall time on 8 cores). The model bench (871 to 889 s a corner, run again for its fault) and the nine vco runs (338 to 450 s) are the largest shares left, and half of the model bench is its Icarus ramps. It stays on the pending list (ci-cpu-budget) after three attempts.

1.13 Clock gate width with doubled wires
----------------------------------------

The doubled wire-load runs of f735703 (``make wireload``) stopped the clock_gate bench at ff with doubled wires: "measure w1 found nothing", so gate_runts, gate_edge and gate_duty had no figure there. The deck measured each pulse's crossing of vdd/2 from its crossing of vdd/4 onward. At the opening edge near 79.3 ns out crossed vdd/4 at 79.3451 ns and vdd/2 about 1.9 ps later, both between the time points at 79.345 ns (0.177 V) and 79.347 ns (0.368 V) of the 2 ps step (the old measure run again on the netlist of that run, with out written out). ngspice starts such a measure at the first time point after its start, which was already above vdd/2, so it found no rise inside the window. This was a fault of the measurement, not of the gate: the edge went on to the full swing. The width is now measured from the search start, where out is below vdd/4. On b2a948a the bench meets its three rows at tt, ss and ff at wire_scale 1 and 2 (``signoff sim`` of clock_gate, schematic), with gate_edge 8.712 ps at ff and 8.853 ps at ff with doubled wires. At ff with doubled wires it counts 199 openings and 199 closings for 400 pulses, against 200 each at wire_scale 1: one gap between a closing and the next opening was shorter than the 1.5 periods that the deck takes as an opening. No row reads these counts, and no runt was counted.

1.14 Whole loop at every corner
-------------------------------

Runs: the loop bench through ``signoff sim`` on schematic netlists at tt, ss and ff, on the revisions named in each item, and single decks of those runs edited by hand where an item says so.

With the fixes below the loop bench starts at every corner. At N = 19.37 on 13d577b it settles at 109.47, 109.64 and 109.29 ns at tt, ss and ff with 0 count errors, 20, 20 and 19 locked cycles in runs of 189.5, 193.6 and 181.3 ns, and step_error_pct 10.56, 10.13 and 20.99%. Its sign check as committed (cb4d5b4) reads 0 wrong of 19, 19 and 15 judged on those waveforms. The lock transients are doc/figures/lock_tt.png, lock_ss.png and lock_ff.png.

- **Operating point of the open-loop deck at ff.** With the tuning decks under uic (59f6815 with that change) every tuning run at ff went through, and the open-loop deck then failed its operating point with source stepping, gmin stepping and the transient operating point. By hand the same deck with the pump on, the filter in place and vctrl held by a source failed with a 10 GΩ shunt on every node as well (240 s of CPU). The old open-loop deck with that shunt and without gmin stepping failed source stepping and was stopped in its transient operating point. No loop deck now solves an operating point. A held-state deck (benches/loop_state.sp) runs the whole deck from uic with the ring, dividers and detector in reset, the pump on and the filter at the control voltage, and the bias cell and gate filter from their own DC state. The open-loop and closed-loop decks start with uic from every node of its last point, the filter nodes moved to their own control voltage.
- **Held state stopped where mash2 leaves reset.** From zero the held-state run stopped with "timestep too small" at 165 ps at tt with a 20 ps maximum step (3352a20) and at 20 ps at ff with 5 ps (0d102e0), where mash2's reset ends and its outputs follow 150 ps later. At 2 ps it runs through at every corner.
- **.ic on a bridge-only node.** At ss the first open-loop deck from the held state stopped with "out of memory" after KLU refused an .ic on a node that has no diagonal element (3352a20). rst_n feeds only a bridge. Nodes that a source of the deck sets now get no .ic.
- **Open-loop drift.** With the filter free the ring drifted by -128.2, -72.4 and -235.1 ppm over 3 to 13.2 ns at tt, ss and ff (0d102e0, c37ad25), over the 60 ppm allowed. The ring's start kicks vtune up by about 0.8 mV, and R3 with C3 (13 ns) relaxes it. The open-loop deck now holds vtune by a source, as the old one did, and the drift reads 10.5, 2.4 and 31.9 ppm (13d577b). The closed loop keeps the free filter and corrects the kick itself.
- **Sign errors of a correct loop.** Judged against the edge difference less the run's mean offset, the locked cycles read 3 wrong signs of 19 at tt and at ss (13d577b). Each was a cycle 17 to 22 ps behind the mean offset that drew a small negative charge. The loop was still closing on its R1·C1 tail, with a steady -0.67 fC a cycle at tt, which puts the phase of zero charge about 25 ps above the mean offset. The charge is now also taken less its own mean, and the same waveforms read 0 of 19 at tt and ss and 0 of 15 at ff (cb4d5b4 on the runs of 13d577b).
- **Model difference at ff.** On 13d577b the transistor loop at ff settled at 109.3 ns against 85.3 ns for the model from the same state, and step_error_pct reads 20.99% (at most 20). The transistor's static phase reads -46.7 ps and is still falling at the end of the 181 ns run, with a steady -0.98 fC a cycle, while the model's mean over the same edges reads -19.4 ps. Both responses are taken from their own final values, so the transistor's larger and still moving offset shows as a gap of about 20 ps from the start. In the closed loop nz rose by about 0.45 mV from its start at every corner, so the ring ran slower in the loop than the open-loop run at the same vtune predicted, and at ff the open-loop ring had also drifted by 31.9 ppm over its window. The share of the ring's slow drift after its start (the gate filter was settled with the ring stopped) and of the held start is not separated yet, and the ff row stays open. No run was made with the ring's bias settled while running.
- **CPU over the aim.** The loop bench took 2402, 2251 and 2511 s of CPU at tt, ss and ff on 13d577b (runs of 189.5, 193.6 and 181.3 ns), against about 1000 s for 180 ns before, on a machine with a load of 7 to 8 on its 8 cores, where each ngspice process got about 85% of a core. The bench's own estimate (20 µs per device and step) gave 966, 988 and 925 s for the closed-loop runs. The held state at 2 ps adds 16 ns of simulated time, and the open loop runs 13.2 ns instead of 7.
- **Slip at the end of a run.** At N = 13.53 at ff (13d577b) the run ended at 219.40 ns, 75 ps after a divided edge that led its reference edge, so that edge had no reference edge in the run and loopmeas stopped with a slip, after 54 cycles with 0 count errors. N = 20.0 at tt (cb4d5b4) failed the same way 27 ps after its last divided edge. The run now ends in the middle of a reference cycle (dc36da3). Neither run was repeated.
- **Slow loop at N = 13.53 at ss.** There the ring locks at coarse 2, band 9 with a local gain of 1.464 GHz/V, close to the 1.452 GHz/V between the trim presets, and trim code 29. The model from the same state settles at 231.8 ns against 97.6 ns at N = 19.37 (127.6 against 93.5 ns at tt), so the run would last 327.8 ns, and the bench refuses it by its own estimate of 2055 s of CPU (cb4d5b4). The cause of the slower settling is not analysed yet, and the run is not mended.
- **No signs to judge at N = 20.0.** With no fraction the modulator holds every locked edge within a few picoseconds of the mean offset, and at ss and ff only 1 locked cycle lay 10 ps or more from it, so the sign check failed the bench by its least of 8 judged cycles (cb4d5b4 at ss, dc36da3 at ff). The same runs read step_error_pct 21.03 and 21.00% (at most 20). Neither is mended, and no lock row runs at that ratio in CI.

1.15 Logic flow
---------------

The runs of this section are the flow bench (``python3 benches/flow.py``, the stock ORFS asap7 flow of mitrel_ctrl) and OpenSTA on the flow's synthesised netlist with the SS Liberty, ideal clocks and no wires.

- **Crossings timed as synchronous.** With ref_clk at 4000 ps and div_clk at 2222 ps OpenSTA finds no common period, ends nine div_clk cycles 2 ps before five ref_clk cycles, and gives every crossing a 2 ps setup requirement. The acknowledge synchroniser read -152 ps and the Gray snapshot -151 ps of setup slack on the synthesised netlist. The SDC now declares the clocks asynchronous and bounds the handshake into div_clk and the snapshot into ref_clk with a max delay of one destination period, which leaves 2006 ps and 3840 ps of slack on the same netlist.
- **Asynchronous groups drop the max delays.** With plain ``set_clock_groups -asynchronous`` OpenSTA reported no path between the clocks, so the max delays bound nothing and a crossing of any length would pass. The groups carry ``-allow_paths``, which keeps the crossings timed against their max delays, and hold between the clocks is a false path.
- **Pin access twice.** In the first whole flow (NUM_CORES = 2) the router's pin access took 404 s of CPU in global routing and 441 s again in detailed routing. The detailed router now takes the access points of global routing (``-no_pin_access``), and the repair after global routing, which would add instances without access points, is skipped. Placement is not timing-driven and the flow runs on one thread, which cut global placement from 126 s to 20 s of CPU, and pin access ran once, in 384 s (revision 2e22c74).
- **Bench time-out.** The first ``signoff sim`` of the flow bench (revision 17f0deb) was stopped by signoff's 30-minute limit during the detailed router's second pass. The bench now sets minutes = 100.
- **Detailed router CPU.** On 2e22c74 the router's first pass took 1010 s of CPU on 13,120 cells and left 2377 violations, although global routing used 11% of the tracks with no overflow. The second pass took 965 s and left 334, and the route ended with none. The bench printed 3568 s of CPU, far above the 20 core-minutes aimed at for the flow and its fault together, and this is not mended. The RTL holds four general multipliers in the ref_clk domain (15 × 29 bits for search_target in mitrel_ctrl, and 8 × 16, 16 × 17 and 33 × 16 bits in cp_trim), about 1360 partial products in all, whose share of the cells was not measured.

1.16 Jitter budget
------------------

The jitter bench (``benches/jitter.py``, row jitter) estimates the rms jitter from 10 kHz to 100 MHz with spread off from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so no figure below is the jitter of a run, and the reference is an ideal source that the budget leaves out. The bench takes the lock setting for N = 19.37, the ring's local gain (Kvco) and the trim code that calibration picks from the loop bench's own functions (``loop.band_search``, ``loop.ring_lock``, ``loop.preset_trim``), reads the reset pulse with the model bench's pfd deck, and then builds each line of the budget as follows.

- **Ring stages.** One transient at the lock setting at a 1 ps step places 20 Gaussian charge kicks of 0.4 fC on ring1, 2.55 periods apart from 2.2675 ns, so that they fall at 20 phases of one period. The delay that each kick leaves on the later edges, per coulomb, is the ring's impulse sensitivity. The stage's noise current into ring1 comes from ``.noise`` at 16 points of one period, with the three ring nodes held at their voltages of that instant and nbias and pbias held at their mean. The cyclostationary noise is approximated by those operating points: white noise is weighted by the mean square of sensitivity times density over the cycle, flicker by the square of the mean of sensitivity times its amplitude, and the three stages count as equal and independent.
- **Bias line.** ``.noise`` of the ring's filtered gate (bias_gate) with the 40 kΩ and 8 pF filter in place, from the bias cell's devices, the ib_vco diode and the filter resistor, times the ring's gain on that node. The gain comes from two short ring runs whose gate .ic differs by 2 mV.
- **Ring mirrors and tuning.** ``.noise`` of nbias from the fixed share, the tuning paths, the fine DAC and the nbias diode, of pbias from the replica pair, and of the gate nets of the active coarse slices from their pass gates, each times the ring's gain on that net, found by a 0.5 µA current into it.
- **Charge pump.** ``.noise`` of the pump's output current with up and dn both on at the lock voltage and the trim code. It flows for one reset pulse a reference cycle, so white noise counts by that duty and flicker by its square.
- **Filter resistors.** ``.noise`` of vtune with the pump output open, and the filter's transimpedance from an ``.ac`` run of the same deck.
- **Modulator quantization.** The ratio sequence that mash2 gives for N = 19.37 over 65536 reference cycles, from the loop bench's model of it (``loop.modulator_ratios``, which that bench checks against the transistor divider at every divided edge), summed into the divided edge's phase and taken as a Hann-windowed periodogram. The loop model's own run is not used.

Each line is shaped by the linear loop built from the pump current at the trim code, Kvco, N and the filter's transimpedance, and the lines add as independent powers. The loop's bandwidth from the same transfer reads 5.07, 5.06 and 4.98 MHz at tt, ss and ff, against 5.17, 5.14 and 5.02 MHz for bandwidth_low in the model. The ring sensitivity converged at 1 ps: at tt a 0.5 ps step moved its rms value from 1.574 to 1.582 ps/fC (0.5%) and the ring's frequency by 78 ppm.

The lines at each corner are listed below. They come from ``signoff sim signoff/mitrel.toml jitter --corner C`` on revision effe399, on schematic netlists with estimated wire loads, and each is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Line (ps rms, 10 kHz to 100 MHz)
     - tt
     - ss
     - ff
   * - Ring stages
     - 2.68
     - 3.64
     - 2.59
   * - Bias line (ib_vco and gate filter)
     - 11.02
     - 7.33
     - 13.55
   * - Ring mirrors and tuning
     - 10.53
     - 11.76
     - 8.64
   * - Charge pump
     - 0.32
     - 0.38
     - 0.25
   * - Filter resistors
     - 1.26
     - 1.33
     - 1.07
   * - Modulator quantization
     - 1.42
     - 1.26
     - 1.70
   * - Total (row jitter, at most 25 ps)
     - 15.59
     - 14.45
     - 16.40
   * - Trim code, Kvco (GHz/V), loop bandwidth (MHz)
     - 27, 2.42, 5.07
     - 30, 2.00, 5.06
     - 29, 2.65, 4.98
   * - CPU time of the bench (s)
     - 331
     - 289
     - 381

The tt and ff runs were made side by side and the ss run alone, which raises the first two by up to a fifth. At ff every ring deck starts from zero, and the first one spends two failed operating points before it does. Three corners add about 17 core-minutes to a whole run. The phase noise by line at tt is drawn in doc/figures/phase_noise_tt.png (``make phase-noise``, drawn from the tt run above). Not counted are the reference, which is ideal, the device noise of the detector and the divider, supply noise, and the ring's gate load on vtune. The jitter figure of merit is not printed, because the power bench's figure is not available to this bench.

- **PWL kicks stopped the run.** Current kicks of 4 ps and 8 ps as PWL sources into ring1 stopped the kick run at tt with a time step too small at the twelfth kick (12.157 ns, at a gate-only source's branch). The kicks are Gaussian pulses (sigma 2 ps) of a behavioural source, which give the solver no breakpoints.
- **Divider pattern in the ring's period.** The first divider loads out and outb differently in its states, and the ring's period repeats every four periods (205.4 to 206.3 ps at tt). With kicks 4 + 1/32 periods apart, the fit could not tell this pattern from the offsets between kicks, and fitting the pattern or not moved every kick's sensitivity by about 0.22 ps/fC alike (a first run of 13 ns with 11 kicks, against an rms of about 2 ps/fC). The kicks are now 4.5 + 1/20 periods apart and the pattern gets its own fitted offsets. A settling allowance of 1 or 2 periods instead of 1.5 then moves the rms sensitivity by 0.1% and the mean by 0.007 ps/fC.
- **Pass gates read as stage noise.** The first budget read the pass gates of the active coarse slice's gate nets as stage noise, and at tt they carried most of the noise current into ring1 (1.34e-11 of 1.63e-11 A/√Hz at 5 MHz). Their noise reaches all three stages at once through a shared gate net, so it is frequency modulation, not independent stage noise. It is now counted with the ring mirrors through the measured gain of each slice gate net, and the stage line reads the stage devices alone (at tt the ring line fell from 5.85 to 2.68 ps and the mirrors rose from 9.09 to 10.53 ps).
- **Ring decks at ff.** As in the settle bench, the operating point of every ring deck fails at ff and -40 °C (at xbias.enb), so once one fails the rest start from zero with the bias cell and gate filter set by their .ic lines. The filter deck's operating point failed there with a 1e13 Ω shunt and solves with 1e11 Ω.
- **Bias line and mirrors far above the estimate.** The bias line reads 7.3 to 13.6 ps against about 1 ps expected, and the mirrors 8.6 to 11.8 ps. The largest devices at tt, each alone through the loop, are the bias cell's npres (6.3 ps), nvgs (4.8 ps) and npvgs (4.5 ps), the gate filter resistor Rgate (4.7 ps, against about 1.6 ps expected for its thermal noise), and in the ring the nbias diode (4.5 ps), the fine DAC's top pass gate Nfp6 (4.5 ps), Nfix (3.7 ps) and the slice pass gates (3.4 and 3.0 ps). Their phase noise peaks between the gate filter's pole (500 kHz) and the loop bandwidth, where the loop, with its zero near 420 kHz, suppresses only about 20 dB. The row is met with 8.6 ps of margin at the worst corner, so the circuit is not changed. A lower filter pole, larger bias devices and filtered fine and slice gate nets are the cures if margin is needed.

1.17 Trim target range and the pump fault's corner
--------------------------------------------------

Runs: the model bench at tt, ss and ff (``signoff sim`` on 59f6815, schematic), the trim sweep and its ends (doc/trim_range.rst), the logic bench and the planted faults on f1b9196, and the pump fault through ``signoff run --only faults`` on a5c1dc2.

- **Legal targets that do not calibrate.** The register port took every TRIM_TARGET but 0, while the model calibrates only over part of the 16-bit range. At 16384 every corner ends in fail cause 3, and depending on the corner the bandwidth falls under 4 MHz below 27712 to 29824 and exceeds 6 MHz above 42816 to 44864. The port now refuses TRIM_TARGET outside 29952 to 42752, the range that calibrates at tt, ss and ff rounded inward to a multiple of 256.
- **Trim fail cases out of reach.** The logic bench reached fail cause 3 with TRIM_TARGET 8000 and fail cause 4 with 65000, and the port now refuses both. The trim_low case checks that 8000 is refused and 29952 taken, and then forces 8000 onto cp_trim's own target input, because no target that the port takes gives a code under 16. The trim_high case writes 42752 and holds the high trim preset at the low voltage instead of the middle one. At the middle voltage the solution would be about 62 and calibration would pass, while at the low voltage the count difference is 0 and the solution of 127 ends in cause 4. The bench passes 13 of 13 cases, and lock_window_reset is still caught by slow_slip.
- **Pump fault at three corners.** pump_bit4_slice named bandwidth_low, a row at every corner, so the fault stage ran the model bench at tt, ss and ff again (979, 983 and 1185 s of CPU for the clean bench on 59f6815). It now names bandwidth_low_tt, a project row with the same figure and limit held at tt, and signoff runs that row alone at tt. It read 3.634 MHz against at least 4 MHz (caught), for 943 s of CPU. ``signoff run --only faults`` then began a clean run of the rows (clean-spec, from the vco bench on), which was stopped, so the other two faults were not run there.

1.18 Search window after the ratio range
----------------------------------------

The first whole ``.ci/run`` after the loop bench learned every ratio (revision 66abd78) stopped the jitter bench at every corner and the power bench at tt with "module 'loop' has no attribute 'SEARCH_STOP'". The loop bench's ring-alone search window had become a value of each run, set from its target frequency, while the jitter bench and the cycles bench (whose run the power bench uses) still read the old constant of the module. The tests import the measures, not the benches' entry points, so they passed. Both benches now take the window from the run (revision 78ba7a9), and the whole run was made again.

1.19 Loop bench CPU and the fast corner
---------------------------------------

Runs: ``signoff sim`` of the loop bench at tt on schematic netlists on d0aed41 with ``rusage all`` added to its decks (run tt0), single ngspice runs of the first 12 ns of that run's closed-loop deck at 2, 3 and 4 ps, two single runs of the open-loop deck at ff from the whole ``.ci/run`` of 78ba7a9, and ``signoff sim`` of the loop bench at tt, ss and ff on schematic netlists on e0793e6, one run at a time (ss and ff on later commits that change only comments and this document).

The loop bench at tt (tt0) printed 1941.7 s of CPU, with the same figures as the whole run of 78ba7a9. The table below gives each of its decks with the counts of ngspice's ``rusage all``. The model's block measurements, the ring starts and the model run took the remaining 110 s or so.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 14 12 14 10

   * - Deck
     - Simulated
     - Step
     - Time points
     - Rejected
     - Iterations
     - CPU s
   * - Tuning, five runs
     - 2.5 ns each
     - 3 ps
     - 837 each
     - 1 each
     - 3009 to 3204
     - 24.6
   * - Trim presets, two runs
     - 4 ns each
     - 3 ps
     - 1355 each
     - 1 each
     - 4896, 5032
     - 16.5
   * - Held state
     - 16 ns
     - 2 ps
     - 8028
     - 1
     - 16354
     - 99.0
   * - Open loop
     - 13.2 ns
     - 3 ps
     - 4872
     - 273
     - 18415
     - 102.9
   * - Closed loop
     - 191.5 ns
     - 3 ps
     - 70690
     - 4242
     - 269464
     - 1588.9

- **Where the closed loop spends.** The closed loop is 82% of the bench. It runs 3.81 Newton iterations a time point, and device evaluation is 91% of its analysis time, about 5.9 ms an iteration for 765 devices. The ring's edges, not the co-simulation, set the iterations: the tuning decks (ring, buffer and first divider alone) run 3.6 to 3.8 a point and the held state, where nothing switches, 2.04. One accepted point in six is shortened below the 3 ps maximum by the truncation error, spread evenly over the reference cycle, and 6% of the points are rejected. Short steps gather at the reference's two edges as well, about 1000 of the 66447 accepted points, and nowhere else in the cycle.
- **Step and tolerance of the loop decks.** The final runs below ran the open-loop and closed-loop decks at 4 ps, 51 steps a period at 4.84 GHz, with reltol 2e-3. The committed bench keeps 4 ps and drops reltol 2e-3 (next item). Over the first 12 ns of the closed-loop deck at tt the iterations fell from 16792 at 3 ps to 14191 at 4 ps and 13033 at 4 ps with reltol 2e-3 (21217 at 2 ps). The ring ran 462 ppm slower at 3 ps than at 2 ps, 1035 ppm at 4 ps and 1192 ppm at 4 ps with reltol 2e-3, all under 0.12%. The lock voltage comes from the open-loop deck at the same step and tolerance, so the closed loop starts on its own lock frequency. The tuning and trim decks stay at 3 ps, because they choose the band and the trim code, and the other benches that import the step keep theirs.
- **Run length.** The run still lasts the model's settling time plus 16 + 8 reference cycles (SPARE). With the gate moved, the transistor loop settled 8.0 and 12.0 ns after the model at tt and ss, against 16 and 12 ns on 13d577b (24 ns at ff there). SPARE was kept, because one run at each of two corners does not support a shorter run.
- **Ring gate filter settled with the ring stopped (model_match at ff, second attempt).** In the closed loops of the whole run of 78ba7a9 the ring ran ever faster than the open-loop tuning line gives for its vtune (means over 40 ring periods). Between 33 and 165 ns the excess rose from 158 to 660 ppm at ff, 54 to 277 ppm at tt and 19 to 98 ppm at ss, so the loop kept moving vtune down and the static phase kept falling. The open-loop deck at ff with the gate filter written out showed the cause. The held state settles the ring's gate (bias_gate, 40 kΩ and 8 pF, 218 ns at ff) with the ring stopped, the ring's start kicks it 76 µV up, and from there it falls 0.69 µV/ns toward the running ring's level, while the ring drifted 31.9 ppm over 3 to 13.2 ns. The bench now runs a short open-loop deck (8 ns) from the held state, fits the gate's slope over 3 to 8 ns on means over two ring periods, and moves the held gate by the slope times the filter's time constant, carried back to the start. On the ff deck the gate shift was -154 µV, after which the gate fell 0.068 µV/ns, the drift read -5.0 ppm instead of 31.9, and the ring ran 1224 ppm faster at the same vtune. The open-loop run that sets the lock voltage and the model's tuning line then starts from the moved gate, as does the closed loop. The gate run costs 47 s at tt. In the loop bench the shift read -121.4, -55.6 and -156.0 µV at tt, ss and ff, and the gate's slope in the open-loop run that follows read -0.039, -0.081 and -0.060 µV/ns against -0.373, -0.124 and -0.699 before it. The open-loop drift read -3.1, 4.7 and 34.8 ppm, against 10.5, 2.4 and 31.9 ppm on 13d577b. At ff the gate no longer moves but the ring still drifts at the 4 ps step with reltol 2e-3, where the single run at 3 ps (above) read -5.0 ppm, so that drift has a source other than the gate and was not separated. At ss the slope fell by only a third, so the filter there does not follow one time constant from the kick, and the cause was not looked into. There the ring's excess over its tuning line still rose from -7.5 to 54.6 ppm between 33 and 165 ns, against 19 to 98 ppm before. At tt the ring's excess over its tuning line in the closed loop now stays within 15 ppm between 33 and 165 ns, the static phase reads -29.9 ps against the model's -23.6 ps (-39.7 ps before), and the gap to the model's response settles at about -6.5 ps from 145 ns on instead of still growing past -17 ps. Whether this brings model_match at ff under 20% is not known, because the ff loop run stopped (below).
- **CPU after the changes.** At tt the bench printed 1702.0 s of CPU against 1941.7 s for tt0. Both closed loops ran with a machine load of 3 to 4, and an iteration cost 6.3 ms against 5.9 ms. In counts that do not depend on the load, the closed loop fell from 70690 time points and 269464 iterations to 52565 and 207974 (23% fewer iterations), and all decks with counts together from 329,600 to 272,600 iterations (17% fewer), the gate run included. The aim of 900 s a corner is not met. The closed loop alone took 1301 s at tt, and only a shorter run, fewer devices or fewer iterations a point can cut it further. The held state (16 ns at 2 ps, 105 s) and the model's block measurements (about 113 s) are the next shares, and neither was changed.

The final runs at each corner are listed below (``signoff sim`` of the loop bench on schematic netlists, one run at a time, on e0793e6 at tt and on later commits at ss and ff that change only comments and this document). At ff the closed-loop deck stopped with "timestep too small" at 13.45 ns, near the fourth reference edge, after 829 s of CPU, so no row has a figure there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - settle_ns (lock)
     - 101.47
     - 109.64
     - none
   * - count_errors (lock_count)
     - 0
     - 0
     - none
   * - sign_errors of sign_judged (lock_sign)
     - 0 of 20
     - 0 of 19
     - none
   * - step_error_pct (model_match)
     - 8.96
     - 12.46
     - none
   * - static_phase_ps
     - -29.9
     - -30.9
     - none
   * - model_settle_ns
     - 93.47
     - 97.64
     - none
   * - run_ns
     - 191.47
     - 195.64
     - none
   * - locked_cycles
     - 22
     - 22
     - none
   * - Closed-loop time points
     - 52565
     - 49622
     - none
   * - Closed-loop iterations
     - 207974
     - 188974
     - none
   * - cpu_s
     - 1702.0
     - 1890.5
     - none

At ss step_error_pct rose from 10.35% in the whole run of 78ba7a9 to 12.46%. With the drift gone, the gap between the two responses peaks at -17.8 ps near 50 ns and ends near -5 ps, and both responses are taken from their own final values, so the early peak now counts in full. Before, the still-falling final value of the transistor loop hid part of it. The transistor loop falls faster than the model over its first 50 ns at tt and ss, which points at a loop gain above the model's, and this is not analysed yet.
- **Time step collapse at ff.** The closed loop at ff with 4 ps and reltol 2e-3 stopped with "timestep too small" at 13.45 ns (e0793e6). Its deck from that run, cut to 16 ns, ran through at 4 ps with the default reltol (22034 iterations) and at 3 ps with reltol 2e-3 (22083), single ngspice runs under a load of about 4. The bench now leaves reltol at its default. That costs about 9% more iterations than the runs above (14191 against 13033 over the first 12 ns at tt), and the bench has not run at any corner in this form, so the figures above are those of e0793e6.
- **Fallback to 3 ps at ff.** The whole loop bench at ff on 7b4c43e (4 ps, default reltol) stopped with "timestep too small" at 13.45 ns all the same, after 522 s of CPU, so the cut deck's run through was not a sign of the whole deck. The bench now repeats a closed loop that stops at its 4 ps step at the 3 ps of the tuning decks (55915f3), at which ff ran through in the whole run of 78ba7a9. The cause of the stop at 4 ps is not known.
- **Fallback at the wrong depth (open).** The fallback repeats only the closed loop. Its lock voltage still comes from the open-loop run at 4 ps, and at tt the ring ran about 570 ppm faster at 3 ps than at 4 ps over the first 12 ns (462 against 1035 ppm below 2 ps). The closed loop at ff in the whole run of 55915f3 therefore started some hundreds of ppm off its lock frequency as well as 100 ps off in phase, and its model_match (20.03%) carries that start. The offset at ff was not measured. Repeating the open-loop run at the same step as the closed loop is the fix, and it is not made, because no whole run of it could be made.

1.20 Logic area and flow time
-----------------------------

Runs: the unit benches under tests/rtl/, the logic bench, the reset test, the model bench at tt and the flow bench (``signoff sim signoff/flow.toml flow``, one thread), on the revisions named. Cell counts named generic come from Yosys's own ``synth`` of mitrel_ctrl, and the others from the flow's synthesis on the asap7 RVT cells.

- **General multipliers in the ref_clk domain.** The logic held four general products: GATE × N for the band search's target in every cycle (15 × 29 bits), TRIM_TARGET × N[28:12] (16 × 17) and that times GATE (33 × 16) in cp_trim, and the trial code times dcount (8 × 16) in each step of the trim's SAR. The whole logic made 13,844 generic cells on d0aed41 (the flow synthesised 13,120 cells on 2e22c74), and it makes 6,193 on 9848121. One shift-and-add multiplier (``serial_multiply``, 33 × 16 bits, 17 cycles a product) now serves the band search and the trim, which never run together. In BAND it repeats GATE × N every 17 cycles, so the target is ready long before the first count ends (at least 528 cycles) and follows a register write within 34 cycles. The trim waits for its two products. The SAR keeps code × dcount and its trial bit × dcount as running sums, because the trial bit never overlaps the code. The cp_trim unit bench compares 34 searches (24 of them with random target, gate, ratio and forced dcount) against the arithmetic of one-cycle products, and the serial_multiply bench checks 206 products against the one-cycle product.
- **Spread slope.** word × 1342 took 945 generic cells as a general product and takes 407 written as 2^10 + 2^8 + 2^6 - 2, with the same bits.
- **Magnitude of the lower error.** band_search kept the lower error of each pair (47 bits) and took its magnitude again at every comparison. It now keeps the magnitude, which removed 394 flow cells (7691 on 01f0099, 7297 on 9848121).
- **Calibration time.** The trim now waits 35 reference cycles (140 ns) for its two products, and the band search waits for none. The logic bench's calibration took 53,235 cycles on d0aed41 and 53,270 on 9848121 with the same codes, and every case passed on both. The spread runs of the model at tt, with the parameters of the model bench on 9848121, reached cal_done 120, 140 and 140 ns later than with the logic of d0aed41 at N = 13.53, 16.8 and 20 (204.868 against 204.748 µs at 13.53), because lock detection follows its own windows. At N = 13.53 the later start moves the profile against the model's fixed windows, so spread_jitter reads 5.273 ps against 5.252 ps and spread_high 0.5009% against 0.5020%. The other two ratios read the same. In the model bench at tt, relock, bandwidth_low, bandwidth_high, peaking, spread_low and ramp_fine_excursion read as in the whole run of 78ba7a9 to the printed digits.
- **Flow time after the cut.** On 01f0099 the flow synthesised 7691 cells and printed 2380 s of CPU (39.7 minutes) against 3568 s for 13,120 cells on 2e22c74, and on 8415f74 7297 cells took 2940 s (49.0 minutes) under more load. Pin access and the first two passes of the detailed router, which route every tile again, took 2117 s of it and scale with the design. Every flop of the logic has an asynchronous reset, and the kit's only such flop (DFFASRHQNx1) has only a QN output, so 991 flops come with 1762 inverters. The CPU of a step depends on the machine's load (the router's first pass took 968 s on 8415f74 against 687 s on 01f0099 with 5% more cells), so the density trial is judged by violations: at 0.50 the router's first pass left 1481 against 1437 at 0.60 on the same logic, and the density stays at 0.60. The flow and its layout fault together would take 80 to 98 core-minutes on these figures against the 20 aimed at, so the flow bench stays out of CI, and this is not mended.

1.21 Oscillator and model bench CPU
-----------------------------------

Runs: ``signoff sim signoff/mitrel.toml vco --corner C --at temp=T`` at tt and 25 °C, ss and 125 °C and ff and -40 °C, and ``signoff sim signoff/mitrel.toml model --corner tt``, one at a time on one core on schematic netlists, while other work kept the machine's load near 4 of its 8 cores. The runs before the changes are of 3ea76cc, which differs from 78ba7a9 only in printing each deck's counts, and of d0aed41 for a first vco run at tt and 25 °C, whose time points were counted from its waveforms. The runs after are of dc9bfb8 for the vco bench and of b1ffe57 for the model bench, and later revisions change only comments and this note. Single decks were also rerun by hand in ngspice from the same run folders, and finished vco runs were read again with shorter windows or settling, which gives the figure that the shorter slot would read on the same waveform.

- **Where the time goes.** Every vco deck is bound by its maximum step. In the coarse 0 and 2 sweeps at tt and 25 °C, 92% of the time points sit at it, and a time point takes 3.2 to 4.4 Newton iterations in every deck. At tt and 25 °C the four sweeps held 31,191 of the 46,949 time points, the three gain and fine runs 11,570, the probe 3026 and the pushing pair 1162. The model bench at tt took 805.9 s, of which 429.2 s went to its ngspice decks (314.8 s to the three tuning decks and 61.9 s to the divider) and 376.6 s to the 18 loop-model runs in Icarus, about 300 s of them in the three temperature ramps that the architecture sets.
- **No deck is idle at any temperature.** The sweeps feed out_low, out_high and band_overlap at -40 and 125 °C, their project copies at 25 °C and band_tuning at all three. The gain runs feed range_low_mid, range_high_mid and local_gain, the fine codes the three fine rows and the pushing pair supply_pushing, each at all three temperatures. No run can be left out at any temperature.
- **Windows and settling at their floor.** Read again on finished runs, every sweep settling at 0.75 of its value moved overlap_min_pct at tt and 25 °C from 12.50 to 12.12%, a ring start of 0.6 ns instead of 1.0 ns moved f_low_ghz at ss and 125 °C by +0.9%, fine windows of 0.51 instead of 0.6 ns moved fine_span_high_pct at ss and 125 °C from 4.658 to 4.632% (row at least 4.5%), and halved gain windows moved local_gain_dev_high_pct at tt from 3.64 to 3.08%. None of them was shortened.
- **Solver options.** On 12 ns of the model's tuning deck at tt and 25 °C, reltol = 2e-3 and vntol = 1e-5 cut the Newton iterations by 1.6% and 0.9%. On the vco bench's low gain run, abstol = 1e-10 with vntol = 1e-5 cut them by 6.4% and moved no slot by more than 0.001%. None is used, because the gain is small.
- **Sweep step.** The sweeps now take a thirtieth of their fastest period instead of a fortieth, still from 3 to 6 ps. Only overlap and tuning read the middle coarse steps, and both are ratios of slots of one run. Rerun at 4.31 ps against 3.23 ps (coarse 2 at tt, 25 °C), the slots read 0.105% lower on average and 0.196% at most, and the step's least tuning and overlap moved by 0.03 points. The coarse 1 and 2 sweeps at tt hold 6073 and 6389 time points against 7530 and 8329.
- **Repeats at ff and -40 °C.** The coarse 0 sweep and the vdd +1% pushing run stopped with a time step too small at 6 and 4.66 ps (node xbias.enb, 0.27 and 0.85 ns in) and were repeated at 3 ps, which gave the coarse 0 sweep 11,917 time points. abstol = 1e-10 with itl4 = 30, a 1e12 Ω shunt on every node and a 4.5 ps step all stopped the same way, and the cause was not found. A run that stops is now repeated at 4 ps before 3 ps, and at ff and -40 °C the coarse 1 sweep, which now takes 6 ps, is repeated too (2.52 ns in). At 4 ps the coarse 0 slots read 0.06% lower than at 3 ps on average and 0.47% at most, and the sweep holds 9027 time points.
- **Pushing pair at two steps.** The supply pushing figure is the difference of two runs about 0.3% apart in frequency, and at ff and -40 °C only one of them was repeated at a shorter step. With the pair at 4.66 and 3 ps the figure read 19.50%/V (3ea76cc), and with the pair at 4.66 and 4 ps it read 13.04%/V (772e697), so that figure measured the step as much as the supply. The other supply now reruns at the shorter step, and the pair read 7.83%/V at 4 ps (dc9bfb8) and 7.93%/V with both rerun at 3 ps by hand. At tt and 25 °C and at ss and 125 °C, where both runs take one step, 3 ps moved the figure from 56.58 to 56.88%/V and from 104.03 to 104.26%/V. Where neither run repeats, as at tt and ss, nothing changes.
- **Model tuning in two decks.** The coarse 0 and 1 ramps and the bank codes (up to 6.0 GHz at ff and -40 °C) run as one deck at 4 ps, and the coarse 2 and 3 ramps as another at 3 ps. At 5 ps the first deck stopped with a time step too small at ff and -40 °C (node wake, 3.75 ns in), also with 1 fF on wake. Against the single deck at 3 ps, at ff and -40 °C the coarse 0 and 1 tables moved by 0.10% at most, coarse 2 and 3 by 0.015%, the bank codes by 0.17% and the fine codes by 0.09%. At tt the three temperatures hold 40,373 time points and 146,804 iterations against 48,139 and 167,606.
- **Model divider at 3 ps.** The divider deck now runs at the loop bench's 3 ps. Against 2 ps at tt, divider_delay_ps read 113.18 against 112.94, wake_delay_ps 136.18 against 135.93 and buffer_delay_ps 29.30 against 29.15, for 13,504 iterations against 17,876.

The counts before and after are listed below. The CPU seconds depend on the machine's load, which differed between the runs, so the time points and Newton iterations are the fairer measure. The model bench's CPU includes its Icarus runs, for which there is no count, and those identical runs took 376.6 s before and 439.7 and 524.5 s after.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - Time points before
     - Time points after
     - Iterations before
     - Iterations after
   * - vco, tt, 25 °C
     - 46,972
     - 43,571
     - 182,673
     - 172,535
   * - vco, ss, 125 °C
     - 53,467
     - 49,126
     - 194,767
     - 182,240
   * - vco, ff, -40 °C
     - 47,102
     - 43,495
     - 186,493
     - 177,031
   * - model decks, tt
     - 75,260
     - 65,891
     - 231,400
     - 206,226

The CPU that each run printed is listed below. Runs of the same bench code printed up to 66% more CPU late in the session than early, as the two runs before the changes at tt show. Run back to back at tt and 25 °C, the bench before printed 523.8 s and the bench after 581.3 s for 5.6% fewer iterations, so these seconds do not show the changes, and no CPU saving has been shown in seconds.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Run
     - cpu_s before
     - cpu_s after
   * - vco, tt, 25 °C
     - 314.9 (d0aed41), 523.8 (3ea76cc)
     - 313.2 (772e697), 352.8 and 581.3 (dc9bfb8)
   * - vco, ss, 125 °C
     - 388.1
     - 355.5 (772e697), 403.2 (dc9bfb8)
   * - vco, ff, -40 °C
     - 361.8
     - 432.0 (dc9bfb8)
   * - model, tt
     - 805.9
     - 827.1 (772e697), 1149.9 (b1ffe57)

Every row of both benches kept its state, and no figure that a row reads moved by 1% or more except supply pushing at ff and -40 °C. At tt the model's bw_min_mhz read 5.180 against 5.170 MHz, peaking_db 1.135 against 1.136 dB and relock_us 0.908 against 0.900 µs. The vco bench's least overlap at tt and 25 °C read 12.54 against 12.50%, and its least tuning at ss and 125 °C 10.44 against 10.47%. The cuts fall far short of half. The sweep windows hold 1.3 periods, the least that gives each slot a whole period of one node, the settling and gain windows are at their floor, and the model's Icarus ramps are fixed by the architecture, so a larger cut needs a change of method, such as fewer measured settings, which the rows do not allow.

1.22 Spur, power and jitter bench CPU
-------------------------------------

Runs: ``signoff sim signoff/mitrel.toml BENCH --corner C --out DIR`` on schematic netlists, one run at a time on a machine loaded to about 4 of its 8 cores. The benches of d0aed41 ran at tt with ``rusage all`` added to their decks for the counts, and those of 4678d90 at tt, with spur also at ff. The jitter bench ran at ff on 907b75d, which places the kicks as 4678d90 does. At ff the figures before the cut come from the whole ``.ci/run`` of 78ba7a9, whose spur, power and jitter benches took 2840 s of CPU with eight benches at once. Each cut below removes simulated time that no measure reads or a run that the measure can do without, and the figures at the old and new setting stand beside each constant.

- **Spur search runs.** The search read the second pump cycle of an 11 ns run. The first cycle after the reference starts gave the same charge within 0.002 fC (0.03 ps of lag) in all 58 search runs of 78ba7a9, and ending the run 0.5 ns after the second pump pulse changed no charge by more than 0.0001 fC, so a search run is 5.5 ns at small lags.
- **Spur ripple run.** The ripple is periodic from the second cycle, because the filter starts at the lock voltage and the tone fit takes out a straight drift. The run is 5.5 periods instead of 9.5, with the tone from the last 2 and the settling check from the 2 before. The nominal run at ff moved most (-110.13 to -109.40 dBc), because its lag error in the ripple run went from -0.18 to -0.28 ps, inside the 1.39 ps that the bench allows there.
- **Power window.** Every reference cycle in lock at ratio 20 draws the same charge, so the power run averages 4 cycles instead of 10 and ends at 17.7 ns instead of 41.7 ns. Cut to 4 cycles, the run of 78ba7a9 read 0.7479 against 0.7478 mW and no block moved by more than 0.16%.
- **Power held state.** The power bench took its lock point from the loop bench's search, whose open-loop run starts from a 16 ns held state of the whole deck (94 s of the bench's 549 s). The power bench runs only at tt, where the whole deck's operating point converges, so its own open-loop deck (benches/power_open.sp) starts from the operating point, as the power run does. The open-loop error moved from -374.7 to +428.5 ppm, the lock voltage from 362.62 to 361.01 mV, and the power run now runs at 5.00057 GHz instead of 5.00344 GHz over the same window.
- **Jitter kicks.** The 20 kicks, the fewest that the method takes, are 2.5 + 1/20 periods apart instead of 4.5 + 1/20, the fit leaves out 0.5 period after each kick instead of 1.5, and edges are read from 1.5 ns instead of 2.5 ns, where the ring's period is steady to 0.1% at every corner. The first kick comes five target periods before the earlier 3.3 ns, so the kicks sample the same phases of the ring within 0.06 period. The kick run holds 13216 time points instead of 22509. The ring line moved by +3.1% at tt and +3.9% at ff, because 20 kicks sample a steep sensitivity, and the total by +0.13% and +0.12%.
- **Solver counts.** The CPU time of a run here varied by a fifth with the load (the same nine ripple runs took 94 s in one bench run and 113 s in another). Each of the three benches now prints the time points and Newton iterations of its own decks (scripts/runcounts.py), which do not depend on the load. The loop bench's decks that these benches borrow print none, and their logs are counted as uncounted_logs.

The figures and counts before and after are listed below. Time points and iterations count the decks named in the last column. The spur count at ff before the cut comes from the waveform rows of 78ba7a9, which logged no iterations.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Bench, corner
     - Figure before
     - Figure after
     - CPU (s) before, after
     - Time points before, after
     - Iterations before, after
     - Decks counted
   * - spur, tt
     - -108.91 dBc
     - -108.84 dBc
     - 267.7, 221.9
     - 125739, 72254
     - 278631, 164646
     - search, ripple, oscillator
   * - spur, ff
     - -103.12 dBc
     - -103.58 dBc
     - 380.3 (8 at once), 185.2
     - 121103, 69938
     - not logged, 159599
     - search, ripple, oscillator
   * - power, tt
     - 0.7478 mW
     - 0.7477 mW
     - 548.6, 263.4
     - 26865, 10360
     - 88808, 39843
     - held state, open loop, power
   * - jitter, tt
     - 15.55 ps
     - 15.57 ps
     - 259.8, 194.4
     - 27597, 18304
     - 86672, 58486
     - kick run, six gain runs

The same four runs on e3be739, which changes only comments and the order of imports after 4678d90, gave the same figures and counts in 231.9, 219.9, 275.6 and 207.9 s of CPU. The cuts take 43% of the spur bench's time points, 61% of the power bench's whole-deck time points and 34% of the jitter bench's ring time points, for 17%, 52% and 25% of their CPU time at tt under the load above. The spur bench's six oscillator runs (44 s at tt), the jitter bench's lock setting and trim from the loop bench's shared functions (about 60 s) and its six gain runs (about 40 s) were not cut. Shortening the gain runs' window from 1.5 ns to 1 ns moved the nbias gain at ff by 6.5% on the runs of 78ba7a9, and 5 noise points a decade instead of 10 moved every jitter line by about -1%, for a few seconds. The quadrature bench was not changed: its runs need three edges of each phase, which leaves at most 5% of their length to cut.

1.23 Parallel benches and CPU time
----------------------------------

Runs: a fixed single-thread Python loop (40 passes over 200,000 floats), timed by its own process clock, alone and as 4 and 8 copies at once on an idle machine before a working day's runs.

- **CPU time grows with load.** Alone the loop took 1.58 to 1.73 s of CPU. Four copies took 1.66 to 1.95 s each (about 1.07 times), eight took 1.87 to 2.84 s each (about 1.6 times). The eight virtual cores do not deliver eight cores' work, so a sign-off run of eight benches at once counts about half as many core-minutes again as the same benches need. This matches the 1.6 to 1.9 times that the benches printed in the whole run of 78ba7a9 against that of b2a948a. ``make signoff`` runs at most four benches at once (``JOBS``, fewer where nproc is smaller), which costs about a third more wall time on this machine. The share for ngspice itself was not measured apart.

1.24 Model bench CPU
--------------------

Runs: ``signoff sim signoff/mitrel.toml model --corner tt --out /work/runs/modelcpu/tt0`` on 5781552, schematic netlists, one core, with three other benches running on the machine. The bench printed 927.4 s of CPU, 470.0 s for its ngspice decks and 457.4 s for the 18 Icarus runs, and every figure that a row reads came out exactly as in the whole run of 55915f3 (bw_min_mhz 5.18038, bw_max_mhz 5.20048, peaking_db 1.135, ssc_jitter_ps 5.25148, relock_us 0.908, ramp_fine_min 56, ramp_fine_max 70, ramp_fine_excursion_ps 53.3159). The bench was not changed, so its CPU is still that of 55915f3.

- **Where the time goes.** The six tuning decks took 353 s (8813 and 4644 time points a temperature, at 4 and 3 ps) and the three temperature ramps 369 s. The other 15 model runs and the remaining decks took about 205 s together.
- **Verilator in place of Icarus.** The model was built with Verilator 5.046 (``--binary --timing -O3``, about 32 s of build) and four faults of that build were found. A named block cannot be disabled from another process, so the timer needs an event of its own. ``$realtime`` is truncated to whole picoseconds where it is multiplied by a real, which left the timer waking at the same instant without end. Unsized integers above 2^31 in the parameter include (the coarse 2 and 3 tables) are cut to 32 bits, so modelfit.py would have to write every real with a decimal point. Variables start at 0 instead of x, so the modulator's reset, which comes from a flop that is already low, never fires and m stays 0. Started at all ones instead, the cold run at N = 20 locked on the same codes 819 reference cycles later than in Icarus, for a cause that was not found.
- **No speed gained.** That cold run took 3.85 s in Verilator against 3.80 s in Icarus (266 and 262 µs of loop time), and the ramp from -40 °C, which takes 93 s in Icarus, had not finished after 14 minutes and was stopped. The event path wakes the timer at every divided and reference edge, which costs a coroutine and a fork each time in Verilator. The model therefore stays on Icarus.
- **Ramps and tuning decks kept.** The ramps last 2 ms a leg because the plan sets that sweep, so they were not shortened. No tuning deck was changed, because no run with a longer step or fewer settings could be made and compared in the time available.

The CPU of each deck and run at tt is listed below. Deck times are the CPU that the bench printed, and model run times are the wall time between the files that each run wrote, which on one busy core is close to its CPU time.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Time points
     - Iterations
     - CPU (s)
   * - model_dc, model_dc_leak, model_preset_leak, model_preset
     - 2268
     - 4726
     - 27.1
   * - model_pfd
     - 4462
     - 10310
     - 8.5
   * - model_divider
     - 3892
     - 13504
     - 45.0
   * - model_tune slow, -40, 25 and 125 °C
     - 8813, 8813, 8814
     - 32460, 31763, 30634
     - 69.7, 77.5, 77.8
   * - model_tune fast, -40, 25 and 125 °C
     - 4644, 4644, 4645
     - 17721, 17353, 16873
     - 40.7, 42.9, 44.3
   * - model_fine, three temperatures
     - 0
     - 0
     - 10.3
   * - model_monitor
     - 14896
     - 30882
     - 21.7
   * - cold, six runs (254 to 262 µs each)
     - not counted
     - not counted
     - 5 to 7 each, 34 in all
   * - spread, three runs (289 to 297 µs each)
     - not counted
     - not counted
     - 22
   * - standby, six runs (338 to 346 µs each)
     - not counted
     - not counted
     - 32
   * - ramp from -40, 25 and 125 °C (4.23, 8.23 and 4.23 ms)
     - not counted
     - not counted
     - 93, 183, 93

1.25 Loop bench at ff, one step
-------------------------------

Runs: single ngspice runs of the closed-loop deck of the whole run of 55915f3 at ff (its held state, lock voltage and reference), set to 4 ps and cut to 14 or 15 ns, and ``signoff sim`` of the loop bench at ff on schematic netlists on 83d6fb5 and 32ef542. The CPU figures were taken with the machine shared by four single-core runs.

- **Stop 17 ps after a divided edge.** At 4 ps under KLU the closed loop at ff stops with "timestep too small" at 13.4478 ns (step 5e-24 s, cause unrecorded). The fourth divided edge crossed mid-rail at 13.431 ns, and at the stop the detector's reset, the counter's swallow node and the output buffer were switching together, with no node moving faster than about 77 mV/ps. With itl4 = 100 instead of 30 the deck stopped at the same point after the same 20025 Newton iterations, so no iteration limit sets the stop. The same deck ran through to 14 ns with the Sparse 1.3 solver (19417 iterations, 125.5 s), and its ring over 3 to 13.4 ns ran within 0.8 ppm and its divided edges within 0.01 ps of the KLU run. It also ran through under KLU with xtrtol = 2 (17397 iterations), but that tolerance moves every figure and was not used. The whole bench on Sparse 1.3 (83d6fb5) then stopped at 25.412 ns, again 17 ps after a divided edge (25.395 ns), with trouble at div_clk, after 728 s of CPU. A solver change therefore only moves the stop, and its cause is not found. The bridge into the modulator (adc_bridge on div_clk with one threshold at vdd/2) and the detector's reset after the divided edge are the likely places, and neither was changed.
- **Open and closed loop at one step.** The decks are back on KLU, which stops earlier and so wastes less. A closed loop that stops at 4 ps now runs the open loop that sets its lock voltage again at 3 ps from the same held state and gate shift, then the model and the closed loop at 3 ps. The repeat's open-loop figures carry the prefix ``repeat_``, and the bench prints ``stopped_step_ps``. The block measurements of the model are taken once. A stop at 3 ps fails the bench.
- **Open-loop origin shared.** The loop and power benches took the grid origin of their open-loop runs with the same lines. Both now call ``loopmeas.grid_origin``. On the open-loop waveform of the power bench at tt from the whole run of 55915f3 the old and new code give the same origin (1384.224915353 ps) and drift (-2.3 ppm).
- **Lock frequency at the two steps (model_match at ff, third attempt).** In the bench at ff on 32ef542 the open loop at 4 ps read 76.5 ppm above the target at 378.69 mV and set the lock at 378.55 mV. Repeated at 3 ps from the same held state it read 665.1 ppm and set the lock at 377.47 mV, so the ring runs 589 ppm faster at 3 ps at ff (about 570 ppm at tt). The closed loop of the whole run of 55915f3 at ff (3 ps from the 4 ps lock voltage) ran 517 ppm above the 4 ps tuning line over its first 40 ring periods and 598 to 639 ppm over the rest of the run (means over 40 periods). Its divided edges fell behind the model's by 1.9 ps at the first edge, 33 to 35 ps between 49 and 81 ns and 27 ps at the end, while the loop pulled vtune down by about 3 mV. The static phase read -49.1 ps against the model's -19.4 ps. Both responses are taken from their own final values, so the largest gap (20.03 ps, 20.03%) sits at the first window and is the difference of the final offsets, which the start off the lock frequency set. The closed loop at 3 ps from the 3 ps lock voltage had not finished by the end of this work, so the figure of this third attempt is not known.
- **Result at ff.** The bench at ff on 32ef542 finished after the repeat at 3 ps: settle_ns 101.29, count_errors 0, sign_errors 0 of 17 judged, 20 locked cycles in a run of 183.29 ns, static phase -26.4 ps and step_error_pct 4.49% (20.03% in the whole run of 55915f3). The closed loop at 3 ps took 71989 time points and 278208 iterations, and the bench printed 2414.9 s of CPU. ``signoff sim`` still gave the rows no value, because it refuses the run on the first stop's "Timestep too small" line, which the bench prints before the repeat. tt and ss were not run on this revision.
- **Stop message refused.** On 32ef542 the bench printed ngspice's own stop line before the repeat at 3 ps, and signoff refused the run's output for it, so the ff rows got no figure although the bench finished. The bench now names the stop in its own words. This was not run again.

1.26 VCO bench CPU, a trial not kept
------------------------------------

Runs: ``signoff sim signoff/mitrel.toml vco --corner C --at temp=T --out DIR`` on schematic netlists, one at a time on one core while other work kept the machine's load between 1.5 and 4 of its 8 cores. The runs before the trial are of 5781552 at ff and -40 °C and at tt and 25 °C, which read every figure of the whole run of 55915f3 to the printed digits, and that whole run stands for the old revision at tt and ss at -40 °C. The runs after are of d8ab9a3, a trial revision whose sweeps took a twentieth of their fastest period. It was not kept, and the bench still steps its sweeps at a thirtieth. Single decks were rerun by hand in ngspice from the run folders, or through the bench's own session with the other decks' waveforms read back, and finished runs were read again with shorter windows or settling.

- **No deck is idle at any corner.** Every row of the bench is read at all three temperatures of all three corners (out_low, out_high and band_overlap at -40 and 125 °C, their project copies at 25 °C, the rest at all three), and each of them takes a minimum or a difference over every slot of its decks. The datasheet's tuning plot reads the bank at tt and 25 °C, which the rows need anyway. No point or deck can be left out anywhere.
- **The 6 ps cap is a convergence limit.** Every deck spends more than 88% of its time points at its maximum step. Without the cap, coarse 0 at tt and 25 °C took 9.47 ps and stopped with a time step too small at 0.13 ns (node vtune), and coarse 1 took 6.4 ps and stopped at 24.9 ns (node xbias.enb). At ff and -40 °C coarse 0 stopped at 6, 5.4 and 5 ps (0.27, 3.67 and 5.29 ns in) and coarse 1 at 4.4 ps (0.06 ns), each at xbias.enb. The stop at 0.27 ns came back with gmin = 1e-10, reltol = 2e-3, trtol = 1, abstol = 1e-10 with vntol = 1e-5, xbias.enb started at 0 V, and the bias cell's enable from a source of its own. It went away without the .ic on vdd, but that start throws the gate filter (scripts/ringstart.py). xmu = 0.45 did not prevent them and read the slots 0.37 to 0.59% higher at 4 ps. The cause is not known.
- **Why -40 °C costs more.** One Newton iteration costs about a fifth more at -40 °C. The pushing deck of tt, 0.99 vdd, held 589 time points at -40, 25 and 125 °C and took 2.79, 2.28 and 2.08 ms an iteration. On top of that, the decks that stop are repeated whole at 4 ps. At tt and -40 °C the coarse 0 and 1 sweeps then hold 12,024 and 8875 time points against 8224 and 6073 at 25 °C, and the failed attempts themselves cost about 15 s of the 437 s at ff and -40 °C.
- **Windows and settling stay.** Read again on the runs before the trial, sweep windows cut to 0.9 of their length held no whole period in one slot at tt, and 0.95 moved overlap_min_pct at ss and 125 °C from 8.33 to 8.28%. Stair settling of 0.6 ns instead of 0.8 ns moved local_gain_dev_centre_pct at ss and 125 °C from 4.63 to 4.18%, and fine settling of 0.8 and 0.5 ns instead of 1.0 and 0.7 ns moved fine_span_high_pct there from 4.657 to 4.547% (row at least 4.5%).
- **Detail runs keep 40 steps.** At 30 steps a cycle the centre run at tt and 25 °C took 5 ps instead of 4.40 ps and 8.6% fewer iterations, and local_gain_dev_pct read 4.434 against 4.199%, fine_least_rise_pct 0.0895 against 0.0949%. The gain deviation is a small difference of frequencies and moves by a few tenths of a point with any change of step, so the detail runs were not changed.
- **Sweeps at 20 steps a cycle, not kept.** On d8ab9a3 the sweeps took a twentieth of their fastest period instead of a thirtieth, which moves only coarse 2 and 3, because coarse 0 and 1 sit at the 6 ps cap. At tt and 25 °C coarse 2 and 3 took 6 and 4.41 ps instead of 4.31 and 3 ps and their slots read 0.23 and 0.27% lower on average and 0.46% at most. At ff and -40 °C coarse 2 stopped at 4.93 ps and ran at 4 ps, and coarse 3 took 3.38 ps. The trial saved 3.4 to 8.8% of the time points for a shift of up to 0.5% in f_high_ghz, and the kit asks for 50 steps a cycle for a frequency, so the sweeps stay at a thirtieth.
- **Detail step follows the sweep.** The detail runs take their step from the swept frequency of their setting, so the centre run at tt and 25 °C took 4.41 ps instead of 4.40 ps, and local_gain_dev_pct read 3.825 against 4.199%. At ss and -40 °C it read 4.550 against 4.283% in the same way. This is the step sensitivity above, not a change of the ring, and the row (at most 8%) keeps a margin of 3.45 points there.

The figures that the rows read are listed below, on 5781552 and on the trial revision. Figures not listed read the same to the printed digits (f_low_ghz, overlap_min_pct, mid_low_ghz and mid_high_ghz at every run, and every figure of the detail and pushing runs at ff and -40 °C).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Run
     - f_high_ghz before, after
     - tune_min_pct before, after
     - Other figures that moved
   * - tt, 25 °C
     - 10.4377, 10.3894
     - 14.4732, 14.3791
     - local_gain_dev_pct 4.1992, 3.8254; fine_span_low_pct 6.3524, 6.3502; fine_span_high_pct 5.8547, 5.8572; pushing 56.5838, 56.5837 %/V
   * - ff, -40 °C
     - 14.0439, 14.0020
     - 18.3190, 18.1596
     - none
   * - tt, -40 °C
     - 10.6137, 10.5578
     - 15.5639, 15.4428
     - fine_span_low_pct 6.5079, 6.5065; fine_span_high_pct 6.0728, 6.0718
   * - ss, -40 °C
     - 7.9491, 7.9130
     - 12.7758, 12.7695
     - local_gain_dev_pct 4.2830, 4.5501; fine_span_low_pct 5.6191, 5.6176; fine_span_high_pct 5.1878, 5.1862

The counts of each run are listed below. The CPU seconds depend on the machine's load, which fell during the session (about 4 for the runs before and 1.5 to 2 for those after), so the time points and Newton iterations are the fair measure.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Run
     - Time points before, after
     - Iterations before, after
     - cpu_s before
     - cpu_s after
   * - tt, 25 °C
     - 43,571, 39,754
     - 172,535, 160,552
     - 358.1
     - 267.5
   * - ff, -40 °C
     - 43,495, 41,938
     - 177,031, 172,461
     - 437.2
     - 279.5
   * - tt, -40 °C
     - 50,193, 48,476
     - 194,460, 189,236
     - 656.2 (55915f3, whole run)
     - 368.8
   * - ss, -40 °C
     - 48,909, 46,323
     - 187,767, 180,126
     - 575.2 (55915f3, whole run)
     - 454.2

The trial took 8.8% of the time points at tt and 25 °C, 5.3% at ss and -40 °C and 3.4 and 3.6% at tt and ff at -40 °C, where coarse 2 now stops once and repeats at 4 ps. The runs at 25 and 125 °C of ss and ff, where no deck stops, were not run on d8ab9a3. That falls far short of half, and it is not kept. The sweeps are bound by the 6 ps cap that convergence sets, their windows and settling are at their floor, and the detail runs' gain deviation moves with any change of their step. A cut near half needs the stops at xbias.enb and vtune mended, so that the slow coarse steps and the -40 °C runs can take longer steps. The 1 ns ring start of each of the ten decks holds about 5% of the simulated time, and a start from a settled running state would take most of it.

1.27 Flow CPU
-------------

Runs: the flow bench (``signoff sim signoff/flow.toml flow``, one thread) on 8415f74 and d8ea0eb, the same bench on b3f03ae stopped in the router's second pass, and the global and detailed route of b3f03ae's placement with signals up to M5, stopped after two router passes. Every figure is from the ORFS logs of these runs on the asap7 platform.

- **Where the router's time goes.** On 8415f74 pin access took 267 s and the router's first two passes 968 and 882 s of the bench's 2940 s. The 1437 violations after the first pass were almost all at pin access on M2 and M3 (471 end-of-line keep-out, 264 recheck and 135 shorts on M2, 175 recheck and 56 spacing on M3, 128 spacing and shorts on M1). Global routing had no overflow and used 27% of M2 and 21% of M3, and a density of 0.50 did not lower the count, so the violations come from the cells' pins and not from congestion. The 100 left after the second pass of the M5 trial lie over AO221x1 (30 markers on 66 instances), DFFASRHQNx1 (20 on 991), FAx1 (17 on 156) and AO21x1 (13 on 672). The first three passes rip up every wire of a tile that holds a violation, and the first pass leaves violations in nearly every tile, so the second pass costs about as much as the first.
- **Pin access.** The access patterns of a row are computed over neighbouring cells, and abutted cells made that step slow. One site of padding on each side of every cell cut pin access from 267 s to 38 s (b3f03ae against 8415f74) and left the first pass with 1481 violations against 1437, so padding does not help the router itself.
- **Router grid.** The router's tile grid holds the tracks of every routing layer, and M6 and M7 carried 0.2% of the global route's demand. With signals up to M5 on the padded placement of b3f03ae, the first pass took 533 s against 787 s up to M7 and left 1505 violations against 1481. The second pass took 624 s and left 100.
- **Result.** The bench on d8ea0eb met all five rows and printed 2159 s of CPU against 2940 s on 8415f74. Pin access took 25 s and the router's six passes 618, 798, 173, 36, 6 and 253 s. The 900 s aimed at is not met, because the first two passes alone took 1416 s.
- **Asynchronous reset of the flops.** Every flop of the logic has an asynchronous reset, and the kit's only flop with one (DFFASRHQNx1, 0.379 µm²) also has a set pin and only a QN output. The floorplan ties each set pin to its own TIEHIx1 (992 on 8415f74), and synthesis adds an inverter after most QN outputs (1762 INVx1). Flops without a reset where none is needed, or with a synchronous reset, would map to DFFHQNx1 (0.292 µm², three pins) and remove the tie cells with their nets. This changes the RTL, so it is proposed and not made here.

1.28 Flop reset style
---------------------

Runs: the unit benches under tests/rtl/, the reset test and the logic bench (``signoff sim signoff/mitrel.toml reset`` and ``logic``), ``make rtl`` and the flow bench (``signoff sim signoff/flow.toml flow``, one thread), all on ea43383. Cell counts come from the flow's synthesis on the asap7 RVT cells.

- **Asynchronous reset on every flop.** Every flop of mitrel_ctrl had an asynchronous reset, so all 991 mapped to DFFASRHQNx1, each with a tie cell on its set pin and most with an inverter after QN, and the router's first passes struggled over these cells (1.27). A flop now keeps the asynchronous reset only where its value must be known before any clock edge, or where it stands for a state that the logic reads straight after reset. Registers that are always loaded before they are read have no reset, and so do counters that the logic itself holds at zero while an asynchronously reset state lasts. The table below gives the three kinds.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Reset
     - Registers
   * - Asynchronous (393 flops)
     - every output of mitrel_ctrl and every register that reg_rdata can read, the two reset synchronisers (div_reset, modulator_reset), the settings handshake (shadow, request, data_out, acknowledge and their synchronisers), the state of every state machine with its start, done and fail pulses, the binary divided count, lock_detect apart from its last count, and mash2 unchanged
   * - Cleared by the logic (no reset)
     - sequencer timer (cleared on leaving OFF), standby timer and hold count (zero outside LOCKED), track timer (zero while clear), spread_profile phase, offset and active flag (zero while run is low)
   * - None (loaded before read)
     - serial_multiply operands and product, band_search mask, result, lower magnitude and fail cause, cp_trim counts, SAR registers and fail cause, gate_count timer, start count and result, lock_detect last count, the Gray copy of the divided count with its synchroniser and snapshot, the monitor synchroniser, spread_profile n_int and frac

- **No synchronous reset from rst_n.** The counters of the second kind are cleared after release, not during reset, because each asynchronously reset state holds for many cycles after it (OFF until a CTRL write, pump_request and the modulator's run until LOCK_WAIT). The behaviour does not therefore rest on ref_clk running while rst_n is low. div_clk stops while rst_n is low, because en_div falls with it, so no div_clk register could take a synchronous reset from rst_n anyway. spread_profile is cleared by run over the hundreds of divided cycles between START and LOCK_WAIT, before mash2 leaves its own reset.
- **Registers kept on the asynchronous reset.** The settings shadow and data_out are read before any handshake when no ratio register is written, so they keep their reset values. An unknown binary count would never clear in simulation. lock_detect's difference, window and clean count could be cleared by the enable alone, but they keep their reset, because the planted fault lock_window_reset patches the lines of that block.
- **Same behaviour.** The reset test read no unknown output, every unit bench under tests/rtl/ passed, the logic bench passed its 13 cases with output identical to that of f7294f6 apart from the CPU time, and ``make rtl`` found no latch. The logic bench was also run once outside the project with the RTL of f7294f6 beside the new RTL on the same inputs, and every output of mitrel_ctrl agreed at all 1,834,009 comparisons (1 ps after every clock edge, reset change and address change).
- **Flop cells.** Synthesis maps the 599 flops without reset to DFFHQx4 (0.3645 µm², Q output) rather than DFFHQNx1 with an inverter, because the Liberty mapper takes the cell that needs no inverter. The tie cells fell from 992 to 402 (394 TIEHIx1, 8 TIELOx1) and the inverters from 1762 to 1531. The synthesised cells fell from 7297 to 7214, the routed instances from 8974 to 8287 and the placed area from 1051 to 1018 µm². OpenSTA's power estimate rose from 0.989 to 1.151 mW at the slow corner and from 1.649 to 1.913 mW at the fast one, and the cause is not analysed.
- **Router CPU (open).** The bench on ea43383 met all five rows and printed 1844 s of CPU against 2159 s on d8ea0eb. The router's first pass left 1191 violations against 1505, and its four passes took 619, 692, 183 and 26 s, so the first two still take 1311 s and the 900 s aimed at is not met. The first pass routes every tile, and its 1191 markers lie over many cell types: AO21x1 (185 markers on 62 of 752 instances), DFFHQx4 (129 on 53 of 599), DFFASRHQNx1 (114 on 59 of 393), AO221x1 (105 on 24 of 45), FAx1 (79 on 23 of 162) and AO32x1 (50 on 14 of 83), with 184 between cells. The 78 left after the second pass lie over AO221x1 (14 markers on 7 instances), DFFASRHQNx1 (13 on 4), AO32x1 (12 on 3), AO21x1 (9 on 3) and FAx1 (5 on 2), and none over DFFHQx4. The reset style therefore cut the violations by a fifth and the passes from six to four, but not the cost of the first two passes.
- **DFFHQNx1 instead of DFFHQx4 (not kept).** With DFFHQx4 barred (``override export DONT_USE_CELLS`` in config.mk, because the platform sets the list after the design's file is read), the flops without reset took DFFHQNx1 and 599 more inverters (7364 cells, 1750 INVx1). The bench on 11ad903 met all five rows (setup 0.204 and 1.000 ns, hold 0.049 and 0.020 ns at slow and fast) with 979 µm², 1.194 and 1.990 mW, and printed 1775 s of CPU, with router passes of 574, 617, 203 and 44 s and 1130 violations after the first. The power rose and the CPU moved by less than the machine's load moves it, so the setting was reverted.

1.29 Loop at ff, the 4 ps stop
------------------------------

Runs: single ngspice runs (KLU, one thread) of the closed-loop deck of the whole run of f7294f6 at each corner, with its held state, lock voltage and reference, set to 4 ps and cut to 14 ns. At ff that deck is the one of the repeat at 3 ps (lock 377.47 mV). The same decks were run with the inputs of xselect.xmove exchanged in a copy of the netlist, and the ff deck so changed was also run over its whole 183.3 ns at 4 ps. Every figure is from schematic netlists. The machine was shared with a whole CI run of four benches.

- **Where it stops.** The ff deck stops at 13.4554 ns with "timestep too small" (step 5e-24 s, cause unrecorded), 16.6 ps after the fourth divided edge crosses mid-rail. With ngspice's debug output the failing step shows a singular KLU matrix and then NaN in the solution. ngspice prints "cause unrecorded" when the solution holds NaN, so no node is named. The first node it reports is div_clk, which is only the first node in the matrix order.
- **What diverges.** A floating-point trap on invalid operations stopped the run inside the BSIM-CMG evaluation of xselect.Nkn0, and by then the Newton iterate held values up to 1e23 V. A log of the node voltages of every kit device at each Newton iteration of the first attempt of the step shows where it starts. The first iteration takes swallow from 0.335 V to 0.757 V and the series node of xmove (moven = not(armed and swallow)) from 0.552 V to -0.411 V. With that node below ground the swallow NMOS conducts in reverse with 1.17 V of gate drive, and the node then swings to 1.03, -1.14 and -14.1 V. After 51 iterations the iterate reached 1e22 V.
- **Why no retry succeeds.** The retry at an eighth of the step started from the diverged iterate (the series node at -2.5e22 V), not from the last accepted point, because the OSDI models take their bias from the previous iterate. The kit's BSIM-CMG source contains no $limit, so no junction or gate voltage is limited either. Every later cut fails in the same way down to 5e-24 s. This is why itl4, reltol and the solver only moved the stop. A Newton attempt that diverges anywhere in the run ends it.
- **The trigger.** swallow rises about 17 ps after a divided edge whose load gives S above zero, at about 75 mV/ps at ff. In xmove armed drives the NMOS at the output and swallow the NMOS at ground. With armed high and swallow low, the series node is held only through the subthreshold upper device and sits near armed less a threshold (0.55 to 0.63 V at ff). The swallow edge at 5.40 ns met the same state and converged, with time points at 0.05 and 0.37 V of swallow. At 13.45 ns the accepted point fell at 0.335 V, and the next 4 ps step failed. The stop therefore depends on where the time grid falls on the edge, which is why a change of solver or tolerance moved it to another divided edge.
- **Search for other causes.** Every internal node of the cells carries a wire load. The only nodes without a capacitor are the internal nodes of the kit buffers and pump_out, which the 0 V source ties to vctrl. The bridge into the modulator and the detector reset take no part in the divergence.
- **Mend.** The inputs of xmove are exchanged in phase_select.sp (swallow on the NMOS at the output, armed on the NMOS at ground), so the series node sits at ground whenever armed is high. The late request now arrives at the device next to the output, which is the usual order for a stacked gate. With the exchange the ff deck ran through 14 ns at 4 ps, and so did the whole 183.3 ns closed-loop deck at ff. The bench keeps its repeat at 3 ps for a stop elsewhere. Every transistor bench that places phase_select reads the change (cycles, divider, loop, loop_low, loop_high, model, quad, power and settle). Before the change was made only the cut loop decks below were run with it, and the whole run that followed it is the first to run the others.

The runs are listed below. The iterations and time points are the fair measure, because the load of the machine varied.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 16 24

   * - Deck
     - Reached
     - Time points, accepted and rejected
     - Iterations
     - Analysis time
   * - ff, 14 ns
     - 13.4554 ns
     - 3962, 639
     - 18,858
     - 138.1 s
   * - ff, 14 ns, xmove exchanged
     - 14 ns
     - 4119, 641
     - 19,232
     - 120.5 s
   * - ff, 183.3 ns, xmove exchanged
     - 183.3 ns
     - 53,871, 8938
     - 254,198
     - 1579.4 s
   * - tt, 14 ns
     - 14 ns
     - 3848, 369
     - 16,576
     - 120.4 s
   * - tt, 14 ns, xmove exchanged
     - 14 ns
     - 3848, 369
     - 16,574
     - 90.6 s
   * - ss, 14 ns
     - 14 ns
     - 3653, 170
     - 14,523
     - 83.5 s
   * - ss, 14 ns, xmove exchanged
     - 14 ns
     - 3654, 168
     - 14,527
     - 99.1 s

The exchange moves the divided edges (mid-rail crossings) and the ring frequency (3 ns to the end of the shorter run) as listed below. At ff the comparison ends at 13.45 ns, where the unchanged deck stops.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Corner
     - Divided edges, change
     - Ring frequency
     - Ring change
   * - tt
     - within 0.0006 ps (four edges)
     - 4.845959 GHz
     - 0.001 ppm
   * - ss
     - within 0.002 ps for three, 0.098 ps at 13.786 ns
     - 4.845226 GHz
     - -0.65 ppm
   * - ff
     - -0.0001, 0.007, -0.182 (9.310 ns) and 0.034 ps
     - 4.843348 GHz
     - -2.9 ppm

At tt the exchange moves nothing that the figures read. At ss and ff it moves single divided edges by up to 0.18 ps, because the move pulse no longer carries the charge of the series node. The loop answers with up to 3.8 µV on vtune, which is the ring change at ff. The whole loop bench was not run with the exchange before it was made.

The loop bench at ff on c017696, which does not carry the exchange (``signoff sim signoff/mitrel.toml loop --corner ff``), stopped at 4 ps and finished on the repeat at 3 ps: stopped_step_ps 4, settle_ns 101.287, count_errors 0, sign_errors 0, step_error_pct 4.49, static_phase_ps -26.35 and cpu_s 2842.1. These are the figures of 32ef542 in section 1.25, and every row of the bench was met at ff.

The whole .ci/run of 2c1933c, which carries the exchange, ran the loop at 4 ps at every corner with no stop: at ff settle_ns 97.29, count_errors 0, sign_errors 0, step_error_pct 4.84 and cpu_s 2225.3, and at tt and ss settle_ns 101.47 and 109.64 and step_error_pct 8.78 and 12.41 (8.80 and 12.45 on f7294f6). Every other row of that run reads as in the run of f7294f6 to the printed digits, apart from power (0.7478 against 0.7477 mW). The divider bench, which no row reads, was run once at tt with the exchange and counted every cycle at 5 and 9 GHz (swallow margin 130.29 ps).
The project's CI failed on f7294f6 with exit 2 in its spec check, and the part of its output that is kept does not name the failing item, so its cause is not known. A whole .ci/run of f7294f6 on a clean clone here met every row that is not pending, with the loop at ff finishing on its repeat at 3 ps. A stop at 3 ps as well, which fails the bench, is one possible cause, and it was not shown. In the run of 2c1933c no corner needed the repeat.

1.30 Bandwidth after a temperature change
-----------------------------------------

Runs: the model bench (``signoff sim signoff/mitrel.toml model``, one corner a run) on 241d278, which has the old bias cell, and on 4ce8fee, which has the new one, at tt, ss and ff. Each calibrates at one end of -40 to 125 °C, ramps to the other in 0.5 ms, lets track centre fine and then takes the step pair at N = 13.53, 16.8 and 20.0 (rows drift_bandwidth_low, drift_bandwidth_high and drift_peaking). The bias cell was also swept over temperature alone at each corner. Every figure comes from the loop model with its parameters measured on schematic netlists.

- **What failed.** With the old cell a part calibrated at -40 °C read 6.39 to 6.41 MHz at 125 °C at tt and 6.84 to 7.12 MHz at ff, and one calibrated at 125 °C read 3.97 to 4.00 MHz and 3.74 to 3.81 MHz at -40 °C. ss stayed within 4 to 6 MHz (4.21 to 5.71 MHz). Calibrated and run at one temperature the same loop read 5.0 to 5.4 MHz.
- **Cause.** ib_cp and ib_pre were plain mirrors of the constant-gm core, which rises 1.54, 1.45 and 1.60 times from -40 to 125 °C at tt, ss and ff. The ring's gain at the middle of the control window (band 16, coarse 1) falls to 0.82, 0.80 and 0.83 times over the same range. The trim sets code × Icp × Kvco where it runs, so the loop gain of held codes moved by up to 1.4 times.
- **The model held the pump and presets at the corner's temperature.** The model bench measured the pump current and the trim presets only at the corner's own temperature, so calibration at another temperature used the wrong preset step and no drift could be seen. Both are now measured at -40, 25 and 125 °C and interpolated like the tuning tables. The filter leakage point at ff then needed a 1e15 Ω shunt with the new cell.
- **Pump tables at -40 °C.** The new tables at the other temperatures failed at tt and -40 °C at code 26 with shunts of 1e12, 1e13 and 1e11 Ω ("timestep too small" in the operating point). They start with 1e10 Ω (35 pA at vdd/2), whose currents differ from those with 3e12 Ω by 0.02% at most.
- **Fix.** ib_cp and ib_pre each take one 40 nm fin of constant-gm current and one 40 nm and one 80 nm fin of the CTAT current that ib_vco already uses. They rise 1.195, 1.156 and 1.225 times from -40 to 125 °C and carry 11.0 µA at tt and 25 °C (10.2 µA before). ib_pre keeps the same mix as ib_cp, because the trim reads the ring's gain over the preset step, which is ib_pre × R_t. A mix in ib_cp alone would let the bandwidth set by a calibration depend on its temperature.
- **Trials.** Each candidate cell was swept over temperature alone, and the chosen ones then ran the model bench's dc and temperature parts with the other measurements of 525a973, followed by the cold and drift pairs. One fin of each share (8.9 µA) read 4.58 to 5.82 MHz at ff, too close to 6 MHz. In the temperature sweep a degenerated constant-gm fin (1 to 15 kΩ) moved the slope little for the current it lost, and two constant-gm fins with three CTAT fins doubled the current.
- **Result.** drift_bandwidth reads 5.05 to 5.26 MHz at tt, 4.79 to 5.14 MHz at ss and 4.98 to 5.47 MHz at ff, with peaking at most 1.42 dB. The trim codes at the reset target fell from 27, 29 to 30 and 28 to 29 to 25, 28 to 29 and 24, and every other model row is met at each corner. The whole run of 39788b5 read the same drift figures.
- **Trim range.** With the code at ff down to 24 at the reset target, the bandwidth moves there in steps of about 4%, and the highest target that calibrates at ff fell from 42816 to 42624 (``make trim-range`` on c9f0576). The register's upper bound moved from 42752 to 42496. At the ends of the legal range (59301da) the drift rows are met at tt and ss and missed at ff, with 3.88 MHz at 29952 and 6.28 MHz at 42496, which stands on the pending list as trim-range-drift.
- **Crossings and doubled wires.** The bias, pump and preset benches were run at the four crossings on 79dd80a (``scripts/crossings.py`` with ``--bench`` for each, outside CI). bias_start (3.9 to 8.7 ns) and pump_match (at most 2.26%) are met at each. preset_ratio reads 0.470 with ss devices and ff passives (0.4596 before) and 0.4321 with ff devices and ss passives, which is now met (0.4292 before). The pending row crossing-preset-passives carries both. The model bench at wire_scale 2 on 4ce8fee met every row at tt, ss and ff but the stretch row ramp_fine_excursion, with drift bandwidths of 5.04 to 5.26, 4.79 to 5.12 and 4.90 to 5.46 MHz. The other benches were not run at the crossings or with doubled wires after the change.
- **Fault patches after the comment change.** The first whole run of the change (59301da) ended SIGNOFF FAIL in its fault stage, because the patches of pump_bit4_slice and replica_inputs_swapped carried the old DAC and tail comments of charge_pump.sp as context and no longer applied. Their context follows the new comments (79dd80a), and the fault stage of the whole run of 39788b5 caught all three faults. The same care applies to the release fault source_steer_from_dn, whose context was moved with the output comments in fef5ce6 and checked with patch --dry-run.
