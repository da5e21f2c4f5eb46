Layout of the core
==================

The core (the correlator and both comparators) is drawn by one script,
``layout/core.py``, with KLayout's Python module and the kit's SG13_dev
PCells. ``make layout`` writes ``build/layout/core.gds`` and
``make layout-plot`` draws ``doc/layout.png`` from it.
``signoff run signoff/core.toml`` checks the drawn core: DRC in the kit's
KLayout deck, LVS against ``circuit/core.sp``, capacitance-only extraction,
the core_decision row on the extracted netlist and the layout fault.

.. image:: layout.png

Floorplan
---------

The devices sit in one strip at the bottom: a PMOS row with the VDD rail
above it, a channel of Metal3 tracks, and an NMOS row with the VSS rail below
it. From the left the strip holds the followers, their current sources around
the mirror diode, the plate-B switches, the front end between the two reset
switches, the input stages of comparators A and B, and the reference
decoupling (two 25.8 um cap_cmim units on each of VTHP and VTHN). Below the
VSS rail, under each input stage, sits that comparator's second stage and SR
latch. The load array lies above the strip.

The 24 um fingers of the reset switches set the depth of the NMOS row, and
the 12 um fingers of the comparators' input pairs that of the PMOS row. With
the NMOS row that deep the VSS rail taps leave the far ends of its devices
more than 20 um from a tie (LU.b), so a ptap1 strip 1 um wide runs up beside
the plate-B switches, each reset switch and each comparator's first-stage
latch, joined to the rail on Metal1.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
   * - C_L+ and C_L-
     - 32 units of cap_cmim 20.3 um in 4 rows of 8 columns ordered ABBAABBA,
       so both centroids fall on the centre, in a ring of 28 dummy units
       whose plates are both on VSS. Each active column has a TopMetal2
       strap to its TopMetal1 bus below the array.
   * - Front end
     - XSAP, the PMOS steering pair (XIPP, XINP), the NMOS steering pair
       (XIPN, XINN), XSAN and C_C (cap_cmim 5.7 um) stacked on one axis,
       mirror-symmetric about plate A
   * - Followers
     - Each of XMFP and XMFN as two single 10 um fingers, placed ABBA.
       The XMFP fingers have a well each, the two XMFN fingers share one, and
       every well is tied to the source of its follower by one ntap1.
   * - Current sources
     - XMCP and XMCN in halves of five 10 um fingers, placed ABBA around
       XMD1 and XMD2
   * - Comparator input stage
     - 12 um fingers. XMSP as two single fingers either side of XMSN, a
       two-finger device, left of the axis of the comparator, and XMRP
       around XMRN mirrored right of it (ABBA in each pair). first_n and
       first_p each carry one outer and one inner device, so each has three
       drain columns. The tails sit at both ends and the first-stage latch
       and reset below the pairs.
   * - Second stage and latch
     - Every NMOS above its PMOS partner in one column, the P side left of
       the same axis and the N side mirrored right of it. XM2T is drawn as
       two 3 um halves, one on each side. The NOR gates of the SR latch are
       a deliberate departure from mirror symmetry: the P side draws the
       hold_n gate (XMQ5, XMQ6 at 6 um, XMQ8 at 0.3 um) and the N side the
       hold gate (XMQ1, XMQ2 at 0.5 um, XMQ4 at 3 um) in the same columns,
       so that the latch powers up with Q low (doc/comparator.rst). The
       output gate, NOR(hold_n, reset), takes the two outer columns of the
       N side and its spare mirror, NOR(hold, set), the same columns of the
       P side.
   * - Reset switches
     - XRPN and XRNN with 3 fingers of 24 um each (72 um), beside the front
       end, with XRPP and XRNP (one 4 um finger each) above them. The finger
       length is set by the gate resistance (below).

