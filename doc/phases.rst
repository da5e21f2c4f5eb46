Phase generator
===============

The phase generator turns CLK into the switch phases of the correlator and the
comparator clock. Every output comes with its complement, because every switch
is a transmission gate. It is built from static gates, two long-channel
dead-time cells and a short chain of short-channel gates loaded by kit
capacitors, so every time it sets is a gate delay and scales with the corner.
Every width of the frame chip (CMP, PR and PI of chip 0) starts from a clock
edge, and no long-channel stage sets a width.

Ports
-----

========== ========= ==========================================================
Port       Direction Function
========== ========= ==========================================================
VDD, VSS   supply    The one rail
CLK        input     Chip clock, one chip a period, rising edge at t = 0, duty
                     cycle 45 to 55 %
CODE       input     Code bit from the sequencer, changes after the rising edge
FRAME      input     High for chip 0 of each period and throughout reset,
                     changes after the falling edge
PS, PSB    output    Sample
PC, PCB    output    Cancel
PIP, PIPB  output    Integrate onto C_L+ (code bit 1)
PIN, PINB  output    Integrate onto C_L- (code bit 0)
PR, PRB    output    Load reset, chip 0 only
CMP, CMPB  output    Comparator clock, chip 0 only
========== ========= ==========================================================

The subcircuit has one parameter, ``reset_side`` (6.6u), the side of the
cap_cmim units that set the PR width. Only the testbench changes it.

Design
------

Ordinary chip
~~~~~~~~~~~~~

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
sampled charge alone.

We measure every non-overlap on the pair, so a switch counts as on from the
earlier 50 % crossing of its two gate lines until the later one.

Code latch
~~~~~~~~~~

CODE changes about 0.4 ns after the rising edge, while PI of the previous chip
may still be high. It is held in a static latch that is transparent only while
PS is high, and the latch output steers PI onto PIP or PIN with two NOR gates.
The steering settles early in PS and cannot move while PI is high.

Frame chip
~~~~~~~~~~

FRAME moves right after the falling clock edge of chip 126 and again after
the falling edge of chip 0. A flip-flop takes it on the rising edge, half a
chip away from either move, so its output (frame_q) is high for exactly chip
0 and falls at the next rising edge. Nothing in the frame chip waits for
anything after that edge, so a frame that overruns its chip loses at most PI
of chip 0 and leaves the next chip ordinary.

In chip 0:

1. CMP is PS gated by frame_q. It starts with PS, a dead time after PI of
   chip 126 has fallen, and ends at the falling clock edge. PS of chip 0 runs
   at the same time and touches no load.
2. PR starts with PC, a dead time after PS and CMP have fallen. Its start
   runs through two inverters whose falling output is slowed by a cap_cmim,
   and PR is the start gated by the end of that chain. The NMOS of each slow
   inverter sets its delay, so the width follows the reset NMOS over the
   corners better than a chain of plain gates would. The start drops at the
   next rising clock edge, which also ends a PR that has overrun the chip.
3. PI of chip 0 waits until the chain has ended and PR itself has fallen,
   and then for one dead-time cell. It ends with every other PI, just after
   the next rising edge. Plate A holds chip 0's sample with plate B at VSS
   until then.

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
PR          24u / 80u             Two 72u NMOS gates (ng = 24), about 180 fF
PRB         4u / 8u, from PR      Two 4u PMOS gates
CMP, CMPB   3u / 6u               Clock gates of two comparators, about 45 fF
=========== ===================== ==============================================

PR is driven through four tapered inverters (1u / 2u, 2.5u / 5u, 6u / 12u
and 14u / 28u) from the NAND that forms it, and PRB is the complement of PR
itself, so the NMOS half of each reset switch turns off before its PMOS half
and the residual is read before either switch edge. The PMOS of the PR driver
is more than three times its NMOS, because the rising edge charges the reset
NMOS gates in inversion (see the open points).

