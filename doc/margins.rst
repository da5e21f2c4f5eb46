Mismatch margins
================

Each decision rests on one margin. DA must see the in-phase output above V_th,
DB the anti-phase output below -V_th, and neither may fire at an off-peak
offset, whose output lies close to zero. Mismatch moves the comparator's trip
point and the follower pair's offset, and it moves IB. We measured all three
with block benches over 30 fixed-seed samples at each corner on the
schematic, at reltol = 1e-4 with gear (the project's solver options before
they changed to reltol = 1e-3 and trtol = 2). The model takes the means and sigmas below.

Benches
-------

=====================  ===================  ==================================================
Quantity               Bench                Set-up
=====================  ===================  ==================================================
Comparator offset      bench/offset.sp      One comparator as in the comparator bench
                                            (doc/comparator.rst), REFP = REFN = 36 mV, the
                                            signal ramped from -12 to +12 mV by 0.25 mV per
                                            evaluation about 36 mV. The offset is the trip
                                            point.
Follower pair offset   bench/followers.sp   The correlator with every switch off, biased by a
                                            bias instance, INP and INN at 0.2 V through 1 kOhm
                                            each. The offset is V(SFP) - V(SFN), averaged from
                                            2.5 to 3 us after a 1 ns supply edge.
IB                     bench/bias.sp        doc/bias.rst
=====================  ===================  ==================================================

``make margins`` runs
``signoff sim bench/margins.toml BENCH --corner tt,ss_cold,ff_hot --samples 30 -j 2``
for each bench and then ``python3 bench/margins.py build/signoff``, which
prints the table below. Sample N runs with seed N and the kit's mismatch
models. The whole target took 36 CPU minutes, nearly all of it in the offset
bench (about 22 s a run). bench/margins.toml sits outside signoff/, so CI
never runs it. bench/followers.sp is also a block bench of
signoff/norcel.toml.

Results
-------

=======================  ========  ========  =======  ========  ========
Quantity                 Corner    Mean      Sigma    Least     Greatest
=======================  ========  ========  =======  ========  ========
Comparator offset (mV)   tt        0.087     2.380    -4.552    7.134
Comparator offset (mV)   ss_cold   0.119     1.911    -3.637    5.380
Comparator offset (mV)   ff_hot    -0.297    3.022    -6.141    8.877
Follower offset (mV)     tt        0.266     2.187    -3.871    3.875
Follower offset (mV)     ss_cold   0.243     2.036    -3.719    3.918
Follower offset (mV)     ff_hot    0.285     2.338    -4.349    3.934
IB (uA)                  tt        9.689     0.106    9.539     9.923
IB (uA)                  ss_cold   8.194     0.120    8.032     8.455
IB (uA)                  ff_hot    11.733    0.095    11.587    11.948
=======================  ========  ========  =======  ========  ========

Sigma is the sample standard deviation of the 30 samples.

- The comparator's offset sigma at ff_hot (3.02 mV) is just above the 3 mV
  budget. Seed 12 gives the largest offset at every corner (7.13, 5.38 and
  8.88 mV). Without it ff_hot's sigma is 2.52 mV. With 30 samples a sigma
  is known to about 13 %, so this is no clear miss, but the budget has no
  margin left at ff_hot.
- IB stays within its 20 % band (8 to 12 uA) in every sample at every
  corner, with 0.4 % to spare at each end. The IB rows come from the present
  bias, with XM1, XM2 and XM5 four times the area of the first cut
  (``signoff sim bench/margins.toml bias --corner tt,ss_cold,ff_hot --samples 30``,
  at reltol = 1e-3 and trtol = 2). The first cut left the band in 7 of 30
  samples at ss_cold (down to 7.87 uA, sigma 0.216 uA) and in 4 of 30 at
  ff_hot (up to 12.11 uA). doc/bias.rst has every attempt.

Comparator offset on the extracted core
---------------------------------------

``make comparator-records`` measures comparator A cut from the extracted core
over the same 30 seeds (doc/comparator.rst, doc/records/comparator.csv),
with the second stage at 6 um and the SR latch skewed for its power-up
state. Its offset sigma is 2.12 mV at tt, 1.86 mV at ss_cold and 3.59 mV at
ff_hot (least -6.79 and greatest 9.26 mV at ff_hot). ff_hot misses the
3 mV budget by more than the 13 % that 30 samples leave open, and the
margins below, worked out with the schematic sigmas, shrink there by the
ratio 3.02 to 3.59.

Decision margins
----------------

A follower offset reaches every share of both loads. After 64 shares on C_L+
and 63 on C_L- only a^63 (1 - a) = 0.363 % of it is left in the difference,
so a decision sees a sigma of::

    sigma_d = sqrt(sigma_comparator^2 + (0.00363 sigma_follower)^2)

The follower term is 0.008 mV at most, and sigma_d equals the comparator's
sigma to 0.01 mV. Each margin below is the distance from the decision figure
to V_th = 24 mV, divided by sigma_d at that corner.

The decision figures come from the whole-circuit decision runs on the
schematic that doc/verification.rst and README.md record. Those runs still
had the estimated wire loads in circuit/correlator.sp, which have since been
removed, so the figures must be taken again on the extracted core.

- In phase, the lowest output is 55.8 mV (corner_decision, every corner, three
  samples each).
- In anti-phase, the output of smallest magnitude is -54.8 mV (the same runs).
- Off peak, the largest magnitude is 1.80 mV (code offset 1 at ff_hot, in a
  run with an earlier cut of the comparator latch). The CI run gave 1.55 to
  1.78 mV.

=======  ========  ==================  =======================  =================
Corner   sigma_d   DA in phase         DB anti-phase            Neither, off peak
                   (55.8 - 24) mV      (54.8 - 24) mV           (24 - 1.80) mV
=======  ========  ==================  =======================  =================
tt       2.38 mV   13.4 sigma          12.9 sigma               9.3 sigma
ss_cold  1.91 mV   16.6 sigma          16.1 sigma               11.6 sigma
ff_hot   3.02 mV   10.5 sigma          10.2 sigma               7.3 sigma
=======  ========  ==================  =======================  =================

The worst margin is the off-peak one at ff_hot, 7.3 sigma. The comparators
in the core trip 1.1 to 1.3 mV below V_th (doc/comparator.rst), which lowers
it to 7.0 sigma and raises the in-phase margins by as much.
