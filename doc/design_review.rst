Design review
=============

The plan was reviewed before any design work by three reviewers who had taken
no part in it and saw only the requirements and the plan. They worked cases by
hand (normal operation, limits and mode changes, and the budgets) and reported
only faults that they could show with a failing case. Nothing was simulated in
the review. The plan was fixed as below before the first circuit was written.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A K = 4 beta multiplier holds at least U_T ln 4 (about 47 mV at n = 1.3)
       across its resistor, so 150 to 300 squares of rsil give 17 to 47 uA
       instead of 10 uA. The followers then run at up to 233 uA, the ss_cold
       headroom fails and typical power reaches 0.84 mW.
     - serious
     - About 4.7 kOhm of rsil (670 squares). IB held within 20 % over corners
       and temperature, follower headroom budgeted at the highest IB.
     - startup row at every corner and at -40 and 85 C, power row, bias bench
       at every corner and temperature (doc/bias.rst)
   * - The loads' common mode ends a period 11 to 30 mV above VSS while the
       reference sits near 12 mV. With the input pairs in weak inversion the
       pairs' gm differ by 1.5 to 2 times and the effective threshold rises to
       37 to 48 mV against a 44 mV in-phase output at ss_cold, so DA is lost.
     - serious
     - Reference common mode at the loads' typical end-of-period level, input
       pairs in strong inversion, threshold measured across the common-mode
       range at every corner and used by the model.
     - comparator bench at tt, ss_cold and ff_hot (doc/comparator.rst),
       corner_decision, the model rows (pending)
   * - CODE changes on the rising CLK edge while PI of the last chip is still
       high, so PIP and PIN race at each of the 63 code changes. The in-phase
       output falls by 15 %, and the bridges' 1 ns default delays hide it.
     - serious
     - CODE latch in the phase generator, transparent only while PS is high.
       Bridges and the d_cosim instance get explicit delays of about 0.3 ns.
     - phases bench (steering errors), a decision run with 50 ps bridge delays
       against the normal run (doc/verification.rst), model_agreement
       (pending)
   * - While RST_N is low nothing resets the loads, so C_L+ collects pedestal
       charge, the first period reads 10 % high at 100 mV and 48 % high at
       20 mV, and the SR latches are undefined until the first compare.
     - serious
     - FRAME held high in reset, so every reset chip compares and clears the
       loads and both latches read neither from the first clock.
     - decision bench (DA and DB must stay low from the first reset compare to
       the decision), two consecutive periods against each other
       (doc/verification.rst), logic bench (pending)
   * - The start-up figure compares IB at 15 us with its own final value, so a
       bias stuck at zero current, or one whose start-up branch never lets go,
       passes with 0 %.
     - serious
     - The measurement reports 100 % when the final IB lies outside 5 to 20 uA
       or the start-up branch still carries more than 1 % of IB.
     - planted fault startup_disconnected against the startup row, the
       flat-zero and branch-left-on cases in tests/test_startup.py
   * - The locked rows need 37 whole-circuit decision runs, 3 four-period
       linearity runs and 15 model runs behind serial DRC, LVS and extraction,
       about 35 CI minutes on 8 cores at 3 minutes a period and 55 at 5.
     - serious
     - Run table corrected, minutes set per bench (decision 20, linearity 60),
       decks save only the loads, DA, DB and the supply current, faults aimed
       at short benches.
     - measured CPU time of one whole-circuit period and the CI wall time
       (doc/verification.rst)
   * - Five mismatch draws per corner stay within 2 sigma 79 % of the time, so
       a design with 2-sigma margin passes the model rows.
     - minor
     - Every case is also decided with each comparator offset at 3 sigma in
       the adverse direction, sigma from the kit's matching data and the
       comparator's sizes.
     - model_offsets and model_interferer_decision, a model test with a known
       offset (pending)
   * - Scaling the final difference by the reset residual r (about 1e-3) would
       erase the output.
     - minor
     - Each load starts a period at r times its last value.
     - a model test in which r = 1 gives the two-period sum (pending)
   * - Sampling, sharing and reset noise together give about 30 uV rms at the
       output, not 10 uV.
     - minor
     - Budget corrected. Still far below the 15 mV margin.
     - the model's noise parameter from .noise (pending)