Plate A runs up the axis of the front end as the middle diffusion column of
the four stacked devices, so the PIP and PIN sides (and PIPB and PINB) are
mirror images of each other down to the diffusion. It rises to the top plate
of C_C through one via stack, and a Metal3 plate on VSS lies between that
rise and the gate lines of XIPN, XINN and XSAN. Every switched gate line
leaves the front end sideways, one to each side.

Routing
-------

Each pin of the PMOS row drops to its track on Metal2 and each pin of the
NMOS row rises to it on Metal4, so the two rows never compete for a column.
Tracks are packed left to right, except in the comparators. A comparator is
placed mirror-symmetric about its own axis, with the P side of every stage
left of it and the N side right of it. first_n and first_p take fixed tracks
between the VSS and VDD tracks and swap tracks at the axis, so each sees the
same neighbours over the same length.

The second stage and latch are not routed through the channel. A gate or
drain shared by an NMOS and the PMOS under it is one Metal1 column across a
gap of 2.6 um, neighbours in a row that share a node (second_p,
second_tail, hold_top, hold_n_top, output_top, spare_top) are joined by a
Metal1 jumper across their diffusions, and the remaining nets run on Metal2
beside the pins or on three lines in the gap. set_n and reset_n swap levels
at the axis, and Q and spare join their NMOS drains on the lowest gap line
outside them. first_p and first_n run beside the NMOS gates of their own
side, so every gate line on one side needs its mirror on the other (the
spare gate is there for that), and the VSS tap after each comparator stands
2 um off the first_n feed, which otherwise ran beside its riser. The inputs
first_p and first_n come down from the main channel on Metal2 through the
VSS rail.

The ports, OUTP, OUTN and PA are labelled in the top cell:

.. list-table::
   :header-rows: 1

   * - Labels
     - Metal
   * - VDD, VSS, PIP, PIPB, PIN, PINB, DA, DB
     - Metal1
   * - CMP
     - Metal2
   * - INP, INN, IB, VTHP, VTHN, PS, PSB, PC, PCB, PR, PRB, CMPB, OUTP, OUTN
     - Metal3 (their track)
   * - PA
     - TopMetal1

Finger count
------------

Magic extracts every drawn finger as a device of its own, and each whole
circuit run evaluates every one of them at every Newton iteration. The large
devices are therefore drawn in as few fingers as their matching, their gate
resistance and the kit's model allow.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Fingers, before
     - Fingers, now
     - Extracted devices
   * - XMSP, XMSN, XMRP, XMRN, both comparators
     - 24 / 0.75
     - 6
     - 2
     - 48 to 16
   * - XMFP, XMFN
     - 20 / 0.25
     - 4
     - 2
     - 8 to 4
   * - XRPN, XRNN
     - 72 / 0.13
     - 6
     - 3
     - 12 to 6
   * - XRPP, XRNP
     - 4 / 0.13
     - 2
     - 1
     - 4 to 2
   * - XMCP, XMCN
     - 100 / 1
     - 10
     - 10
     - 20

The extracted core (``signoff extract signoff/core.toml core``) holds 142
MOS devices, against 186 before.

The gate of each reset finger is contacted at one end only. At the kit's
GatPoly sheet resistance of 7 ohm (libs.tech/parasitics/itf/sg13g2_typ.itf),
a 24 um finger of 0.13 um is 185 squares, or 1.3 kOhm. A scratch ngspice AC
run of one 12 um finger at ss, 85 C with its gate at 1.08 V gave 22.9 fF, so
a 24 um finger has about 46 fF, and its far end lags by about RC/2 = 30 ps.
That is a fifth of the 150 to 180 ps rising PR edge (doc/phases.rst). Two
36 um fingers would lag by 66 ps, which we did not accept. The extraction
holds capacitance only, so no bench sees this lag.

