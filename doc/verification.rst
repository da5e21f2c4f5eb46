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
     - Worst offset (stimulus 3)
     - Power
   * - tt
     - 57.24 mV, DA
     - -56.31 mV, DB
     - see the CI run
     - 0.162 mW
   * - ss_cold
     - 56.99 mV, DA
     - -56.00 mV, DB
     - -1.57 mV, neither
     - 0.119 mW
   * - ff_hot
     - 56.20 mV, DA
     - -55.24 mV, DB
     - -1.80 mV, neither
     - 0.216 mW

Commands: ``signoff sim signoff/norcel.toml decision --corner CORNER --at stimulus=1,2,3 --samples 0``.
The ff_hot runs were made before the bias start-up pull-up was shortened
(doc/bias.rst). That change only moves the start-up time, and the ff_hot runs
started the bias well inside the reset chips.

Linearity, from ``signoff sim signoff/norcel.toml linearity --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 mV
     - 60 mV
     - 100 mV
     - 150 mV
     - Deviation from the fit
   * - tt
     - 11.74 mV
     - 34.53 mV
     - 57.24 mV
     - 85.61 mV
     - 0.25 %
   * - ss_cold
     - 11.80 mV
     - 34.40 mV
     - 56.99 mV
     - 85.19 mV
     - 0.10 %
   * - ff_hot
     - 11.65 mV
     - 33.96 mV
     - 56.20 mV
     - 83.89 mV
     - 0.37 %

The tt run was made with 12 reset chips and the slower start-up pull-up.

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
  reference node, so reltol stays at 1e-4.
