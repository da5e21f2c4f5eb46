Phase generator
===============

The phase generator turns CLK into the switch phases of the correlator and the
comparator clock. Every output comes with its complement, because every switch
is a transmission gate. It is built from static gates and long-channel
inverters only, so every delay is a gate delay and scales with the corner.

Ports
-----

========== ========= ==========================================================
Port       Direction Function
========== ========= ==========================================================
VDD, VSS   supply    The one rail
CLK        input     Chip clock, one chip a period, rising edge at t = 0
CODE       input     Code bit from the sequencer, changes after the rising edge
FRAME      input     High for chip 0 of each period and throughout reset
PS, PSB    output    Sample
PC, PCB    output    Cancel
PIP, PIPB  output    Integrate onto C_L+ (code bit 1)
PIN, PINB  output    Integrate onto C_L- (code bit 0)
PR, PRB    output    Load reset, chip 0 only
CMP, CMPB  output    Comparator clock, chip 0 only
========== ========= ==========================================================

Design
------

Non-overlap
~~~~~~~~~~~

Each phase is gated by the complement of the phase it must follow, taken at
the driver output and delayed where a dead time is needed. The dead times are
therefore set by the loop and not by a race:

- PS is CLK high gated by PCB, delayed by one dead-time cell. It starts only
  once PC is off, and PC in turn is only released after PI.
- PC is set by CLK low gated by PSB, delayed by one dead-time cell, and held
  by the internal integrate signal through an AOI gate. It rises after PS has
  fallen and falls only after PI has fallen, whatever the clock does.
- PI is CLK low gated by PC, two gates after PC. It falls directly from the
  rising clock edge, about 0.2 ns after it.

PI follows PC without a dead time of its own. Plate B is then still falling to
VSS while the share begins, but plate A, the load and C_C form one node group
whose charge is fixed, so the load ends the share at the same level as with PC
first. The PC and PI edges fall into one burst, which the whole-circuit
simulation resolves once instead of twice (doc/simulation.rst).

PSB lags PS by two gates at both edges. The NMOS half of a sample switch turns
off first, while the PMOS half still holds the plate to its follower, so the
NMOS channel charge goes back to the follower. The PMOS half then sets the
sampled charge alone. At tt and ss_cold the NMOS half barely conducts at the
plate level anyway, and at ff_hot the lag raised the in-phase output from
54.2 to 55.7 mV, in line with the other corners (doc/simulation.rst).

We measure every non-overlap on the pair, so a switch counts as on from the
earlier 50 % crossing of its two gate lines until the later one.

Code latch
~~~~~~~~~~

CODE changes about 0.4 ns after the rising edge, while PI of the previous chip
may still be high. It is held in a static latch that is transparent only while
PS is high, and the latch output steers PI onto PIP or PIN with two NOR gates.
The steering settles early in PS, several ns before PI starts, and cannot move
while PI is high.

FRAME pulses
~~~~~~~~~~~~

FRAME moves right after the falling clock edge of chip 126 and falls after the
falling edge of chip 0. It is held in a second latch that is transparent while
PI is high, so it is stable from the end of PI in chip 126 to the start of PI
in chip 0. A NOR of the latched FRAME and the internal integrate signal opens
a window exactly between those two edges.

A chain of seven long-channel stages times every frame edge from the opening
of the window:

1. Two short stages set the dead time from the end of PI to CMP.
2. One long stage sets the CMP width.
3. One stage sets the dead time from CMP to PR.
4. One long stage sets the PR width.
5. Two stages set the dead time from PR to PI of chip 0.

CMP and PR are each a NAND of two taps and the window, so neither can appear
outside the window. PI of chip 0 waits, through a third input on its NAND,
until PR has been off for the last dead time. PR is therefore set by its own
width and may run past the falling clock edge at 128 Mchip/s, and PI of chip 0
starts later and is shorter than in the other chips. The share settles in a
few hundred picoseconds, so 0.8 ns of PI is enough.