The follower current sources were first drawn as two 50 um fingers. In
``signoff sim signoff/norcel.toml decision --corner tt --at stimulus=1 --at
mchips=64 --samples 0`` DA then stayed low with OUTP - OUTN at 17.19 mV, and
the supply power fell from 0.166 to 0.051 mW. The kit's PMOS model loses
current density past about 13 um a finger. In scratch operating-point runs
at tt, against 10 um fingers, 14 um gave 1.0 to 1.4 % less current a micron
at L = 0.25 to 1 um, 20 um gave 12 to 28 % less, and one 50 um finger at
L = 1 um gave 83 % less. The current sources therefore keep the diodes'
10 um fingers, and the input pairs' 12 um fingers stay inside the range
(0.4 % below 10 um at L = 0.75 um). The NMOS model shows no such drop up to
50 um. It gives 16 % more current a micron in a 24 um finger than in a 12 um
one (tt, L = 0.13 um), so the reset switches simulate stronger than in six
fingers. The phases bench's reset residual was not rerun on this layout.

Each input pair is still placed ABBA, but its outer device is now two single
fingers and its inner device one two-finger device, and the input stage is
narrower than the first_p and first_n feeds from the second stage. The
redraw moved comparator A's own offset by -0.25 mV at tt and ff_hot
(doc/comparator.rst). In scratch variants the order of the outer and inner
devices moved it by up to 0.16 mV and a 12 um deep NMOS row by at most
0.06 mV. The cause was not found.

The cost was measured on a ten-chip cut of the tt decision run: a copy of
the run folder of ``signoff sim signoff/norcel.toml decision --corner tt
--at stimulus=1 --at mchips=64 --samples 0``, stopped 0.3 ns into chip 12,
run on one thread with the extracted core swapped in. This harness is a
scratch tool, not a project command. Base and new runs alternated on a
machine running other simulations beside them.

.. list-table::
   :header-rows: 1

   * - Core
     - MOS devices
     - Newton iterations, ordinary chip
     - Time points, ordinary chip
     - ngspice CPU seconds, 12 chips
   * - Previous (six-finger pairs)
     - 186
     - 696
     - 175.1
     - 45.3, 45.7
   * - This layout
     - 142
     - 692
     - 174.0
     - 35.1, 31.4

The iterations and time points hardly move, so the saving is in the cost of
each iteration. The two pairs gave 22 and 31 % less CPU time, more than the
13 % of the whole circuit's 334 PSP devices that were removed (44). The new
runs differ from each other by 11 % under this load, so we take the saving
as about a quarter, to be confirmed by the CPU table of a CI run.

Results
-------

Figures come from the extracted layout unless a column says schematic.
``signoff run signoff/core.toml --only drc,lvs,pex`` passed with no DRC
error and an LVS match of all devices and ports, and gave the area of
64,131 um2 (285.8 by 224.4 um, 60,701 um2 before). The NMOS row is 12 um
deeper. With tests/faults/load_column_on_outn.patch applied to a copy of the
project, ``make layout`` and ``signoff run signoff/core.toml --only lvs``
failed as they must (XCLP1 at 4945 um2 of MIM against 6593 um2, 12 units of
C_L+ against 20 of C_L-), last checked on this layout. The whole ``signoff
run signoff/core.toml`` was not run on this layout. LVS needed no change to
the schematic.

``signoff sim signoff/norcel.toml decision --corner tt --at stimulus=1 --at
mchips=64 --samples 0`` (the whole circuit, with the bias and the phase
generator on the schematic) decided correctly on this layout, with DA high,
DB low, both_high = 0, OUTP - OUTN at 61.95 mV (61.98 mV on the previous
core) and 0.166 mW. It took 280 ngspice CPU seconds while a second simulation
ran beside it. The previous core took 293 on an idle machine, so the two
times do not measure the saving, which the ten-chip runs above do.

Wiring capacitance was read with ``signoff extract signoff/core.toml core``
and ``python3 layout/wiring.py``, which sums every extracted capacitor on a
net, to ground and to other nets alike, here on the layout with the
fingers above. The schematic estimates were removed from
circuit/correlator.sp when the core was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Removed estimate (fF)
     - Extracted (fF)
   * - OUTP
     - 40
     - 167.7
   * - OUTN
     - 40
     - 145.8
   * - PA (plate A)
     - 5
     - 3.49
   * - PB (plate B)
     - 8
     - 14.0
   * - SFP
     - 3
     - 37.0
   * - SFN
     - 3
     - 25.8

