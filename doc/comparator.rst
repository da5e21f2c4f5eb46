Comparator
==========

Design
------

The comparator decides whether the correlator's differential output exceeds
the reference difference. Q goes high when (INP - INN) > (REFP - REFN) at an
evaluation and low otherwise, and holds its value until the next evaluation.
Comparator A of the core drives DA and comparator B drives DB.

It is a two-stage dynamic comparator. The first stage has four inputs. Two
PMOS pairs, one for the signal and one for the reference, each have their own
tail switch from VDD. Their drains are cross-connected onto two nodes,
``first_p`` and ``first_n``, so that the current difference between the nodes
is proportional to (INP - INN) - (REFP - REFN). An NMOS cross-coupled pair on
the same nodes regenerates that difference. The second stage is an NMOS
StrongARM whose inputs are ``first_p`` and ``first_n``. It turns the first
stage's split (roughly 0.1 V against 0.7 V) into full-swing active-low set and
reset pulses. Two inverters buffer these into a NOR SR latch, and a NOR gate
of hold_n and reset drives Q, so that Q can rise only while reset is low. A
spare NOR gate of hold and set, which drives nothing, mirrors it so that
set and reset carry the same load.

While CMP is low and CMPB is high, both tails are off, the first-stage nodes
are held at VSS and the second stage is precharged to VDD. No path conducts
from VDD to VSS in that state, so only leakage flows between evaluations. When
CMP rises, the tails switch on, the first stage integrates and regenerates,
and the second stage fires once its inputs have separated. When CMP falls, all
nodes reset and the SR latch keeps the decision.

We did not use the plain PMOS-input StrongARM that the architecture names. Its PMOS
latch pair sits on the input drains and starts to conduct only when those
drains reach about 0.45 V. With the input gates near VSS the input pairs leave
saturation at about the same drain voltage, so the latch resolved with almost
no gain ahead of it (see the failures below). The NMOS pair used here fires at
about V_tn, while the input pairs are still saturated.

Ports
-----

======  ====================================================================
Port    Function
======  ====================================================================
VDD     Supply, 1.08 to 1.32 V
VSS     Ground
INP     Signal input, positive (a 10 pF load of the correlator)
INN     Signal input, negative
REFP    Reference, positive (V_th above REFN, common mode 36 mV)
REFN    Reference, negative
CMP     Evaluate (second-stage tail and precharge), Q is decided within it
CMPB    Complement of CMP (first-stage tails and reset switches)
Q       Decision, CMOS, held between evaluations
======  ====================================================================

Sizes
-----

============================  ===================  ====================================================
Devices                       W / L (um)           Reason
============================  ===================  ====================================================
Tails (2, PMOS)               5 / 0.5              Weak enough that the tail node does not overshoot
                                                   and push the pairs into triode before the latch
                                                   fires. A narrower tail left almost no delay margin
                                                   at ss_cold, and a wider one raised the offset
                                                   (6 um gave 4.23 mV sigma at ff_hot, see Budgets).
Input pairs (4, PMOS)         24 / 0.75            Offset. Two fingers of 12 um, since every drawn
                                                   finger is one more device in the simulations.
                                                   Roughly 0.15 V of overdrive at tt, so both pairs
                                                   are in strong inversion.
First-stage latch (2, NMOS)   8 / 0.4              Offset over the first-stage gain, against speed. Two
                                                   fingers.
Reset switches (2, NMOS)      0.5 / 0.13           Minimum.
Second stage                  6 / 0.13             Inputs and tail. Speed, and the inputs' offset, which
                                                   the first stage divides by only about 3 to 5.
SR latch                      0.3 to 6 / 0.13      NOR gates fed through inverters (see the failures
                                                   below), skewed for the power-up state.
Output gate                   6 and 4 / 0.13,      NOR(hold_n, reset). Drives 20 fF and an inverter
                              2 / 0.13             through two PMOS in series (6 um on hold_n, 4 um
                                                   on reset). The spare gate has the same sizes.
============================  ===================  ====================================================

Offset estimate
---------------

The kit's mismatch model gives, per device, a threshold spread of
2.2 mV um / sqrt(WL) for PMOS and 3.9 mV um / sqrt(WL) for NMOS, a mobility
spread of 0.33 % um / sqrt(WL) for PMOS and 0.5 % um / sqrt(WL) for NMOS, and
a spread of 4 nm in W and 2 nm in L that does not scale with area. In a DC
sweep of the model, 2 nm of L acts as 0.45 mV of threshold on a 0.5 um PMOS
and 0.27 mV on a 1 um PMOS, so we take about 0.35 mV at 0.75 um.

