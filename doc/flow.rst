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

The figures below come from ``signoff sim signoff/flow.toml flow`` on revision 8415f74, on
one thread, which met all five rows. Slack is the worst over every path of the routed
design at the corner, with the derate. They come from the routed layout with OpenRCX
parasitics, not from a schematic or a model.

.. list-table:: Flow figures (revision 8415f74)
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - route_violations
     - 0
     - 0
   * - setup_slack_slow_ns
     - at least 0
     - 0.206 ns
   * - hold_slack_slow_ns
     - at least 0
     - 0.053 ns
   * - setup_slack_fast_ns
     - at least 0
     - 1.014 ns
   * - hold_slack_fast_ns
     - at least 0
     - 0.023 ns
   * - area_um2 (cells placed, taps and buffers included)
     -
     - 1052 µm²
   * - power_slow_mw
     -
     - 0.994 mW
   * - power_fast_mw
     -
     - 1.660 mW

The run had 7297 cells after synthesis (947 µm²) on a core of 2349 µm² (40%
utilization), and the bench printed 2940 s of CPU in 49.0 minutes. The worst setup path
at the slow corner runs in div_clk inside mash2, and no ref_clk path is within 0.8 ns of
its limit.

The next table gives the CPU of the flow's steps for the run before the logic was cut, for
the first run after it and for the run above. Each is one ``signoff sim`` on one thread.

.. list-table:: Flow CPU by step (s)
   :header-rows: 1

   * - Step
     - 2e22c74
     - 01f0099
     - 8415f74
   * - Cells after synthesis
     - 13120
     - 7691
     - 7297
   * - Synthesis to clock tree
     -
     - 131
     - 139
   * - Global routing with pin access
     -
     - 259
     - 288
   * - Pin access alone
     - 384
     - 236
     - 267
   * - Detailed router, passes 0 to 3
     - 1010, 965, 381, 170
     - 687, 710, 323, 145
     - 968, 882, 329, 161
   * - Detailed routing in all
     -
     - 1858
     - 2327
   * - Bench in all (cpu_s)
     - 3568
     - 2380
     - 2940

The first two passes of the detailed router route every tile again, so they scale with
the size of the design and hardly with its violations. The CPU of one step depends on the
load of the machine (the first pass took 968 s on 8415f74 against 687 s on 01f0099, which
has 5% more cells), so the violations that each pass leaves are the figure
to compare. They were 2377, 1593 and 1437 after the first pass on the three runs. A trial at
a placement density of 0.50 on the logic of 8415f74 (revision c52c087, stopped in the
router's second pass) left 1481, so the density stays at 0.60.

5 Layout fault
==============

The fault snapshot_bound_on_second_stage (``tests/faults/snapshot_bound_on_second_stage.patch``)
moves the max delay into ref_clk from the first stage of each synchroniser to the second.
No div_clk path ends there, so the acknowledge and Gray snapshot paths fall back to the 2 ps
setup requirement of unrelated clocks, and flow_setup_slow must fail.

The fault was run on a patched copy of revision 2e22c74 with the command that signoff
gives a fault (``signoff run signoff/mitrel.toml --only =spec --items=flow_setup_slow``).
flow_setup_slow read -0.140 ns there, so the fault is caught. That run took 3533 s of CPU.
It was not run again on the logic of 8415f74 or with the settings of d8ea0eb. The SDC did
not change, and the patch still applies. The fault reruns the whole flow, so it costs about
as much CPU as the bench.
