Double-pulse resolution and count rate on transistors
=====================================================

.. Written by make rate through benches/rate_record.py from build/rate/tt. Edit the generator, not this file.

A 6000 e- hit holds HIT high for 151 ns at tt, and the Krummenacher return then undershoots the
baseline and rings back before OUT settles. A second hit in that time sees a moved baseline, so
its threshold differs from that of a single hit, and a hit that comes while HIT is still high is
not counted at all. We measured both effects with the rate bench (benches/rate.py), run by make
rate through signoff sim at tt on the channel with every drawn block extracted, on the tree of
022c726. Every figure here comes from transistors (extracted blocks) at tt, not from the model.
VTH was tuned so that a single 1000 e- hit just fires (728.7 mV), as the channel bench does, and
stayed there for every run. Charges are the step source's steps in the channel's own
calibration, whose single-hit threshold the channel bench's method reads as 989.2 e- at the
source.

Double-pulse resolution
-----------------------

The first hit is 6000 e-, and a second step follows it by an interval dt. At each interval the
second charge is bisected to 2 e- between 0 and 20000 e-, and a decision is that HIT rises again
within 300 ns of the second step after it has fallen from the first hit. The single-hit
threshold is bisected in the same deck with no first hit, 999.4 e-. Every run takes the
channel's 2 ns maximum step. The resolution is the interval beyond which the second threshold
stays within 10 % of the single hit's, found on the grid below and refined by bisection between
the last grid point out of tolerance and the next.

The double-pulse resolution is 380.0 ns (out of tolerance at 379.4 ns). "Not counted" means that
no second charge up to 20000 e- made HIT rise again, because HIT was still high from the first
hit.

.. list-table::
   :header-rows: 1

   * - dt (ns)
     - Second threshold (e-)
     - Against single hit
     - Runs
   * - 150.0
     - not counted
     - none
     - 1
   * - 175.0
     - not counted
     - none
     - 1
   * - 190.0
     - 2200
     - +120.1 %
     - 17
   * - 200.0
     - 2064
     - +106.5 %
     - 17
   * - 210.0
     - 1910
     - +91.1 %
     - 17
   * - 220.0
     - 1751
     - +75.2 %
     - 17
   * - 230.0
     - 1598
     - +59.9 %
     - 17
   * - 240.0
     - 1456
     - +45.7 %
     - 17
   * - 250.0
     - 1328
     - +32.8 %
     - 17
   * - 260.0
     - 1216
     - +21.7 %
     - 17
   * - 270.0
     - 1122
     - +12.2 %
     - 17
   * - 280.0
     - 1043
     - +4.4 %
     - 17
   * - 290.0
     - 981
     - -1.9 %
     - 9
   * - 300.0
     - 931
     - -6.8 %
     - 12
   * - 310.0
     - 895
     - -10.4 %
     - 12
   * - 320.0
     - 871
     - -12.9 %
     - 12
   * - 330.0
     - 858
     - -14.2 %
     - 12
   * - 340.0
     - 854
     - -14.5 %
     - 12
   * - 350.0
     - 856
     - -14.4 %
     - 12
   * - 360.0
     - 867
     - -13.2 %
     - 12
   * - 370.0
     - 882
     - -11.7 %
     - 12
   * - 375.0 (refined)
     - 892
     - -10.8 %
     - 12
   * - 377.5 (refined)
     - 895
     - -10.4 %
     - 12
   * - 378.8 (refined)
     - 897
     - -10.2 %
     - 12
   * - 379.4 (refined)
     - 899
     - -10.0 %
     - 12
   * - 380.0
     - 901
     - -9.8 %
     - 12
   * - 390.0
     - 922
     - -7.8 %
     - 12
   * - 425.0
     - 992
     - -0.8 %
     - 9
   * - 450.0
     - 1027
     - +2.8 %
     - 9
   * - 500.0
     - 1048
     - +4.8 %
     - 17
   * - 550.0
     - 1034
     - +3.5 %
     - 9
   * - 600.0
     - 1019
     - +2.0 %
     - 9
   * - 650.0
     - 1016
     - +1.6 %
     - 9
   * - 700.0
     - 1017
     - +1.8 %
     - 9
   * - 800.0
     - 1021
     - +2.1 %
     - 9
   * - 900.0
     - 1019
     - +2.0 %
     - 9
   * - 1000.0
     - 1019
     - +2.0 %
     - 9
   * - 1200.0
     - 1021
     - +2.1 %
     - 9
   * - 1400.0
     - 1021
     - +2.1 %
     - 9
   * - 1700.0
     - 1021
     - +2.1 %
     - 9
   * - 2000.0
     - 1019
     - +2.0 %
     - 9

