Simulation cost
===============

The whole-circuit benches (decision and linearity) run the bias, the phase
generator, the correlator and both comparators as transistors, and the
sequencer and pattern source in Icarus under d_cosim. Nearly all the CPU time
goes into evaluating the PSP devices, once per Newton iteration, so the cost
of a run is its number of Newton iterations times the number of transistors.
The iterations come from the timepoints, and those sit almost entirely at the
phase generator's edges and at the switch transients that follow them. Every
figure on this page is from the schematic unless it names the extracted core.

Cost figures
------------

We give CPU time as user plus system time of the whole command, from
``/usr/bin/time``. The machine is shared by four workers, and the same run
took between 0.85 and 1.3 ms of CPU time per Newton iteration depending on
the load, so every comparison below was made within one batch, and we also
give the Newton iterations (ngspice ``rusage all``), which do not depend on
the load.

The attempts were made on copies of the signoff run folder of
``signoff sim build/cost.toml decision --corner CORNER --at stimulus=1 --at mchips=64 --samples 0``,
where build/cost.toml is a scratch copy of signoff/norcel.toml. In each copy
the ``.option`` line, the ``.tran`` line, ``set xtrtol`` or a cell was
changed, ``rusage all`` was added after ``run``, and the deck was run with
``ngspice -b run.sp``. The output is ``vout_mv`` of bench/decision.py on the
copy's traces, against the same design at reltol = 1e-4 with gear and
xtrtol = 7. Attempts on the first 600 ns stopped the transient there.

Attempts
--------

On the first cut (24 reset chips, phase generator as first built, 2 pF of
reference decoupling not yet in the core), stimulus 1 at tt:

============================================ ======= ========== ========== ===============
Setting                                      CPU s   Timepoints Iterations vout_mv (error)
============================================ ======= ========== ========== ===============
reltol 1e-4, gear (reference)                226     41,338     (1)        55.679
reltol 1e-4, gear, first 600 ns              79.3    18,378     67,417
chgtol 1e-13, first 600 ns                   47.5    7,938      34,646
reltol 1e-3, first 600 ns                    45.9    7,432      30,921
chgtol 1e-12, first 600 ns                   19.6    3,902      18,698
reltol 1e-3                                  86      24,510     93,701     55.548 (-0.24 %)
reltol 1e-3, maximum step 1 ns               79      18,259     81,441     55.565 (-0.20 %)
reltol 1e-3, maximum step 0.5 ns             80      19,617     83,930     55.321 (-0.64 %)
reltol 1e-3, maxord 3                        88      24,510     93,701     55.548 (-0.24 %)
reltol 1e-3, 12 reset chips                  91      22,009     82,896     55.544 (-0.24 %)
chgtol 1e-13                                 95      25,036     99,588     55.502 (-0.32 %)
chgtol 3e-13                                 69      17,597     71,435     55.999 (+0.57 %)
chgtol 1e-12                                 59      14,967     60,532     55.368 (-0.56 %)
============================================ ======= ========== ========== ===============

(1) Not counted. Timepoints include the rejected ones. The CPU times of this
table were taken under a lighter load than those below. The error does not
fall steadily as the settings tighten, and the same setting gave -0.20 % and
-0.64 % with two maximum steps, so a single run at one corner shows little.

Three quarters of the timepoints were steps under 50 ps. In a normal chip at
reltol = 1e-4 there were about 240, in ten bursts at the edges of CLK, PI, PC,
PS and the dead-time cells, and about 60 in between at the 0.2 ns maximum
step that the print step sets. A reset chip took about 390, because both
comparators fire and PR runs in every one of them.

The loose runs were then compared chip by chip with the reference. The error
builds up share by share, and it is fixed when PS opens: the sampled
difference between the plates differed by up to 0.8 mV out of 100 mV. The
plates float at about 0.75 V once the sample switches open, so the PMOS
channel charge moves them by about 200 mV, and the small signal-dependent part
of that charge sets the gain to within a few per cent. That part depends on
how finely the simulator follows the PSB edge, and at ss_cold also on how well it
follows the slow settling of the plates through the weak sample switches
during PS.

Changes to the phase generator and the benches, each in one batch against
the design before it, at reltol = 1e-3 with gear:

======================================================= ========== ================================
Change                                                  Iterations Effect
======================================================= ========== ================================
New frame logic, PS and PSB drivers 1u / 2u (tt)        80,093     -0.55 % against its reference
Same, PS and PSB drivers 1.5u / 3u (tt)                 81,090     -0.04 %
PI two gates after PC, five slow and four fast reset    63,304     -0.04 % (tt), 73 s
chips, maximum step 1 ns in the benches (tt)
Frame chain of seven stages, 8-transistor latches (tt)  62,206     60.9 s against 67.7 s
Two slow and two fast reset chips (tt)                  58,156     55 s
Same (ff_hot)                                           65,054     61.6 s, -0.38 %
Delay cells with a fast second stage (ff_hot)           75,386     reverted
Internal gates at L = 0.25u (ff_hot)                    68,587     reverted
CLK edges of 200 ps in the bench (ff_hot)               62,408     -0.19 % in the design itself
Maximum step 2 ns (ff_hot)                              65,169     none
PSB two gates behind PS (ff_hot)                        67,403     -0.17 %, against -0.38 %
PSB driver 3u / 6u, no lag (ff_hot)                     64,508     -0.67 %
======================================================= ========== ================================

