Verification records
====================

The core (correlator and both comparators) is drawn and extracted, and every
row runs the extracted core with the bias and phase generator on the
schematic. The figures below come from one CI run of ``.ci/run`` on a clean
clone of commit 8c9fd3c, with the phase generator that puts fewer edges in
series (PSB still three gates behind PS), the core drawn with fewer fingers
and the PR driver's PMOS in fingers. Its verdicts and run
time are under Run time below. The benches run through ``signoff``, which
supplies the kit's models at the corner, the temperature and the seeds, and
the solver options ``reltol=1e-3 method=gear trtol=2`` (doc/simulation.rst).

Whole circuit
-------------

The decision bench runs the whole IP as transistors, with the sequencer and
the pattern source in Icarus under d_cosim. The bench gives one clock pulse,
rests the clock for 392 ns while the bias starts, clocks one reset chip at
the chip rate, releases RST_N, runs one 127-chip period and reads DA and DB
1 ns after CMP of chip 0 of the next period has fallen. CMP fell 8.07 to
8.32 ns after that chip's rising edge, about 0.3 to 0.6 ns after the falling
edge. ``vout_mv`` is the load difference just before that chip. A run also
fails when DA and DB are both high at any time from the supply ramp on, and
none was. The reference is VTHP = 43 mV and VTHN = 19 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - In phase (stimulus 1)
     - Anti-phase (stimulus 2)
     - Offset 1 (stimulus 3)
     - Power
   * - tt, nominal
     - 62.14 mV, DA
     - -61.54 mV, DB
     - -1.88 mV, neither
     - 0.165 mW
   * - tt, samples 1 to 3
     - 62.03 to 62.19 mV, DA
     - -61.64 to -61.71 mV, DB
     - -1.90 to -2.02 mV, neither
     - 0.163 mW
   * - ss_cold, samples 1 to 3
     - 62.31 to 62.46 mV, DA
     - -61.88 to -61.97 mV, DB
     - -1.87 to -1.95 mV, neither
     - 0.120 mW
   * - ff_hot, samples 1 to 3
     - 51.27 to 51.44 mV, DA
     - -49.90 to -50.51 mV, DB
     - -2.65 to -2.95 mV, neither
     - 0.223 mW

At tt the offsets 56 and 126 (stimulus 4 and 5) gave -1.63 and -1.54 mV,
neither. At 128 Mchip/s and tt (the stretch row) the five stimuli gave 62.16,
-61.58, -1.85, -1.62 and -1.53 mV, all decided correctly, with CMP falling
4.25 ns after the rising edge. signoff/core.toml ran the core alone at ss_cold and
ff_hot: 62.36 and 51.44 mV in phase (DA), -1.88 and -2.81 mV at offset 1
(neither). The in-phase output at ff_hot is 8.6 mV below the 60.0 mV of the
core with the 24u reset switch: about 6 mV went with the 72u switch in six
fingers (doc/design_notes.rst) and 2.3 mV more with its three 24 um fingers,
which the kit's NMOS model makes stronger and leakier at 85 C
(doc/phases.rst).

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
     - 37.51 mV
     - 62.14 mV
     - 92.61 mV
     - 0.91 %
   * - ss_cold
     - 12.73 mV
     - 37.64 mV
     - 62.36 mV
     - 92.86 mV
     - 1.13 %
   * - ff_hot
     - 10.92 mV
     - 31.30 mV
     - 51.45 mV
     - 76.10 mV
     - 1.68 %

The deviation grew from 0.04 to 0.37 % on the schematic with its wire-load
estimates to 0.8 to 1.1 % on the extracted core with the first frame
timing, to 0.88, 1.07 and 1.52 % with the frame chip timed from the clock,
and to 0.91, 1.13 and 1.68 % with the present generator and core. doc/model.rst has the runs that separate the
layout from the phase generator.

Start-up, with the bias loaded by the extracted core: IB settles to within
6.1e-8 % at every corner at -40 and 85 C, at 8.21 to 11.75 uA.

Model
-----

The model bench (doc/model.rst) ran at tt, ss_cold and ff_hot with 5
mismatch samples each on the extracted core, and every case gave neither:

======== ================== ================ ============== ================
Corner   In phase (model)   Worst offset     Worst Gold     Interferer share
======== ================== ================ ============== ================
tt       62.88 to 63.13 mV  -1.73 to -2.04   10.28 to       16.34 to 16.67 %
                            mV               10.53 mV
ss_cold  62.97 to 63.48 mV  -1.70 to -1.97   10.28 to       16.27 to 16.55 %
                            mV               10.50 mV
ff_hot   51.04 to 51.46 mV  -2.62 to -2.81   10.81 to       21.04 to 21.90 %
                            mV               11.18 mV
======== ================== ================ ============== ================

model_offsets and model_interferer_decision read 0 in all 15 runs, and
model_interferer 21.90 % at most, against 35 %. The interferer share rose at
ff_hot with the in-phase output's fall there.

The agreement bench read 63.052 mV from the model and 62.564 mV from the
whole circuit at tt, 0.78 % against 10 %. The model's zero-input and
worst-offset outputs agree with the circuit within 0.1 mV on the circuit
before the frame chip, the reset switch and the comparator changed
(doc/model.rst); that comparison was not repeated on the present circuit.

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
takes 0.165 + 0.073 = 0.238 mW.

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
pin_on_sample_strobe.patch       PIN's NOR gate fed by clock_n     model_agreement
                                 and the sample strobe in place
                                 of CLK and the integrate strobe
lfsr_tap.patch                   LFSR feedback from state[4] in    logic_bench
                                 place of state[5]
================================ ================================= ===========================

In scratch runs on patched copies of an earlier phase generator
pin_on_sample_strobe also gave 126 wrong offsets in the model bench at tt,
and lfsr_tap 4,336 failures in the logic bench.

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

Run time (findings 6, 10 and 21)
  The CI run of commit 8c9fd3c ended SIGNOFF PASS for signoff/core.toml and
  signoff/norcel.toml, with every fault caught and pytest 223 passed. It
  printed 224.8 CPU minutes (user and system time of every process) and took
  35 minutes of wall time on 8 cores. Its 37 decision runs of norcel.toml
  took 139.0 CPU minutes (about 3.8 a run), the three linearity runs 40.3,
  the 15 model runs 20.9, the four decision runs of core.toml 12.5, the two
  agreement runs 5.5 and the start-up runs 1.0. The CI run of commit 6a0f230,
  before the phase generator and the core were cut for cost, printed
  343.2 CPU minutes on the same machine (212.6 for the decision runs). CI
  runs of earlier commits on another machine printed 127.7 to 152.5 CPU
  minutes, and those figures do not compare with these. A second CI run, of
  commit febf9ef (documents, records and plots changed since 8c9fd3c, the
  circuits and decks not), ended SIGNOFF PASS with the same figures and
  printed 237.2 CPU minutes in 38 minutes, so the total moves by about 5 %
  from run to run on this machine. The decision and CI
  budgets stay open in signoff/pending, with the attempts in
  doc/simulation.rst, doc/phases.rst and doc/layout.rst.