About two thirds of the load wiring goes to VSS, most of it the fringe of
each unit's top plate to its own bottom plate. The wiring adds about 1.5 % to
each 10 pF load, and the two loads differ by 22 fF, or 0.2 % (18 fF before
the fingers were cut). In 3 fingers the drains of the reset switches put
19.0 pm2 of junction on each load, against 14.8 pm2 in 6.

.. list-table:: Coupling of plate A to the steering lines
   :header-rows: 1

   * - Line
     - Coupling (fF)
   * - PIP
     - 0.0507
   * - PIPB
     - 0.0524
   * - PIN
     - 0.0507
   * - PINB
     - 0.0524
   * - PIP side (PIP and PIPB)
     - 0.1031
   * - PIN side (PIN and PINB)
     - 0.1031
   * - Difference
     - 0.0000 (limit 0.5)

Plate A couples 0.27 fF to each of OUTP and OUTN and 0.12 fF to each of PS
and PSB (same command).

Plate A's 3.5 fF lowers the leak factor only slightly. With
a = C_L / (C_L + C_C + C_pA), C_C = 50 fF and the loads' own wiring included,
a^63 is 0.72 against 0.73 with no plate parasitic. What the parasitic mainly
moves is the loads' common mode. ``python3 layout/common_mode.py`` reads both
loads just before the decision from the run folders of the signoff run and
of ``signoff sim signoff/norcel.toml decision --corner ss_cold,ff_hot --at
stimulus=1 --at mchips=64 --samples 0``, which runs the schematic core. Both
used the solver options that norcel.toml held at the time (reltol=1e-3
method=gear trtol=3, now trtol=2), and neither was repeated after the
fingers were cut.

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic OUTP - OUTN (mV)
     - Schematic common mode (mV)
     - Extracted OUTP - OUTN (mV)
     - Extracted common mode (mV)
     - Extracted wrong
   * - ss_cold, in phase
     - 55.85
     - 20.27
     - 62.55
     - 31.56
     - 0
   * - ff_hot, in phase
     - 55.66
     - 20.76
     - 59.95
     - 29.67
     - 0
   * - ss_cold, offset 1
     - not run
     - not run
     - -1.80
     - 31.96
     - 0
   * - ff_hot, offset 1
     - not run
     - not run
     - -2.04
     - 29.91
     - 0

The extracted core ends a period 9 to 11 mV higher in common mode than the
schematic, about 3 mV per fF of plate A, and its in-phase output is 4.3 to
6.7 mV larger. The reference common mode of the decision and linearity
benches was chosen on the schematic at 36 mV. It is now recentred on the
extracted core's typical end-of-period level, 30.7 mV in the anti-phase tt
run below, as VTHP = 43 mV and VTHN = 19 mV, with V_th still 24 mV. The
threshold bench and the comparator bench keep their reference at 36 mV,
within the common-mode range over which the comparator bench holds the
threshold (doc/comparator.rst).

Comparator B only has to stay low in core_decision, so we also ran the
anti-phase stream on the extracted core with ``signoff sim signoff/core.toml
decision --corner ss_cold,tt --at stimulus=2``. DB rose with OUTP - OUTN at
-61.86 mV (ss_cold) and -61.66 mV (tt), and DA stayed low.

Before the fingers were cut, the whole ``signoff run signoff/core.toml``,
with its four decision runs, DRC, LVS, extraction and the fault, took 8.8 CPU
minutes (user and system
time), about 2.1 CPU minutes a decision run. The two schematic runs above
took 3.3 CPU minutes, 1.7 a run. Both are over the 1.2 CPU minutes that the
budget allows a decision run.

