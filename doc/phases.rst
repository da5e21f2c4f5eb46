Phase generator
===============

The phase generator turns CLK into the switch phases of the correlator and the
comparator clock. Every output comes with its complement, because every switch
is a transmission gate. It is built from static gates, two dead-time inverters
with a long-channel PMOS, one long-channel dead-time cell in the frame path
and a short chain of short-channel gates loaded by kit capacitors, so every
time it sets is a gate delay and scales with the corner.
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

Each phase waits for the phase before it through a dead-time inverter (a
long-channel PMOS that pulls up late and a short NMOS that re-arms at once),
so the dead times are set by the loop and not by a race. The clock ends each
phase as directly as it can:

- PI ends one gate after the rising CLK edge, since the NOR gates that drive
  PIP and PIN take CLK itself.
- PC ends two gates after the rising edge (clock_n and the cancel NAND), one
  gate after PI, so plate A is isolated before PC opens at every corner.
- PS starts a dead time after PC has fallen (cancel_off) and ends one gate
  after the falling edge, since the sample NAND also takes CLK.
- PC starts a dead time after PS has fallen (sample_off, counted from the
  second gate of the PSB lag), and PI follows PC within two gates.

PI follows PC without a dead time of its own. Plate B is then still falling to
VSS while the share begins, but plate A, the load and C_C form one node group
whose charge is fixed, so the load ends the share at the same level as with PC
first. The PC and PI edges fall into one burst, which the whole-circuit
simulation resolves once instead of twice (doc/simulation.rst).

PSB lags PS by three gates at both edges. At the end of the phase the NMOS
half of each sample switch is then off well before the PMOS half begins to
open, its channel charge goes back to the follower through the PMOS half, and
the PMOS half sets the sampled charge alone. A cut with PSB one gate behind
PS (PS inverted) lost about 8 % of the in-phase output (Whole circuit, below),
since the two halves then turn off nearly together and part of the NMOS
channel charge lands on the plates. The dead time to PC starts from the
second lag gate, so it runs beside the PSB edge instead of after it.

The dead-time inverters have no hold device. A 0.5u PMOS that pulled each
dead-time node the rest of the way up once the NAND that it feeds had
switched (version B in the cost table) sharpened the PS and PC edges, but the
agreement bench's whole-circuit period, which runs with trapezoidal
integration and xtrtol = 5, stopped at tt in chip 94 with a time step too
small, 0.8 ns after a falling clock edge where that feedback acts
(``signoff sim signoff/norcel.toml agreement --corner tt``). The row must not
void, so the hold PMOS was taken out.

We measure every non-overlap on the pair, so a switch counts as on from the
earlier 50 % crossing of its two gate lines until the later one.

Code latch
~~~~~~~~~~

CODE changes about 0.4 ns after the rising edge, close to the end of PI of
the previous chip at the slow corners. It is held in a static latch that is
transparent only while PS is high, and the latch output steers PI onto PIP or
PIN with two NOR gates. The steering settles early in PS and cannot move while
PI is high.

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
PS          2u / 4u               Two 1u NMOS gates, the PSB lag, the code
                                  latch
PSB         1.5u / 3u, three      Two 2u PMOS gates, the latch
            gates after PS
PC          3u / 6u               One 1u gate, PCB, the PI gate, a dead-time
                                  inverter
PCB         0.5u / 1u             One 1u gate
PIP, PIN    NOR3, 0.5u / 3u       One 0.5u gate and the complement inverter
PIPB, PINB  0.5u / 1u             One 0.5u gate
PR          24u / 80u, PMOS in    Two 72u NMOS gates, about 180 fF
            eight fingers
PRB         4u / 8u, from PR      Two 4u PMOS gates
CMP, CMPB   3u / 6u               Clock gates of two comparators, about 45 fF
=========== ===================== ==============================================

PR is driven through four tapered inverters (1u / 2u, 2.5u / 5u, 6u / 12u
and 14u / 28u) from the NAND that forms it, and PRB is the complement of PR
itself, so the NMOS half of each reset switch turns off before its PMOS half
and the residual is read before either switch edge. The PMOS of the PR driver
is more than three times its NMOS, because the rising edge charges the reset
NMOS gates in inversion. The PMOS of the last two stages is split into
fingers of 10 um or less (ng = 3 and 8), as a layout would draw it. The kit's
PMOS model loses current density in much wider fingers (doc/layout.rst), and
as single 28u and 80u fingers the rising PR edge took 176 ps at ss_cold.