A dead-time cell is two inverters of 0.3u / 0.6u at L = 0.7u. Each slow
inverter of the PR chain is a 0.3u NMOS and a 2u PMOS (for a quick return)
loading a 6.6u by 6.6u cap_cmim (about 65 fF).

Testbench
---------

bench/phases.sp runs three generators side by side from one CODE and one
FRAME, each with the correlator's switch gates on its outputs (sources and
drains on a quiet node), the clock gates of two comparators on CMP and on
CMPB, and one reset switch pair (72u NMOS, 4u PMOS) on a 10 pF cap_cmim:

- generator a has a 45 % clock and generator b a 55 % clock, so the bench
  always runs both ends of the duty-cycle range,
- generator s has a 50 % clock and ``reset_side=40u``, about 37 times the PR
  chain's capacitance, so PR of every frame chip runs into the next chip.

Every input arrives through 100 ohm with 100 ps edges, at ``mchips`` Mchip/s
(64 by default). CODE follows 1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1 by chip and
changes 0.4 ns after each rising edge. FRAME is high for chips 1 to 3, as in
reset, and then for chips 8 and 13, and changes 0.3 ns after the falling edge
of the 55 % clock. A bench switch charges each 10 pF load to 120 mV in the
second half of chips 7 and 12, the highest level the loads reach, so PR of
chips 8 and 13 starts from there. The supplies ramp up from zero in 1 ns.

The deck writes the traces, and bench/phases.py measures them (tests in
tests/test_phases.py). It finds every crossing by interpolation between
timepoints, so an edge that passes from 10 % to 90 % within one time step is
still measured. A pair is on while either of its lines is past half supply.
Chips 2 to 14 of generators a and b are judged, and it prints:

================= ============================================================
Figure            Meaning
================= ============================================================
nonoverlap_ns     Smallest gap of PS-PC, PS-PI, PI-PS, PC-PS in every chip and
                  PI-CMP, CMP-PR and PR-PI in every frame chip
edge_ps           Slowest 10 to 90 % edge of any output line
cmp_width_ns      Shortest CMP
cmp_fall_ns       Latest end of CMP after the falling edge at the CLK pin
pr_width_ns       Shortest PR
pi0_width_ns      Shortest PI of a frame chip
reset_residual    Largest load level 150 ps before PR falls through 90 %, over
                  its level when PR starts (r), in chips 8 and 13. The switch's
                  own charge injection, common to both loads, comes later
reset_residual_uv The same level in uV
overrun_errors    Generator s: a PR of chip 8 or 13 that does not end within
                  1 ns after the next rising edge, and chips 9, 10, 14 and 15
                  with a missing, stray or overlapping PS, PC, PI, CMP or PR
steering_errors   Chips whose steering line did not follow the code, or whose
                  idle line rose above 10 % of VDD during the integrate window
frame_errors      Chips with a missing CMP or PR pulse, or a stray one
sequence_errors   Chips without exactly one PS, PC and PI, PC ending before
                  PI, or PI starting before PC
failures          Frame chips whose load did not start charged or whose PR
                  did not fall
missing           1 if any count above (but overrun_errors) is not zero, or a
                  frame figure is missing
supply_ua         Average VDD current of generator a over chips 4 to 13
================= ============================================================

When missing is 1 the figures fail rather than pass: nonoverlap_ns and the
widths become -1, edge_ps and cmp_fall_ns 1e6 and reset_residual 1. A missing
or garbled trace file makes the script exit with an error.

The locked configuration lists the phases bench without a post script, so
signoff/norcel.toml needs ``post = "python3 bench/phases.py"`` on it (as
bench/crossings.toml has) for its figures to be printed there.

Results
-------