* Each input device (18 um2) contributes 0.52 mV of threshold, so one pair
  gives 0.73 mV. With the length term the pair reaches about 0.9 mV.
* Both pairs run at the same transconductance, so the signal and reference
  pairs add in quadrature to about 1.25 mV at the input.
* The first-stage NMOS pair (3.2 um2 per device) has a 3.1 mV spread. The
  first stage's gain before the latch fires is about V_tn / V_ov, or 2.7,
  which refers it to about 1.15 mV at the input.
* In scratch runs with mismatch on the second stage and SR latch alone, the
  trip point did not move. The gate-shift runs under Budgets contradict this
  at ff_hot, where the second stage's input pair is the largest term, so the
  estimate below is low.

The estimate is therefore sigma = 1.7 mV at the input, against a budget of
3 mV. The mismatch runs below give 2.3 to 2.6 mV from five samples each.

Loads presented
---------------

These were estimated with small-signal runs of the schematic at the idle
operating point and at the latched point with CMP high.

=========  ==============================  =======================================
Node       Capacitance                     Note
=========  ==============================  =======================================
INP, INN   45 fF idle, 220 fF evaluating   About 70 fC drawn per evaluation
CMPB       21 fF idle, 66 fF evaluating    Tail gates
CMP        5 to 7 fF                       Second-stage tail and precharge gates
=========  ==============================  =======================================

Recorded runs
-------------

Every figure below is from the schematic, measured by
``signoff sim signoff/norcel.toml comparator --corner CORNER``. The testbench
drives INP and INN through 1 kOhm onto 10 pF cap_cmim loads, and REFP and REFN
through 1 kOhm onto 1 pF cap_cmim decoupling. CMP and CMPB are pulses with
100 ps edges behind 50 ohm, and Q is loaded with 20 fF and an inverter. The
comparator evaluates every 15.625 ns, as in reset. The threshold is found by
ramping the input by 0.25 mV per evaluation with REFP = 48 mV and
REFN = 24 mV, the core's reference, at signal common modes from 0 to 120 mV.
The extracted core may end a period well above the schematic's common mode,
so the range reaches 120 mV. The offset is the trip point with
REFP = REFN = 36 mV and the signal at 36 mV. The delay runs from CMP at half
supply to Q at half supply with 5 mV of overdrive, taken as the worse of the
rising and falling decisions.

========================  =======  =======  =======
Figure                    tt       ss_cold  ff_hot
========================  =======  =======  =======
Threshold at 0 mV (mV)    23.15    23.15    22.88
Threshold at 36 mV (mV)   22.65    22.65    22.39
Threshold at 60 mV (mV)   22.40    22.65    22.14
Threshold at 90 mV (mV)   22.41    22.91    22.15
Threshold at 120 mV (mV)  22.66    23.42    22.15
Worst error (%)           6.7      5.6      7.8
Offset (mV)               -0.13    0.13     -0.37
Delay, rise (ns)          0.93     1.20     0.76
Delay, fall (ns)          0.92     1.20     0.75
Supply, average (uA)      53.9     40.2     70.4
Idle current (nA)         3.0      1.8      57.1
REFP kickback, pp (mV)    42       29       59
INP kickback, pp (mV)     7.3      5.1      10.0
========================  =======  =======  =======

These figures are for the comparator as built, with the second stage at
6 um and the SR latch skewed, from ``signoff sim signoff/norcel.toml
comparator --corner tt,ss_cold,ff_hot -j 2``. The threshold stays within
7.8 % of V_th from 0 to 120 mV at every corner, inside the 10 % budget. It
falls by about 0.5 mV from 0 to 36 mV at every corner, and above 60 mV it
rises again at ss_cold (23.42 mV at 120 mV) and stays low at ff_hot. Against
the first cut (second stage at 3 um, symmetric latch) the thresholds moved by
at most 0.51 mV (ff_hot at 0 mV), the offset at ff_hot by 0.25 mV, and the
worse of the two delays at 5 mV fell by up to 0.16 ns (1.36 to 1.20 ns at
ss_cold). An earlier version of the
bench held the reference at 20 mV and swept the signal from 0 to 60 mV. It
gave 22.2 to 23.2 mV and an offset of -0.13 to 0.14 mV over the three
corners.

The supply figure is for one evaluation every chip. At one evaluation per
127 chips it falls to about 0.4 uA at tt. The idle current is the average over
the last 100 ns of a pause of about 310 ns after the last evaluation. At
ff_hot it is leakage.

Mismatch was first run with ``--samples 5`` at tt and at ss_cold, with the
reference at 20 mV. doc/margins.rst has 30 samples at every corner with the
reference at 36 mV.

