Sequencer flow
==============

The sequencer (rtl/sequencer.sv) is taken from RTL to a routed layout by the
stock OpenROAD-flow-scripts flow for ihp-sg13g2 and timed at 128 MHz, twice its
64 MHz operating clock. ``python3 flow/flow.py`` runs the flow in build/flow/,
times the result and prints the figures that the flow rows judge. It exits
non-zero when a step fails or a report is missing or unreadable.

Constraints
-----------

flow/constraint.sdc sets CLK to 7.8125 ns with 0.2 ns of setup and 0.05 ns of
hold uncertainty, a 5 % derate (late 1.05, early 0.95) and the following port
budgets. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

====== ========= ======================= =========================================
Port   Direction Delay (min / max, ns)   Note
====== ========= ======================= =========================================
clk    input     clock                   7.8125 ns
rst_n  input     0.2 / 2.0               Asynchronous, released on CLK
code   output    0.0 / 2.0               Launched on the rising edge
frame  output    0.0 / 2.0               Launched on the falling edge
====== ========= ======================= =========================================

FRAME leaves on the falling edge, so its output check is a half-cycle path
and 1.9 ns remain inside the block. The release of RST_N is timed as recovery
and removal at both clock edges.

Flow
----

- The die is 140 um square with a 100 um core, the smallest that the
  platform's power ring fits. The 35 cells fill 7 % of it.
- The flow repairs the slow and fast corners of the kit's own Liberty
  (1.08 V, 125 C and 1.32 V, -40 C) together, with 0.1 ns of setup and hold
  margin. Synthesis uses the typical Liberty.
- The clock tree is built with leaf clusters of 8 to keep the fanout limit.
- Rows are filled with fill cells only, because decap cells break rule M1.b.
- After the flow, one OpenROAD session per corner reads 6_final.odb, the
  corner's Liberty, the SDC and 6_final.spef, and reports setup and hold with
  the derate and propagated clocks. A typical session reports power and
  checks the final layout for routing DRC and antenna violations.

Results
-------

================== ========== ==================================================
Figure             Value      Note
================== ========== ==================================================
setup_slack_ns     0.931      Slow corner, FRAME output (half cycle)
hold_slack_ns      0.151      Fast corner, LFSR register to register
route_violations   0          Routing DRC and antenna, final layout
power_mw           0.140      Typical, 128 MHz
power_64mhz_mw     0.073      Typical, 64 MHz
cells              35         Without fill cells
area_um2           737        Cell area
cpu_minutes        1.4        Whole script, 8 cores (1.35 on 2 cores)
================== ========== ==================================================

The worst recovery slack is 1.61 ns at the slow corner (RST_N to the FRAME
register) and the worst removal slack 0.27 ns at the fast one.

Caveats
-------

- The flow extracts one nominal RC set, so the slow and fast corners share
  the same parasitics. Only the 5 % derate stands in for RC spread.
- Power uses OpenSTA's default switching activity, since no simulation
  activity is read. Most of it is the clock power of the nine registers.
- OMP_WAIT_POLICY is set to PASSIVE. With spinning threads, global placement
  took 20 s and about 2 CPU minutes whenever other jobs shared the cores.