The dead-time inverters have a 0.3u PMOS at L = 0.95u (cancel_off, PC to PS)
and L = 0.75u (sample_off, PS to PC) and a 0.5u NMOS. The
PS to PC inverter is the shorter of the two because PR of the frame chip also
waits for it. The cancel NAND has 2u NMOS, since its falling edge sets the
rising PC edge, and the integrate NAND has 2u devices because it drives both
NOR3 gates. The dead-time cell of the frame path (PR to PI of chip 0) is two
inverters of 0.3u / 0.6u at L = 0.7u. Each slow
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

All figures are from the schematic of commit 8c9fd3c, measured by
``signoff sim bench/crossings.toml phases --corner ss_cold,tt,ff_hot --at mchips=64,128``
with the [spice] options of signoff/norcel.toml (reltol = 1e-3, gear,
trtol = 2). Each figure is the worst of the 45 % and 55 % clocks. Gap is the
non-overlap, CMP fall is the end of CMP after the falling edge at the CLK
pin, r is the reset residual and PI0 is PI of chip 0. Errors sums the
steering, frame and sequence errors and the failures, and Overrun is
overrun_errors of generator s.

======= ==== ====== ======= ====== ======== ===== ======= ====== ======= ======
Corner  Rate Gap ns Edge ps CMP ns CMP fall PR ns r       PI0 ns Overrun Errors
======= ==== ====== ======= ====== ======== ===== ======= ====== ======= ======
ss_cold 64   0.694  119     6.27   0.56     2.36  6.9e-06 2.36   0       0
ss_cold 128  void                                                0       14
tt      64   0.529  98      6.46   0.37     1.23  1.1e-05 4.10   0       0
tt      128  0.529  98      2.95   0.37     1.23  1.1e-05 0.59   0       0
ff_hot  64   0.436  93      6.57   0.27     0.81  4.4e-04 4.83   0       0
ff_hot  128  0.436  92      3.06   0.27     0.81  5.6e-04 1.31   0       0
======= ==== ====== ======= ====== ======== ===== ======= ====== ======= ======

The budgets are a non-overlap of at least 0.3 ns, edges of at most 150 ps,
r at most 1e-3 and PI of chip 0 at least eight share time constants (about
1 ns at the slowest crossing). CMP must last at least twice the comparator's
decision time at 1 mV overdrive at 64 Mchip/s and that time plus 1 ns at
128. The comparator's extracted decision times at 1 mV are not in this
record. Against the 5 mV estimates (1.64 ns at ss_cold, 1.85 ns at ss,
1.08 V, 85 C) CMP holds at 64 Mchip/s everywhere.

At ss_cold and 128 Mchip/s the bench reports missing, because PI of chip 0
never starts. In the cut with PSB one gate behind PS, PR ran from 1.63 ns after the falling edge for 2.34 ns and
ends 0.32 ns before the next rising edge with the 45 % clock, and ends
0.47 ns after that edge with the 55 % clock. The frame then ends at that edge
as designed, chip 1 is ordinary (no overrun or sequence error in chips 9, 10,
14 and 15), and the period loses the share of chip 0. Read from the same
traces with the functions of bench/phases.py, CMP lasts 2.80 ns (45 %) and
3.58 ns (55 %) there and ends 0.55 ns after the falling edge. The latest CMP
fall over every crossing at both rates is 0.56 ns after the falling clock
edge (ss, 1.08 V, 85 C, doc/crossings.rst), so a decision bench
that reads DA and DB 1.71 ns after the falling clock edge of chip 0 still
reads them more than 1 ns after CMP has fallen. The shortest CMP of any
crossing at 128 Mchip/s is 2.67 ns (ss, 1.08 V, 85 C, 45 % clock), against
the 5 mV estimate plus 1 ns there (2.85 ns).

Against the two-cell generator that came before this round, PS and PI end
closer to the clock edges, so CMP falls 0.07 to 0.15 ns earlier and lasts
longer. With the PR driver's PMOS in fingers the PR edge at ss_cold fell
from 176 to 119 ps and r from 2.1e-4 to 6.9e-6. The slowest edge at tt and
ff_hot is the rising PC edge (98 and 93 ps), since the cancel NAND takes the
slow ramp of the dead-time inverter (see the cost section). The non-overlap
at ff_hot is 0.436 ns against 0.460 ns before this round, because the dead
time to PC starts from the PSB lag and the PC to PS dead time is one
long-PMOS inverter.

Whole circuit
~~~~~~~~~~~~~