========  =========================================  ===================
Corner    Offsets of the five samples (mV)           Sigma (mV)
========  =========================================  ===================
tt        2.37, -4.63, 0.11, 0.62, -0.21             2.6
ss_cold   2.13, -3.89, 0.87, 0.87, -0.63             2.3
========  =========================================  ===================

The thresholds move with each sample's offset (18.4 to 26.2 mV at tt across
the common-mode range), and the spread over common mode stays within 1.1 mV
in every sample. The second sample's offset exceeds the 5 mV overdrive of the
delay test at both corners, so Q does not toggle and its delay reads 999.

Threshold at the core
---------------------

Both comparators of the core share the decoupling on VTHP and VTHN, so the
references take the kickback of two comparators at once. bench/threshold.sp
measures the trip points of DA and DB on the core subcircuit itself, biased by
a bias instance, with VTHP = 48 mV and VTHN = 24 mV through 1 kOhm and
INP - INN = 50 mV about 0.2 V through 1 kOhm. Every phase input is a pulse
source with 100 ps edges behind 50 ohm, timed as the phase generator times it
at tt. The loads move only by the correlator's own shares.

- A reset chip clears both loads. Then 52 shares onto C_L- (PIN) set OUTN near
  25 mV.
- 150 shares onto C_L+ (PIP) ramp OUTP by about 0.34 mV a chip near the trip.
  Both comparators evaluate in each of the last 76 chips, where the
  differential runs from about 10 to 35 mV.
- The same sequence follows with the loads exchanged for DB.

bench/threshold.py reads OUTP and OUTN (``v(xdut.outp)``, ``v(xdut.outn)``)
1 ns into each evaluation chip, before the CMP edge, and DA and DB 12 ns into
it. The trip point is the mean of the differentials of the last evaluation
that reads low and the first that reads high, and the common mode is taken at
the same two evaluations. ``stray_decisions`` counts evaluations after the
trip where the tested latch reads low and evaluations where the other latch
reads high. A window in which the differential does not rise, or the latch
does not go from low to high, makes the script fail.

Each row compares the trip point with the comparator bench's threshold at
36 mV from the table above (the common-mode slope there is about 0.01 mV per
mV, so the 1 mV difference in common mode does not matter). The figures come
from ``signoff sim signoff/norcel.toml threshold --corner CORNER`` on the
schematic of the first cut, before the core was drawn, and compare with that
cut's comparator bench.

=========================  =======  =======  =======
Figure                     tt       ss_cold  ff_hot
=========================  =======  =======  =======
Trip point of DA (mV)      22.76    22.70    22.90
Trip point of DB (mV)      22.75    22.70    22.90
Common mode at trip (mV)   37.2     37.1     35.5
Against the bench (mV)     +0.11    +0.05    +0.26
Step at the trip (mV)      0.34     0.33     0.34
Reference kickback (mV)    63       45       85
Stray decisions            0        0        0
CPU time (s)               146      136      151
=========================  =======  =======  =======

The reference kickback is the larger peak-to-peak swing of VTHP and VTHN in
one evaluation. The CPU time is ngspice's analysis time (``rusage all``).

signoff/norcel.toml now simulates the extracted core, so the same command
measures the core as drawn. With the second stage at 6 um and the latch
skewed (``signoff sim signoff/norcel.toml threshold --corner
tt,ss_cold,ff_hot -j 2``) it gave:

=========================  =======  =======  =======
Figure, extracted core     tt       ss_cold  ff_hot
=========================  =======  =======  =======
Trip point of DA (mV)      22.42    22.77    21.03
Trip point of DB (mV)      22.39    22.31    23.17
Common mode at trip (mV)   38.8     39.3     33.7
Step at the trip (mV)      0.42     0.41     0.44
Reference kickback (mV)    58       42       78
Stray decisions            0        0        0
=========================  =======  =======  =======

DA trips 2.97 mV (12.4 %) below V_th at ff_hot, outside the 10 % budget,
and DB 0.83 mV below it. The same command on commit d5d14f2, before the
second stage was widened, the latch skewed and the reset switches widened
(in a scratch worktree), gave 22.07 mV for DA and 22.52 mV for DB at ff_hot,
so those changes moved DA by about 1 mV. Comparator A cut from the same extraction has an
offset of -1.45 mV at ff_hot against -0.82 mV before its second stage was
widened, so the widening added about 0.6 mV of drawn offset there. The
threshold bench was not run on the extracted core before the change. The
miss stays open (see Open points). The decision rows keep their margins,
since the in-phase output stays near 60 mV and the worst off-peak one near
2 mV.