All figures are from the schematic, measured by
``signoff sim bench/crossings.toml phases --corner ss_cold,tt,ff_hot --at mchips=64,128 -j 2``
with the [spice] options of signoff/norcel.toml (reltol = 1e-3, gear,
trtol = 2). Each figure is the worst of the 45 % and 55 % clocks. Gap is the
non-overlap, CMP fall is the end of CMP after the falling edge at the CLK
pin, r is the reset residual and PI0 is PI of chip 0. Errors sums the
steering, frame and sequence errors and the failures, and Overrun is
overrun_errors of generator s.

======= ==== ====== ======= ====== ======== ===== ======= ====== ======= ======
Corner  Rate Gap ns Edge ps CMP ns CMP fall PR ns r       PI0 ns Overrun Errors
======= ==== ====== ======= ====== ======== ===== ======= ====== ======= ======
ss_cold 64   0.649  176     6.28   0.70     2.34  2.1e-04 2.39   0       0
ss_cold 128  void                                                0       14
tt      64   0.517  101     6.45   0.46     1.23  1.9e-05 4.11   0       0
tt      128  0.517  103     2.94   0.46     1.23  2.0e-05 0.59   0       0
ff_hot  64   0.460  91      6.53   0.34     0.81  5.7e-04 4.82   0       0
ff_hot  128  0.460  78      3.02   0.34     0.81  6.8e-04 1.30   0       0
======= ==== ====== ======= ====== ======== ===== ======= ====== ======= ======

The budgets are a non-overlap of at least 0.3 ns, edges of at most 150 ps,
r at most 1e-3 and PI of chip 0 at least eight share time constants (about
1 ns at the slowest crossing). CMP must last at least twice the comparator's
decision time at 1 mV overdrive at 64 Mchip/s and that time plus 1 ns at
128. The comparator's extracted decision times at 1 mV are not in this
record. Against the 5 mV estimates (1.64 ns at ss_cold, 1.85 ns at ss,
1.08 V, 85 C) CMP holds at 64 Mchip/s everywhere.

At ss_cold and 128 Mchip/s the bench reports missing, because PI of chip 0
never starts: PR runs from 1.83 ns after the falling edge for 2.34 ns and
ends 0.12 ns before the next rising edge with the 45 % clock, and ends
0.67 ns after that edge with the 55 % clock. The frame then ends at that edge
as designed, chip 1 is ordinary (no overrun or sequence error in chips 9, 10, 14 and 15),
and the period loses the share of chip 0. Read from the same traces with the
functions of bench/phases.py, CMP lasts 2.78 ns (45 %) and 3.56 ns (55 %)
there and ends 0.69 ns after the falling edge. The latest CMP fall of these
runs is 0.70 ns after the falling clock edge (ss_cold), and over every
crossing at both rates it is 0.71 ns (ss, 1.08 V, 85 C, doc/crossings.rst),
so the decision bench must read DA and DB at least 1.71 ns after the falling
clock edge of chip 0. The shortest CMP of any crossing at 128 Mchip/s is
2.63 ns (ss, 1.08 V, 85 C, 45 % clock), against the 5 mV estimate plus 1 ns
there (2.85 ns).

The resistance of one 72u reset NMOS at V_DS = 10 mV (an operating point with
its gate at VDD, ``ngspice -b`` on a one-transistor deck) is:

================= ======== ==================
Corner            R_on     7 R_on C_L (10 pF)
================= ======== ==================
ss, 1.08 V, 85 C  12.5 ohm 0.88 ns
ss, 1.08 V, -40 C 10.6 ohm 0.74 ns
sf, 1.08 V, 85 C  12.1 ohm 0.85 ns
fs, 1.08 V, 85 C  11.5 ohm 0.80 ns
tt, 1.2 V, 27 C   9.0 ohm  0.63 ns
ff, 1.32 V, 85 C  9.1 ohm  0.64 ns
ff, 1.32 V, -40 C 7.2 ohm  0.50 ns
================= ======== ==================

The bench's residual is read 150 ps before PR falls through 90 %, so PR must
be about 0.25 ns longer than seven time constants. That sets the PR chain by
the ff, 1.32 V, -40 C crossing, and the chain then runs 2.34 ns at
ss_cold, about twice what the reset NMOS needs there.

