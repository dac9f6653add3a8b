S-curve and noise hits on transistors
=====================================

.. Written by make scurve through benches/scurve_record.py. Edit the generator, not this file.

The scurve bench (benches/scurve.py) was run at every corner on the channel with every drawn
block extracted, on the tree of a1f9f96, and the model bench at the same corners. ngspice's
devices are silent in transient, so each of the bench's 6 workers drives a seeded record of the
input-referred density at the charge source, and one of the discriminator's own input-referred
density at VTH, both from the bench's own .noise run at its corner. The records are 10 ns a
point up to 25 MHz. Every figure here is an estimate from .noise. The S-curve takes 1400
injections, each returned 0.5 us later and 1.4 us from the next, at charges near 1.6 ENC either
side of the threshold with a few at 0 and 3 ENC, in a shuffled order. An error-function fit
gives the 50 % point and the width with their standard errors, and the offset is the 50 % point
less that of the same train with no noise. The noise hits are counted with no charge at about
2.5 and 3 ENC, each record sized for about 200 hits by the Rice rate of OUT's noise alone, which
overstates the count, and the interval is the count's exact 95 % interval. The scurve runs took
210 CPU-minutes in their workers.

Width
-----

The model's width is its decision noise at OUT through the pole of its rising delay at the least
overdrive, over the threshold's pulse through the same pole (egrix/model.py).

.. list-table::
   :header-rows: 1

   * - Corner
     - ENC (e-)
     - Width (e-)
     - Width over ENC
     - Offset (e-)
     - Model width (e-)
     - Model against transistors
   * - tt
     - 148.8
     - 146.6 +- 5.6
     - 0.985
     - -11.5 +- 7.8
     - 148.5
     - +1.3 %
   * - ss_cold
     - 150.1
     - 154.2 +- 5.9
     - 1.028
     - -10.6 +- 8.0
     - 153.6
     - -0.4 %
   * - ss_hot
     - 168.4
     - 174.2 +- 6.6
     - 1.035
     - -6.9 +- 9.0
     - 169.1
     - -3.0 %
   * - ff_cold
     - 135.2
     - 137.6 +- 5.2
     - 1.018
     - -4.3 +- 7.2
     - 132.6
     - -3.7 %
   * - ff_hot
     - 151.0
     - 149.9 +- 5.7
     - 0.993
     - -6.5 +- 8.0
     - 148.0
     - -1.3 %

Noise hits
----------

The model's rate is Rice's rate of its decision noise at the same threshold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (e-)
     - Hits
     - Rate (kHz, 95 % interval)
     - Model (kHz)
     - Model over count
   * - tt
     - 372
     - 82
     - 87.2 (69.3 to 108.2)
     - 138.3
     - 1.59
   * - tt
     - 447
     - 118
     - 29.5 (24.4 to 35.3)
     - 34.3
     - 1.16
   * - ss_cold
     - 375
     - 75
     - 78.9 (62.0 to 98.9)
     - 137.4
     - 1.74
   * - ss_cold
     - 450
     - 104
     - 26.0 (21.2 to 31.5)
     - 37.0
     - 1.42
   * - ss_hot
     - 421
     - 68
     - 70.1 (54.4 to 88.8)
     - 121.0
     - 1.73
   * - ss_hot
     - 505
     - 82
     - 20.5 (16.3 to 25.4)
     - 31.0
     - 1.51
   * - ff_cold
     - 338
     - 105
     - 117.2 (95.9 to 141.9)
     - 150.4
     - 1.28
   * - ff_cold
     - 406
     - 156
     - 39.0 (33.1 to 45.6)
     - 35.7
     - 0.91
   * - ff_hot
     - 377
     - 89
     - 98.2 (78.9 to 120.8)
     - 139.4
     - 1.42
   * - ff_hot
     - 453
     - 127
     - 31.8 (26.5 to 37.8)
     - 33.0
     - 1.04

