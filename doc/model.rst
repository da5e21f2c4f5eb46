Model
=====

The model (model/correlator.py) follows the correlator chip by chip, with
parameters that its own block simulations measure at the corner and mismatch
sample of the run (model/blocks.py). It never fits anything to a
whole-circuit run. One command bench, ``model``, runs the block simulations
and then every case of the model rows. A second, ``agreement``, compares it
with one whole-circuit period.

Equations
---------

For chip k with differential input x_k (INP - INN):

- The follower pair gives f(x) = V_sf + G x + c2 x^2 + c3 x^3 between SFP
  and SFN.
- The share through PIP or PIN is
  v_k = V_ped,s + t_s F + b2 F^2 + b3 F^3 + n_k with F = f(x_k), where s is
  the side that the code bit picks, t_s the share's transfer of the follower
  swing, V_ped,s its pedestal, b2 and b3 the share's bend (common to both
  sides) and n_k a Gaussian sample of the share's noise.
- The load on side s becomes a V + (1 - a) v_k, with
  a = C_L / (C_L + C_C + C_p).
- In every chip, each load also moves by its settling from PR,
  s_L q_L^k in chip k of the period, and by its leakage,
  d - e V_L - e2 V_L^2 - e3 V_L^3 at its level V_L.
- Each period starts with each load at r times its last value plus its level
  just after PR (V_reset,s) and a kT/C sample.
- After chip 126, V_out = V_P - V_N and V_cm = (V_P + V_N) / 2. DA is high
  when V_out > V_trip,A + k (V_cm - 31 mV), and DB when -V_out exceeds the
  same for comparator B.
- Every case is also decided with each trip point at its value without
  mismatch less 3 sigma, in the direction that makes a wrong decision more
  likely (design review finding 7).

The model runs two periods and judges the second, so r acts on the first
period's end (finding 8).

Parameters
----------

==================== ===================================================== ==========================
Parameter            Block simulation (model/blocks.py)                     tt, no mismatch
==================== ===================================================== ==========================
G, V_sf, c2, c3      DC sweep of x from -150 to 150 mV, bias and core,      0.977, 0, 0, -4.7e-3 /V^2
                     every switch open (model/statics.sp)
C_L                  1 MHz AC current into OUTP, switches open              10.21 pF
C_C, C_p             1 MHz AC currents into plate A and plate B, both       55.9 fF with C_p 5.8 fF
                     open, from the plates' impedance matrix
t_P, t_N             Shares transient: bias, phase generator and core,      1.086, 1.088
                     one share into each load at zero input, and one at
                     100 mV and one at 150 mV of either sign
                     (model/shares.sp)
b2, b3               The same                                               0.026 /V, -0.31 /V^2
V_ped,P - V_ped,N    The same, at zero input                                -0.07 mV
s_P, s_N, q_P, q_N   The same, the idle load's steps, fitted                -50 and -44 uV, 0.68
                                                                            and 0.75
d, e, e2, e3         Statics, OUTP held at -50 to 150 mV, switches open,    -0.24 uV a chip at
                     a cubic through the five currents                      30 mV
r                    PR's width in the frame chip of the shares transient,  1.4e-5 (26.8 ohm)
                     with the switches' resistance from a 1 MHz AC
                     current into OUTP with PR closed
V_reset              The shares transient, the loads just after the first   -2.2 and -2.1 mV
                     and the last PR
n_k                  .noise across C_C while sampling, and across the       0.62 mV rms a share
                     steering switch while sharing, 1 MHz to 100 GHz
reset noise          .noise on OUTP while PR is closed                      20 uV rms
V_trip,A, V_trip,B   Trip search at the core, loads driven, 31 mV common    22.22 and 22.04 mV
                     mode (model/trip.sp)
k                    The same at 60 mV common mode, comparator A            -0.0065
sigma                Pelgrom from the kit's A_VT and the first stage's      3.25 mV
                     sizes
==================== ===================================================== ==========================

The tt column is model/tt_parameters.json, written by ``make model-records``
from the model bench at tt without mismatch on the extracted core. The bias
and the phase generator are schematics in every block simulation.

