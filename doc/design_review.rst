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
       corner_decision, the model rows, whose trip search at the core runs at
       31 and 60 mV of load common mode (doc/model.rst)
   * - CODE changes on the rising CLK edge while PI of the last chip is still
       high, so PIP and PIN race at each of the 63 code changes. The in-phase
       output falls by 15 %, and the bridges' 1 ns default delays hide it.
     - serious
     - CODE latch in the phase generator, transparent only while PS is high.
       Bridges and the d_cosim instance get explicit delays of about 0.3 ns.
     - phases bench (steering errors), a decision run with 50 ps bridge delays
       against the normal run (doc/verification.rst), model_agreement
   * - While RST_N is low nothing resets the loads, so C_L+ collects pedestal
       charge, the first period reads 10 % high at 100 mV and 48 % high at
       20 mV, and the SR latches are undefined until the first compare.
     - serious
     - FRAME held high in reset, so every reset chip compares and clears the
       loads and both latches read neither from the first clock.
     - decision bench (DA and DB must stay low from the first reset compare to
       the decision), two consecutive periods against each other
       (doc/verification.rst), logic bench (FRAME high and CODE 1 through
       reset, bench/sequencer_tb.sv)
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
     - model_offsets and model_interferer_decision, which decide every case
       also at 3 sigma of 3.25 mV below the trip point without mismatch, and
       tests/test_model.py (a known offset moves exactly one decision)
   * - Scaling the final difference by the reset residual r (about 1e-3) would
       erase the output.
     - minor
     - Each load starts a period at r times its last value.
     - tests/test_model.py (r = 1 gives the two-period sum, r = 0 one
       period)
   * - Sampling, sharing and reset noise together give about 30 uV rms at the
       output, not 10 uV.
     - minor
     - Budget corrected. Still far below the 15 mV margin.
     - the model's noise from .noise across C_C while sampling, across the
       steering switch while sharing and on the load during PR: 30 to 40 uV
       rms at the output over the corners (doc/model.rst)

Review of the drawn core
------------------------

