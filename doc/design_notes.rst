Design notes
============

Failures met while the first cut was built, each with its cause and fix.
Figures come from the schematic unless a note says otherwise.

Pedestal on plate A
-------------------

Plate A carries the follower level (about 0.69 V at tt) into every share
through its parasitic capacitance, because plate B drops to VSS under it in
PC. The first switch sizes (sample gates 2 um and 4 um, steering gates 1 um)
put the drain junctions of six transistors on plate A. With the 5 fF wire
estimate this made about 17 fF, a pedestal near 180 mV, and a load common mode
of about 53 mV at the end of a period at tt, well above the 20 mV that the
comparator reference was planned for. The sample gates were halved
(1 um and 2 um) and the steering gates cut to 0.5 um. Settling is not at risk,
since the sample phase lasts about 7 ns against a time constant of a few
hundred picoseconds. The pedestal is common to both loads. Only the one extra
share of C_L+ reaches the difference, a fraction of a millivolt.

Spurious frame after a late reset release
-----------------------------------------

FRAME is set on the falling CLK edge. When RST_N rose after the falling edge
of the last reset chip, FRAME stayed high through the first half of the next
chip, which already carried code chip 1. PR then cleared chip 0's share and
the first period summed only 126 chips. The sequencer now has a running flag
that is set by the first rising edge after release. The LFSR advances only
once running is set, and FRAME stays high until then, so the first whole
period starts with chip 0 wherever RST_N is released. The pattern source in
the testbench follows the same rule.

Simulation time of the whole circuit
------------------------------------

The first whole-circuit period took about 13 CPU minutes, against a budget of
3 to 5. Two settings were to blame.

- ngspice limits the time step to the print step of .tran when no maximum is
  given. A 20 ps print step forced 20 ps steps through the whole period. The
  benches now print every 0.2 ns and let the step control refine the edges.
- XSPICE lowers trtol from 7 to 1 for the whole circuit as soon as an A device
  (the d_cosim instance and its bridges) is present. The whole-circuit benches
  first set xtrtol to 7, the value of the analog-only benches at the time. Both
  now run at 2, since looser values moved the output by up to 1.2 %
  (doc/simulation.rst).

Model block runs
----------------

These failures were met while the model's block simulations were built, on
the extracted core with the bias and the phase generator on the schematic.

- The shares transient first read the loads at the falling clock edge of
  each chip, during PS. Plate A then sits at the follower level and couples
  into both loads through the open steering switches, so the reading follows
  the input and the transfer read 0.80 through PIN against 1.11 through PIP
  at tt. The loads are now read where PC rises, after PS has let go of plate
  A (1.06 and 1.11).
- C_p was to come from the share's gain against G, as
  (C_C + C_p / 2) / (C_C + C_p). The share carries 5 to 11 % more than G x,
  because the PMOS half of each sample switch sets the sampled charge and its
  channel charge follows the follower level, so the formula gave a negative
  C_p. The AC probe of both plates now gives C_C and C_p, and the transient
  gives the transfer.
- The trip search first strobed every 8 ns. The references do not recover
  from both comparators' kickback in that time, and the trip points read up
  to 0.7 mV high at ss_cold against searches at 12, 16 and 32 ns, which agree
  within 0.12 mV. The search now strobes every 16 ns.
- The shares transient first found each share from the rising edges of PIP
  and PIN. Under the planted fault, whose PIN also closes during PS, it found
  10 edges for 7 shares and stopped, and a stopped bench is no catch. It now
  reads at the rising edge of PC, which the fault leaves alone.
- The agreement bench's first whole-circuit period gave 1.8 mV in phase.
  bench/logic.inc names the sequencer as $ROOT/build/stimulus.vvp, and
  signoff fills in $ROOT only in its own decks, so d_cosim ran with no
  sequencer and ngspice gave only a warning. The bench now inlines the
  included bench files with $ROOT filled in, and every block run fails on
  ngspice's "Unable to open" and on a co-simulator with the wrong number of
  ports.
- With $ROOT filled in, the agreement bench still failed in a checkout
  whose path holds capitals: ngspice lowercases the deck, the quoted
  sim_args of d_cosim too, so Icarus could not open
  build/stimulus.vvp ("Unable to open input file", caught by the check
  above, in a CI run from /tmp/ci.8Nnf). Earlier CI runs had lowercase paths.
  signoff links the file into each run folder under a lowercase name; the
  agreement bench now does the same and names it by that link, and a test
  checks that its deck names no path of the checkout.

Frame chip timed from the clock
-------------------------------

These failures were met while the frame chip was moved onto the clock edges,
the reset switch widened and the comparators' power-up state fixed. Figures
come from the extracted core with the bias and phase generator on the
schematic.

- DA and DB were both high for up to 0.7 ns during the 1 ns supply ramp of
  the whole-circuit benches, at tt and at ss_cold, although each latch
  alone powered up low. CMP from the phase generator follows the supply to
  about 0.45 V before its own gates settle, both second stages evaluate, set
  and reset are both high and both hold nodes sit low, so Q = NOT hold_n
  rose. Q is now NOR(hold_n, reset), with a matching spare gate on the other
  side of each comparator's axis to keep its couplings symmetric, and
  bench/powerup.sp has a case in which CMP follows the supply. The decision
  bench fails a run in which DA and DB are both high at any time.
- The 72u reset NMOS was first drawn in 24 fingers. Magic extracts every
  finger as a device, so the extracted core grew from 178 to 210 MOS
  devices, and every Newton iteration of every whole-circuit run evaluates
  them all. The switch is now drawn in 6 fingers of 12 um.
- The model's shares run stopped at 0.7 of the frame chip. The new PR runs
  in the CLK-low half and at ss_cold ends about 12 ns into the chip, so the
  model bench found no whole PR pulse and failed at ss_cold. The run now
  stops at 0.95 of the frame chip.
- At ff_hot the in-phase output fell from 60.0 mV (24u reset NMOS) to
  53.8 mV. Both loads leak through the three times wider reset switches at
  85 C (the model reads a drift of about -80 uV a chip at a 30 mV load), and
  the charge of the wider switch at the end of PR leaves both loads 6 to
  8 mV below VSS at the start of the period. The decision margins at ff_hot
  fell accordingly (doc/datasheet.rst). No fix has been tried.

PSB one gate behind PS
----------------------

A cut of the phase generator that took two gates out of each burst drove PSB
straight from PS, one gate behind it. The in-phase output of the decision
bench then fell from 61.95 to 57.12 mV at tt and from 53.8 to 46.5 mV at
ff_hot (extracted core, stimulus 1). With the NMOS and PMOS halves of each
sample switch turning off nearly together, part of the NMOS channel charge
stays on the plates instead of going back to the follower. PSB again lags PS
by three gates, which gave 61.93 mV at tt in the same run folder, and the
dead time to PC now starts from the second lag gate so that the non-overlap
keeps its margin. The lag costs 12 to 15 % more Newton iterations an ordinary
chip than the one-gate cut (doc/phases.rst).

Wide single-finger PMOS
-----------------------

The kit's PMOS model loses current density in fingers much wider than about
13 um: 12 to 28 % less current a micron at 20 um and 83 % less in one 50 um
finger (doc/layout.rst). The follower current sources, first drawn as two
50 um fingers, then starved the followers and the decision went wrong, so
they keep their 10 um fingers. The last two stages of the PR driver were
single 28u and 80u PMOS fingers in the schematic, which is why the rising PR
edge took 176 ps at ss_cold however the driver was sized. They are now split
into fingers of 10 um or less, as a layout would draw them.

