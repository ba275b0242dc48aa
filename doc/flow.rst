=======================
Mitrel logic flow
=======================

1 Design
========

The logic of Mitrel, mitrel_ctrl with every module of ``rtl/``, is synthesised, placed,
given a clock tree and routed by the stock asap7 flow of OpenROAD-flow-scripts (ORFS) on
its RVT cells. The bench ``benches/flow.py`` runs the flow with ``flow/config.mk`` and the
constraints ``flow/mitrel_ctrl.sdc``, then times the routed design once at each Liberty
corner with ``scripts/flowreport.tcl`` and reads the reports with ``scripts/flowmeas.py``.
Synthesis reads the SystemVerilog with read_slang. The flow repairs setup and hold at the
slow and fast corners together, with a margin of 20 ps each.

Placement keeps one site of padding on each side of every cell, and signals are routed on
M2 to M5 (clocks on M4 and M5). Both settings are there for the router's CPU, as section 4
gives. The detailed router takes the pin access points that global routing computed.

2 Constraints
=============

The clocks of the SDC are listed below. div_clk is constrained at 450 MHz, the divided rate
of the 9 GHz probe over ratio 20 that every divider block must follow, which is above the
416.7 MHz of a 5.0 GHz output over ratio 12.

.. list-table:: Clocks
   :header-rows: 1

   * - Clock
     - Period (ps)
     - Registers
   * - ref_clk
     - 4000
     - regs, sequencer, band_search, cp_trim, lock_detect, track, standby, synchronisers into ref_clk
   * - div_clk
     - 2222
     - mash2, spread_profile, settings receiver, divided count, synchronisers into div_clk

The two clocks are declared asynchronous with ``-allow_paths``, and hold between them is a
false path. The paths that cross are bounded by a max delay of one destination period,
without clock latency, as the following table gives.

.. list-table:: Crossings
   :header-rows: 1

   * - From
     - To
     - Max delay (ps)
   * - settings_crossing.shadow (ref_clk)
     - settings_crossing.data_out (div_clk)
     - 2222
   * - ref_clk registers (request, modulator_run)
     - settings_crossing.request_flops.meta, modulator_reset.meta
     - 2222
   * - div_clk registers (acknowledge, Gray count)
     - settings_crossing.acknowledge_flops.meta, divided_count.gray_sync_flops.meta
     - 4000

Every input and every ref_clk output has 20% of the ref_clk period outside the block, and
the outputs m and s have 20% of the div_clk period. rst_n reaches the div_clk registers
only through their reset synchronisers and is a false path there.

3 Timing and power
==================

Each corner is timed with its own Liberty alone loaded, on the parasitics that OpenRCX
extracts from the routed design, with propagated clocks and a derate of 0.95 on early and
1.05 on late delays of cells and wires. The kit's Liberty corners are not those of the
transistor benches, as the next table shows.

.. list-table:: Liberty corners
   :header-rows: 1

   * - Corner
     - Liberty
     - Supply (V)
     - Temperature (°C)
   * - slow
     - SS
     - 0.63
     - 100
   * - fast
     - FF
     - 0.77
     - 25

Power is OpenSTA's estimate with its default activity (every input toggles at 0.1 of its
clock's rate) and comes from no simulation.

4 Results
=========

The figures below come from ``signoff sim signoff/flow.toml flow`` on revision ea43383, on
one thread, which met all five rows. That revision gives an asynchronous reset only to the
flops that need one (design notes, 1.28). Slack is the worst over every path of the routed
design at the corner, with the derate. They come from the routed layout with OpenRCX
parasitics, not from a schematic or a model. The figures of the previous logic, with every
flop on an asynchronous reset (d8ea0eb), are given beside them.

.. list-table:: Flow figures
   :header-rows: 1

   * - Figure
     - Limit
     - ea43383
     - d8ea0eb
   * - route_violations
     - 0
     - 0
     - 0
   * - setup_slack_slow_ns
     - at least 0
     - 0.206 ns
     - 0.162 ns
   * - hold_slack_slow_ns
     - at least 0
     - 0.058 ns
     - 0.053 ns
   * - setup_slack_fast_ns
     - at least 0
     - 1.007 ns
     - 1.014 ns
   * - hold_slack_fast_ns
     - at least 0
     - 0.028 ns
     - 0.024 ns
   * - area_um2 (cells placed, taps and buffers included)
     -
     - 1018 µm²
     - 1051 µm²
   * - power_slow_mw
     -
     - 1.151 mW
     - 0.989 mW
   * - power_fast_mw
     -
     - 1.913 mW
     - 1.649 mW