With one 1 pF unit on each reference (the first cut) the same bench gave
trip points of 21.74 and 21.74 mV at tt, 21.69 and 21.36 mV at ss_cold, and
21.86 and 21.86 mV at ff_hot, 0.8 to 1.3 mV below the comparator bench, with
75 to 141 mV of kickback. We attribute the shift to the comparator that is
far from its trip. It resolves hard in one direction, and its reference pair
couples unequal charge into VTHP and VTHN. In one tt evaluation VTHN rose
53 mV against 47 mV on VTHP, which lowers the reference difference that the
deciding comparator sees. Each reference now has two units of cap_cmim at
25.8 um (2 pF), and every trip point lies within 0.3 mV of the comparator
bench.

Failures met
------------

* The first cut was the PMOS-input StrongARM. At tt with ``--samples 5`` it
  gave offsets of -9.3, -2.0 and -4.8 mV, one sample outside the +-10 mV
  search, and one run that did not finish. Scratch runs showed that a 10 mV
  threshold shift in one latch PMOS moved the trip point by more than 30 mV,
  because the input pairs were in triode before that latch conducted. The
  NMOS first-stage latch and the NMOS second stage replaced it.
* With a NAND latch driven straight from the second stage, the gate load on
  the set and reset nodes depended on the stored state. At ff_hot that gave a
  systematic offset of 2.84 mV toward the held value. Inverters between the
  second stage and a NOR latch removed it (-0.11 mV).
* With one 1 pF unit on each reference, the trip points at the core sat up to
  1.3 mV below the comparator bench's threshold (ss_cold, DB), because both
  comparators kick the shared references unequally. A second unit on each
  reference brought them within 0.3 mV.

Power-up state
--------------

Until the first CMP, CMP is low and CMPB follows the supply, so set_n and
reset_n are precharged, set and reset are low and the NOR latch holds
whatever state its own asymmetry gives it. At ss_cold no device conducts
until the supply passes about 0.45 V, and the latch nodes wait on a
capacitive division near half supply. With both NOR gates alike, the output
driver's gate load on hold_n let hold win, and both latches came up with Q
high, so DA and DB were high together. On the extracted core this happened at
ss_cold with both ramps (DA and DB at 100 % of the supply with a 1 ns ramp,
``signoff sim bench/comparator.toml powerup --corner ss_cold --at
ramp=1n,10u``).

The NOR gates are now skewed so that hold_n pulls up hard and down weakly,
and hold the other way round. The skew lies behind the second stage and the
isolation inverters, so it moves neither the trip point nor the load on
set_n and reset_n.

========  ======================  ======================
Device    hold_n gate (um)        hold gate (um)
========  ======================  ======================
PMOS      6 and 6 (XMQ5, XMQ6)    0.5 and 0.5 (XMQ1, XMQ2)
NMOS      1 and 0.3 (XMQ7, XMQ8)  1 and 3 (XMQ3, XMQ4)
========  ======================  ======================

A smaller skew (PMOS 4 and 1 um, NMOS 0.5 and 2 um) held at every corner
without mismatch, but came up high in 2 of 30 samples at ss_cold with the
1 ns ramp and 1 of 30 with the 10 us ramp, in scratch runs of the comparator
alone.

In the whole circuit, CMP does not stay low during the ramp. The phase
generator's CMP follows the supply to about 0.45 V until about 1 ns, while
CMPB holds the first stages in reset. Both second stages then evaluate with
equal inputs, set_n and reset_n both fall, set and reset are both high, and
hold and hold_n are both low. With Q = NOT hold_n, ``signoff sim
signoff/norcel.toml decision --corner tt,ss_cold --at stimulus=1 --at
mchips=64 --samples 0`` gave both_high = 1 at tt and ss_cold, with DA and DB
at about 0.7 V until about 1.7 ns at ss_cold. Q is therefore NOR(hold_n, reset): in
that state reset holds Q low, and from an all-zero start Q can only follow
hold_n and reset down. In normal operation it changes nothing, since reset
is low whenever hold_n is low and Q must be high.

bench/powerup.sp has a case for it (``follow=1``), in which CMP follows the
supply through 50 ohm until the ramp ends and then falls in 100 ps. On the
extracted core with Q = NOT hold_n it read DA and DB at 66 and 65 % of the
supply at ss_cold and 77 and 69 % at tt with the 1 ns ramp (``signoff sim
bench/comparator.toml powerup --corner ss_cold,tt --at ramp=1n --at
follow=1``, run on commit ca75553 with this bench). With the output
gate the same case reads at most 43.6 % (the table below).

