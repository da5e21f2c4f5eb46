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
the driver output and delayed by one cell of two long-channel inverters. The
dead times are therefore set by the loop and not by a race:

- PS is CLK high gated by PCB, delayed. It starts only once PC is off, and PC
  in turn is only released after PI.
- PC is set by CLK low gated by PSB, delayed, and held by PI, delayed, through
  an AOI gate. It rises after PS has fallen and falls only after PI has fallen,
  whatever the clock does.
- PI is CLK low gated by PC, delayed. It falls directly from the rising clock
  edge, about 0.2 ns after it.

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

FRAME moves right after the falling clock edge, when PS is still falling, so
it is first held in a latch that is transparent while PC is high. The latched
FRAME gates PS into a start signal. CMP runs from the start until two
long-channel cells later, and PR runs from one further dead time after CMP
until PS falls. PR thus ends on the falling edge of PS, two dead-time cells
ahead of PI. With FRAME held high in reset, every chip compares and resets.

Sizes
-----

=========== ===================== ==============================================
Net         Driver (W_n / W_p)    Load and reason
=========== ===================== ==============================================
PS          1.5u / 3u             Two 2u NMOS gates, PSB, the code latch
PSB         1.5u / 3u             Two 4u PMOS gates, the latch, a delay cell
PC          1u / 2u               One 1u gate, a delay cell, the FRAME latch
PCB         0.5u / 1u             One 1u gate, a delay cell, the FRAME latch
PIP, PIN    NOR, 0.5u / 2u        One 1u gate and the complement inverter
PIPB, PINB  0.5u / 1u             One 1u gate
PR          5u / 10u              Two 24u NMOS gates, about 61 fF
PRB         1u / 2u               Two 4u PMOS gates
CMP, CMPB   3u / 6u               Clock gates of two comparators, about 45 fF
=========== ===================== ==============================================

The dead-time cell is two inverters of 0.3u / 0.6u at L = 0.7u. The CMP width
uses two such cells at L = 0.9u, and the dead time between CMP and PR one cell
at L = 0.5u. PC holds only one minimum-length cell beyond PI, because nothing
else depends on how long it outlasts PI. The PR and comparator loads were
taken from the gate charge of their transistors at tt and 1.2 V.

Testbench
---------

bench/phases.sp drives CLK, CODE and FRAME from pulse sources with 100 ps
edges behind 100 ohm, at ``mchips`` Mchip/s (64 by default). CODE follows
1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1 and changes 0.4 ns after each rising edge.
FRAME is high for chips 1 to 3, as in reset, and then for chips 8 and 13, and
changes 0.3 ns after the falling edge. Each output is loaded with kit
transistors of the correlator's switch sizes, with source and drain on a quiet
node, and CMP and CMPB each carry the clock gates of two comparators. The
supplies ramp up from zero in 1 ns.

The bench checks chips 2 to 15 and prints:

=============== ==============================================================
Figure          Meaning
=============== ==============================================================
nonoverlap_ns   Smallest gap of PS-PC, PS-PI, PR-PI, CMP-PI and CMP-PR
edge_ps         Slowest 10 to 90 % edge of any output
ps_start_ns     PS on and off in chip 8, from its rising clock edge
pi_start_ns     PI on in chip 8, and pi_end_ns its end after the next edge
cmp_start_ns    CMP on and off in chip 8 (and cmp_end_ns)
pr_start_ns     PR on and off in chip 8 (and pr_end_ns)
steering_errors Chips whose steering line did not follow the code, or whose
                idle line rose above 10 % of VDD during the integrate window
frame_errors    Chips with a missing CMP or PR pulse, or a stray one
sequence_errors Missing PS or PC, PC ending before PI, or PI before PC
supply_ua       Average VDD current over chips 4 to 13, two of them frames
=============== ==============================================================

A missing pulse or an edge that cannot be found makes nonoverlap_ns -1 and
edge_ps 1e6, so the figures fail rather than pass.

Results
-------

All figures are from the schematic, measured by
``signoff sim signoff/norcel.toml phases --corner CORNER``, with
``--at mchips=128`` for the stretch rate. Times are in ns within the chip,
and PI ends after the next rising edge. Every run had zero steering, frame
and sequence errors. The requirement is a non-overlap of at least 0.3 ns and
edges of at most 150 ps.

======= ====== =========== ======= ============= ============ ============= ============= ==========
Corner  Mchip  Non-overlap Edge    PS            PI           CMP           PR            Supply
======= ====== =========== ======= ============= ============ ============= ============= ==========
tt      64     0.521 ns    91 ps   0.91 to 8.05  9.17 to 0.22 1.20 to 2.93  3.47 to 8.41  23.0 uA
ss_cold 64     0.648 ns    117 ps  1.26 to 8.17  9.57 to 0.34 1.70 to 3.62  4.35 to 8.72  19.5 uA
ff_hot  64     0.443 ns    76 ps   0.75 to 7.98  8.98 to 0.16 0.95 to 2.60  3.04 to 8.25  27.9 uA
tt      128    0.521 ns    91 ps   0.91 to 4.14  5.26 to 0.22 1.20 to 2.93  3.47 to 4.50  45.9 uA
ss_cold 128    0.648 ns    116 ps  1.26 to 4.26  5.66 to 0.34 1.70 to 3.62  4.34 to 4.80  38.9 uA
ff_hot  128    0.443 ns    76 ps   0.75 to 4.08  5.07 to 0.16 0.95 to 2.60  3.04 to 4.34  55.6 uA
======= ====== =========== ======= ============= ============ ============= ============= ==========

We also ran the crossings at 64 Mchip/s, starting from ss_cold or ff_hot:

==================== ========= =========== ======= ============ =======
Case                 ``--at``  Non-overlap Edge    CMP          Supply
==================== ========= =========== ======= ============ =======
ss, 1.08 V, 85 C     temp=85   0.798 ns    131 ps  1.86 to 4.41 19.8 uA
ff, 1.32 V, -40 C    temp=-40  0.352 ns    64 ps   0.81 to 2.00 26.7 uA
ff, 1.08 V, 85 C     vdd=1.08  0.583 ns    97 ps   1.28 to 3.33 21.9 uA
==================== ========= =========== ======= ============ =======

The supply current at tt and 64 Mchip/s is 23 uA against a budget of about
80 uA. It is slightly high for normal operation, since the bench has two frame
chips in ten rather than one in 127.

Three mismatch samples at ff_hot (``--samples 3``) gave non-overlaps of 0.439
to 0.442 ns and edges of 75 ps.

Note that the shortest dead time is found with the ff models at -40 C, not at
ff_hot. The longest edges are found with the ss models at 85 C.

Open points
-----------

- At 128 Mchip/s PR lasts 1.0 ns at tt and only 0.45 ns at ss_cold. Whether
  that resets the loads is for the whole-circuit run at 128 Mchip/s to show.
- CMP lasts 1.2 ns with the ff models at -40 C. This must cover the
  comparator's decision there.
- PS starts at 0.9 ns at tt rather than 0.6 ns, because PC outlasts PI and
  the PS dead time follows PC.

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
  drives a delay cell and the FRAME latch. The PS, PC and PR drivers were
  upsized.
- With two 1u width cells CMP lasted 2.2 ns at ss_cold and filled the first
  half of the chip at 128 Mchip/s, so PR never started. The width cells were
  shortened to 0.9u and the CMP to PR dead time to one 0.5u cell.
