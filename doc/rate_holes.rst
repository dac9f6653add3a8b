Double-pulse resolution and count rate in hole mode on transistors
==================================================================

.. Written by make rate through benches/rate_record.py from build/rate/tt_holes. Edit the generator, not this file.

With POL high the channel collects holes, so OUT falls from its baseline on every hit and the
step source rises to inject them. A 6000 h+ hit holds HIT high for 156 ns at tt, and the
Krummenacher return then overshoots the baseline and rings back before OUT settles. A second hit
in that time sees a moved baseline, so its threshold differs from that of a single hit, and a
hit that comes while HIT is still high is not counted at all. We measured both effects with the
rate bench (benches/rate.py), run by make rate through signoff sim at tt with POL high (--at
pol=1) on the channel with every drawn block extracted, on the tree of 2bc52bd. Every figure
here comes from transistors (extracted blocks) at tt, not from the model. VTH was tuned so that
a single 1000 h+ hit just fires (729.1 mV), as the channel bench does, and stayed there for
every run. Charges are the step source's steps in the channel's own calibration, whose
single-hit threshold the channel bench's method reads as 989.3 h+ at the source.

Double-pulse resolution
-----------------------

The first hit is 6000 h+, and a second step follows it by an interval dt. At each interval the
second charge is bisected to 2 h+ between 0 and 20000 h+, and a decision is that HIT rises again
within 300 ns of the second step after it has fallen from the first hit. The single-hit
threshold is bisected in the same deck with no first hit, 1000.6 h+. Every run takes the
channel's 2 ns maximum step. The resolution is the interval beyond which the second threshold
stays within 10 % of the single hit's, found on the grid below and refined by bisection between
the last grid point out of tolerance and the next.

The double-pulse resolution is 369.4 ns (out of tolerance at 368.8 ns). "Not counted" means that
no second charge up to 20000 h+ made HIT rise again, because HIT was still high from the first
hit.

.. list-table::
   :header-rows: 1

   * - dt (ns)
     - Second threshold (h+)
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
     - 1730
     - +72.9 %
     - 17
   * - 200.0
     - 1627
     - +62.6 %
     - 17
   * - 210.0
     - 1507
     - +50.6 %
     - 17
   * - 220.0
     - 1383
     - +38.2 %
     - 17
   * - 230.0
     - 1265
     - +26.4 %
     - 17
   * - 240.0
     - 1157
     - +15.7 %
     - 17
   * - 250.0
     - 1066
     - +6.5 %
     - 17
   * - 260.0
     - 989
     - -1.1 %
     - 9
   * - 270.0
     - 927
     - -7.3 %
     - 12
   * - 280.0
     - 880
     - -12.0 %
     - 12
   * - 290.0
     - 845
     - -15.6 %
     - 12
   * - 300.0
     - 822
     - -17.8 %
     - 12
   * - 310.0
     - 811
     - -19.0 %
     - 12
   * - 320.0
     - 809
     - -19.1 %
     - 12
   * - 330.0
     - 815
     - -18.6 %
     - 12
   * - 340.0
     - 830
     - -17.1 %
     - 12
   * - 350.0
     - 850
     - -15.0 %
     - 12
   * - 360.0
     - 875
     - -12.6 %
     - 12
   * - 365.0 (refined)
     - 890
     - -11.1 %
     - 12
   * - 367.5 (refined)
     - 895
     - -10.5 %
     - 12
   * - 368.7 (refined)
     - 899
     - -10.1 %
     - 12
   * - 369.4 (refined)
     - 901
     - -10.0 %
     - 12
   * - 370.0
     - 903
     - -9.8 %
     - 12
   * - 380.0
     - 933
     - -6.8 %
     - 12
   * - 390.0
     - 961
     - -4.0 %
     - 9
   * - 425.0
     - 1038
     - +3.7 %
     - 9
   * - 450.0
     - 1063
     - +6.2 %
     - 17
   * - 500.0
     - 1053
     - +5.3 %
     - 17
   * - 550.0
     - 1021
     - +2.0 %
     - 9
   * - 600.0
     - 1004
     - +0.4 %
     - 9
   * - 650.0
     - 1008
     - +0.7 %
     - 9
   * - 700.0
     - 1016
     - +1.5 %
     - 9
   * - 800.0
     - 1018
     - +1.7 %
     - 9
   * - 900.0
     - 1016
     - +1.5 %
     - 9
   * - 1000.0
     - 1017
     - +1.6 %
     - 9
   * - 1200.0
     - 1017
     - +1.6 %
     - 9
   * - 1400.0
     - 1017
     - +1.6 %
     - 9
   * - 1700.0
     - 1017
     - +1.6 %
     - 9
   * - 2000.0
     - 1017
     - +1.6 %
     - 9