bench/powerup.sp ramps the supply of the core and a bias instance in 1 ns or
10 us through 10 ohm, with every phase line but CMP idle, CMP low or
following the supply (follow=0 or 1), the inputs at 0.2 V and the references
at 43 and 19 mV through 1 kOhm. It reports each latch's
highest level as a share of the supply, from the moment the supply reaches
0.3 V to 1 us after the ramp. ``make comparator-records`` runs it on the
extracted core at every corner and crossing and over 30 samples at each of
tt, ss_cold and ff_hot, and writes doc/records/comparator_powerup.csv.

=============  ==========  ==========  ==========  ==========
Corner         Low, 1 ns   Low, 10 us  Follows,    Follows,
                                       1 ns        10 us
=============  ==========  ==========  ==========  ==========
tt             22.1 %      22.8 %      27.7 %      18.5 %
ss_cold        24.2 %      23.0 %      30.1 %      40.9 %
ff_hot         24.1 %      0.1 %       22.7 %      0.1 %
ss_cold_high   21.9 %      23.0 %      31.6 %      41.3 %
ff_hot_low     23.9 %      0.1 %       23.2 %      0.0 %
ss_cold_bcs    26.1 %      25.0 %      32.5 %      43.6 %
ff_hot_wcs     21.9 %      0.1 %       21.0 %      0.1 %
ff_cold_high   24.3 %      26.7 %      31.0 %      28.2 %
ss_hot_low     21.3 %      20.8 %      26.8 %      17.7 %
sf_cold        26.3 %      31.2 %      33.6 %      33.3 %
sf_hot         23.1 %      0.5 %       23.9 %      0.5 %
fs_cold        22.6 %      18.6 %      32.3 %      31.7 %
fs_hot         20.7 %      0.0 %       20.8 %      0.9 %
=============  ==========  ==========  ==========  ==========

The table gives the higher of DA and DB as a share of the supply, with CMP
low or following the supply, from the extracted core as built, by the
first powerup line of ``make comparator-records`` (``signoff sim
bench/comparator.toml powerup --corner tt,ss_cold,ff_hot,CROSSINGS --at
ramp=1n,10u --at follow=0,1 --samples 0``, run with -j 1). No latch reached
50 % in any of the 52 runs, and the highest level was 43.6 % (DA, ss_cold_bcs,
10 us, CMP following). The 30-sample runs of the target were not repeated
after the output gate was added. With Q = NOT hold_n and CMP low they had
read no latch high in 180 runs (highest 45.9 %, tt, 10 us). Neither was
doc/records/comparator_powerup.csv rewritten, so it still holds the runs of
attempt 1 with CMP low.

In the whole circuit, ``signoff sim signoff/norcel.toml decision --corner
tt,ss_cold --at stimulus=1 --at mchips=64 --samples 0 -j 2`` and the same
at ff_hot gave both_high = 0 and the right decision (DA high, DB low) at
all three corners with the output gate.

Extracted records
-----------------

``make comparator-records`` cuts comparator A from the extracted core and
measures it with bench/comparator_records.py, a command bench of
bench/comparator.toml that receives the extracted core as
$SIGNOFF_NETLIST. The cut keeps every device with a node inside comparator
A or on DA, keeps each parasitic capacitor from such a node to a port of
the comparator, and lumps the rest to VSS. Capacitors between two ports are
wiring that the core shares and are left out. The inputs are 10 pF cap_cmim
loads driven through 10 ohm, the references are held at 1 kOhm onto 2 pF
as in the core, and Q drives 20 fF and an inverter. CMP stays high for 7 ns.

- The offset is found with REFP = REFN = 36 mV by successive approximation
  over ten evaluations 16 ns apart, from 0 in steps of 8 mV halving each
  time (resolution 16 uV).
- The threshold is found the same way with REFP = 48 mV and REFN = 24 mV.
- The decision time runs from CMP at half supply to Q at half supply, with
  the input 1 mV and 5 mV either side of that threshold, and is the worse of
  the rising and the falling decision.

The target writes doc/records/comparator.csv. Every crossing of
bench/crossings.toml is run without mismatch. The tables below and the CSV
files were made with attempt 1 (Budgets), before the output gate and the
spare gate. The comparator records were not rerun in full afterwards, and
attempt 3's figures are under Budgets.

============  ======  =========  =====  =====
Corner        Offset  Threshold  1 mV   5 mV
============  ======  =========  =====  =====
tt             -0.35      22.85   1.19   1.04
ss_cold        -0.01      23.00   1.55   1.38
ff_hot         -1.45      21.72   0.90   0.84
ss_cold_high   -0.17      23.13   1.05   0.90
ff_hot_low     -0.89      22.32   1.26   1.13
ss_cold_bcs    -0.01      23.00   1.53   1.38
ff_hot_wcs     -1.35      21.97   0.91   0.84
ff_cold_high   -0.45      22.72   0.79   0.72
ss_hot_low     -0.29      23.07   1.94   1.58
sf_cold        -0.20      23.19   1.49   1.24
sf_hot         -0.98      22.44   1.59   1.38
fs_cold        -0.01      23.00   1.27   1.15
fs_hot         -0.32      22.85   1.53   1.32
============  ======  =========  =====  =====

