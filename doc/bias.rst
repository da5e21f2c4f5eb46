Bias
====

The bias is a K = 4 beta multiplier in weak inversion with an rsil loop
resistor. Its output is an NMOS drain that sinks IB = 10 uA from the
correlator's PMOS diode, which mirrors it five times into each source
follower. Every figure below comes from the schematic (circuit/bias.sp) with
the real correlator as its load. bench/bias.sp and bench/startup.sp now load
the bias with the whole core (extracted in the startup row), every control
line idle. The load is the same diode, so IB does not depend on it, but the
tables below predate that change and were not rerun. The startup row of the
CI run gives IB on the new load (doc/verification.rst).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IB
     - output
     - Sinks 10 uA. The port sits one PMOS Vsg below VDD (0.58 to 0.94 V over
       the corners).

Design
------

The loop runs at 5 uA in each branch. XM1 and XM2 (four times wider) share
the gate VGN, and XM2's source sits on the loop resistor R. With the bulk of
XM2 at VSS the weak-inversion relation gives a drop of U_T ln 4 across R,
independent of the slope factor n. The simulated drop is about 13 % above
that (40.7 mV at tt and 27 C), and R is 8.42 kOhm. The rsil temperature
coefficient of +3100 ppm/K nearly cancels the PTAT drop, and IB moves by at
most 1.6 % from -40 to 85 C at any corner.

The output is a copy of XM2 at twice its width over half its resistor, so
IB = 2 V(NR) / R. It does not depend on the diode XM1, whose drain is only VGN
above VSS (0.12 V at ff_hot and 85 C, near the edge of saturation).

The kit's lv_nmos is halo doped. In a DC sweep of one device at tt its drain
current rises by about 25 % between 0.2 and 0.6 V of drain voltage at
L = 2 um, and still by 14 % at L = 8 um. Every NMOS drain that must match XM1
is therefore cascoded. XM1B is stacked on XM1 and sets VCN about one Vgs above
VGN (VCN is 0.32 to 0.69 V over the corners), and the cascodes XM2C and XM5C
hold the drains of XM2 and XM5 at the same voltage. The PMOS mirror uses
self-cascode pairs, which keep XM3 and XM4 matched although their drains sit
at VGP and VCN.

We run the loop at half of IB so that the bias draws about 10 uA of its own
(8.2 to 11.8 uA over the corners), well inside the 20 uA budget. The
architecture planned 4.7 kOhm for a 10 uA loop with n U_T ln 4 = 47 mV. The
body effect removes n from the drop, and the loop current is halved, so the
loop resistor is 8.42 kOhm and the output resistor 4.21 kOhm.

IB must stay within 20 % of 10 uA over the corners, temperature and
mismatch. The rsil sheet corners alone move it by -14 and +14 %, and the
transistors add about 4 % at each end (ss_cold and ff_hot lie 43 % apart
without mismatch), so mismatch may take only about 1.5 % at either end.
The offset between XM1 and XM2 enters the drop directly, and at -40 C the
drop is only 31 mV, so XM1, XM2 and XM5 are twice as wide and twice as long
as in the first cut (80 um2 for XM1). The loop resistor's length then
centres IB between the lowest ss_cold sample and the highest ff_hot one
(Matching, below).

Start-up
--------