Beyond the resolution the second threshold comes closest to the tolerance at 390 ns (-7.8 %). At
the three longest intervals (1400 to 2000 ns) it is +2.0 to +2.1 % off the single hit's, and the
grid does not reach the interval where that offset ends.

Count rate
----------

A train of 6000 e- hits with exponential intervals is injected at each mean rate. The intervals
are one draw of numpy's default_rng(2026) at unit rate, scaled by each rate, so the trains
differ only in their time scale. The step source only falls, so the train's charge is never
taken back and its mean current lowers OUT's baseline through the slow loop, as a real beam
does. The hits of the first 40 us are not counted, so that the slow loop takes up most of the
train's mean current before the count begins, and the counted span opens at the first hit after
them that follows a 1.5 us gap. 250 hits after the warm-up are run at every rate, and those in
the counted span are listed as injected. Counted hits are rising edges of HIT in the span, and
the loss is one less their ratio, with its exact (Clopper-Pearson) 95 % binomial interval. The
baseline shift is OUT before a hit that follows a 1.5 us gap less OUT before the first hit,
averaged over the last half of the warm-up and over the counted span.

The trains take a 10 ns maximum step. At 1 MHz the same train at 2 ns counted 213 of 247 hits,
and at 10 ns 213 of 247, in 839 and 283 s of CPU.

.. list-table::
   :header-rows: 1

   * - Mean rate (MHz)
     - Injected rate (MHz)
     - Injected
     - Counted
     - Loss (%)
     - 95 % interval (%)
     - Baseline, late warm-up (mV)
     - Baseline, counted (mV)
   * - 0.25
     - 0.221
     - 250
     - 245
     - 2.0
     - 0.7 to 4.6
     - -1.2
     - -1.3
   * - 0.5
     - 0.448
     - 250
     - 235
     - 6.0
     - 3.4 to 9.7
     - -2.2
     - -2.7
   * - 0.75
     - 0.673
     - 248
     - 222
     - 10.5
     - 7.0 to 15.0
     - -3.5
     - -4.1
   * - 1
     - 0.895
     - 247
     - 213
     - 13.8
     - 9.7 to 18.7
     - -4.3
     - -5.4
   * - 1.5
     - 1.349
     - 247
     - 199
     - 19.4
     - 14.7 to 24.9
     - -6.3
     - -8.0
   * - 2.5
     - 2.406
     - 246
     - 171
     - 30.5
     - 24.8 to 36.7
     - -10.0
     - -12.6

The baseline was still falling during the count, by up to 2.6 mV more in the counted span than
in the late warm-up (at 2.5 MHz), because the slow loop had not settled within these trains. The
losses are therefore those of the first 102 to 1133 us of a beam after the warm-up, with OUT's
baseline up to 13 mV low.

The loss reaches 10 % at an injected rate of 0.649 MHz, interpolated linearly between the two
rates that bracket it.

Both dead-time models were fitted to the losses by least squares weighted by the binomial
variance. Both are consistent with the counts (chi-square below about 11.1, the 95 % point), and
the paralysable model fits a little better.

.. list-table::
   :header-rows: 1

   * - Model
     - Loss
     - Dead time (ns)
     - Chi-square (5 degrees of freedom)
   * - Non-paralysable
     - n tau / (1 + n tau)
     - 171.9
     - 2.72
   * - Paralysable
     - 1 - exp(-n tau)
     - 154.1
     - 1.95

Run
---

The bench ran on three worker processes with one ngspice each. Tuning, the single-hit threshold,
each share of the grid, the refinement and each train ran in a process of its own.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Tree
     - 022c726
   * - Corner
     - tt (1.8 V, 27 C), every drawn block extracted
   * - Hit charge
     - 6000 e-
   * - Threshold
     - 1000 e- single hit, VTH 728.7 mV
   * - Pair decision
     - 300 ns after the second step, 2 ns maximum step
   * - Train seed
     - default_rng(2026), unit-rate intervals scaled by the rate
   * - Train length
     - 40 us of warm-up, then 250 hits
   * - Train step
     - 10 ns maximum, 2 ns at 1 MHz for the check
   * - Worker CPU
     - 74.0 CPU-minutes in 28.1 minutes

.. figure:: datasheet_rate.png

   Second hit's threshold against the interval after a 6000 e- hit, and counted against injected rate, transistors at tt.