Offsets and thresholds are in mV at a 36 mV common mode, and the decision
times in ns. The threshold lies 0.8 to 2.3 mV below V_th, most at ff_hot,
where the drawn comparator has an offset of -1.45 mV of its own.

========  =======  =====  ======  =======  =========  ============  ====  ====
Corner    Samples  Mean   Sigma   Least    Greatest   Threshold     1 mV  5 mV
========  =======  =====  ======  =======  =========  ============  ====  ====
tt        30       -0.25  2.12    -3.82    4.82       19.5 to 28.2  1.25  1.06
ss_cold   30       -0.21  1.86    -4.23    3.98       18.8 to 27.3  1.81  1.42
ff_hot    30       -0.55  3.59    -6.79    9.26       16.5 to 32.6  0.93  0.85
========  =======  =====  ======  =======  =========  ============  ====  ====

The offsets and thresholds of the 30 fixed-seed samples are in mV, and the
decision times (in ns, the worst sample) are taken about each sample's own
threshold. Sigma is the sample standard deviation. It meets the 3 mV budget
at tt and ss_cold and misses it at ff_hot. These figures replace, for the
drawn comparator, the schematic spreads of doc/margins.rst.

At 64 Mchip/s CMP must last at least twice the decision time at 1 mV, which
is 3.9 ns at ss_hot_low, against about 7 ns. At 128 Mchip/s it must last at
least that decision time plus 1 ns, 2.9 ns, against about 3.2 ns at the slow
hot crossing.

Budgets
-------

The decision must take at most 1.5 ns at 5 mV overdrive and the offset sigma
must stay at most 3 mV over 30 samples, both at every corner, on the
extracted core. Each attempt below was drawn, passed DRC and LVS and was
measured with the commands of ``make comparator-records`` (delay at every
corner and crossing, sigma over 30 samples at ff_hot, or at all three corners
where given).

.. list-table::
   :header-rows: 1

   * - Design
     - 5 mV, worst (ns)
     - 1 mV, worst (ns)
     - Offset sigma (mV)
   * - Start: second stage 3 um, tails 5 um, latch skewed
     - 1.727
     - 2.099
     - 3.63 ff_hot, 3.06 tt, 2.58 ss_cold
   * - 1: second stage 6 um (inputs and tail), as built
     - 1.578
     - 1.942
     - 3.59 ff_hot, 2.12 tt, 1.86 ss_cold
   * - 2: as 1, tails 6 um
     - 1.484
     - 1.899
     - 4.23 ff_hot

The worst decision is at ss_hot_low in every row. Attempt 2 was run at
ss_hot_low and ss_cold only (1.297 ns at 5 mV there) and over 30 samples at
ff_hot, and was taken back for its offset. The commands were ``signoff sim
bench/comparator.toml comparator --corner CORNERS --samples 0 -j 2`` and
``... --corner ff_hot --samples 30 -j 2``.

The faster decision costs offset because the second stage fires while the
first stage's outputs are still rising past V_tn, so its input pair's offset
is divided by only about 3 to 5. We shifted one device at a time by 10 mV in
series with its gate, in scratch runs of the same decks on the schematic
comparator at ff_hot (drive script not kept), and read the move of the trip
point:

.. list-table::
   :header-rows: 1

   * - Second stage and tails (um)
     - Second-stage input (mV)
     - First-stage latch (mV)
     - Input device (mV)
   * - 3 and 5 (the start)
     - 2.2
     - 5.2
     - 10.0
   * - 3 and 12
     - 5.7
     - 4.2
     - not run
   * - 6 and 5 (attempt 1, as built)
     - 3.1
     - 3.8
     - not run
   * - 6 and 6 (attempt 2)
     - 3.7
     - not run
     - not run

A second-stage input of 0.13 um length has a threshold spread of 6.2 mV at
3 um and 4.4 mV at 6 um, and a length spread that does not shrink with
width, so the second stage is the largest term, and a wider tail raises it
faster than it lowers the latch's.

Attempt 3 came with the output gate NOR(hold_n, reset), which first moved
the offset of comparator A by about -1.4 mV at every corner (tt -1.79 mV,
ff_hot -2.82 mV, threshold 20.38 mV at ff_hot). The extraction showed why:
first_n, which runs beside the N side's NMOS gates, coupled 0.82 fF to reset
against 0.49 fF from first_p to set, and first_n carried 0.70 fF more than
first_p in all (``signoff extract signoff/core.toml core`` and the sums of
layout/wiring.py). Two layout changes aimed at the drawn offset followed:

