Verification records
====================

The core (correlator and both comparators) is drawn and extracted, and every
row runs the extracted core with the bias and phase generator on the
schematic. The figures below come from one CI run of ``.ci/run`` on a clean
clone of commit 7a043ad, which ended SIGNOFF PASS for signoff/core.toml and
for signoff/norcel.toml. The CI run of commit a91b306, which changed only
the agreement bench, also ended SIGNOFF PASS for both; its row figures, and
the decision outputs at tt read again from its traces, are the same, and
its agreement and run time figures are given below. The
benches run through ``signoff``, which supplies the kit's models at the
corner, the temperature and the seeds, and the solver options
``reltol=1e-3 method=gear trtol=2`` (doc/simulation.rst).

Whole circuit
-------------

The decision bench runs the whole IP as transistors, with the sequencer and
the pattern source in Icarus under d_cosim. The bench gives one clock pulse,
rests the clock for 392 ns while the bias starts, clocks one reset chip at
the chip rate, releases RST_N, runs one 127-chip period and reads DA and DB
after the compare in chip 0 of the next period. ``vout_mv`` is the load difference just before
that compare. The reference is VTHP = 43 mV and VTHN = 19 mV, centred on the
extracted core's typical end-of-period common mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - In phase (stimulus 1)
     - Anti-phase (stimulus 2)
     - Offset 1 (stimulus 3)
     - Power
   * - tt, nominal
     - 62.23 mV, DA
     - -61.64 mV, DB
     - -1.85 mV, neither
     - 0.163 mW
   * - tt, samples 1 to 3
     - 62.24 to 62.70 mV, DA
     - -61.61 to -62.03 mV, DB
     - -1.81 to -1.85 mV, neither
     - 0.160 to 0.165 mW
   * - ss_cold, samples 1 to 3
     - 62.43 to 62.88 mV, DA
     - -61.72 to -62.19 mV, DB
     - -1.79 to -1.83 mV, neither
     - 0.117 to 0.122 mW
   * - ff_hot, samples 1 to 3
     - 59.85 to 60.48 mV, DA
     - -59.25 to -59.79 mV, DB
     - -1.94 to -2.04 mV, neither
     - 0.216 to 0.220 mW

At tt the offsets 56 and 126 (stimulus 4 and 5) gave -1.61 and -1.53 mV,
neither. At 128 Mchip/s and tt the five stimuli gave 62.04, -61.45, -1.87,
-1.63 and -1.55 mV, all decided correctly. signoff/core.toml ran the core
alone at ss_cold and ff_hot: 62.41 and 60.05 mV in phase (DA), -1.83 and
-2.03 mV at offset 1 (neither).

Linearity (``signoff sim signoff/norcel.toml linearity --corner CORNER`` runs
the same deck):

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 mV
     - 60 mV
     - 100 mV
     - 150 mV
     - Deviation from the fit
   * - tt
     - 12.72 mV
     - 37.54 mV
     - 62.23 mV
     - 92.80 mV
     - 0.80 %
   * - ss_cold
     - 12.79 mV
     - 37.68 mV
     - 62.41 mV
     - 92.91 mV
     - 1.08 %
   * - ff_hot
     - 12.31 mV
     - 36.24 mV
     - 60.05 mV
     - 89.50 mV
     - 0.82 %

The deviation grew from 0.04 to 0.37 % on the schematic with its wire-load
estimates to 0.8 to 1.1 % on the extracted core, still well inside 5 %. No
run has yet separated the share of the layout from that of the new phase
generator.

Start-up, with the bias loaded by the extracted core: IB settles to within
7e-8 % at every corner at -40 and 85 C.

Model
-----

The model bench (doc/model.rst) ran at tt, ss_cold and ff_hot with 5
mismatch samples each on the extracted core, and every case gave neither:

======== ================== ================ ============== ================ =================
Corner   In phase (model)   Offset 1         Worst Gold     Interferer share Drawn trip points
======== ================== ================ ============== ================ =================
tt       61.55 to 61.90 mV  -2.36 to -2.49   -10.25 to      16.64 to 16.84 % 16.70 to 23.20 mV
                            mV               -10.42 mV
ss_cold  60.44 to 61.04 mV  -2.53 to -2.61   -10.31 to      17.02 to 17.21 % 17.82 to 23.32 mV
                            mV               -10.50 mV
ff_hot   61.33 to 61.74 mV  -2.33 to -2.45   -10.14 to      16.44 to 16.84 % 15.10 to 23.22 mV
                            mV               -10.40 mV
======== ================== ================ ============== ================ =================

model_offsets and model_interferer_decision read 0 in all 15 runs, and
model_interferer 17.21 % at most. The drawn trip points span both
comparators. The largest drawn offset was -8.93 mV (comparator A, ff_hot,
sample 3), near the largest of the 30 samples of doc/margins.rst.

The agreement bench read 61.591 mV from the model and 62.256 mV from the
whole circuit at tt, -1.07 % against 10 %. With its whole-circuit period on
the trapezoidal rule at xtrtol 5 (doc/simulation.rst), the CI run of commit
a91b306 read 62.142 mV from the circuit, -0.89 %. The model places offset 1 at
-2.49 mV at tt where the decision bench reads -1.85 mV, 0.64 mV further
from zero, so its off-peak cases err to the side of a wrong decision.

Logic and flow
--------------

The logic bench (bench/logic.py) compiled both testbenches from source in
Icarus. bench/sequencer_tb.sv compared CODE and FRAME with
tests/cases/sequence.txt (written by model/sequence.py) 0.1 ns before every
clock edge at 128 MHz, through reset and 16 releases at different points of
the clock, each followed by two whole periods: 0 failures in 16,564 checks.
bench/sequencer_reset_tb.sv found 0 unknown outputs after reset, with the
clock stopped low, stopped high and running.