At the zero-current state VCN is at VSS, so the weak pull-up XMS1A and XMS1B
drives SU to VDD and the injector XMS3 draws current from the PMOS diode node
VGP into the XM1B and XM1 stack. The loop then regenerates. Once VGN rises,
XMS2 pulls SU below 1.3 mV while VCN sits at least 0.3 V higher, so XMS3 is
off by far more than a threshold. The pull-up has its gate on VCN and draws
at most 0.50 uA once the loop runs at the locked corners (ff_hot, 85 C), and
0.53 uA at the ff_hot_wcs crossing (doc/crossings.rst).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - XM3A, XM4A
     - 8/2 um, 2 fingers
     - 5 uA at about 0.5 V Vsg
   * - XM3B, XM4B
     - 16/0.5 um, 4 fingers
     - Eight times the W/L of the upper device, so it holds the upper drain
   * - XM1
     - 80/1 um, 16 fingers
     - Weak inversion at 5 uA, and 80 um2 against the offset to XM2
   * - XM1B
     - 10/0.5 um, 2 fingers
     - Sets VCN one Vgs above VGN
   * - XM2, XM2C
     - 4 times XM1 and XM1B
     - K = 4, drain of XM2 near VGN
   * - XM5, XM5C
     - 2 times XM2 and XM2C
     - IB = 2 times the loop current at equal drain voltages
   * - XR1 to XR4
     - rsil 1/100.8 um, 2 bends, 2.10 kOhm each
     - Loop resistor, 8.42 kOhm, its length set to centre IB
   * - XR5, XR6
     - Same units
     - Half the loop resistor under XM5
   * - XMS1A, XMS1B
     - 0.15/4 um each
     - Starts the loop within about 0.2 us of a fast supply edge, and draws
       under 0.5 uA once it runs
   * - XMS2
     - 10/0.5 um, 2 fingers
     - A quarter of XM1, overrides the pull-up by a wide margin
   * - XMS3
     - 1/0.5 um
     - Injector

Results
-------

IB and the bias's own supply current were measured by
``signoff sim signoff/norcel.toml bias --corner CORNER --at temp=-40,27,85``
for each corner, with the bias of circuit/bias.sp as it now stands. Both are
means over 35 to 40 us of a transient that ramps the supply in 10 us. The
same runs give the node voltages and the pull-up current quoted above.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB at -40 C
     - IB at 27 C
     - IB at 85 C
     - Bias supply current
   * - tt
     - 9.65 uA (-3.5 %)
     - 9.70 uA (-3.0 %)
     - 9.79 uA (-2.1 %)
     - 9.75 to 10.02 uA
   * - ss_cold
     - 8.21 uA (-17.9 %)
     - 8.29 uA (-17.1 %)
     - 8.36 uA (-16.4 %)
     - 8.18 to 8.41 uA
   * - ff_hot
     - 11.44 uA (+14.4 %)
     - 11.48 uA (+14.8 %)
     - 11.75 uA (+17.5 %)
     - 11.88 to 12.28 uA

The first cut gave 9.81 to 9.86 uA at tt, 8.22 to 8.35 uA at ss_cold and
11.67 to 11.75 uA at ff_hot, so the follower current, five times IB, moves
by at most 1.6 %. The spread is set by the rsil sheet corners (6.02 to
7.98 ohm/sq, -14 to +14 %), with about 4 % more at each end from the drop
across R.

The start-up row was measured by
``signoff sim signoff/norcel.toml startup --corner tt,ss_cold,ff_hot``, with
the bias loaded by the extracted core. The figure is the error of IB at
15 us against its mean over the last microsecond of a 30 us run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - settle_error_pct
     - ib_final_ua
     - startup_branch_pct
   * - tt
     - -40 C
     - 3.2e-8
     - 9.65
     - 1.7e-16
   * - tt
     - 85 C
     - 2.2e-8
     - 9.79
     - 6.2e-7
   * - ss_cold
     - -40 C
     - 2.1e-8
     - 8.21
     - 1.1e-16
   * - ss_cold
     - 85 C
     - 3.6e-8
     - 8.36
     - 4.9e-9
   * - ff_hot
     - -40 C
     - 3.3e-8
     - 11.44
     - 8.1e-13
   * - ff_hot
     - 85 C
     - 5.1e-8
     - 11.75
     - 4.0e-5

After a supply edge of 1 ns the loop takes longer to start with the larger
XM1, XM2 and XM5: IB reaches 90 % of its final value 299 ns after the edge
at ss_cold (227 ns in the first cut) and 64 and 92 ns at tt and ff_hot, in a
scratch deck that loads the bias with the core as the bias bench does. The
whole-circuit benches and the model's block runs start their clock 392 ns
after the edge, so the followers run at full current from the first chip.

Matching
--------

IB was run over 30 fixed-seed mismatch samples with
``signoff sim bench/margins.toml bias --corner CORNERS --samples 30`` on each
candidate (schematic bias and core). The first cut left the 8 to 12 uA band
in 7 of 30 samples at ss_cold and 4 at ff_hot (doc/margins.rst).

