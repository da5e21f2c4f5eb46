Verification records
====================

Every figure here comes from the schematic (no block is drawn yet) and names
the command that made it. The benches run through ``signoff sim``, which
supplies the kit's models at the corner, the temperature and the seeds.

Whole circuit
-------------

The decision bench runs the whole IP as transistors, with the sequencer and
the pattern source in Icarus under d_cosim. The bench holds RST_N low for 24
chips while the bias starts, then runs one 127-chip period and reads DA and DB
after the compare in chip 0 of the next period. ``vout_mv`` is the load
difference just before that compare.

.. list-table::
   :header-rows: 1

   * - Corner
     - In phase (stimulus 1)
     - Anti-phase (stimulus 2)
     - Power
   * - tt
     - 57.04 mV, DA
     - -56.11 mV, DB
     - 0.162 mW
   * - ss_cold
     - 56.80 mV, DA
     - -55.82 mV, DB
     - 0.120 mW
   * - ff_hot
     - 55.97 mV, DA
     - -55.01 mV, DB
     - 0.218 mW

Command: ``signoff sim signoff/norcel.toml decision --corner tt,ff_hot,ss_cold --at stimulus=1,2 --at mchips=64 --samples 0``.
The worst offset (stimulus 3, code offset 1) gave -1.57 mV at ss_cold and
-1.80 mV at ff_hot, neither, in runs with an earlier cut of the comparator's
latch (``--at stimulus=1,2,3``), and at ff_hot also of the bias start-up. The CI run covers all five stimuli at tt and
three at every corner with mismatch.

Linearity, from the CI run of ``signoff run signoff/norcel.toml`` (the same
deck as ``signoff sim signoff/norcel.toml linearity --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 mV
     - 60 mV
     - 100 mV
     - 150 mV
     - Deviation from the fit
   * - tt
     - 11.78 mV
     - 34.41 mV
     - 57.03 mV
     - 85.30 mV
     - 0.04 %
   * - ss_cold
     - 11.76 mV
     - 34.29 mV
     - 56.80 mV
     - 84.91 mV
     - 0.09 %
   * - ff_hot
     - 11.61 mV
     - 33.82 mV
     - 55.97 mV
     - 83.55 mV
     - 0.37 %

The same CI run made 37 decision runs, all decided correctly: the five
stimuli at tt, three stimuli at every corner with three mismatch samples each,
and the five stimuli at 128 Mchip/s and tt. In phase the output lies between
55.8 and 57.1 mV, in anti-phase between -54.8 and -56.2 mV, and at code
offset 1 between -1.55 and -1.78 mV. Power at tt is 0.158 to 0.162 mW.

Review runs
-----------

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
  during the first period. Every decision run also checks that DA and DB stay low from the first
  compare in reset until the decision (``held_high`` = 0).

Start-up (finding 5)
  The planted fault tests/faults/startup_disconnected.patch cuts the start-up
  injector off. With it the startup bench reads 100 % at ss_cold and -40 C
  (``ib_final_ua`` = 0.0014), so the row fails. Without it the row reads at
  most 3e-7 % at every corner at -40 and 85 C. tests/test_startup.py holds the
  flat-zero trace and the start-up branch left on, both of which must read
  100 %.

Bias and comparator (findings 1 and 2)
  doc/bias.rst and doc/comparator.rst.

Run time (finding 6)
  One decision run (24 reset chips and one 127-chip period) took 331 to 337 s
  of wall time at tt, with four to six other single-threaded ngspice runs on
  the 8-core machine. That is about 4.6 minutes a period, above the 3-minute
  target. A run with reltol at 1e-3 stopped with a time step too small at the
  reference node, so reltol stays at 1e-4. The whole CI run (.ci/run in a
  fresh clone, 8 cores) took 46 minutes, of which the specification rows took
  45 (2,718 s), above the 30-minute aim. With eight runs sharing the machine a
  decision run took 7 to 8 minutes of wall time, and each four-period
  linearity run about 30.