Notes on the measurements:

- The shares transient reads the loads where PC rises in each chip, after PS
  has let go of plate A and before PI. Read during PS, the loads carry plate
  A's coupling through the open steering switches, which follows the input
  (the first cut read them at the falling clock edge and found t_N = 0.80
  against t_P = 1.11).
- Each load settles from PR for tens of chips: about -45, -26 and -18 uV in
  chips 1 to 3 at tt, then slowly to zero. Since 1 uV of a load's step is
  0.18 mV of a share, the share in a chip is read with the load's own
  settling in that chip taken out, the geometric mean of its idle steps in
  the chips before and after. The code of the transient alternates, so every
  share has idle chips of its own load on both sides. A fit of s_L q_L^k
  to the idle steps (chips 1, 3, 7 and 9 for OUTP, 2, 4, 6, 8 and 10 for
  OUTN) gives the model its settling. Chip 5, where the input first moves,
  is left out, since plate A's level reaches the idle load through the off
  steering switches (about -0.5 uV for a 100 mV step).
- The leakage is read in the statics deck, with every switch open and OUTP
  held at -50, 0, 50, 100 and 150 mV. At ff_hot a load loses about 15 uV a
  chip at 30 mV, and gains 41 nA (63 uV a chip) at -50 mV, where the reset
  NMOS conducts from VSS. At tt and ss_cold the drift is under 0.3 uV a chip
  at 30 mV. The loss grows more slowly than the level, so a line through
  two levels would overstate it at the in-phase levels.
- A share carries 6 to 10 % more than G x. The PMOS half of each sample
  switch sets the sampled charge, and its channel charge follows the
  follower level, so the share's gain cannot be read as
  (C_C + C_p / 2) / (C_C + C_p). C_p therefore comes from the AC probe, and
  the transient gives the transfer.
- The trip search drives OUTP and OUTN from the bench and moves their
  difference by a halving step after every decision of the comparator under
  search (16 mV reach, 8 decisions, 62.5 uV resolution, one strobe every
  16 ns). Both comparators strobe in every cycle, so each kicks the shared
  references as in the core.
  The nominal trip points come from the same search with the kit's plain
  corner models in place of the mismatch ones.
- Sigma counts the two PMOS input pairs and the cross-coupled NMOS pair of
  the first stage, the NMOS pair referred to the input at unity gain. With
  the kit's 2.2 and 3.9 mV um this gives 3.25 mV, above the 1.91 to 3.02 mV
  measured over 30 samples (doc/margins.rst), so it bounds them.
- r cannot be read from the loads alone. Before the last PR they hold about
  0.5 mV in this transient, and the level just after PR moves by up to
  0.2 mV with the comparators' last decisions, so the ratio of the two read
  anywhere from -0.7 to 0.45 over five mismatch samples at tt. r is therefore
  exp(-t_PR / (R_on C_L)).
- Noise is an estimate from .noise. ngspice has no periodic noise analysis,
  and its devices are silent in transient. The output noise at tt is 35 uV
  rms (200 draws).

Figures
-------

From ``make model-records`` (the model bench at each corner without
mismatch, extracted core, run on commit 8c9fd3c), 100 mV chips:

======================================== ======== ======== ========
Figure                                   tt       ss_cold  ff_hot
======================================== ======== ======== ========
In-phase output (mV)                     63.05    63.33    51.70
Loads' common mode after chip 126 (mV)   34.1     34.2     28.7
Output at zero input (mV)                +0.46    +0.40    +0.94
Worst off-peak output, offset 1 (mV)     -1.73    -1.75    -2.63
Worst Gold interferer (mV)               +10.52   +10.45   +11.01
Worst Gold interferer (% of in-phase)    16.68    16.50    21.30
Trip point A at the common mode (mV)     22.07    22.22    21.20
Trip point B at the common mode (mV)     22.32    22.10    22.95
Trip points at 3 sigma adverse (mV)      12.31,   12.46,   11.44,
                                         12.56    12.34    13.19