The first cut met its transistor rows on the schematic. Before the core was
drawn, one reviewer who had no part in the plan read the specification, the
updated plan, the work package for the drawn core, the locked limits and the
circuit as built. The reviewer worked cases by hand through what breaks once
the core is drawn and extracted and once the CPU budget applies. Nothing was
simulated. The review of the first cut's runs added the first four rows.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One decision run cost about 3 CPU minutes at tt and a clean-clone CI
       run 146 CPU minutes. A CI machine may have two cores and must finish
       in 120 minutes, and the extracted core, its configuration, the model,
       the flow and their faults are still to come.
     - serious
     - Solver options reltol = 1e-3, gear and trtol (and xtrtol) 2, a 1 ns
       maximum step (now 2 ns), two slow reset chips of 187.5 ns and two at the chip
       rate in place of 24 (now one clock pulse, a 392 ns rest and one reset
       chip), and a phase generator with fewer edges a chip.
       A decision run fell from about 3.8 to about 2.5 CPU minutes on the
       extracted core (about 2.1 with the later start and step) and a CI run
       takes 127.7 to 152.5 CPU minutes, so the whole run does not always fit its 150, and the 1.2-minute budget of a decision run is still
       missed; both stand in signoff/pending with its attempts in
       doc/simulation.rst.
     - the comparison runs in doc/simulation.rst, the CPU figures that
       .ci/run prints
   * - At ss_cold and 128 Mchip/s PR ends with PS and lasts 0.45 ns, so the
       loads are not cleared and DA and DB rise before the decision.
     - serious
     - CMP starts from the end of PI, CMP and PR are timed by their own chain
       of long-channel stages inside a window that FRAME opens, and PI of
       chip 0 waits for PR. PR lasts about 3.5 ns at ss_cold at both rates.
     - phases bench at both chip rates and every corner, ``make records-128``
       (doc/phases.rst)
   * - Both comparators kick one 1 pF capacitor on each reference, about
       twice what the comparator bench sees, and no run measured the
       threshold with both comparators on the references.
     - moderate
     - Two 1 pF units on each reference. With one, the trip points at the
       core sat 0.8 to 1.3 mV below the comparator bench (DB at ss_cold
       -1.29 mV); with two they lie within 0.26 mV of it.
     - threshold bench at tt, ss_cold and ff_hot (doc/comparator.rst)
   * - The measurement scripts lived in model/, which is meant for the model,
       and circuit/norcel.sp did not include its blocks, so a deck ran only
       through signoff.
     - minor
     - Each script sits beside its deck in bench/, and circuit/norcel.sp
       includes bias.sp, phases.sp and core.sp.
     - pytest, every bench
   * - At 1.5 CPU minutes a decision run, the locked rows and the faults'
       reruns need about 147 CPU minutes before DRC, builds and pytest, and
       the target was set at tt although 22 of the 41 decision runs are at
       ss_cold or ff_hot.
     - serious
     - At most 1.2 CPU minutes a decision run at the slowest corner, fault
       reruns counted, and .ci/run prints each bench's CPU share and the
       whole.
     - the CPU table and total that .ci/run prints
   * - The layout fault would stay uncaught: norcel.toml has no LVS and
       signoff builds nothing, so a patch to layout/core.py leaves the clean
       GDS in place. One C_L+ unit moved to OUTN shifts the output by only
       about 4 mV, which no decision row notices.
     - serious
     - The fault sits in core.toml with ``build = "make layout"``, which
       writes the GDS to a path inside the project copy, and
       ``fails = "lvs"``.
     - the faults check of core.toml
   * - reltol = 1e-3, the setting that halves the cost, once stopped with a
       time step too small at the reference node, where kickback is largest
       at ff_hot. Checking tt and ss_cold at stimulus 1 and 3 leaves out the
       runs most likely to void.
     - serious
     - The chosen options are compared against reltol = 1e-4 with gear at all
       three corners, stimulus 1 to 3 with one mismatch sample, a linearity
       run and every block bench.
     - the comparison table in doc/simulation.rst
   * - Unequal coupling of plate A to the steering lines adds charge to one
       load on every share. 1 fF more to PIP than to PIPB gives about 2.7 mV
       a period, and 60 um of plate A beside PIN about -14 mV, which with the
       worst comparator sample leaves the off-peak case about 4 mV from
       -V_th. A 1 % load mismatch moves the output only about 0.3 mV.
     - serious
     - The four steering devices form a mirrored quad at C_C, plate A is
       short and shielded by VSS, PIP, PIPB and PIN, PINB run mirror-symmetric
       about it, and the extracted coupling of plate A to each line is
       reported with the PIP-side and PIN-side totals within 0.5 fF.
     - doc/layout.rst, corner_decision and core_decision on the extracted
       core
   * - bench/startup.sp loaded the bias with the bare correlator, so the
       start-up row could never run on the extracted core.
     - minor
     - The start-up and bias benches load the bias with the whole core, every
       control line idle.
     - startup row on the extracted core
   * - The end-of-period common mode moves about 3.5 mV per fF on plate A and
       can pass 60 mV at ss_cold, while the comparator bench covered signal
       common modes of 0 to 60 mV with the reference at 20 mV.
     - moderate
     - The comparator bench also runs with the reference at the core's
       common mode and the signal common mode up to 120 mV, and the
       reference common mode is recentred on the extracted tt run, V_th
       unchanged.
     - comparator bench at every corner (doc/comparator.rst), doc/layout.rst
   * - The window budget said that the plate-A parasitic lowers the gain. It
       raises the shared charge slightly and mainly lifts the common mode and
       the leak (a^63 from 0.73 to about 0.69 at 10 fF).
     - minor
     - The layout notes compare the extracted common mode and leak with the
       schematic.
     - doc/layout.rst
   * - Dummy capacitors with a floating top plate add devices in LVS, and
       OUTP, OUTN and plate A would lose their names in the extracted
       netlist, so the benches' probes would find nothing.
     - minor
     - Both plates of every dummy are tied to VSS, and OUTP, OUTN and plate A
       are labelled on metal in the top cell.
     - LVS of core.toml, every bench that probes OUTP and OUTN on the
       extracted core
   * - The plan named code offset 126 as the worst off-peak case at 1.8 mV.
       With chip n of the stream carrying code chip n + k, the model ranks
       offset 1 first (1.77 mV), then 56 and 126.
     - minor
     - The ranking comes from the model at tt (model/offsets.py, from
       model/tt_parameters.json), which writes bench/offsets.inc.
     - tests/test_model.py (a stale table fails)
   * - Different solver options in norcel.toml and core.toml would run
       corner_decision and core_decision on the same core with different
       solvers.
     - minor
     - Both configurations carry the same [spice] options.
     - signoff/norcel.toml and signoff/core.toml
   * - At ss_cold with a 150 mV input plate A starts PI near 0.28 V, not
       120 mV as the levels table said.
     - minor
     - The levels table gives 0.3 V. The NMOS side of each steering gate
       still conducts there, and the PMOS side takes over above it.
     - linearity row at 150 mV at every corner

