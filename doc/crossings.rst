Crossings
=========

The three corners of the locked limits pair slow transistors with a low
supply, cold and worst-case passives (ss_cold), and fast transistors with a
high supply, heat and best-case passives (ff_hot). A block can also fail where
the specification's ranges combine the other way. We ran each block's
shortest bench once at the crossings below, outside CI. Every figure here
comes from the schematic.

bench/crossings.toml includes the locked limits, adds the crossing corners
and lists the block benches with the [spice] options of signoff/norcel.toml.
``make crossings`` runs all of them. It sits outside signoff/, so CI never
runs it.

=============  =======  ======  ===========  ================
Corner         Process  Supply  Temperature  Resistors and
                                             capacitors
=============  =======  ======  ===========  ================
ss_cold_high   ss       1.32 V  -40 C        wcs
ff_hot_low     ff       1.08 V  85 C         bcs
ss_cold_bcs    ss       1.08 V  -40 C        bcs
ff_hot_wcs     ff       1.32 V  85 C         wcs
ff_cold_high   ff       1.32 V  -40 C        bcs
ss_hot_low     ss       1.08 V  85 C         wcs
sf_cold        sf       1.08 V  -40 C        typical
sf_hot         sf       1.08 V  85 C         typical
fs_cold        fs       1.08 V  -40 C        typical
fs_hot         fs       1.08 V  85 C         typical
=============  =======  ======  ===========  ================

The budgets are those of the architecture's block table: IB within 20 % of
10 uA, a start-up branch below 1 % of IB once the loop runs, a comparator
threshold within 10 % of V_th over the loads' common-mode range and a
decision within 1.5 ns at 5 mV overdrive, and for the phase generator a
non-overlap of at least 0.3 ns and edges of at most 150 ps.

Bias
----

Command: ``signoff sim bench/crossings.toml bias --corner CORNERS``, where
CORNERS is the list of the ten corners above, separated by commas (the
CROSSINGS variable of the Makefile), run on the present bias (XM1, XM2 and
XM5 four times the area of the first cut, doc/bias.rst).
IB and the bias supply current are means over 35 to 40 us after a 10 us
supply ramp, and the pull-up current is that of XMS1A at 40 us.

============  ==================  ===================  =============
Corner        IB                  Bias supply current  Pull-up
============  ==================  ===================  =============
ss_cold_high  8.31 uA (-16.9 %)   8.39 uA              0.070 uA
ff_hot_low    11.63 uA (+16.3 %)  11.89 uA             0.26 uA
ss_cold_bcs   10.98 uA (+9.8 %)   10.93 uA             0.0004 uA
ff_hot_wcs    8.86 uA (-11.4 %)   9.41 uA              0.53 uA
ff_cold_high  11.44 uA (+14.4 %)  11.88 uA             0.40 uA
ss_hot_low    8.36 uA (-16.4 %)   8.41 uA              0.055 uA
sf_cold       9.52 uA (-4.8 %)    9.52 uA              0.026 uA
sf_hot        9.67 uA (-3.3 %)    9.80 uA              0.13 uA
fs_cold       9.62 uA (-3.8 %)    9.63 uA              0.033 uA
fs_hot        9.80 uA (-2.0 %)    9.94 uA              0.14 uA
============  ==================  ===================  =============

Every crossing lies inside the 20 % budget, between 8.31 and 11.63 uA,
within the extremes of the locked corners (8.21 and 11.75 uA in
doc/bias.rst). IB follows the rsil corner rather than the transistors: ss
with best-case resistors gives 10.98 uA and ff with worst-case resistors
8.86 uA. The pull-up draws the most at ff_hot_wcs (0.53 uA). It takes
supply current only and does not reach IB.

Start-up
--------

Command: ``signoff sim bench/crossings.toml startup --corner CORNERS``, on
the present bias. The startup row of the locked limits sets the temperature
to -40 and 85 C, so each crossing ran at both, and the sf and fs corners at
-40 and 85 C each ran twice with the same result.

============  ==================  ==================  ================
Corner        settle_error_pct    ib_final_ua         Start-up branch
              at -40 C / 85 C     at -40 C / 85 C     (% of IB, worst)