abstol = 1e-10, vntol = 1e-5, itl4 = 30 and bypass = 1 left the iterations
within 1 %. The dead-time cells with a fast second stage made sharper edges on
their outputs, which cost more than the shorter tails saved.

The slow reset chips are the largest single saving. The bias needs about
330 ns to settle at ss_cold, which took 24 reset chips at the chip rate. The
benches now clock two reset chips of 187.5 ns and then two at the chip rate,
so every reset chip still compares and resets, and the bias has the same
time to start. The first period stayed clean:
``signoff sim signoff/norcel.toml linearity --corner tt --at amplitude_2=0.02``
read 12.745 and 12.747 mV for the first two periods at 20 mV, on the extracted
core, 0.02 % apart (the bound of design review finding 4 is 1 %).

The two slow chips themselves took about 830 of the 18,700 accepted
timepoints of a run, since the 1 ns maximum step and the bias's own start
fill them. The benches now give one clock pulse, which takes the sequencer's
outputs out of their unknown state, rest the clock for 392 ns and clock one
reset chip at the chip rate before release (chip 0 compares and resets
again). A tt run then took 18,237 accepted timepoints against 18,682 and read
62.2366 mV against 62.2336 mV, and a ss_cold run 17,935 against 18,352 with
the same output to 0.001 mV (bench/decision.sp, stimulus 1). The first period
stayed clean: the linearity run at tt with amplitude_2 = 0.02 read 12.723 and
12.723 mV for its first two periods.

The rest is then the only stretch that the 1 ns maximum step fills, so the
maximum step went to 2 ns, which the ff_hot comparison above had shown to
leave the iterations alone. The tt run took 17,669 accepted timepoints
against 18,237 and read 62.2561 mV against 62.2366 mV (+0.03 %).

On the final design, which is the one of doc/phases.rst, the accuracy at
reltol = 1e-3 with xtrtol = 7 still depended on the corner:

=========================================== ========== ======== ======== ========
Setting (xtrtol in the deck)                Iterations tt       ss_cold  ff_hot
=========================================== ========== ======== ======== ========
reltol 1e-4, gear, xtrtol 7 (reference)     156,045    56.587   55.805   55.694
reltol 1e-3, xtrtol 7                       65,765     -0.02 %  +0.42 %  -0.40 %
reltol 1e-3, xtrtol 7, asymmetric cells     63,753     not run  +0.86 %  not run
reltol 1e-3, chgtol 5e-15, xtrtol 7         77,384     +0.05 %  -0.36 %  +0.11 %
reltol 1e-4, xtrtol 70                      66,489     not run  +0.86 %  not run
reltol 1e-4, xtrtol 35                      81,027     not run  -0.37 %  not run
reltol 1e-3, xtrtol 5                       69,764     not run  +0.22 %  not run
reltol 1e-3, xtrtol 4                       76,112     not run  +0.45 %  -0.16 %
reltol 1e-3, xtrtol 3                       82,995     not run  +0.06 %  +0.06 %
reltol 1e-3, xtrtol 2                       92,249     -0.10 %  -0.06 %  +0.07 %
=========================================== ========== ======== ======== ========

The iterations are those of ss_cold. The asymmetric cells were a trial of
dead-time cells that are slow in one direction only, and the errors of that
row and the rows below it are against that design's own reference (56.611,
55.861 and 55.703 mV). reltol = 1e-4 with xtrtol = 70
gave the same answer as reltol = 1e-3 with xtrtol = 7, so the error comes from
the time steps, not from the Newton tolerance. From xtrtol = 3 down the error
stayed within 0.1 % at every corner, and above it it jumped between -0.4 and
+0.9 %.

Chosen settings
---------------