Review of the frame timing
--------------------------

The specification stood on the extracted core, with the frame chip timed by
long-channel delay stages. Before the frame timing was changed, one reviewer
who had no part in the plan read the specification, the plan's operation and
frame chip sections, the circuit as built and the project's crossing, phase,
layout and cost notes, and worked cases through them by hand. Nothing was
simulated. The last four rows come from runs of the landed work on the
extracted core, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Timing the frame chip from the clock does not cut the cost. A decision
       run holds about 128 ordinary chips and 3 or 4 frame chips, and the
       frame chips carry under 2 % of the timepoints. An ordinary chip takes
       about 120 accepted timepoints at ss_cold in ten bursts, two of them
       from long-channel dead-time cells, and the budget needs a cut of 43 to
       54 %.
     - serious
     - The frame chip is timed from the clock, which left an ordinary chip
       at 121 to 129 accepted timepoints against 122 to 125 before. Dead-time
       cells that return at once and short-channel cells loaded with
       cap_cmim were tried and could not hold 0.3 ns of non-overlap or
       spread too far over the corners. Moving logic into the sequencer
       would take at most 24 of about 320 transistors, and the code latch
       among them guards the CODE race. The phase generator was then
       rebuilt with 9 and 10 gates in series in its bursts (15 and 14
       before) and the core drawn with fewer fingers (142 extracted MOS
       devices against 186): an ordinary chip takes 574 to 597 Newton
       iterations against 696, and a decision run about 3.8 CPU minutes in
       CI against 5.7. The budget stays open (cpu-decision-run).
     - ten-chip timepoint counts in doc/simulation.rst, the CPU table that
       .ci/run prints
   * - At 128 Mchip/s with PR in the CLK-low half, about 1 ns is left for PR
       at ss, 1.08 V, 85 C. The reset NMOS has R_on C_L of about 0.44 ns
       there, so the residual would be about 0.1 (about 4 mV carried over
       from an in-phase period). Only the NMOS half conducts near VSS, and
       six time constants leave 2.5e-3.
     - serious
     - The reset NMOS is three times wider (72u, drawn in 6 fingers, about
       12.5 ohm at ss, 1.08 V, 85 C) with a tapered driver, and PR is timed
       by short-channel gates loaded by cap_cmim. The residual is at most
       6.8e-4 at every corner and crossing where PR runs. At 128 Mchip/s the
       gate chain slows 3.3 times from the fast cold crossing to the slow
       ones while R_on changes 1.5 to 1.7 times, so PI of chip 0 is lost at
       ss_cold and short elsewhere. A PR timed by a kit RC was tried and not
       kept. Open (phases-128-hot-crossings).
     - the phases bench's residual and PI of chip 0 at every corner and
       crossing at both rates (doc/phases.rst, doc/crossings.rst)
   * - At 128 Mchip/s the CLK-high half lasts about 3.25 ns at ss, 1.08 V,
       85 C, against an estimated extracted decision of 1.85 ns at 5 mV and
       more at 1 mV, so twice the decision time does not fit. The decision
       bench read DA and DB only about 0.15 ns after Q crossed.
     - moderate
     - CMP is the CLK-high half of chip 0, at least 6.14 ns at 64 Mchip/s at
       every crossing, against twice the extracted decision at 1 mV
       (3.88 ns at ss, 1.08 V, 85 C). At 128 Mchip/s it is 2.63 ns there with
       a 45 % clock, against 2.94 ns (open). The decision bench reads DA and
       DB 1 ns after CMP has fallen, at both rates.
     - the phases bench, ``make comparator-records``, the decision bench's
       compare_end_ns figure
   * - If PR and its dead times push PI of chip 0 past the next rising edge,
       PI never rises in that chip. The FRAME latch is transparent only
       while PI is high, so the window stays open, CMP and PR fire in every
       later chip and no share reaches the loads again.
     - moderate
     - A flip-flop takes FRAME on the rising clock edge, so the frame lasts
       exactly one chip, and the rising edge also ends a PR that has overrun
       it. The next chip is an ordinary one.
     - the phases bench's case with PR stretched past the chip, which
       recovers within one chip at every corner and crossing at both rates
       (doc/phases.rst)
   * - CMP takes the CLK-high half and PR with PI of chip 0 the low half. A
       45/55 clock moves 0.39 ns between them at 128 Mchip/s, which cuts PR
       to about 0.6 ns at the slow hot crossing. The clock had no duty-cycle
       range.
     - minor
     - CLK has a duty-cycle range of 45 to 55 % in the datasheet's ports
       table and tester procedure, and the phases bench runs a generator at
       each end of it.
     - the phases bench at every corner and crossing at both rates
       (doc/crossings.rst)
   * - At ss_cold both SR latches came up high with the supply and stayed so
       until the first compare, which needs a running clock, while DA and DB
       must never both be high. The decision bench judged only from chip 0
       of the judged period.
     - minor
     - The SR latch's NOR gates are skewed so that it powers up with Q low,
       and Q is NOR(hold_n, reset), so an evaluation with set and reset both
       high, as when CMP follows the supply during a fast ramp, cannot raise
       it. The decision bench fails a run in which DA and DB are both high
       at any time from the supply ramp on.
     - the decision rows at every corner (figure both_high), the power-up
       runs of ``make comparator-records`` (10 us and 1 ns ramps, CMP low or
       following the supply)
   * - At zero input the extracted circuit ends a period at +0.30 mV (tt)
       where the model gives -0.32 to -0.36 mV, and at code offsets 27 and
       110 the circuit gives +0.08 and +0.18 mV against -0.58 and -0.46 mV.
       The in-phase agreement row cannot see a constant error this size.
     - minor
     - The loads keep settling for about 20 chips after PR, and the shares
       run read chips 2 to 5, so that settling went into the pedestals and a
       per-chip coupling. The model now reads each share with its load's
       settling taken out and carries the settling and the loads' leakage as
       terms of their own. The largest difference left is 0.081 mV.
     - ``make model-check``, whose table stands in doc/model.rst
   * - Linearity rose from 0.04 to 0.37 % on the schematic to 0.8 to 1.1 %
       with the drawn core and the new phase generator, while the model holds
       only the followers' 0.03 %. The extracted shares through PIP and PIN
       carry 1.108 and 1.056 times G x, a 5 % difference between the halves
       of a mirror-symmetric front end.
     - minor
     - One linearity run each with the extracted core and the first phase
       generator (0.28 %) and with the schematic core and the present one
       (0.09 %) showed that neither alone gives the bend. The model takes the
       share's bend from shares at plus and minus 100 and 150 mV and the
       leakage as a cubic of the load level. The PIP and PIN difference was
       the settling above in the share reading, and reads 1.086 and 1.088
       measured properly.
     - doc/model.rst (model linearity 0.63, 1.28 and 0.40 % against the
       row's figures at tt, ss_cold and ff_hot), doc/layout.rst
   * - IB falls under 8 uA in 7 of 30 mismatch samples at ss_cold, outside
       the bias budget of 10 uA within 20 %, and the miss was not listed.
     - minor
     - XM1, XM2 and XM5 of the bias at four times the area with the same
       W/L, and the loop resistor recentred. IB stays within 8.03 to
       11.95 uA over 30 samples at each corner.
     - the margins bias runs (doc/margins.rst), the startup row, the bias
       crossings (doc/crossings.rst)
   * - The phases bench found no 90 % point of a rising PIPB or PINB edge at
       ff, 1.32 V, -40 C and voided at both rates, so non-overlap and edges
       were not measured there.
     - minor
     - The measurement moved into bench/phases.py, which interpolates every
       crossing from the traces. ff, 1.32 V, -40 C now reads 0.348 ns of
       non-overlap and a residual of 3.2e-4.
     - the phases bench at every crossing at both rates, tests/test_phases.py
   * - The datasheet put the change of DA and DB at the end of CMP, after
       the falling edge of chip 0, but they change while CMP is high.
     - minor
     - Datasheet sentence corrected.
     - no bench times DA and DB; doc/comparator.rst gives the output gate