- A spare NOR gate of hold and set, mirrored on the P side, gives first_p
  the same gate lines as first_n and set the same load as reset. This
  brought the offset to -1.07 mV at tt and -2.17 mV at ff_hot.
- The VSS tap after each comparator stood right beside the first_n feed,
  whose riser grew with the 12 um reset fingers. A 2 um space brought
  first_n within 0.04 fF of first_p, and the offset to -0.07 mV at tt and
  -1.04 mV at ff_hot.

Set and reset pull-downs of 3 um (XMQ3, XMQ7) gave 1.579 ns at 5 mV at
ss_hot_low, but let DA reach 57 to 100 % of the supply in the power-up
bench with CMP following it (ss_cold_high, ss_cold_bcs, sf_cold, fs_cold,
fs_hot), ended one run at fs_hot with DA high, and failed two runs with a
timestep too small (ss_cold with follow=1, sf_cold with follow=0, both at
10 us). They went back to 1 um. All figures of attempt 3 below are from
``signoff sim bench/comparator.toml comparator --corner
tt,ss_cold,ff_hot,ss_hot_low --samples 0 -j 2`` on the extracted core as
built, which is all that was run of it. The 30-sample run was not made.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Threshold (mV)
     - 1 mV (ns)
     - 5 mV (ns)
   * - tt
     - -0.07
     - 23.13
     - 1.24
     - 1.11
   * - ss_cold
     - 0.01
     - 23.53
     - 1.61
     - 1.47
   * - ff_hot
     - -1.04
     - 22.16
     - 0.95
     - 0.88
   * - ss_hot_low
     - -0.01
     - 23.35
     - 1.94
     - 1.68

Against attempt 1 the drawn offset at ff_hot fell from -1.45 to -1.04 mV
and the threshold rose from 21.72 to 22.16 mV, but the decision at 5 mV at
ss_hot_low rose from 1.58 to 1.68 ns, the cost of the output gate's two
PMOS in series and of the spare gate's load on set. ``signoff sim
signoff/norcel.toml threshold --corner ff_hot`` with the 3 um pull-downs
(the same offset in the records) gave trip points of 21.47 mV for DA and
23.55 mV for DB, 10.5 % and 1.9 % below V_th. DA is 0.44 mV higher than
with attempt 1 and still outside the 10 % budget. DB now trips 2.1 mV above
DA, so comparator B's own drawn offset differs from A's by about 2 mV.

The decision budget stays open. It misses only at ss_hot_low (1.68 ns)
among the four corners run. After the redraw with fewer fingers (below) the
offset sigma and DA's threshold at the core meet their budgets at tt,
ss_cold and ff_hot.

Fewer fingers
-------------

The input pairs are now drawn in two 12 um fingers each (doc/layout.rst),
which takes 32 devices out of the extracted core, and the followers and
reset switches lost 12 more. Comparator A was measured again with
``signoff sim bench/comparator.toml comparator --corner tt,ss_cold,ff_hot
--samples 0`` and ``... --samples 30 -j 1`` on this layout and, in a scratch
copy, on the previous one (commit 7fc048b, six fingers). The crossings were
not rerun, so the worst decision (at ss_hot_low) is not known for this
layout.

========  ================  ================  ==============  ==============  ==============
Corner    Offset (mV)       Threshold (mV)    1 mV (ns)       5 mV (ns)       Sigma, 30 (mV)
========  ================  ================  ==============  ==============  ==============
tt        -0.07 to -0.32    23.13 to 22.88    1.237 to 1.229  1.107 to 1.103  2.20 to 1.78
ss_cold   0.01 to -0.01     23.53 to 23.01    1.613 to 1.629  1.470 to 1.465  1.81 to 1.59
ff_hot    -1.04 to -1.29    22.16 to 21.91    0.949 to 0.949  0.883 to 0.884  3.74 to 2.86
========  ================  ================  ==============  ==============  ==============

Each cell gives the previous layout first. The offset, threshold and
decision times are those of the nominal run, and sigma is that of the 30
fixed-seed samples. Over the 30 samples this layout gave offsets of -3.79 to
2.89 mV at tt, -3.01 to 2.48 mV at ss_cold and -7.20 to 3.95 mV at ff_hot,
thresholds of 15.9 to 27.3 mV at ff_hot, and a worst decision at 5 mV of
1.120, 1.485 and 0.895 ns. The samples are drawn device by device, so with
fewer extracted devices each seed falls on different fingers and the two
sets of samples are not the same draws. Sigma fell at all three corners, by
12 to 24 %, but a sigma from 30 samples carries a standard error of about
13 %, so we do not claim the drop as a gain of the redraw. The previous
layout gave 3.74 mV at ff_hot here, against the 3.59 mV of attempt 1, which
was measured before the output gate.