The two width stages are NAND stages whose short-channel second input returns
them high as soon as the window closes. In reset at 128 Mchip/s the window is
closed only for about 1 ns, during PI of every reset chip, and a chain of
plain long-channel stages swallowed that gap (see the failures below).

With FRAME held high in reset, every chip compares and resets.

Sizes
-----

=========== ===================== ==============================================
Net         Driver (W_n / W_p)    Load and reason
=========== ===================== ==============================================
PS          1.5u / 3u             Two 1u NMOS gates, the PSB lag, the code latch
PSB         1.5u / 3u             Two 2u PMOS gates, a delay cell, the latch
PC          1u / 2u               One 1u gate, PCB, the PI gate
PCB         0.5u / 1u             One 1u gate, a delay cell
PIP, PIN    NOR, 0.5u / 2u        One 0.5u gate and the complement inverter
PIPB, PINB  0.5u / 1u             One 0.5u gate
PR          5u / 10u              Two 24u NMOS gates, about 61 fF
PRB         3u / 6u               Two 4u PMOS gates and the PR driver
CMP, CMPB   3u / 6u               Clock gates of two comparators, about 45 fF
=========== ===================== ==============================================

The PSB lag is two inverters of 0.5u / 1u and 1u / 2u. A dead-time cell is
two inverters of 0.3u / 0.6u at L = 0.7u. The frame chain uses 0.3u / 0.6u
devices at these lengths:

================= ======== =====================================
Stage             L        Sets
================= ======== =====================================
tap1, tap2        0.15u    Dead time from PI of chip 126 to CMP
tap3 (NAND)       3.2u     CMP width
tap4              0.2u     Dead time from CMP to PR
tap5 (NAND)       5.85u    PR width
tap6, tap7        0.6u     Dead time from PR to PI of chip 0
================= ======== =====================================

The PR and comparator loads were taken from the gate charge of their
transistors at tt and 1.2 V.

Testbench
---------

bench/phases.sp drives CLK, CODE and FRAME from pulse sources with 100 ps
edges behind 100 ohm, at ``mchips`` Mchip/s (64 by default). CODE follows
1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1 and changes 0.4 ns after each rising edge.
FRAME is high for chips 1 to 3, as in reset, and then for chips 8 and 13, and
changes 0.3 ns after the falling edge. Each output is loaded with kit
transistors of the correlator's switch sizes (sample 1u and 2u, cancel 1u,
steering 0.5u, reset 24u and 4u), with source and drain on a quiet node, and
CMP and CMPB each carry the clock gates of two comparators. One reset switch
pair instead drives a 10 pF cap_cmim, which a bench switch charges to 120 mV
in the second half of chips 7 and 12, the highest level the loads reach. The
supplies ramp up from zero in 1 ns.

The bench checks chips 2 to 15 and prints:

================= ============================================================
Figure            Meaning
================= ============================================================
nonoverlap_ns     Smallest gap of PS-PC, PS-PI, PR-PI, CMP-PI and CMP-PR
edge_ps           Slowest 10 to 90 % edge of any output
ps_start_ns       PS on and off in chip 8, from its rising clock edge
pi_start_ns       PI on in chip 8, and pi_end_ns its end after the next edge
cmp_start_ns      CMP on and off in chip 8 (and cmp_end_ns), and its width
pr_start_ns       PR on and off in chip 8 (and pr_end_ns), and its width
reset_residual_uv Load level 150 ps before PR falls through 90 % in chips 8
                  and 13, ahead of the switch's own charge injection, which
                  is common to both loads
steering_errors   Chips whose steering line did not follow the code, or whose
                  idle line rose above 10 % of VDD during the integrate window
frame_errors      Chips with a missing CMP or PR pulse, or a stray one
sequence_errors   Missing PS or PC, PC ending before PI, or PI before PC
supply_ua         Average VDD current over chips 4 to 13, two of them frames
================= ============================================================

A missing pulse or an edge that cannot be found makes nonoverlap_ns -1 and
edge_ps 1e6, and a missing PR makes reset_residual_uv 1e6, so the figures fail
rather than pass.