The whole-circuit records at 128 Mchip/s (``make records-128``) were not rerun
with this generator.

Open points
-----------

- At 128 Mchip/s PI of chip 0 is lost at ss_cold and lasts 0.53 ns at tt with
  the 55 % clock, against about 1 ns. The short-channel NMOS that sets the
  PR chain slows by about 3.3 times from ff, 1.32 V, -40 C to ss_cold, while
  the reset NMOS's R_on changes by 1.5 to 1.7 times (table above), and the two
  dead times after the falling edge (CMP to PR and PR to PI) take 1.13 and
  0.84 ns at ss_cold. A PR chain that tracks R_on of the reset NMOS, or the clock at
  twice the chip rate, is needed to hold the frame at 128 Mchip/s.
- The rising PR edge is the slowest edge at ss_cold and misses the 150 ps
  budget there (176 ps), at ss, 1.08 V, 85 C (157 ps) and at fs, 1.08 V,
  -40 C (150.3 ps). It first dips by about 0.13 V as the driver's input falls, and its
  last 30 % is slow. Runs at ss_cold and 64 Mchip/s with
  ``signoff sim bench/crossings.toml phases --corner ss_cold --at mchips=64``:

  ================================================ ======== =========
  PR driver                                        PR edge  r
  ================================================ ======== =========
  16u / 32u, PRB driver 8u / 16u before it (1)      167 ps   6.0e-5
  24u / 48u, PRB driver 12u / 24u before it         174 ps   8.0e-5
  24u / 48u after 8u / 16u, PRB 4u / 8u beside it   181 ps   5.0e-5
  24u / 80u after 12u / 24u, PRB 4u / 8u beside it  168 ps   7.6e-4
  24u / 80u after a four-inverter taper, PRB from   176 ps   2.1e-4
  PR (as built)
  24u / 160u, the same taper                        158 ps   1.3e-3
  ================================================ ======== =========

  (1) With cap_cmim dead-time cells and 6.2u PR chain capacitors, an
  earlier cut. The driver's size barely moves the edge, and the largest PMOS lifts the PR
  line past VDD at its fall, which kicks the load before the residual is
  read. The cause was not found.
- CMP against the extracted comparator's decision time at 1 mV is for the
  core's records.

Failures met and fixes
----------------------

- The operating point failed at ss_cold, including the transient start, when
  the bench applied full supplies at t = 0. It fails with the generator and
  several of its load groups, and passes with the generator alone and with the
  loads alone. We did not isolate the cause. The bench now ramps every supply
  from zero, which gives a trivial operating point.
- With 0.6u dead-time cells the non-overlap was 0.298 ns with the ff models at
  -40 C, although ff_hot gave 0.383 ns. The cells were lengthened to 0.7u.
- The earlier bench voided at ff, 1.32 V, -40 C, because its control-language
  search for the 90 % point of a rising PIPB or PINB edge found none when the
  edge passed from below 50 % to above 90 % within one time step. The
  measurement is now bench/phases.py, which interpolates every crossing, and
  that crossing is measured (doc/crossings.rst).
- Dead-time cells made of short-channel NMOS-limited inverters on cap_cmim
  spread too much: 0.26 ns of non-overlap at ff, 1.32 V, -40 C and 0.84 ns
  from PS to PC at ss, 1.08 V, 85 C. The long-channel cells stay.
- The first PR chain let PI of chip 0 follow the end of the chain, 0.12 ns
  after PR at tt, because PR itself falls three driver stages later. PI of
  chip 0 now waits for PR itself through a NOR and then a dead-time cell.
- With PRB driven beside PR from an earlier stage, PRB rose before PR fell,
  and the PMOS half's charge reached the load while the residual was read
  (7.6e-4 at ss_cold). PRB now follows PR.