The flow (doc/flow.rst) routed the sequencer with 0 routing DRC and antenna
violations, with 0.931 ns of setup slack at the slow corner and 0.151 ns of
hold slack at the fast corner, at 128 MHz with the 5 % derate. It reports
0.073 mW at 64 MHz (0.140 mW at 128 MHz) at the typical corner, so the IP
takes 0.163 + 0.073 = 0.236 mW.

Faults
------

Every planted fault was caught in the CI run:

================================ ================================= ===========================
Fault (tests/faults/)            Slip                              Caught by
================================ ================================= ===========================
startup_disconnected.patch       start-up injector's drain on a    startup row (100 % at
                                 net of its own                    ss_cold, -40 C)
load_column_on_outn.patch        one column of C_L+ strapped to    LVS of core.toml
                                 OUTN in the layout script
pin_on_sample_strobe.patch       PIN's NOR gate fed by the sample  model_agreement
                                 strobe in place of the integrate
                                 strobe
lfsr_tap.patch                   LFSR feedback from state[4] in    logic_bench
                                 place of state[5]
================================ ================================= ===========================

In scratch runs on patched copies pin_on_sample_strobe also gave 126 wrong
offsets in the model bench at tt and lfsr_tap 4,336 failures in the logic
bench.

Review runs
-----------

The runs for findings 3 and 4 were made on the first cut (schematic core with
wire-load estimates, 24 reset chips at the chip rate, reltol = 1e-4) and have
not been repeated on the extracted core.

CODE race (finding 3)
  ``signoff sim signoff/norcel.toml decision --corner tt --at stimulus=1 --at bridge_delay=0.3n,50p --at mchips=64 --samples 0``
  gives 57.242 mV with the bridge and d_cosim delays at 0.3 ns and 57.245 mV
  at 50 ps, 0.005 % apart (the bound is 1 %). DA is set in both.

First period after reset (finding 4)
  ``signoff sim signoff/norcel.toml linearity --corner tt --at amplitude_2=0.02``
  runs the first two periods after reset at 20 mV, the most sensitive case
  of the review. They read 11.824 and 11.823 mV, 0.01 % apart (the bound is
  1 %). An earlier run, with 12 reset chips and the slower start-up pull-up,
  read 11.743 and 11.822 mV (0.67 %), because the bias was still settling
  during the first period. Every decision run also checks that DA and DB
  stay low from chip 0 of the judged period until the decision
  (``held_high`` = 0).

Start-up (finding 5)
  The planted fault tests/faults/startup_disconnected.patch cuts the start-up
  injector off. With it the startup bench reads 100 % at ss_cold and -40 C
  (``ib_final_ua`` = 0.0014), so the row fails. Without it the row reads at
  most 3e-7 % at every corner at -40 and 85 C. tests/test_startup.py holds the
  flat-zero trace and the start-up branch left on, both of which must read
  100 %.

Bias and comparator (findings 1 and 2)
  doc/bias.rst and doc/comparator.rst.

Drawn core (findings 11 to 17)
  doc/layout.rst has the floorplan, the extracted capacitances and plate A's
  coupling to the steering lines. In the CI run the layout fault
  tests/faults/load_column_on_outn.patch, which straps one column of four
  load units to OUTN, was caught by LVS, and the startup fault was caught by
  the startup row. doc/comparator.rst has the threshold at the core with both
  comparators on the references, doc/crossings.rst the crossings and
  doc/margins.rst the mismatch margins.

Run time (findings 6 and 10)
  The CI run of commit 7a043ad took 127.7 CPU minutes (user and system time
  of every process, printed by .ci/run) and about 22 minutes of wall time on
  8 cores. Its 37 decision runs of norcel.toml took 78.8 CPU minutes, the
  three linearity runs 24.0, the four decision runs of core.toml 8.6, the 15
  model runs 8.6, the two agreement runs (row and fault) 4.7 and the start-up
  runs 0.6.

  The CI run of commit a91b306 took 135.0 CPU minutes and about 25 minutes of
  wall time. Its 37 decision runs took 84.5 CPU minutes with the same decks,
  so the CPU time of one run moves by several per cent with the machine's
  load; the three linearity runs 25.5, the four decision runs of core.toml
  9.4, the 15 model runs 9.3, the two agreement runs 2.9 (1.43 for the row,
  1.48 for the fault's patched copy, within the 2-minute budget) and the
  start-up runs 0.9.

  The CI run of commit 5d058ce, which changed only README.md, doc/ and
  signoff/pending, ended SIGNOFF PASS for both configurations with the same
  row figures and printed 152.5 CPU minutes, above the 150-minute cap: its
  37 decision runs took 97.2 CPU minutes, the linearity runs 28.0, the model
  runs 10.4, the core's decision runs 9.5, the agreement runs 3.7 (1.82 for
  the row) and the start-up runs 0.7. The same work thus printed 135.0 and
  152.5 CPU minutes. The CI run of commit 16ab5fe (doc/ and signoff/pending
  only) ended SIGNOFF PASS for both with the same row figures and printed
  140.3 CPU minutes: decision runs 88.4, linearity 26.1, model 9.9, the
  core's decision runs 9.6, agreement 3.0 (1.57 for the row) and start-up
  0.8. One decision run takes about 2.1 to 2.6 CPU minutes
  against a budget of 1.2. Both misses stand in signoff/pending, with the
  attempts in doc/simulation.rst. doc/simulation.rst has the attempts. The first cut took
  about 3.8 CPU minutes a run and 146 CPU minutes for a CI run with fewer
  checks.