Offsets that fail to give neither        0        0        0
Interferer cases that fail               0        0        0
Margin of the in-phase output (sigma)    12.6     12.6     9.4
Margin of offset 1 (sigma)               6.3      6.3      5.7
Margin of the worst interferer (sigma)   3.6      3.6      3.1
======================================== ======== ======== ========

Each margin is the distance from the output to the nearer trip point without
mismatch, in units of the 3.25 mV sigma. doc/records/model_summary.csv holds
every figure of the bench at each corner.

The interferer is one equal-amplitude code of the Gold family built from
the code and its decimation by 5 (128 other codes, cross-correlation -17, -1
and 15), at every chip offset and both polarities. doc/records/ has every
offset, every Gold code and the model's linearity from 0 to 150 mV at each
corner (model/records.py). Its linearity is compared with the row's under
Linearity.

In CI the model rows run at tt, ss_cold and ff_hot with 5 mismatch samples
each, and the fixed-seed noise of each run uses SIGNOFF_SEED. With the
present model, the 5 runs at tt (``signoff sim signoff/norcel.toml model --corner tt``)
met all three rows: no wrong offset or interferer case, the interferer at
16.51 to 16.56 % of in-phase, and the drawn trip point of comparator A from
16.70 to 23.19 mV. The runs at ss_cold and ff_hot with mismatch were not
repeated with the present model; the runs of ``make model-records`` without
mismatch met the rows at all three corners (Figures).

Zero input and the off-peak outputs
-----------------------------------

The first model ended a period at -0.32 to -0.36 mV at zero input, where the
extracted circuit gives +0.30 mV, so every off-peak output was about 0.65 mV
low. We separated the terms with the decision bench at zero input
(``signoff sim signoff/norcel.toml decision --corner tt --at stimulus=3 --at amplitude=0 --samples 0``,
and the same at ss_cold and ff_hot with ``--at mchips=64``), reading both
loads once a chip during PS on the extracted core:

- The idle load's step is no constant coupling. It is -45, -26 and -18 uV
  in chips 1 to 3 at tt, decays below 1 uV by chip 20 and follows the same
  curve when the other load falls idle. Late in the period it is +0.45 uV a
  chip at tt, +0.76 uV at ss_cold and -6 to -10 uV at ff_hot, where it grows
  with the load level.
- With the idle load's step taken out, the late shares are 110.62 mV through
  PIP and 110.74 mV through PIN at tt, 0.12 mV apart. The first model read
  the shares of chips 2 and 3 with the settling in them (-0.82 mV apart) and
  took the settling of chips 2 to 5 for a coupling of -27 and -18 uV in
  every chip, -1.7 and -1.1 mV over a period.
- Reset: the tt parameters with no coupling and the circuit's late shares
  gave +0.27 mV at zero input and -1.86, -1.64 and -1.53 mV at offsets 1, 56
  and 126, against +0.30, -1.85, -1.61 and -1.53 mV from the circuit, with
  the reset levels and r unchanged. The reset level is therefore not the
  term.
- The same settling made the transfers 1.108 and 1.056, since the shares at
  100 mV (chips 4 and 5) carry less of it than those at zero (chips 2 and
  3). With each load's own settling taken out they read 1.082 and 1.087 at
  tt. The shares of the offset-1 run at plus and minus 100 mV give 1.081 and
  1.084, so PIP and PIN carry the same share within 0.3 %.

The model now takes the settling and the leakage as their own terms
(Equations) and reads every share with its load's settling taken out.
``make model-check`` runs the decision bench at zero input and at the three
offsets of bench/offsets.inc at tt, ss_cold and ff_hot, the model bench at the
same corners, and then model/check.py, which writes the table below
(outputs in mV, extracted core, model from block runs of the same netlist).
Every difference must stay within 0.1 mV. The table below comes from the
target's two decision commands, run one simulation at a time on the present
bias, with the model's parameters from the runs of ``make model-records``,
which run the same model command. The largest difference is 0.081 mV, at
zero input at ff_hot. These runs were made with the long-channel frame
chain, the 24u reset switch and the comparator before its output gate, and
have not been repeated since those changed. On the present circuit the
model reads +0.32, +0.28 and +0.74 mV at zero input at tt, ss_cold and
ff_hot (``make model-records``), against +0.32, +0.28 and +0.41 mV before,
and the circuit's side was not rerun.