============  ==================  ==================  ================
ss_cold_high  7.9e-8 / 9.2e-8     8.31 / 8.45         1.2e-8
ff_hot_low    7.3e-8 / 1.5e-7     11.33 / 11.63       1.7e-5
ss_cold_bcs   6.6e-8 / 1.5e-7     10.98 / 11.18       1.2e-9
ff_hot_wcs    2.4e-7 / 3.7e-7     8.54 / 8.86         3.9e-4
ff_cold_high  2.9e-7 / 1.9e-7     11.44 / 11.75       4.0e-5
ss_hot_low    1.1e-7 / 2.1e-7     8.21 / 8.36         4.9e-9
sf            9.3e-8 / 1.0e-7     9.52 / 9.67         4.3e-8
fs            4.7e-8 / 8.5e-8     9.62 / 9.80         3.3e-6
============  ==================  ==================  ================

The row (at most 10 %) holds at every crossing, with 3.7e-7 % at worst.

Comparator
----------

Command: ``signoff sim bench/crossings.toml comparator --corner CORNERS -j 2``.
The bench is described in doc/comparator.rst. The threshold range covers the
signal common modes of 0 to 120 mV with the reference at 36 mV. The table
below was run on the schematic before the second stage was widened to 6 um,
the SR latch was skewed for its power-up state and Q was driven by
NOR(hold_n, reset), and it has not been rerun since. The extracted
comparator's figures at every crossing, for attempt 1 of doc/comparator.rst,
are in doc/records/comparator.csv.

============  ===============  ===========  ======  =====  ======
Corner        Threshold range  Worst error  Offset  Delay  Supply
============  ===============  ===========  ======  =====  ======
ss_cold_high  22.34 to 23.33   6.9 %        0.09    0.90   69.4
ff_hot_low    22.45 to 23.46   6.5 %        -0.08   1.14   44.1
ss_cold_bcs   22.43 to 23.20   6.5 %        -0.11   1.36   39.3
ff_hot_wcs    22.37 to 23.62   6.8 %        0.12    0.84   69.4
ff_cold_high  22.05 to 23.28   8.1 %        0.10    0.74   82.8
ss_hot_low    22.94 to 23.44   4.4 %        0.18    1.55   33.5
sf_cold       22.17 to 24.17   7.6 %        -0.12   1.25   47.7
sf_hot        22.21 to 24.23   7.5 %        -0.07   1.38   41.2
fs_cold       22.41 to 23.43   6.6 %        -0.12   1.15   41.9
fs_hot        22.69 to 23.45   5.5 %        -0.10   1.31   35.9
============  ===============  ===========  ======  =====  ======

Thresholds and offsets are in mV, the delay (the worse of rise and fall) in
ns, and the supply (one evaluation every chip) in uA. Every crossing meets
the threshold budget, with 8.1 % at worst (ff_cold_high, 120 mV).

The decision misses its 1.5 ns budget at ss_hot_low, where the falling
decision takes 1.55 ns (rising 1.37 ns). We list it and did not mend it.

- The decision still completes, because CMP lasts 2.55 ns at ss, 1.08 V and
  85 C (below).
- In a scratch run at ss_hot_low, the second stage fired 1.14 ns after CMP
  and the SR latch and output driver took the other 0.43 ns. A fall needs one
  NOR stage more than a rise. Doubling the output NMOS and the PMOS of the NOR
  that drives it gained only 0.08 ns (1.49 ns), too little to be worth a
  change to a block that is being drawn.
- A faster first stage needs wider tails, which raise the offset, and the
  offset sigma is already at its budget at ff_hot (doc/margins.rst).

The decision is fastest at ff_cold_high (0.74 ns), which is also where CMP is
shortest. CMP lasted 1.19 ns there with an earlier cut of the phase
generator and lasts 0.86 ns with the final one (below), so it still fits,
with 0.12 ns to spare.

``make comparator-records`` now measures comparator A cut from the extracted
core at every crossing (doc/comparator.rst, doc/records/comparator.csv). The
decision at 5 mV overdrive takes at most 1.38 ns at every crossing except
ss_hot_low, where it takes 1.58 ns (1.94 ns at 1 mV), so the 1.5 ns budget
is still missed there. Both latches come up low at every crossing with the
1 ns and the 10 us supply ramp (doc/records/comparator_powerup.csv).

Phase generator
---------------

The phase generator of doc/phases.rst (frame chip from the clock edges, 72u
reset NMOS in its bench, phases ended by the clock and one long-PMOS
inverter a dead time, PSB three gates behind PS, the PR driver's PMOS in
fingers, commit 8c9fd3c) was run with
``signoff sim bench/crossings.toml phases --corner CORNERS,tt,ss_cold,ff_hot --at mchips=64,128 -j 5``,
with the [spice] options of signoff/norcel.toml (reltol = 1e-3, gear,
trtol = 2). bench/crossings.toml runs bench/phases.py after the deck. Each
run covers both ends of the duty-cycle range (45 and 55 %) and a generator
whose PR overruns its chip, and each figure is the worst of the two clocks.
The columns are those of the results table of doc/phases.rst, which holds
tt, ss_cold and ff_hot from the same command.