The cells of the two runs are counted in the next table, from the synthesised netlist
except for the tie cells, which the floorplan inserts.

.. list-table:: Cells
   :header-rows: 1

   * - Cells
     - ea43383
     - d8ea0eb
   * - After synthesis
     - 7214
     - 7297
   * - DFFASRHQNx1 (asynchronous reset)
     - 393
     - 991
   * - DFFHQx4 (no reset)
     - 599
     - 0
   * - INVx1
     - 1531
     - 1762
   * - Tie cells
     - 402 (394 TIEHIx1, 8 TIELOx1)
     - 992
   * - Instances when routed (tie cells, buffers and taps included)
     - 8287
     - 8974

The flops without reset map to DFFHQx4, whose Q output needs no inverter. The power
estimate rose by about 16%, and its cause is not analysed. The bench printed 1844 s of CPU
in 30.7 minutes, against 2159 s on d8ea0eb.

The next table gives the CPU of the flow's steps, as ``scripts/flowcpu.py`` reads them from
the ORFS logs. The run of b3f03ae (padding only) was stopped in the router's second pass,
and the M5 trial routed the placement of b3f03ae with signals up to M5 and stopped after two
passes. Each is one run on one thread, and the CPU of a step depends on the machine's load.

.. list-table:: Flow CPU by step (s)
   :header-rows: 1

   * - Step
     - 8415f74
     - b3f03ae
     - M5 trial
     - d8ea0eb
     - ea43383
   * - Synthesis to clock tree
     - 143
     - 165
     -
     - 116
     - 151
   * - Global routing with pin access
     - 288
     - 64
     - 44
     - 44
     - 51
   * - Pin access alone
     - 267
     - 38
     - 25
     - 25
     - 31
   * - Detailed router passes
     - 968, 882, 329, 161
     - 787
     - 533, 624
     - 618, 798, 173, 36, 6, 253
     - 619, 692, 183, 26
   * - Violations after each pass
     - 1437, 174, 93, 0
     - 1481
     - 1505, 100
     - 1505, 100, 46, 5, 5, 0
     - 1191, 78, 18, 0
   * - Detailed routing in all
     - 2380
     -
     -
     - 1919
     - 1553
   * - Fill and report
     - 52
     -
     -
     - 35
     - 35
   * - Bench in all (cpu_s)
     - 2940
     -
     -
     - 2159
     - 1844

Padding cut pin access by a factor of seven and did not change the violations that the
router's first pass leaves. Routing signals up to M5 shrinks every router tile's grid and cut
the first pass by a third on the same placement. The logic of ea43383 left 21% fewer
violations after the first pass and needed four passes instead of six, but the first two
passes still take 1311 s, because the first pass routes every tile and the second routes
again every tile that the first left with a violation.

5 Layout fault
==============

The fault snapshot_bound_on_second_stage (``tests/faults/snapshot_bound_on_second_stage.patch``)
moves the max delay into ref_clk from the first stage of each synchroniser to the second.
No div_clk path ends there, so the acknowledge and Gray snapshot paths fall back to the 2 ps
setup requirement of unrelated clocks, and flow_setup_slow must fail.

The fault was run on a patched copy of revision 2e22c74 with the command that signoff
gives a fault (``signoff run signoff/mitrel.toml --only =spec --items=flow_setup_slow``).
flow_setup_slow read -0.140 ns there, so the fault is caught. That run took 3533 s of CPU.
It was not run again on the logic of 8415f74, with the settings of d8ea0eb or on the logic
of ea43383. The SDC did not change, and the patch still applies. On the routed design of the
ea43383 run, OpenSTA with the patched SDC and the slow Liberty alone read -0.157 ns of setup
slack at the acknowledge synchroniser and -0.134 ns at the Gray snapshot, against 0.206 ns
with the SDC as committed. That timing reuses the layout routed under the committed SDC, so
it is not the fault's own figure. The fault reruns the whole flow, so it costs about as much
CPU as the bench.
