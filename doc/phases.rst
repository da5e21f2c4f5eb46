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
PRB         4u / 8u               Two 4u PMOS gates
CMP, CMPB   3u / 6u               Clock gates of two comparators, about 45 fF
=========== ===================== ==============================================

PR has a driver chain of its own (3u / 6u, then 12u / 24u) in parallel with
PRB, so that neither line waits for the other's large load. The PMOS of the
PR driver is more than twice its NMOS, because the rising edge charges the
reset NMOS gates in inversion and its last 10 % was the slowest part of any
edge at ss_cold (see the failures below).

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

RESULTS_PLACEHOLDER