.. model-check table start

========= ============ ============ ========== ============
Corner    Case         Circuit      Model      Difference
========= ============ ============ ========== ============
tt        zero input   +0.298       +0.318     +0.020
tt        offset 1     -1.856       -1.851     +0.005
tt        offset 56    -1.613       -1.600     +0.012
tt        offset 126   -1.537       -1.522     +0.014
ss_cold   zero input   +0.312       +0.281     -0.030
ss_cold   offset 1     -1.832       -1.878     -0.046
ss_cold   offset 56    -1.592       -1.630     -0.038
ss_cold   offset 126   -1.521       -1.552     -0.030
ff_hot    zero input   +0.325       +0.406     +0.081
ff_hot    offset 1     -2.030       -2.012     +0.018
ff_hot    offset 56    -1.756       -1.725     +0.031
ff_hot    offset 126   -1.689       -1.661     +0.028
========= ============ ============ ========== ============

.. model-check table end

Linearity
---------

The linearity row reads 0.83 % at tt, 1.14 % at ss_cold and 0.80 % at ff_hot
on the extracted core with the present phase generator, against 0.04 to
0.37 % on the schematic with the first one. One linearity run at tt each
separated the two changes. The scratch configurations build/lin/old_phases.toml
(extracted core, circuit/phases.sp of commit b5122f0) and
build/lin/schematic_core.toml (schematic core, present phase generator) were
run with ``signoff sim CONFIGURATION linearity --corner tt``, on the first
cut of the bias, with a copy of bench/linearity.sp that includes the
configuration's own circuit files:

==========  ================  =====================================  =========
Core        Phase generator   Output at 20, 60, 100 and 150 mV        Deviation
==========  ================  =====================================  =========
Extracted   Present           12.72, 37.54, 62.23, 92.80 mV          0.80 %
Extracted   First cut         11.71, 34.68, 57.60, 86.17 mV          0.28 %
Schematic   Present           11.55, 34.06, 56.56, 84.66 mV          0.09 %
==========  ================  =====================================  =========

The first row is the CI run of doc/verification.rst. Neither change alone
gives the bend. Together they raise the gain at 100 mV from 0.566 and 0.576
to 0.622, and the share carries 6 to 10 % more than G x. In the extracted
offset-1 decision run at tt the shares at plus and minus 100 mV sit 0.38 mV
(PIP) and 0.34 mV (PIN) above the zero-input share on average, and they do
not depend on whether the input changed sign from the chip before (within
0.04 mV), so the bend is static, belongs to the share and is the same on
both sides. We did not trace it to a device.

The model therefore takes the share's bend as b2 F^2 + b3 F^3, common to both
sides. The shares transient has one share a side at 100 mV and one at
150 mV, each side at both signs (chips 6 to 9), which with the two
zero-input shares fix t_P, t_N, b2 and b3. The linearity of the model comes
from ``make model-records`` (model/records.py, the row's four amplitudes and
its line fit):

========  ===================================  ==============  =============
Corner    Model at 20, 60, 100 and 150 mV      Model           Linearity row
========  ===================================  ==============  =============
tt        12.76, 37.60, 62.35, 93.05 mV        0.63 %          0.83 %
ss_cold   12.80, 37.77, 62.53, 93.00 mV        1.28 %          1.14 %
ff_hot    12.32, 36.13, 59.88, 89.42 mV        0.40 %          0.80 %
========  ===================================  ==============  =============

