Double-pulse resolution and count rate on transistors
=====================================================

.. Written by make rate through benches/rate_record.py from build/rate/tt. Edit the generator, not this file.

A 6000 e- hit holds HIT high for 146 ns at tt, and the Krummenacher return then undershoots the
baseline and rings back before OUT settles. A second hit in that time sees a moved baseline, so
its threshold differs from that of a single hit, and a hit that comes while HIT is still high is
not counted at all. We measured both effects with the rate bench (benches/rate.py), run by make
rate through signoff sim at tt on the channel with every drawn block extracted, on the tree of
2bc52bd. Every figure here comes from transistors (extracted blocks) at tt, not from the model.
VTH was tuned so that a single 1000 e- hit just fires (729.8 mV), as the channel bench does, and
stayed there for every run. Charges are the step source's steps in the channel's own
calibration, whose single-hit threshold the channel bench's method reads as 987.7 e- at the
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

The double-pulse resolution is 550.0 ns (out of tolerance at 546.9 ns). "Not counted" means that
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
     - 3125
     - +212.7 %
     - 17
   * - 200.0
     - 2958
     - +196.0 %
     - 17
   * - 210.0
     - 2738
     - +174.0 %
     - 17
   * - 220.0
     - 2488
     - +149.0 %
     - 17
   * - 230.0
     - 2227
     - +122.8 %
     - 17
   * - 240.0
     - 1970
     - +97.1 %
     - 17
   * - 250.0
     - 1726
     - +72.7 %
     - 17
   * - 260.0
     - 1505
     - +50.6 %
     - 17
   * - 270.0
     - 1310
     - +31.1 %
     - 17
   * - 280.0
     - 1144
     - +14.4 %
     - 17
   * - 290.0
     - 1006
     - +0.6 %
     - 9
   * - 300.0
     - 893
     - -10.6 %
     - 12
   * - 310.0
     - 803
     - -19.6 %
     - 12
   * - 320.0
     - 736
     - -26.4 %
     - 12
   * - 330.0
     - 685
     - -31.4 %
     - 12
   * - 340.0
     - 652
     - -34.8 %
     - 12
   * - 350.0
     - 633
     - -36.7 %
     - 12
   * - 360.0
     - 627
     - -37.2 %
     - 12
   * - 370.0
     - 635
     - -36.5 %
     - 12
   * - 380.0
     - 652
     - -34.8 %
     - 12
   * - 390.0
     - 682
     - -31.8 %
     - 12
   * - 425.0
     - 839
     - -16.0 %
     - 12
   * - 450.0
     - 962
     - -3.8 %
     - 9
   * - 500.0
     - 1104
     - +10.5 %
     - 17
   * - 525.0 (refined)
     - 1115
     - +11.5 %
     - 17
   * - 537.5 (refined)
     - 1109
     - +11.0 %
     - 17
   * - 543.8 (refined)
     - 1104
     - +10.5 %
     - 17
   * - 546.9 (refined)
     - 1101
     - +10.1 %
     - 17
   * - 550.0
     - 1098
     - +9.9 %
     - 17
   * - 600.0
     - 1041
     - +4.1 %
     - 17
   * - 650.0
     - 1001
     - +0.1 %
     - 9
   * - 700.0
     - 996
     - -0.4 %
     - 9
   * - 800.0
     - 1021
     - +2.1 %
     - 9
   * - 900.0
     - 1021
     - +2.1 %
     - 9
   * - 1000.0
     - 1017
     - +1.8 %
     - 9
   * - 1200.0
     - 1018
     - +1.9 %
     - 9
   * - 1400.0
     - 1018
     - +1.9 %
     - 9
   * - 1700.0
     - 1018
     - +1.9 %
     - 9
   * - 2000.0
     - 1018
     - +1.9 %
     - 9

Beyond the resolution the second threshold comes closest to the tolerance at 600 ns (+4.1 %). At
the three longest intervals (1400 to 2000 ns) it is +1.9 % off the single hit's, and the grid
does not reach the interval where that offset ends.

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

The trains take a 10 ns maximum step. At 1 MHz the same train at 2 ns counted 214 of 247 hits,
and at 10 ns 214 of 247, in 597 and 213 s of CPU.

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
     - 236
     - 5.6
     - 3.1 to 9.2
     - -2.2
     - -2.7
   * - 0.75
     - 0.673
     - 248
     - 224
     - 9.7
     - 6.3 to 14.1
     - -3.5
     - -4.1
   * - 1
     - 0.895
     - 247
     - 214
     - 13.4
     - 9.4 to 18.2
     - -4.2
     - -5.4
   * - 1.5
     - 1.349
     - 247
     - 200
     - 19.0
     - 14.3 to 24.5
     - -6.3
     - -7.9
   * - 2.5
     - 2.406
     - 246
     - 172
     - 30.1
     - 24.4 to 36.2
     - -9.9
     - -12.6

The baseline was still falling during the count, by up to 2.6 mV more in the counted span than
in the late warm-up (at 2.5 MHz), because the slow loop had not settled within these trains. The
losses are therefore those of the first 102 to 1133 us of a beam after the warm-up, with OUT's
baseline up to 13 mV low.

The loss reaches 10 % at an injected rate of 0.693 MHz, interpolated linearly between the two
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
     - 165.8
     - 2.85
   * - Paralysable
     - 1 - exp(-n tau)
     - 149.2
     - 1.80

Run
---

The bench ran on three worker processes with one ngspice each. Tuning, the single-hit threshold,
each share of the grid, the refinement and each train ran in a process of its own.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Tree
     - 2bc52bd
   * - Corner
     - tt (1.8 V, 27 C), every drawn block extracted
   * - Hit charge
     - 6000 e-
   * - Threshold
     - 1000 e- single hit, VTH 729.8 mV
   * - Pair decision
     - 300 ns after the second step, 2 ns maximum step
   * - Train seed
     - default_rng(2026), unit-rate intervals scaled by the rate
   * - Train length
     - 40 us of warm-up, then 250 hits
   * - Train step
     - 10 ns maximum, 2 ns at 1 MHz for the check
   * - Worker CPU
     - 59.2 CPU-minutes in 23.6 minutes

.. figure:: datasheet_rate.png

   Second hit's threshold against the interval after a 6000 e- hit, and counted against injected rate, transistors at tt.