==============================================  ==================  ==================  ================
Candidate                                       ss_cold, 30         ff_hot, 30          Start at ss_cold
==============================================  ==================  ==================  ================
First cut                                       7.87 to 8.66 uA     11.47 to 12.11 uA   227 ns
A: XM1, XM2, XM5 and XM3A, XM4A four times      7.97 to 8.37 uA     11.51 to 11.85 uA   350 ns
the area, same W/L
B: A with a four times wider injector XMS3      not run             not run             345 ns
C: A with XM3A and XM4A as in the first cut     7.98 to 8.40 uA     11.51 to 11.87 uA   299 ns
D: C with the resistor units 0.7 % shorter      8.03 to 8.46 uA     11.59 to 11.95 uA   299 ns
==============================================  ==================  ==================  ================

A halved the sigma (0.111 uA at ss_cold against 0.216), but the extremes of
the 30 samples still lay 1.486 apart against the band's 1.5, and the larger
PMOS mirror slowed the start by half. A wider injector did not help, so the
loop itself is slower, and C went back to the first cut's PMOS mirror, whose
share of the offset is small. D centres C: over the 30 samples IB runs from
9.54 to 9.92 uA at tt (mean 9.69 uA, sigma 0.106 uA), 8.03 to 8.46 uA at
ss_cold (8.19 uA, 0.120 uA) and 11.59 to 11.95 uA at ff_hot (11.73 uA,
0.095 uA). The band holds at every sample, with 0.4 % to spare at each end.
The ten crossings of bench/crossings.toml give 8.31 to 11.63 uA without
mismatch (doc/crossings.rst).

Planted fault
-------------

tests/faults/startup_disconnected.patch moves the injector's drain to a
misspelt net, so the start-up branch no longer reaches the loop. It was
applied to a copy of the project and the startup bench was run at every
corner on the first cut, and at ss_cold on the present bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_pct at -40 C
     - settle_error_pct at 85 C
   * - tt (first cut)
     - 6.7e-7
     - 2.1e-5
   * - ss_cold (first cut)
     - 99.9 (fails)
     - 2.7e-5
   * - ff_hot (first cut)
     - 6.8e-6
     - 1.7e-5
   * - ss_cold
     - 100 (fails)
     - 2.8e-5

The fault is caught at ss_cold and -40 C only. There IB stays near 1 nA
through 15 us. At 85 C, and at -40 C at tt and ff_hot, leakage starts the
loop within the ramp, so the injector is not needed there.

Design notes
------------

* An uncascoded first draft with a 9.3 kOhm resistor and a plain 1:2 mirror
  from XM1 gave 16.7 uA at tt and 11.4 to 23.2 uA over the corners and
  temperatures, in runs with a two-diode stand-in for the correlator. The
  cause was the halo NMOS's drain dependence, because XM2 and the output sat
  0.3 to 0.7 V higher than XM1. The cascodes and the output copied from XM2
  fixed it.
* A pull-up with its gate at VSS drew 0.15 to 0.53 uA for good in the same
  stand-in runs, which is up to 4.5 % of IB. Moving its gate to VCN and
  stacking two long devices brought it below 0.05 uA.
* With that pull-up (two 0.15/40 um devices) the bias needed about 1.1 us to
  start after a 1 ns supply edge at ss_cold and -40 C, so the first whole
  ss_cold decision run summed a period with the followers still off for its
  first 60 chips. The slow start passed the startup row, whose supply ramps in
  10 us. Shortening both devices to 4 um brings IB to 90 % in 0.23 us after a
  1 ns edge at ss_cold and -40 C, and the pull-up then draws 0.36 to 0.47 uA at
  ff_hot (``signoff sim signoff/norcel.toml bias --corner ff_hot --at temp=-40,85``).
  The startup row still passes at every corner and temperature, and the
  planted fault still fails it at ss_cold and -40 C (100 %).
* In the first cut mismatch was left out of the IB budget. The runs
  ``signoff sim signoff/norcel.toml bias --corner ff_hot --samples 3 --at temp=85``
  and the same at ss_cold and -40 C gave a sigma of 0.13 and 0.18 uA, and
  30 samples a corner (doc/margins.rst) put several samples outside 20 %.
  The present sizes (Matching) bring every sample inside.