At tt b3 is -0.31 /V^2, at ss_cold -0.64 /V^2 and at ff_hot
-0.09 /V^2. At ff_hot most of the bend comes from the leakage instead: the
load that ends low (OUTN in phase, about -15 mV at 150 mV) gains current from
the reset NMOS, which pulls it toward VSS and takes from the output. With a
leakage line through 0 and 30 mV the model gave 0.17 % at ff_hot, and with a
cubic through 0 to 150 mV (no negative level) 0.28 %. The ff_hot figure lies
just within a factor of 2 of the row's. The row's figures are those of the
CI run on the first cut of the bias, and were not rerun on the present one.

On the present circuit (frame chip from the clock edges, 72u reset switch)
``make model-records`` gives 0.85, 1.05 and 0.24 % at tt, ss_cold and
ff_hot, against 0.88, 1.07 and 1.52 % from the linearity row in the CI run
of commit 6a0f230. tt and ss_cold agree, but at ff_hot the model's
linearity is more than a factor of 2 below the row's. The wider reset
switch leaks more at 85 C and leaves the loads below VSS after PR, and the
model's leakage cubic, fitted from 0 to 150 mV, does not hold that part of
the bend.

On the circuit of commit 8c9fd3c (the phase generator with fewer edges in
series, PSB three gates behind PS, the core in fewer fingers) ``make
model-records`` gives 0.04, 0.56 and 0.17 % at tt, ss_cold and ff_hot,
against 0.91, 1.13 and 1.68 % from the linearity row in the CI run of that
commit. The model's linearity is now more than a factor of 2 below the
row's at every corner, so its share bend no longer follows this circuit.
The cause was not looked for, and make model-check was not rerun either.

Agreement
---------

The agreement bench builds the model at tt from its block runs, without the
trip searches, which the output does not need, and runs bench/decision.sp at
100 mV in phase on the same netlist. In the CI run of doc/verification.rst
the model gave 61.591 mV and the whole circuit 62.256 mV, -1.07 % against the
10 % of the specification. The bench now runs its whole-circuit period with
the trapezoidal rule at xtrtol 5, which the row's 10 % can carry
(doc/simulation.rst), and the CI run of commit a91b306 read 62.142 mV from
the circuit, -0.89 %. With the present model and bias,
``signoff sim signoff/norcel.toml agreement --corner tt`` gave 62.347 mV from
the model and 62.146 mV from the circuit, +0.32 %, and took 189 CPU seconds
on this machine with another simulation running, against 1.43 to 1.82 CPU
minutes in the CI runs of the first model. Its shares transient is now
about twice as long, so the run is likely over its 2-minute budget in CI. At 20 mV the transistors give 12.72 mV, 0.636 of
the input against 0.622 at 100 mV, which the model now follows through the
share's bend (Linearity).

Cost
----

Before the shares transient grew from 7 to 13 chips, one model run took
43 CPU seconds on average over the 15 runs of a CI run (eight at once). The
runs of ``make model-records`` now take 67 to 74 CPU seconds each without
mismatch on this machine, with two other simulations running. The trip
search at the nominal models takes about 21 of them, the static analyses
about 7 and the shares transient the rest. A mismatch run adds the trip search at the
sample's models, about 14 CPU seconds. The run is therefore over its
1-minute budget by about a quarter to a half. The agreement run adds one whole-circuit period.
With the decision bench's steps it took about 2.3 CPU minutes in CI, above
its 2-minute budget; with the coarser steps it took 1.43 CPU minutes in the
CI run of commit a91b306 (1.48 for the fault's patched copy).

Faults
------

tests/faults/pin_on_sample_strobe.patch feeds the NOR gate of PIN with the
sample strobe in place of the integrate strobe. PIN then closes during PS in
every chip whose code bit is 0, and the follower drives OUTN through both
switches. In scratch runs at tt on a patched copy, before the shares were
read with the loads' settling taken out, the model measured
t_N = -3.4 and a pedestal difference of -522 mV and gave 126 wrong offsets,
and the agreement bench read -2390 mV from the model against -532 mV from
the whole circuit (349 %). With the present model, the agreement bench on a
patched copy of the project at tt read 812 mV from the model against -531 mV
from the whole circuit (253 %). The fault is aimed at model_agreement, one
run against the model rows' 15.