Beyond the resolution the second threshold comes closest to the tolerance at 370 ns (-9.8 %). At
the three longest intervals (1400 to 2000 ns) it is +1.6 % off the single hit's, and the grid
does not reach the interval where that offset ends.

Count rate
----------

A train of 6000 h+ hits with exponential intervals is injected at each mean rate. The intervals
are one draw of numpy's default_rng(2026) at unit rate, scaled by each rate, so the trains
differ only in their time scale. The step source only rises, so the train's charge is never
taken back and its mean current raises OUT's baseline through the slow loop, as a real beam
does. The hits of the first 40 us are not counted, so that the slow loop takes up most of the
train's mean current before the count begins, and the counted span opens at the first hit after
them that follows a 1.5 us gap. 250 hits after the warm-up are run at every rate, and those in
the counted span are listed as injected. Counted hits are rising edges of HIT in the span, and
the loss is one less their ratio, with its exact (Clopper-Pearson) 95 % binomial interval. The
baseline shift is OUT before a hit that follows a 1.5 us gap less OUT before the first hit,
averaged over the last half of the warm-up and over the counted span.

The trains take a 10 ns maximum step. At 1 MHz the same train at 2 ns counted 212 of 247 hits,
and at 10 ns 211 of 247, in 755 and 269 s of CPU.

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
     - +1.1
     - +1.2
   * - 0.5
     - 0.448
     - 250
     - 234
     - 6.4
     - 3.7 to 10.2
     - +2.0
     - +2.5
   * - 0.75
     - 0.673
     - 248
     - 221
     - 10.9
     - 7.3 to 15.4
     - +3.3
     - +3.8
   * - 1
     - 0.895
     - 247
     - 211
     - 14.6
     - 10.4 to 19.6
     - +3.9
     - +5.0
   * - 1.5
     - 1.349
     - 247
     - 198
     - 19.8
     - 15.1 to 25.4
     - +5.8
     - +7.4
   * - 2.5
     - 2.406
     - 246
     - 166
     - 32.5
     - 26.7 to 38.8
     - +9.0
     - +11.6

The baseline was still rising during the count, by up to 2.5 mV more in the counted span than in
the late warm-up (at 2.5 MHz), because the slow loop had not settled within these trains. The
losses are therefore those of the first 102 to 1133 us of a beam after the warm-up, with OUT's
baseline up to 12 mV high.

The loss reaches 10 % at an injected rate of 0.629 MHz, interpolated linearly between the two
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
     - 182.7
     - 3.35
   * - Paralysable
     - 1 - exp(-n tau)
     - 162.9
     - 2.15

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
   * - Polarity
     - POL high (--at pol=1), holes
   * - Hit charge
     - 6000 h+
   * - Threshold
     - 1000 h+ single hit, VTH 729.1 mV
   * - Pair decision
     - 300 ns after the second step, 2 ns maximum step
   * - Train seed
     - default_rng(2026), unit-rate intervals scaled by the rate
   * - Train length
     - 40 us of warm-up, then 250 hits
   * - Train step
     - 10 ns maximum, 2 ns at 1 MHz for the check
   * - Worker CPU
     - 70.8 CPU-minutes in 27.7 minutes

.. figure:: datasheet_rate_holes.png

   Second hit's threshold against the interval after a 6000 h+ hit, and counted against injected rate, in hole mode on transistors (extracted blocks) at tt, from make rate on 2bc52bd.