The decision times moved by at most 1 % (1.613 to 1.629 ns at 1 mV at
ss_cold). The comparator's own offset moved by -0.25 mV at tt and ff_hot,
and its threshold by -0.25 to -0.52 mV, which takes the threshold at ff_hot
8.7 % below V_th (7.7 % before). In scratch variants the outer device on
first_n in the signal pair gave -1.45 mV at ff_hot, and four single fingers
in each pair (in a variant that also differed elsewhere) were 2 % slower and
gave -1.32 mV. The cause of the shift was not found.

On the whole core, ``signoff sim signoff/norcel.toml threshold --corner
tt,ss_cold,ff_hot --samples 0 -j 1`` gave on this layout and on the previous one:

=========================  ================  ================  ================
Figure, extracted core     tt                ss_cold           ff_hot
=========================  ================  ================  ================
Trip point of DA (mV)      22.40 to 22.42    23.14 to 22.71    21.47 to 21.68
Trip point of DB (mV)      22.79 to 22.42    22.69 to 22.32    23.55 to 23.24
Common mode at trip (mV)   38.8 to 38.9      39.6 to 39.5      31.6 to 29.7
Reference kickback (mV)    58 to 59          42 to 42          78 to 78
Stray decisions            0                 0                 0
=========================  ================  ================  ================

DA now trips 9.7 % below V_th at ff_hot (10.5 % before), inside the 10 %
budget at the three corners run, and the gap between DA and DB there fell
from 2.07 to 1.56 mV. Its common mode at the trip fell by 1.9 mV at ff_hot,
and the comparator's own threshold moved the other way (table above), so
the change comes from the core around the comparators, not from them. No
run has separated it further.

The schematic comparator now has ng=2 on the input pairs, and the same
device junctions as the kit's subcircuit computes for two fingers.
``signoff sim signoff/norcel.toml comparator --corner tt,ss_cold,ff_hot
--samples 0 -j 1`` gave rising delays of 1.010, 1.323 and 0.816 ns at tt,
ss_cold and ff_hot, 1.8 to 2.1 % slower than the same command on commit
7fc048b (0.991, 1.300 and 0.799 ns), and falling delays 2 % slower in the
same way. The offsets (-0.13, 0.13 and -0.12 mV) and the thresholds at 0 and
36 mV moved by at most 0.01 mV, and the worst threshold error stayed at
6.7, 5.6 and 7.7 %. At 120 mV the threshold at ff_hot rose from 22.15 to
22.48 mV. The rising delays of the recorded-runs table above are 0.04 to
0.10 ns shorter than those of commit 7fc048b, so that table comes from an
earlier comparator, and it was not replaced.

Open points
-----------

* The decision takes 1.68 ns at 5 mV overdrive at ss_hot_low on the
  extracted core, above the 1.5 ns budget and 0.1 ns more than before the
  output gate (Budgets above). Stronger set and reset pull-downs won the
  0.1 ns back but broke the power-up state. The first stage's outputs carry
  about 24 fF of wiring each, which a shorter route would cut, but it was
  not attempted.
* The offset sigma is 2.86 mV at ff_hot on the extracted core with two
  finger input pairs, inside the 3 mV budget, against 3.74 mV on the
  six-finger layout (30 samples each, Fewer fingers above). The margin is
  within the spread of a 30-sample estimate. The second stage's input pair
  is the largest term.
* The threshold sits about 1.35 mV below V_th at equal common mode on the
  schematic at every corner. On the extracted comparator at 36 mV it is
  0.47 to 1.84 mV below V_th at the four corners run (22.16 mV at ff_hot).
  We attribute the schematic part to the reference pair, whose nodes rise by
  20 to 30 mV in common mode during an evaluation and lower its
  transconductance, but no run has isolated it. The model takes the
  measured threshold, not V_th.
* At ff_hot DA trips 9.7 % below V_th on the extracted core (21.68 mV),
  just inside the 10 % budget, and DB 3.2 % below it (23.24 mV). It tripped
  10.5 % below on the six-finger layout. The remaining drawn offset of
  comparator A (-1.29 mV at ff_hot) and the 1.56 mV between DA and DB are
  systematic and come from the layout. The coupling sums of
  layout/wiring.py found two sources (Budgets), but not these. The crossings
  were not run on the core's trip points.
* The threshold over the common-mode range (bench/comparator.sp) runs on the
  schematic comparator. On the extracted comparator only the 36 mV point
  (records) and the core's trip points are measured.
