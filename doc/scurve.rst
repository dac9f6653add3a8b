S-curve and noise hits on transistors
=====================================

.. Written by make scurve through benches/scurve_record.py. Edit the generator, not this file.

The scurve bench (benches/scurve.py) was run at tt and ss_hot on the channel with every drawn
block extracted, on the tree of b5c62eb, and the model bench at the same corners. It was not run
at ss_cold, ff_cold and ff_hot for this record. ngspice's devices are silent in transient, so
each of the bench's 6 workers drives a seeded record of the input-referred density at the charge
source, and one of the discriminator's own input-referred density at VTH, both from the bench's
own .noise run at its corner. The records are 10 ns a point up to 25 MHz. Every figure here is
an estimate from .noise. The S-curve takes 1400 injections, each returned 0.5 us later and 1.4
us from the next, at charges near 1.6 ENC either side of the threshold with a few at 0 and 3
ENC, in a shuffled order. An error-function fit gives the 50 % point and the width with their
standard errors, and the offset is the 50 % point less that of the same train with no noise. The
noise hits are counted with no charge at about 2.5 and 3 ENC, each record sized for about 200
hits by the Rice rate of OUT's noise alone, which overstates the count, and the interval is the
count's exact 95 % interval. The scurve runs took 159 CPU-minutes in their workers.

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
     - 153.2
     - 147.8 +- 5.7
     - 0.964
     - -9.1 +- 8.0
     - 151.5
     - +2.5 %
   * - ss_hot
     - 175.2
     - 170.8 +- 6.5
     - 0.975
     - -11.6 +- 9.2
     - 173.9
     - +1.8 %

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
     - 383
     - 77
     - 81.9 (64.6 to 102.3)
     - 131.1
     - 1.60
   * - tt
     - 460
     - 96
     - 24.0 (19.4 to 29.3)
     - 31.9
     - 1.33
   * - ss_hot
     - 438
     - 65
     - 65.1 (50.2 to 82.9)
     - 114.1
     - 1.75
   * - ss_hot
     - 526
     - 60
     - 15.0 (11.4 to 19.3)
     - 28.1
     - 1.87