``signoff sim signoff/norcel.toml decision --corner tt,ss_cold,ff_hot --at stimulus=1 --at mchips=64 --samples 0``
(extracted core, schematic bias and generator) decides the in-phase stream
right at all three corners, with DA high, DB low and neither latch high at
any time. The table gives the output after one period for the earlier cut
(main before this round, six-finger core), for the cut with PSB one gate
behind PS (on the two-finger core) and for the present generator with PSB
three gates behind PS, the PR driver in fingers and the 3u / 6u PC driver
(two-finger core):

========= ================ ================ ================
Corner    Earlier cut      PSB one gate     Present
========= ================ ================ ================
tt        61.975 mV        57.12 mV         62.139 mV
ss_cold   62.235 mV        57.883 mV        62.365 mV
ff_hot    53.792 mV        46.526 mV        51.444 mV
========= ================ ================ ================

With PSB one gate behind PS the two halves of each sample switch turn off
nearly together and the output fell by 4.7 to 7.3 mV. In a copy of the tt run
folder of that cut, with only the PSB lag of three gates put back, the
output returned to 61.93 mV. The remaining 2.3 mV at ff_hot against the
earlier cut comes with the two-finger core, whose 24 um reset fingers the
kit's NMOS model makes stronger and leakier at 85 C (doc/layout.rst).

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

The whole-circuit records at 128 Mchip/s were run on commit d16463d with
the two commands of ``make records-128`` (at -j 4 each, side by side),
extracted core, stimulus 1 to 5 without mismatch. Every run decided right
and neither latch was ever high with the other:

=========== ========= ========== ============================
Corner      In phase  Anti-phase Offsets 1, 56 and 126
=========== ========= ========== ============================
ss_cold     60.32 mV  -60.65 mV  -2.65, -2.41 and -1.58 mV
ff_hot      56.36 mV  -55.56 mV  -2.46, -2.11 and -2.06 mV
ss_hot_low  57.54 mV  -57.80 mV  -2.50, -2.27 and -1.51 mV
sf_hot      59.34 mV  -59.62 mV  -2.67, -2.44 and -1.60 mV
fs_hot      57.60 mV  -57.65 mV  -2.71, -2.44 and -1.74 mV
=========== ========= ========== ============================

The phases bench loses PI of chip 0 at ss_cold and ss_hot_low at
128 Mchip/s with its 45 and 55 % clocks (Results, above). These runs clock
at 50 % and were not checked for the share of chip 0.

Simulation cost
---------------

A whole-circuit run spends nearly all of its time points in the two bursts
after each clock edge, and each gate edge that follows another in series
costs about three time points whatever its speed, while edges that overlap
share them. The generator therefore ends each phase as close to the clock as
it can and lets the complement lines and re-arming dead-time nodes move in
parallel with the next gate. Counting the gates from the CLK pin to the last
edge of each burst:

============================== ============ ============ ============
Burst                          Earlier cut  A3           Present
============================== ============ ============ ============
After the rising edge          15           7            9
After the falling edge         14           8            10
Transistors in the generator   132          122          126
============================== ============ ============ ============

Each version was measured with a ten-chip copy of the decision run
(stimulus 1, 64 Mchip/s, extracted core, signoff's solver options, one
thread) that stops 0.3 ns into chip 12. The copy and the script that counts
its points are scratch tools outside the project. The table gives the
Newton iterations and accepted time points of an ordinary chip (the mean of
chips 2 to 10) and the accepted time points of the frame chip at the start
of the copy.

=========================================== ============== ============== ============== =====
Version                                     tt             ss_cold        ff_hot         Frame
                                            iter / points  iter / points  iter / points  (tt)
=========================================== ============== ============== ============== =====
Earlier cut (two-cell dead times, PSB       696 / 127.6    683 / 128.1    707 / 126.4    268
three gates after PS)
A: clock straight into the PS and PI gates, 545 / 99.6     530 / 97.4     546 / 101.1    264
one long-PMOS inverter a dead time (1u),
PSB from PS
B: A with a 0.5u hold PMOS on each dead-    607 / 101.2    571 / 98.6     568 / 101.8    263
time node
B2: hold PMOS of 1u, PS to PC inverter at   717 / 102.9    616 / 100.7    579 / 101.4    263
0.8u
A2: A with the PS to PC inverter at 0.8u    550 / 101.2    542 / 98.8     530 / 100.0    261
B3: B with the sizes above                  547 / 102.0    566 / 101.8    540 / 102.0    267
C: B3 with PSB from an AOI gate of CLK,     613 / 108.4    593 / 107.9    643 / 113.0    284
cancel_off and PS, so that it turns on
with the sample NAND
A3: A with the sizes above                  513 / 100.1    535 / 100.1    513 / 101.8    264
Present: A3 with PSB three gates after PS,  574 / 111.1    597 / 111.8    586 / 113.4    265
PC driver 3u / 6u, PR driver in fingers
(two-finger core)
A3 on the same two-finger core              513 / 100.8    517 / 98.7     515 / 101.3    264
=========================================== ============== ============== ============== =====