============ ==== ====== ======= ====== ======== ===== ======= ====== ======= ======
Corner       Rate Gap ns Edge ps CMP ns CMP fall PR ns r       PI0 ns Overrun Errors
============ ==== ====== ======= ====== ======== ===== ======= ====== ======= ======
ss_cold_high 64   0.437  81      6.56   0.35     1.35  4.5e-07 4.21   0       0
ss_cold_high 128  0.436  82      3.04   0.35     1.35  3.2e-07 0.70   0       0
ff_hot_low   64   0.590  115     6.40   0.36     1.13  1.3e-04 4.05   0       0
ff_hot_low   128  0.590  116     2.88   0.36     1.12  1.3e-04 0.53   0       0
ss_cold_bcs  64   0.694  118     6.27   0.56     2.04  8.1e-06 2.68   0       0
ss_cold_bcs  128  void                                                0       14
ff_hot_wcs   64   0.436  95      6.57   0.27     0.94  5.3e-04 4.70   0       0
ff_hot_wcs   128  0.436  88      3.06   0.27     0.94  6.4e-04 1.18   0       0
ff_cold_high 64   0.356  73      6.65   0.25     0.73  1.5e-04 5.16   0       0
ff_cold_high 128  0.356  69      3.13   0.25     0.73  2.5e-04 1.64   0       0
ss_hot_low   64   0.826  152     6.14   0.56     2.27  9.0e-06 2.14   0       0
ss_hot_low   128  void                                                0       14
sf_cold      64   0.585  112     6.39   0.44     1.72  1.6e-06 3.42   0       0
sf_cold      128  void                                                0       7
sf_hot       64   0.683  132     6.30   0.44     1.66  7.8e-06 3.22   0       0
sf_hot       128  void                                                0       7
fs_cold      64   0.602  110     6.37   0.46     1.52  2.9e-06 3.54   0       0
fs_cold      128  void                                                0       7
fs_hot       64   0.707  138     6.27   0.46     1.51  1.5e-05 3.28   0       0
fs_hot       128  void                                                0       7
============ ==== ====== ======= ====== ======== ===== ======= ====== ======= ======

The smallest non-overlap of any run is 0.356 ns at ff_cold_high (PC to PS).
No run had a steering, frame, sequence or overrun error at 64 Mchip/s, and
the overrun generator recovered within one chip in every run at both rates.

Against the cut with PSB one gate behind PS and single-finger PR drivers
(recorded in this table before, with the same command at -j 2), the PR edge
is faster and the residual r smaller at every crossing (176 to 118 ps at
ss_cold_bcs), and the slowest edge is now the rising PC edge. The dead time
to PC now starts two gates later, from the PSB lag, so the non-overlap is
10 to 25 ps narrower and PI of chip 0 at 128 Mchip/s 0.04 ns shorter
(0.53 ns at ff_hot_low, 0.70 ns at ss_cold_high).

Misses:

- The rising PC edge takes 152 ps at ss_hot_low with the 55 % clock, just
  above 150 ps. The cancel NAND that drives it takes the slow ramp of the
  dead-time inverter, and a PC driver of 3u / 6u against 2u / 4u gained
  about 1 ps there. Every other line of every run stays within 138 ps.
- At 128 Mchip/s PI of chip 0 is lost in the frame chips of ss_cold_bcs and
  ss_hot_low with both clocks and of sf_cold, sf_hot, fs_cold and fs_hot with
  the 55 % clock, so those runs report missing. With the 45 % clock it lasts
  0.55 to 0.85 ns at sf and fs in the earlier cut. It lasts 0.53 to
  0.70 ns at ff_hot_low and ss_cold_high, against about 1 ns. In every case the frame ends at the next
  rising edge and the following chips are ordinary.
- CMP at 128 Mchip/s, read from the traces of the earlier cut where the run
  reports missing, lasts at least 2.67 ns (ss_hot_low, 45 % clock), 2.79 ns at ss_cold_bcs and
  2.79 to 2.90 ns at sf and fs, against the 1.85 ns decision estimate at
  5 mV plus 1 ns (2.85 ns) at ss, 1.08 V, 85 C. At 64 Mchip/s CMP lasts at
  least 6.14 ns.
- The latest end of CMP over every run is 0.56 ns after the falling clock
  edge (ss_hot_low at both rates).
