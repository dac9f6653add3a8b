S-curve and noise hits on transistors
=====================================

.. Written by make scurve through benches/scurve_record.py. Edit the generator, not this file.

The scurve bench (benches/scurve.py) was run at tt, ss_cold, ss_hot, ff_cold and ff_hot on the
channel with every drawn block extracted, on the tree of 2bc52bd, and the model bench at the
same corners. ngspice's devices are silent in transient, so each of the bench's 6 workers drives
a seeded record of the input-referred density at the charge source, and one of the
discriminator's own input-referred density at VTH, both from the bench's own .noise run at its
corner. The records are 10 ns a point up to 25 MHz. Every figure here is an estimate from
.noise. The S-curve takes 1400 injections, each returned 0.5 us later and 1.4 us from the next,
at charges near 1.6 ENC either side of the threshold with a few at 0 and 3 ENC, in a shuffled
order. An error-function fit gives the 50 % point and the width with their standard errors, and
the offset is the 50 % point less that of the same train with no noise. The noise hits are
counted with no charge at about 2.5 and 3 ENC, each record sized for about 200 hits by the Rice
rate of OUT's noise alone, which overstates the count, and the interval is the count's exact 95
% interval. The scurve runs took 377 CPU-minutes in their workers.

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
     - 156.2
     - 147.9 +- 5.7
     - 0.947
     - -10.5 +- 8.2
     - 152.3
     - +2.9 %
   * - ss_cold
     - 159.4
     - 158.8 +- 6.1
     - 0.997
     - -11.4 +- 8.4
     - 158.7
     - -0.1 %
   * - ss_hot
     - 177.2
     - 175.0 +- 6.7
     - 0.988
     - -6.9 +- 9.3
     - 173.7
     - -0.7 %
   * - ff_cold
     - 142.2
     - 141.4 +- 5.4
     - 0.994
     - -7.3 +- 7.5
     - 136.2
     - -3.6 %
   * - ff_hot
     - 158.7
     - 156.5 +- 6.0
     - 0.986
     - -12.7 +- 8.4
     - 152.1
     - -2.8 %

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
     - 391
     - 80
     - 83.2 (65.9 to 103.5)
     - 116.0
     - 1.40
   * - tt
     - 469
     - 105
     - 26.2 (21.5 to 31.8)
     - 27.3
     - 1.04
   * - ss_cold
     - 398
     - 81
     - 79.3 (63.0 to 98.5)
     - 115.0
     - 1.45
   * - ss_cold
     - 478
     - 89
     - 22.2 (17.9 to 27.4)
     - 28.6
     - 1.29
   * - ss_hot
     - 443
     - 68
     - 67.0 (52.1 to 85.0)
     - 102.4
     - 1.53
   * - ss_hot
     - 532
     - 67
     - 16.8 (13.0 to 21.3)
     - 24.3
     - 1.45
   * - ff_cold
     - 356
     - 106
     - 116.6 (95.5 to 141.0)
     - 125.1
     - 1.07
   * - ff_cold
     - 427
     - 144
     - 36.0 (30.4 to 42.4)
     - 28.0
     - 0.78
   * - ff_hot
     - 397
     - 89
     - 95.7 (76.8 to 117.7)
     - 116.3
     - 1.22
   * - ff_hot
     - 476
     - 111
     - 27.8 (22.8 to 33.4)
     - 26.2
     - 0.95