A3 takes 22 to 27 % fewer iterations an ordinary chip and
20 to 22 % fewer accepted points than the earlier cut, with 10 fewer
transistors (122 in the generator). Putting the PSB lag back costs 12 to
15 % of that again (574 to 597 iterations, 111 to 113 points), so the present
generator takes 16 % fewer iterations than the earlier cut at tt and 13 to
17 % fewer over the three corners, with 126 transistors. The lag was kept
because it holds the in-phase output (Whole circuit, above). The frame chip costs the
same as before. Without a hold device the PS and PC edges are slower than in
the earlier cut at tt (113 ps against 101 ps), because the long PMOS drives
the sample and cancel NANDs with a slow ramp. Wider PS and PC drivers alone
gained only a few picoseconds. A 0.5u hold PMOS (B, B3) brings the edges back
under 101 ps for about 6 % more iterations, and one of 1u (B2) costs more
iterations than it saves points, but B3 made the agreement bench stop (see
the design notes above), so the present generator has none. In C the PMOS
half of each sample switch turns on with the NAND instead of one gate after
PS, but the AOI gate loads cancel_off, PS and CLK with 9u to 10u of gate
each, which slows the dead-time ramp and the PS edge, and the chip costs 6 to
11 % more points than B3.

The aim of about 55 points a chip is not reached. In a traced copy of B at
tt (chip 5, 103 points) each half chip still held 6 to 8 points on the
100 ps clock ramp of the bench, 19 to 25 in the two bursts of fast edges
before and after the dead time, 6 to 8 on the dead-time ramp, 5 to 7 while
plates A and B settle after PS or PI starts and 7 to 8 while the step grows
back to 2 ns. Only the bursts and the dead-time ramp belong to the
generator, and each half chip needs one dead time.

Open points
-----------

- At 128 Mchip/s PI of chip 0 is lost at ss_cold and lasts 0.59 ns at tt with
  the 55 % clock, against about 1 ns. The short-channel NMOS that sets the
  PR chain slows by about 3.3 times from ff, 1.32 V, -40 C to ss_cold, while
  the reset NMOS's R_on changes by 1.5 to 1.7 times (table above), and the two
  dead times after the falling edge (CMP to PR and PR to PI) take 1.10 and
  0.80 ns at ss_cold. A PR chain that tracks R_on of the reset NMOS, or the clock at
  twice the chip rate, is needed to hold the frame at 128 Mchip/s.

  A further attempt at 128 Mchip/s was run and not kept. PR ended when a
  kit RC (two rsil units of about 4.2 kOhm into a 9.5u cap_cmim) fell
  through a NAND threshold, CMP started a dead-time cell after PI instead of
  waiting for PS, and PI of chip 0 started one L = 1u stage after PR. PR over
  7 R_on C_L then spread 1.32 times over the 13 corners (1.8 times for the
  gate chain), because the 72u switch's R_on is mostly access resistance
  and follows supply and temperature rather than the MOS corner. A 0.72u
  NMOS replica spread 2.1 times. With
  ``signoff sim bench/crossings.toml phases --corner CROSSINGS,tt,ss_cold,ff_hot --at mchips=64,128 -j 2``
  PI of chip 0 was still lost at ss_cold and ss, 1.08 V, 85 C with the 55 %
  clock and lasted 0.60 to 0.76 ns at ss_cold_bcs, sf_hot, fs_hot and
  ss_hot_low, CMP was 2.68 ns at ss, 1.08 V, 85 C against 2.94 ns, and the
  PR to PI non-overlap fell to 0.299 ns at ff, 1.32 V, -40 C, so the design
  was not taken. At ss, 1.08 V, 85 C with the 55 % clock the 3.52 ns low half
  already holds the end of CMP (0.58 ns), the dead time to PR (0.89 ns), PR
  (1.76 ns) and the dead time to PI (0.72 ns), and even an ideal PR would
  leave about 0.4 ns for PI of chip 0. Every dead time is a gate delay that
  spreads from 0.30 to 0.46 ns at ff, 1.32 V, -40 C to 0.72 to 0.97 ns at
  ss, 1.08 V, 85 C, so fitting 128 Mchip/s needs dead times that hold 0.3 ns
  at the fast cold crossing and stay near 0.4 ns at the slow hot one, or the
  clock at twice the chip rate.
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