Results
-------

All figures are from the schematic, measured by
``signoff sim signoff/norcel.toml phases --corner tt,ss_cold,ff_hot --at mchips=64,128``
with the [spice] options of signoff/norcel.toml. Times are in ns within the
chip, and PI ends after the next rising edge. In chip 8, a frame chip, PI
starts after PR. Every run had zero steering, frame and sequence errors. The
budget is a non-overlap of at least 0.3 ns, edges of at most 150 ps, CMP
covering the comparator's decision (1.36 ns at ss_cold with 5 mV of overdrive,
doc/comparator.rst), and PR clearing the loads to a few uV.

Phases and supply:

======= ====== =========== ====== ============ ============ =========
Corner  Mchip  Non-overlap Edge   PS           PI           Supply
======= ====== =========== ====== ============ ============ =========
tt      64     0.503 ns    90 ps  0.90 to 8.10 8.80 to 0.23 24.4 uA
ss_cold 64     0.624 ns    113 ps 1.23 to 8.25 9.16 to 0.35 20.6 uA
ff_hot  64     0.396 ns    79 ps  0.73 to 8.02 8.63 to 0.17 30.7 uA
tt      128    0.503 ns    91 ps  0.90 to 4.20 6.51 to 0.23 48.6 uA
ss_cold 128    0.517 ns    114 ps 1.23 to 4.34 7.33 to 0.35 40.8 uA
ff_hot  128    0.394 ns    79 ps  0.73 to 4.12 6.11 to 0.17 60.9 uA
======= ====== =========== ====== ============ ============ =========

Frame pulses in chip 8. The CMP and PR times and the residual do not depend
on the chip rate, since the chain is timed from the end of PI:

======= ========================== ========================== ========
Corner  CMP (width)                PR (width)                 Residual
======= ========================== ========================== ========
tt      0.78 to 2.09 ns (1.31 ns)  2.67 to 5.81 ns (3.14 ns)  1.6 uV
ss_cold 1.19 to 2.68 ns (1.49 ns)  3.33 to 6.81 ns (3.48 ns)  10.0 uV
ff_hot  0.57 to 1.80 ns (1.24 ns)  2.33 to 5.39 ns (3.06 ns)  1.1 uV
======= ========================== ========================== ========

CMP covers the comparator's decision with 0.13 ns to spare at ss_cold, 0.26 ns
at tt (1.05 ns) and 0.40 ns at ff_hot (0.84 ns). The residual is from 120 mV.
At 128 Mchip/s PI of chip 0 starts 0.5 ns after PR ends at ss_cold and lasts
0.85 ns. At 64 Mchip/s PI starts at its usual time, well after PR.

The crossings of process, supply and temperature are recorded in
doc/crossings.rst.

The supply current at tt and 64 Mchip/s is about 24 uA against a budget of
about 80 uA. It is high for normal operation, since the bench has two frame
chips in ten rather than one in 127.

The whole circuit at 128 Mchip/s, from
``make records-128`` (``signoff sim signoff/norcel.toml decision --corner ss_cold,ff_hot --at stimulus=1,2,3 --at mchips=128 --samples 0``):

============= =========== ======== ======= ==== ==== =========== ========
Corner        Stimulus    vout_mv  wrong   DA   DB   held_high   Power
============= =========== ======== ======= ==== ==== =========== ========
ss_cold       1           60.951   1       1    0    2           0.137 mW
ss_cold       2           -60.359  1       0    1    2           0.137 mW
ss_cold       3           -1.792   1       0    0    2           0.137 mW
ff_hot        1           60.804   0       1    0    0           0.247 mW
ff_hot        2           -60.297  0       0    1    0           0.247 mW
ff_hot        3           -2.038   0       0    0    0           0.247 mW
============= =========== ======== ======= ==== ==== =========== ========