Comparator A was also cut from the extracted netlist, with its capacitance
to nets outside it lumped to VSS, and run in a scratch copy of
bench/comparator.sp at ss_cold (reltol = 1e-4, gear). It decided in 1.64 ns
at 5 mV overdrive against 1.36 ns on the schematic, while CMP lasts 1.49 ns
at ss_cold, so a decision that close to the threshold may not latch there.
Its offset read -0.09 mV against 0.13 mV on the schematic, and its threshold
agreed within 0.05 mV. This scratch run is not a project command, and the
budget miss stands in signoff/pending.

Shares through PIP and PIN
--------------------------

The model's shares run (model/shares.sp through model/blocks.py) gave
transfers of 1.108 for the share through PIP and 1.056 through PIN on the
extracted core at tt (``signoff sim signoff/norcel.toml model --corner tt
--samples 0``). We reran the same shares deck from Python with the
statics of that run held fixed, on the schematic core and on edited copies of
the extracted netlist, all at tt:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Through PIP
     - Through PIN
   * - Extracted
     - 1.1083
     - 1.0561
   * - Schematic
     - 0.9987
     - 1.0018
   * - Extracted, no capacitor between two signal nets
     - 0.9739
     - 0.9781
   * - Extracted, no capacitor on plate A or plate B
     - 0.9592
     - 0.9665
   * - Extracted, no capacitor on OUTP or OUTN
     - 1.1239
     - 1.1245
   * - Extracted, no capacitor from OUTP or OUTN to plate A, plate B or SFP
     - 1.1113
     - 1.1199
   * - Extracted, those couplings made equal on both loads
     - 1.1082
     - 1.0509
   * - Extracted, one more ordinary chip before the frame chip
     - 1.1079
     - 1.1041
   * - Schematic, one more ordinary chip before the frame chip
     - 0.9987
     - 0.9912

The two halves of the front end are not the cause. With the loads'
couplings to the plates made exactly equal the difference stays, and with one
more ordinary chip in the stimulus it falls to 0.4 %. The shares run reads
the last load just ahead of CMP in the frame chip, while every other reading
is taken where PC rises. At those two points plates A and B sit at different
levels, and they reach the loads through about 0.27 fF (plate A) and 0.22 to
0.30 fF (plate B) of coupling, which the read of the share through PIN, and
not the one through PIP, picks up. The measurement in model/blocks.py must
read every share at the same phase, for example with one more ordinary chip
before the frame chip. The remaining excess of both transfers over 1 comes
from the plates' couplings to the follower nodes (the second and third rows
above), which the model takes as measured.

The one coupling that differs between the halves is that of plate B, 0.300 fF
to OUTP against 0.224 fF to OUTN, with 0.150 against 0.051 fF from SFP. Made
equal, they move the difference by 0.005, so we did not redraw them.

Design failures
---------------

- The first core had its comparators routed through the channel of the
  strip like every other block. Their second-stage and latch nodes carried 6 to
  28 fF of wiring each (set_n 26 fF), the second stage did not resolve
  before CMP fell at ss_cold, and DA stayed low with 58 mV in phase
  (``signoff sim signoff/core.toml decision --corner ss_cold --at stimulus=1``).
  We moved the second stage and latch into the column block below the VSS
  rail, which brought set_n to 5.8 fF and hold_n to 8 fF, and DA rises.
- In the packed channel first_n ran beside PS and PSB (5 fF to each) and
  first_n and first_p met the tails and CMPB over different lengths, which
  shifted the comparator's threshold. We kept the correlator's switched
  lines out of the comparators and placed and routed each comparator
  mirror-symmetric with twisted pairs. first_n and first_p now carry
  23.3 and 23.2 fF, and their couplings to each neighbour differ by at most
  0.25 fF.
- Plate A coupled 0.63 fF to OUTN against 0.28 fF to OUTP while the OUTN bus
  ran 1 um above C_C. We raised the array by 8 um, and the two now differ by
  0.01 fF.
- Two ntap1 taps in one follower well came closer than the 1.5 um nBuLay
  spacing (NBL.b). Each well now has one tap.