signoff/norcel.toml and signoff/core.toml set ``reltol=1e-3 method=gear
trtol=2`` in [spice], and the whole-circuit decks ``set xtrtol=2`` because
XSPICE otherwise drops trtol to 1. The decks print every 0.2 ns with a maximum
step of 1 ns. The comparison below was made at trtol = 3. The first CI run on
the extracted core at trtol = 3 voided one of its 41 decision runs (ff_hot,
stimulus 3, mismatch sample 1) with a time step too small at the rising clock
edge of chip 31 after reset. The same run folder rerun by hand voided at the
same edge with ``minbreak=1e-12``, with ``delmin=1e-15``, with ``maxord=2`` and
with the clock moved 0.1 ns later, and completed at trtol = 2 with -2.006 mV
and neither (the same sample's neighbours gave -1.95 and -2.03 mV). We moved
both configurations to trtol = 2. The trtol = 2 row of the xtrtol table above
is its only comparison with the reference (within 0.10 % at every corner),
and the 27-pair comparison was not repeated at 2.

The comparison ran every decision case of the corner_decision row, one
linearity run and every block bench, once with the chosen settings and once
with reltol = 1e-4, gear and xtrtol = 7 in the whole-circuit decks, all on the
schematic. The commands were
``signoff sim build/chosen.toml decision --corner CORNER --at stimulus=S --at mchips=64 --samples 2``
and the same with build/ref.toml, where build/chosen.toml is a copy of
signoff/norcel.toml and build/ref.toml differs in its [spice] options and in
decks that set xtrtol = 7. ``--samples 2`` also runs the nominal case, and
signoff accepts no single sample, so each case has three runs. Sample 1:

======= ======== ============ ============ =========== ========
Corner  Stimulus Reference    Chosen       Change      Decision
======= ======== ============ ============ =========== ========
tt      1        56.606 mV    56.603 mV    -0.01 %     DA, both
tt      2        -55.963 mV   -55.964 mV   0.00 %      DB, both
tt      3        -1.606 mV    -1.609 mV    -0.004 mV   neither, both
ss_cold 1        55.824 mV    55.905 mV    +0.15 %     DA, both
ss_cold 2        -55.228 mV   -55.272 mV   +0.08 %     DB, both
ss_cold 3        -1.594 mV    -1.583 mV    +0.012 mV   neither, both
ff_hot  1        55.981 mV    55.899 mV    -0.15 %     DA, both
ff_hot  2        -55.178 mV   -55.095 mV   -0.15 %     DB, both
ff_hot  3        -1.752 mV    -1.748 mV    +0.004 mV   neither, both
======= ======== ============ ============ =========== ========

Over all 27 pairs (nominal, sample 1 and sample 2) the in-phase and
anti-phase outputs moved by at most 0.18 % and the offset-1 outputs by at
most 0.023 mV, every decision was right with both settings, and no run voided.

Linearity at ss_cold (``signoff sim build/chosen.toml linearity --corner ss_cold``
and build/ref.toml):

========== ========= ========= ========= ========= ===========
Setting    20 mV     60 mV     100 mV    150 mV    Deviation
========== ========= ========= ========= ========= ===========
Reference  11.380    33.590    55.805    83.564    0.0055 %
Chosen     11.387    33.623    55.856    83.631    0.039 %
========== ========= ========= ========= ========= ===========

The outputs moved by 0.06 to 0.10 %.

Block benches, ``signoff sim build/chosen.toml BENCH --corner CORNER`` and
build/ref.toml at tt, ss_cold and ff_hot (startup at -40 and 85 C):

=========== ===================================================================
Bench       Largest change of any printed figure
=========== ===================================================================
bias        none (all 10 figures equal to five digits)
followers   none
comparator  offset -2.6 % of 0.12 mV (3 uV), delay -1.2 to -1.9 %, supply and
            kickback within 0.3 %
threshold   0.53 % (reference kickback), trip points within 0.26 %
phases      edge +1.3 to +5.0 %, residual +2.3 to +4.7 %, times within 0.9 %
startup     settle_error_pct stays below 1e-6 % (limit 10 %), IB unchanged
=========== ===================================================================

The first phases run with the chosen settings voided at tt: a 0.5u steering
gate's 40 ps edge passed from below 50 % to above 90 % of VDD within one time
step, so the search for its 90 % point, which started at the 50 % point,
found nothing. The bench now searches both ends of an edge from before the
edge, and both settings were rerun with it.

Cost of one decision run, stimulus 1, each call's CPU time divided by its
three runs, from the comparison above, which ran on a heavily loaded machine:

======= =============== ============ =====
Corner  Reference CPU s Chosen CPU s Ratio
======= =============== ============ =====
tt      162             106          0.65
ss_cold 177             104          0.59
ff_hot  165             108          0.65
======= =============== ============ =====

One nominal run at ss_cold with ``rusage all`` took 84,755 iterations and
97 CPU seconds with the chosen settings, against 156,045 iterations and
172 CPU seconds at reltol = 1e-4. The first cut took 231 CPU seconds at
ss_cold on a lighter load.

Since this work began the core has been drawn, and signoff/norcel.toml now
runs it extracted. ``signoff sim signoff/norcel.toml decision --corner ss_cold --at stimulus=1 --at mchips=64 --samples 0``
took 128 CPU seconds with 15,649 accepted timepoints (16,041 on the
schematic), and tt and ff_hot took 160 and 147 CPU seconds with 16,480 and
16,326, in one batch on a heavily loaded machine. The extracted core costs
more per iteration than the schematic.

The goal of 1.2 CPU minutes a decision run is not met. The design changes and
the slower reset clock took the reference setting from about 230 to about 170
CPU seconds on a heavier load, and reltol = 1e-3 with xtrtol = 3 takes about
60 % of that. The
remaining gap is the sampling described above: at xtrtol = 7 a run needs about
64,000 iterations, or 55 to 80 CPU seconds, but moves the output by up to
0.9 %. Sampling the bottom plate first, with its own earlier PSB line to the
plate B switches, would make the sampled charge independent of the plate
levels, and we expect the looser setting to keep the answer then, but no run
has tried it. That switch belongs to the correlator.

Attempts on the extracted core
------------------------------

With the model, logic and flow benches added, the CI run needs about 15 more
CPU minutes, and the decision runs are still the largest share. Three more
settings were tried on copies of the run folder of
``signoff sim signoff/norcel.toml decision --corner tt --at stimulus=1 --at mchips=64 --samples 0``,
each with ``rusage all``, in one batch:

============================================ =========== =========== =================
Setting                                      Iterations  CPU s       vout_mv
============================================ =========== =========== =================
As run by signoff (reference)                97,082      149         62.2336
``uic``, no operating point                  97,066      148         62.2336
``bypass=1``                                 97,082      135 (1)     62.2336, the same
============================================ =========== =========== =================

(1) Run alone. Rerun beside the reference it took the same time, since
ngspice bypasses by default.

- The operating point at full supply is cheap at tt, so ``uic`` saved
  nothing there. At ss_cold the operating point fails and falls back to a
  transient one, which took 3.6 to 5.7 CPU seconds in the model's decks, so
  those use ``uic`` with the supply ramping from zero.
- Magic extracts every finger as its own device, so the extracted core holds
  178 MOS devices against 96 in the schematic. A script that merged the
  parallel fingers into multi-finger devices (89 in all) ran the model's
  shares transient 15 % faster, but the loads' kick at the end of PR moved
  from -1.72 to -1.32 mV and the share from 0.59 to 0.58 mV at ss_cold
  without mismatch. The kit's models add gate capacitance for each device,
  so the merged netlist is not the one that signoff simulates, and it was
  dropped.

The agreement period
--------------------

The agreement bench (doc/model.rst) runs one whole-circuit period of
bench/decision.sp at 100 mV in phase on the extracted core, beside the model's
block runs. Its row allows 10 % between the model and the transistors, so it
needs far less precision from the time steps than the decision and linearity
rows. It took about 2.3 CPU minutes in the CI run of commit 7a043ad, above its
2-minute budget, and the whole-circuit period took about 90 % of that (154 of
171 CPU seconds in one run alone on this machine). Of the 12,373 accepted
timepoints of one such period, 11,658 fall in the 127 chips (86 to 166 a
chip, 90 in most), 591 before chip 0 and 124 after the last chip, so only the
steps inside the chips can save time.

The attempts were made on copies of the whole-circuit folder of
``signoff sim signoff/norcel.toml agreement --corner tt``, each with
``rusage all`` after ``run``, five or six at once in a batch. The output is
``vout_mv`` of bench/decision.py on each copy's traces, and the change is
against gear with xtrtol = 2, the decision bench's setting, 62.2561 mV.
CPU seconds compare only within a batch.

First batch:

============================ ========== ======== ======== ===== =================
Setting                      Iterations Accepted Rejected CPU s vout_mv (change)
============================ ========== ======== ======== ===== =================
xtrtol 2, as run (reference) 94,097     17,670   6,666    129   62.2561
``.option klu``              94,097     17,670   6,666    126   62.2561 (none)
xtrtol 3                     86,327     15,493   6,035    116   62.3162 (+0.10 %)
xtrtol 5                     70,393     12,374   4,121    97    62.1408 (-0.19 %)
xtrtol 7                     64,715     10,935   3,318    87    61.7162 (-0.87 %)
trapezoidal, xtrtol 2        70,541     12,525   4,090    98    62.1719 (-0.14 %)
============================ ========== ======== ======== ===== =================

KLU solves the same matrix in the same iterations: the time goes into the
devices, not the matrix. The bench was first changed to gear with
xtrtol = 5. The CI run of that change (commit 627f644) took 126.9 CPU seconds
for the agreement run of the row, 2.11 CPU minutes, still above the budget
(110.9 for the patched copy of the fault check).

Three more batches (2 and 3 of six runs at once, 4 of five), all at
xtrtol 5 unless named:

============================ ===== ========== ======== ======== ===== =================
Setting                      Batch Iterations Accepted Rejected CPU s vout_mv (change)
============================ ===== ========== ======== ======== ===== =================
gear, xtrtol 2 (reference)   2     94,097     17,670   6,666    138   62.2561
gear                         2     70,393     12,374   4,121    101   62.1408 (-0.19 %)
gear, xtrtol 7               2     64,715     10,935   3,318    95    61.7162 (-0.87 %)
gear, xtrtol 10              2     54,873     9,410    2,124    79    62.5148 (+0.42 %)
gear, chgtol 3e-14           3     46,623     8,068    947      80    62.8153 (+0.90 %)
gear, chgtol 5e-14           3     44,157     7,182    878      73    62.6465 (+0.63 %)
gear, chgtol 1e-13           2     35,821     5,837    387      52    61.8489 (-0.65 %)
gear, chgtol 1e-13, xtrtol 2 3     44,572     7,608    1,086    83    61.4264 (-1.33 %)
gear, chgtol 1e-13, xtrtol 3 3     42,230     6,805    676      70    61.7387 (-0.83 %)
gear, chgtol 2e-13           3     32,105     5,073    151      56    56.5572 (-9.2 %)
trapezoidal, chgtol 1e-13    3     34,646     5,275    163      56    62.4033 (+0.24 %)
trapezoidal                  2     50,454     9,044    1,506    73    62.1416 (-0.18 %)
trapezoidal                  4     50,454     9,044    1,506    76    62.1416 (-0.18 %)
trapezoidal, xtrtol 3        4     61,671     10,798   2,940    91    62.1222 (-0.22 %)
trapezoidal, xtrtol 4        4     56,505     9,764    2,373    83    62.5077 (+0.40 %)
trapezoidal, xtrtol 7        4     46,789     8,226    899      71    61.9971 (-0.42 %)
trapezoidal, xtrtol 10       4     46,038     7,353    782      69    63.5771 (+2.1 %)
============================ ===== ========== ======== ======== ===== =================

- The charge tolerance chgtol (1e-14 by default) saves the most, but the
  output moves by up to 1.3 % and falls off a cliff at 2e-13 (-9.2 %), so it
  was not used.
- Above xtrtol = 3 the output scatters by a few tenths of a per cent with
  either rule and does not settle as the steps shrink, as in the corner table
  above: the sampled charge depends on how finely the simulator follows the
  PSB edge.
- The trapezoidal rule at xtrtol 5 took 28 % fewer iterations than gear at
  xtrtol 5 and moved the output by -0.18 %.

model/agreement.py now writes ``.option method=trap`` before the ``.tran``
line and ``set xtrtol=5`` in place of the decision bench's 2 into its copy of
the deck, and a test in tests/test_model.py checks the copy. Rerun alone,
``signoff sim signoff/norcel.toml agreement --corner tt`` took 99.7 CPU
seconds in all (the period 80.6) and read 62.142 mV from the circuit against
the model's 61.591, an error of -0.89 %. The next section tries the
trapezoidal rule on the decision and linearity benches.

The CI run of commit a91b306 then took 1.43 CPU minutes for the agreement
run of the row (85.9 CPU seconds, the period and the block runs) and 1.48
for the fault's patched copy, and read 62.142 mV from the circuit.

The trapezoidal rule in the decision and linearity benches
-----------------------------------------------------------

The CI run of commit 5d058ce, with the same decks as that of commit a91b306,
printed 152.5 CPU minutes for the whole run against 135.0, above the
150-minute cap: its 37 decision runs took 97.2 CPU minutes against 84.5.
Since the trapezoidal rule had saved 25 % of the iterations at xtrtol 2 and
46 % at xtrtol 5 in the agreement period, both settings were run on every
decision and linearity case of signoff/norcel.toml, in scratch clones whose
bench/decision.sp and bench/linearity.sp set ``.option method=trap`` and
the xtrtol, with ``signoff sim signoff/norcel.toml decision linearity -j 4``
in each (both at once, eight runs on eight cores). Each case was compared
with the same case of the CI run of commit 5d058ce (gear, xtrtol 2), read
from its traces with bench/decision.py and bench/linearity.py. The bar, set
before any result was read: the same decisions and no void run, in-phase and
anti-phase outputs within 0.3 %, offset outputs within 0.05 mV and the
linearity deviation within 0.1 points.

================================ =============== ===============
Largest change against gear, 2   Trapezoidal, 2  Trapezoidal, 5
================================ =============== ===============
In and anti-phase, tt            0.24 %          0.33 %
In and anti-phase, ss_cold       0.19 %          0.28 %
In and anti-phase, ff_hot        0.28 %          1.04 %
In and anti-phase, 128 Mchip/s   0.56 %          0.72 %
Offsets, tt                      0.027 mV        0.063 mV
Offsets, ss_cold                 0.021 mV        0.017 mV
Offsets, ff_hot                  0.145 mV        0.038 mV
Offsets, 128 Mchip/s             0.026 mV        0.110 mV
Linearity, tt                    0.834 to 0.802  0.834 to 0.682
Linearity, ss_cold               1.138 to 1.326  1.138 to 0.970
Linearity, ff_hot                0.796 to 0.886  0.796 to 0.911
Void runs                        none            1 of 37
CPU s a decision run (batch)     94 to 133       66 to 97
================================ =============== ===============

The linearity rows give the deviation in % before and after. Every decision
was right with both settings. The void run (tt, stimulus 3, mismatch
sample 3, at xtrtol 5) stopped at 798 ns with a time step too small.
Neither setting met the bar: at xtrtol 2 the offsets at ff_hot moved by up
to 0.145 mV and the linearity at ss_cold by 0.19 points, and at xtrtol 5 the
outputs at ff_hot moved by 1 % and one run voided. The decision and
linearity benches keep gear with xtrtol 2. The agreement period keeps the
trapezoidal rule at xtrtol 5, since its row reads one output at tt against
10 %.

The frame chip from the clock edges
-----------------------------------

The cost of a whole-circuit period is set by its ordinary chips. We counted
them on ten-chip runs: copies of the run folder of
``signoff sim signoff/norcel.toml decision --corner ss_cold --at stimulus=1 --at mchips=64 --samples 0``
(extracted core with its 24u reset NMOS), with the corner's model lines and
supply edited for tt and ff_hot, the phase generator in cells.spice replaced
by the design under test, ``rusage all`` after ``run`` and the stop moved to
0.3 ns after the rising edge that starts chip 0, chip 1 and chip 10 of the
first period. The frame chip is the difference of the first two runs and an
ordinary chip a ninth of the difference of the last two. The runs were made
with ``ngspice -b run.sp`` in each folder, two at a time.

============================= ======= ======== ========== ======== ==========
Design                        Corner  Ordinary chip       Frame chip
----------------------------- ------- ------------------- -------------------
\                             \       Accepted Iterations Accepted Iterations
============================= ======= ======== ========== ======== ==========
Long-channel frame chain      tt      125.3    691        240      1,364
Long-channel frame chain      ss_cold 125.3    661        234      1,302
Long-channel frame chain      ff_hot  122.1    673        236      1,342
Frame from the clock edges    tt      121.2    636        257      1,433
Frame from the clock edges    ss_cold 129.2    684        273      1,529
Frame from the clock edges    ff_hot  121.0    680        247      1,326
============================= ======= ======== ========== ======== ==========

As expected, timing the frame from the clock edges changed the cost of an
ordinary chip by a few per cent at most, in either direction. The frame chip
costs 5 to 17 % more, since its PR driver is three times larger and
tapered, but the three or four frame chips of a run carry under 2 % of its
timepoints. The generator holds 132 transistors against 124 (the frame
flip-flop, the PR chain and the larger PR driver replace the window latch
and the seven long-channel stages). An earlier cut with a two-stage PR
driver (128 transistors) gave the same ordinary chip to 0.1 timepoint.

Whole decision runs of both generators, full length, were made in one batch
on copies of the same run folders (``rusage all`` added, the corner's lines
edited as above), two at a time, while the machine was shared with other
work, so the CPU seconds compare only within the batch. The output is
``vout_mv`` of bench/decision.py on each copy's traces.

======= ============================ ====== ========== ======== =======
Corner  Generator                    CPU s  Iterations Accepted vout_mv
======= ============================ ====== ========== ======== =======
tt      Long-channel frame chain     322.6  94,217     17,322   61.450
tt      Frame from the clock edges   320.2  86,007     16,721   61.393
ss_cold Long-channel frame chain     340.3  90,844     17,290   62.450
ss_cold Frame from the clock edges   349.3  91,167     17,414   62.393
ff_hot  Long-channel frame chain     293.3  92,250     16,894   59.806
ff_hot  Frame from the clock edges   286.6  90,841     16,605   59.707
======= ============================ ====== ========== ======== =======

Every decision was right (DA alone). The CPU seconds are about twice those
recorded above for the same runs through signoff (128 to 160 s), so only
their ratios mean anything: -0.7 %, +2.6 % and -2.3 %. The output moved by
-0.09 to -0.17 %, since PI of the frame chips now starts and ends at other
times. The tt and ff_hot folders were made from the ss_cold one by editing
its corner lines, so their outputs differ slightly from the records made
through signoff.

Where the timepoints of an ordinary chip sit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A four-chip copy of the ss_cold run with the phase lines saved (the earlier
cut, whose ordinary chip is the same) showed 128 accepted timepoints in
chip 2. The 50 % crossings after the rising edge came
at 0.12 ns (clock_n), 0.35 (PIP), 0.5 (PC), 0.94 (cancel_off), 1.22 (PS), 1.47
(PSB) and 2.05 ns (sample_off falling), and after the falling edge at
7.84 ns (CLK) they came at 8.21 (PS), 8.41 (PSB), 8.93 (sample_off), 9.22
(PC), 9.46 (PIP) and 9.76 ns (cancel_off falling). About 60 timepoints fall
within each of these two stretches of about 2 ns, at one every 30 to 50 ps,
and fewer than ten in the rest of the chip. The cost therefore follows the
length of the two sequences, not the number of separate bursts in them: at
ss_cold every gate takes 60 to 100 ps and every long-channel ramp slows the
gate it drives.

Attempts
~~~~~~~~

Ten-chip totals at ss_cold (chips 0 to 9 after release, with the reset chip
and the bias start) of the earlier cut and of two variants of it, against
the non-overlap at ff, 1.32 V, -40 C from
``signoff sim bench/crossings.toml phases --corner ff_cold_high --at mchips=64``:

============================================== ======== ========== ===========
Dead-time cells                                Accepted Iterations Non-overlap
============================================== ======== ========== ===========
Two long-channel inverters (kept)              2,215    11,427     0.348 ns
One long-channel NMOS (L = 1.5u) with a        2,163    11,204     0.211 ns
short-channel PMOS that returns it at once,
then a short-channel inverter
The same at L = 2.2u                           2,199    11,456     0.268 ns
Short-channel NMOS-limited inverters loaded    not run  not run    0.256 ns
with cap_cmim (4.5u side), at 128 Mchip/s
============================================== ======== ========== ===========

- Dead-time cells that return at once end each sequence with the edge that
  started their return instead of 0.3 to 0.6 ns later. They saved at most
  2 % of the timepoints, within the scatter of one run, and could not keep
  0.3 ns of non-overlap at ff, 1.32 V, -40 C at the lengths tried, so the
  two-inverter cells stay.
- Short-channel dead-time cells loaded with cap_cmim spread too much over
  the corners: the PS to PC dead time was 0.84 ns at ss, 1.08 V, 85 C for
  0.26 ns at ff, 1.32 V, -40 C, against 0.62 and 0.35 ns for the long-channel
  cells, and at 128 Mchip/s it left no room for PR and PI of chip 0.
- No lever inside the phase generator came near the aim of about 55 accepted
  timepoints an ordinary chip. Halving the chip needs each of the two
  sequences cut to about 1 ns at ss_cold, which means fewer gates in series
  between CLK and PS, PSB, PC and PI, shorter dead times, or fewer
  transistors evaluated at each step. Logic moved into the sequencer would
  take at most the frame flip-flop and the code latch (24 transistors, under
  8 % of the run's about 320), and the code latch is what keeps CODE from
  racing PI (design review finding 3), so no interface was changed.

The budget of 1.2 CPU minutes a decision run stays open.

Solver settings on the present circuit
--------------------------------------

The frame chip, the reset switch, the comparator's output gate and the bias
all changed in this round, so the chosen settings (reltol = 1e-3, gear,
trtol = 2, xtrtol = 2 in the decks) were checked again against
reltol = 1e-4 with gear. The reference was a scratch copy of
signoff/norcel.toml that differs only in its [spice] options, run as
``signoff sim build/ref/ref.toml decision --corner tt,ss_cold,ff_hot --at stimulus=1 --at mchips=64 --samples 0 -j 3``
beside the same command on signoff/norcel.toml, on the extracted core of the
merged design with the reset switch in 6 fingers:

======= ============== ============ ========== ============ ============
Corner  Reference (mV) Chosen (mV)  Change     Reference    Chosen
                                               CPU s        CPU s
======= ============== ============ ========== ============ ============
tt      61.989         61.975       -0.02 %    697          366
ss_cold 62.097         62.235       +0.22 %    767          348
ff_hot  53.880         53.792       -0.16 %    676          349
======= ============== ============ ========== ============ ============

Every decision was right with both settings and no run voided. The CPU
times are from a machine shared with other simulations.

Looser truncation tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A looser truncation tolerance is the cheapest cut, so xtrtol (with trtol set
to the same value) was screened again on this circuit. The bar was fixed
before any result was read: against reltol = 1e-4 with gear, vout_mv may move
by at most 0.5 % (0.05 mV for the offset stimuli), every decision must stay
right and no run may void. Each setting ran as
``signoff sim build/solver/xN.toml decision --corner CORNER --at stimulus=1 --at mchips=64 --samples 0``,
where build/solver/xN.toml is a copy of signoff/norcel.toml with ``trtol=N``
in its options and decision and linearity decks that set xtrtol = N. The
changes are against the reference of the table above, and every run decided
DA alone.

====== ================ ================ ================ =================
xtrtol tt (mV)          ss_cold (mV)     ff_hot (mV)      CPU s
====== ================ ================ ================ =================
2      61.975 (-0.02 %) 62.235 (+0.22 %) 53.792 (-0.16 %) 293, 359, 365
3      62.074 (+0.14 %) 62.287 (+0.31 %) 53.644 (-0.44 %) 284, 265, 293
4      61.893 (-0.16 %) 62.249 (+0.24 %) 53.647 (-0.43 %) 251, 224, 258
5      61.310 (-1.10 %) 62.292 (+0.31 %) 53.281 (-1.11 %) 266, 281, 228
====== ================ ================ ================ =================

The row at 2 is from the same command on signoff/norcel.toml. Setting 7 was
not run on this circuit, since 5 already moved the output by 1.1 %. The CPU times
come from two or three runs at once on a machine shared with other work, so
they do not compare between rows. The iterations do: at ff_hot with stimulus 3
and mismatch sample 1 (see below) a run took 133,063 iterations at the
reference, 93,805 at 2 and 85,085 at 3, so 3 saves about 9 %. Our own
reference run at ff_hot without mismatch read 53.909 mV, 0.05 % above the one
in the table, which puts 3 and 4 at -0.49 % there.

Neither 3 nor 4 meets the bar with room at ff_hot, and 5 misses it at tt and
ff_hot, so the settings stay at trtol = 2 and xtrtol = 2. As before, the
error does not shrink steadily with the tolerance (4 is closer than 3 at tt),
since it comes from how finely the steps follow the PSB edge. Since the
present setting had not been compared beyond stimulus 1, the full comparison
below was made for it. One mismatch run at 3 and the block and start-up
benches at trtol = 3 were made as well.

Full comparison of the present settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is reltol = 1e-4 with gear, trtol = 7 and decks that set
xtrtol = 7, as in the comparison of the chosen settings further up. signoff
runs no single mismatch sample, so the runs were made by hand from the run
folder of the xtrtol = 3 screening at each corner, with the ``.option`` line,
``set xtrtol`` and ``.param stimulus`` edited and ``rusage all`` written to a
file after ``run``. A sample-1 copy takes the kit's mismatch sections for MOS,
resistors, capacitors and HBTs with seed 1, which is the header that signoff
writes for mismatch sample 1. Each copy ran with signoff's .spiceinit as
``ngspice -b run.sp``, and bench/decision.py read its traces. The present
settings' nominal stimulus-1 runs are those of the screening table, whose
decks are the same apart from the options, and they were run without
``rusage`` (a dash in the table). Anti-phase changes are of the magnitude.

======= ======== ======= ========= ========= =========== ============= =================
Corner  Stimulus Sample  Reference Present   Change      Decision      Iterations
                         (mV)      (mV)                                (ref. / present)
======= ======== ======= ========= ========= =========== ============= =================
tt      1        nominal not run   61.975
tt      1        1       not run   not run
tt      2        nominal not run   not run
tt      2        1       not run   not run
tt      3        nominal not run   not run
tt      3        1       not run   not run
ss_cold 1        nominal 62.142    62.235    +0.15 %     DA, both      147,624 / -
ss_cold 1        1       62.496    62.590    +0.15 %     DA, both      145,815 / 90,436
ss_cold 2        nominal -61.496   -61.586   +0.15 %     DB, both      147,626 / 92,104
ss_cold 2        1       -61.804   -61.906   +0.16 %     DB, both      146,594 / 91,106
ss_cold 3        nominal -1.809    -1.812    -0.003 mV   neither, both 147,804 / 92,756
ss_cold 3        1       -1.805    -1.814    -0.010 mV   neither, both 146,516 / 90,885
ff_hot  1        nominal 53.909    53.792    -0.22 %     DA, both      136,679 / -
ff_hot  1        1       54.220    54.138    -0.15 %     DA, both      132,971 / 94,241
ff_hot  2        nominal -52.755   -52.635   -0.23 %     DB, both      135,361 / 95,729
ff_hot  2        1       -53.129   -53.041   -0.17 %     DB, both      132,995 / 93,472
ff_hot  3        nominal -2.524    -2.518    +0.006 mV   neither, both 136,029 / 95,886
ff_hot  3        1       -2.567    -2.565    +0.002 mV   neither, both 133,063 / 93,805
======= ======== ======= ========= ========= =========== ============= =================

At ss_cold and ff_hot, over all 12 pairs, the in-phase and anti-phase
outputs moved by at most 0.23 % and the offset outputs by at most 0.010 mV,
every decision was right with both settings and no run voided. The reference
took 133,000 to 148,000 iterations a run and the present settings 90,000 to
96,000. The tt corner was not compared beyond the nominal stimulus-1 run of
the first table, since the reference runs (about 8 CPU minutes each) did not
fit in the time of this round. Stimulus 1 to 3 at tt with and without
mismatch sample 1 stay open.

Linearity at ss_cold, from
``signoff sim build/solver/ref.toml linearity --corner ss_cold`` (the
reference, a copy of signoff/norcel.toml with the reference options and
decks) and the same command on signoff/norcel.toml:

========== ========= ========= ========= ========= =========== ======
Setting    20 mV     60 mV     100 mV    150 mV    Deviation   CPU s
========== ========= ========= ========= ========= =========== ======
Reference  12.739    37.530    62.140    92.499    1.105 %     1830
Present    12.751    37.579    62.233    92.654    1.072 %     1190
========== ========= ========= ========= ========= =========== ======

The outputs moved by +0.09 to +0.17 % and the deviation by 0.03 points.

The start-up bench (``signoff sim CONFIG startup``, six runs at the three
corners and -40 and 85 C) gave the same final IB to five digits with the
reference, the present settings and trtol = 3, and a settling error below
1e-7 % (limit 10 %) with each.

Block benches, ``signoff sim CONFIG bias comparator threshold phases followers --corner tt,ss_cold,ff_hot``
with build/solver/ref.toml and signoff/norcel.toml (15 runs each, none
voided):

=========== ===================================================================
Bench       Largest change of any printed figure
=========== ===================================================================
bias        none (all 36 figures equal to five digits)
followers   none
comparator  offset -2.6 % of 0.13 mV (3.5 uV), threshold 1.4 %, delay within
            0.8 %
threshold   trip point 1.7 % at tt (22.79 against 23.18 mV), 0.3 % at ss_cold
            and ff_hot
phases      edge +17 % at tt and +26 % at ff_hot, residual -4 to -12 % (of 2.5
            to 76 uV), times within 0.8 %
=========== ===================================================================

The edge figure is the slowest 10 to 90 % edge of the generator. At ss_cold
it moved by 0.1 % (175.4 against 175.7 ps), while at tt and ff_hot it read
101.5 against 86.4 ps and 91.5 against 72.5 ps. Which edge sets the figure at
those two corners was not checked, and both settings keep it under the
150 ps budget there. The same benches with trtol = 3
(``signoff sim build/solver/x3.toml ...``) moved by about as much (edge +23
and +28 %, trip point 1.9 %).

The comparison above ran on the circuit before the phase generator with
fewer edges in series and the core with fewer fingers. On the merged circuit
(the commit of this paragraph), stimulus 1 without mismatch was run again with
``signoff sim signoff/norcel.toml decision --corner tt,ss_cold,ff_hot --at stimulus=1 --at mchips=64 --samples 0``
and with a scratch copy of it that differs in its [spice] options and decks (reltol = 1e-4, gear, trtol and xtrtol 7):

======= ============== ============ ========== ============ ============
Corner  Reference (mV) Chosen (mV)  Change     Reference    Chosen
                                               CPU s        CPU s
======= ============== ============ ========== ============ ============
tt      62.109         62.139       +0.05 %    348          246
ss_cold 62.234         62.365       +0.21 %    362          250
ff_hot  51.458         51.444       -0.03 %    329          237
======= ============== ============ ========== ============ ============

Every decision was right with both settings and no run voided. Stimulus 2
and 3, the mismatch sample, the linearity run and the block benches were not
repeated on the merged circuit.

Cost of the merged circuit
--------------------------

The phase generator now puts 9 and 10 gates in series in its two bursts
against 15 and 14 (doc/phases.rst), and the drawn core holds 142 MOS
devices against 186 (doc/layout.rst). On the ten-chip cut of the decision
run (a scratch harness: a copy of the signoff run folder stopped 0.3 ns into
chip 12, one thread) an ordinary chip takes 574, 597 and 586 Newton
iterations at tt, ss_cold and ff_hot against 696, 683 and 707, and the whole
circuit evaluates about 284 PSP devices against 334. The three decision runs
of the table above took 237 to 250 CPU seconds under a load of five to seven
busy cores, against 345 to 365 in the CI run of commit 6a0f230 and 293 for
the tt run alone on an idle machine before the change. The budget of
1.2 CPU minutes a decision run is still missed by a factor of about three.
The looser truncation tolerance that would save another 9 % (xtrtol 3) moves
the ff_hot output by 0.49 %, at the bar.