These runs are on the extracted core, which signoff/norcel.toml now uses, and
with the [spice] options of doc/simulation.rst. Every decision is right, and
the in-phase sums lie within 3 % of 64 Mchip/s on the same core (62.55 mV at
ss_cold and 59.95 mV at ff_hot from
``signoff sim signoff/norcel.toml decision --corner CORNER --at stimulus=1 --at mchips=64 --samples 0``). At ss_cold both
latches came up high with the supply and were cleared by the first compare
at 4.85 ns, after the held_high check of bench/decision.py had opened at half
a chip (3.9 ns at 128 Mchip/s), so wrong reads 1. Every compare after that
one held DA and DB low until the decision. bench/decision.py has since opened
the check at chip 0 of the judged period, since the latches may hold their
power-up state until the reset chips compare. These six runs were made at
trtol = 3 and were not rerun with that change or at trtol = 2.

Open points
-----------

- At 128 Mchip/s the frame chain does not fit the chip at ss and 1.08 V when
  hot: ``signoff sim build/cost.toml phases --corner ss_cold --at temp=85 --at mchips=128``,
  a scratch copy of signoff/norcel.toml at reltol = 1e-4, gives a PR of
  4.8 ns, and PI of chip 0 would start after the next rising edge, so the
  bench reports -1. The long
  stages are 1.4 times slower there than at ss_cold, while the window between
  PI of chip 126 and the end of the chip does not grow. 64 Mchip/s passes
  there with 0.77 ns of non-overlap and 124 ps edges. The stretch row runs at
  tt only.
- At ss_cold and 128 Mchip/s PR ends 10 uV above VSS from 120 mV, about 5 uV
  from the 60 mV that the loads reach in the decision bench. A wider reset
  NMOS in the correlator would shorten this.
- CMP lasts 0.86 ns with the ff models at -40 C. The comparator has been
  measured at ff_hot (0.84 ns) but not there.
- At 128 Mchip/s the first compare after power-up ends later than half a chip
  at ss_cold, which the held_high check of bench/decision.py counts as an
  error (above). The check should open after the first compare.

Failures met and fixes
----------------------

- The operating point failed at ss_cold, including the transient start, when
  the bench applied full supplies at t = 0. It fails with the generator and
  several of its load groups, and passes with the generator alone and with the
  loads alone. We did not isolate the cause. The bench now ramps every supply
  from zero, which gives a trivial operating point.
- With 0.6u dead-time cells the non-overlap was 0.298 ns with the ff models at
  -40 C, although ff_hot gave 0.383 ns. The cells were lengthened to 0.7u.
- The edge of PC reached 142 ps with the ss models at 85 C, since PC also
  drove a delay cell and the FRAME latch. The PS, PC and PR drivers were
  upsized.
- With two 1u width cells CMP lasted 2.2 ns at ss_cold and filled the first
  half of the chip at 128 Mchip/s, so PR never started. The width cells were
  shortened to 0.9u and the CMP to PR dead time to one 0.5u cell.
- PR too short at 128 Mchip/s. In the first cut CMP started with PS, that is
  after PI of chip 126, PC and a dead-time cell, at 1.7 ns at ss_cold, and PR
  ended with PS on the falling clock edge. At 128 Mchip/s that left PR
  0.45 ns at ss_cold, while the reset switch (35 ohm at ss_cold, 0.35 ns on
  10 pF) needs about 3.5 ns to take a load from 120 mV to a few uV. The loads
  kept most of their sum, and DA and DB rose before the decision. CMP now
  starts from the end of PI, CMP and PR are timed by their own chain, and PI
  of chip 0 waits for PR, so PR lasts 3.5 ns at ss_cold at both rates.
- With plain long-channel stages in the frame chain, every second reset chip
  at 128 Mchip/s had no CMP and no PR. The window closed for only 1.1 ns
  during PI, the chain filtered that gap out, and the next window found the
  chain still high. The width stages now return to rest as soon as the window
  closes, and CMP and PR also need the window, so they cannot glitch while the
  chain returns.
- PRB reached 152 ps with the ss models at 85 C once it also drove the PR
  driver. Its driver went from 2u / 4u to 3u / 6u.
