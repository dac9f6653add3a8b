.. Written by benches/datasheet_table.py from the CI run of 7b899c4 and make holes. Edit the generator, not this file.

.. list-table::
   :header-rows: 1
   :widths: 20 20 22 22 7 9

   * - Parameter
     - Conditions
     - Electrons, min / typ / max
     - Holes, min / typ / max
     - Unit
     - Source
   * - ENC, an estimate from .noise
     - 100 fF, no leakage
     - 141.8 (ff_cold) / 155.9 / 176.8 (ss_hot)
     - 143.4 (ff_cold) / 157.4 / 178.1 (ss_hot)
     - e- rms
     - channel; limit 180
   * - Time over threshold
     - 6000 carriers, 1000 threshold, worst of codes -15, 0, +15
     - 133.7 (ff_cold) / 148.6 / 179.3 (ss_hot)
     - 136.9 (ff_cold) / 157.3 / 191.0 (ss_hot)
     - ns
     - channel; limit 200
   * - Time walk
     - 1200 to 6000 carriers, worst of the same codes
     - 42.2 (ff_hot) / 55.7 / 65.9 (ss_cold)
     - 39.4 (ff_hot) / 47.3 / 60.2 (ss_cold)
     - ns
     - channel; limit 100
   * - Threshold shift with leakage
     - 0 to 1 nA, out of IN for electrons, into IN for holes
     - 3.0 (ff_cold) / 4.2 / 5.5 (ss_hot)
     - 2.5 (ff_cold) / 3.8 / 5.5 (ss_hot)
     - e-
     - channel; limit 100
   * - Supply power
     - idle, DAC at full code and its mode's IB_TRIM ceiling
     - - / 8.36 / -
     - - / 8.71 / -
     - uW
     - channel, tt only; limit 9
   * - CSA phase margin
     - 
     - 63.3 (ff_hot) / 74.3 / 82.7 (ss_cold)
     - 61.4 (ff_hot) / 71.4 / 79.6 (ss_cold)
     - deg
     - channel; limit 60
   * - Booster phase margin
     - 
     - 55.5 (ff_cold) / 57.4 / 62.8 (ss_cold)
     - 55.5 (ff_cold) / 57.4 / 62.7 (ss_cold)
     - deg
     - channel; limit 45
   * - Leakage loop phase margin
     - 
     - 89.8 (ff_hot) / 89.8 / 89.9 (ss_cold)
     - 89.8 (ss_hot) / 89.8 / 89.8 (ss_cold)
     - deg
     - channel; limit 45
   * - Model ToT error
     - 6000 carriers, 1000 threshold
     - 0.15 (ff_hot) / 2.01 / 2.48 (ff_cold)
     - 1.11 (ss_cold) / 1.40 / 1.58 (ff_hot)
     - %
     - model bench against the channel; limit 10
   * - DAC step at 9.5 nA
     - nominal pixel, the model bench's own search
     - 92.2 (ff_cold) / 112.5 / 146.6 (ss_hot)
     - 75.6 (ff_cold) / 91.1 / 117.3 (ss_hot)
     - carriers
     - model bench, from the channel's transistors
   * - IB_TRIM by the chip's rule
     - 99.99 % of offsets within their own full-scale shift
     - 8.04 (ss_hot) / 8.79 / 9.31 (ff_cold)
     - 9.53 (ss_hot) / 10.39 / 10.96 (ff_cold)
     - nA
     - model bench, from the channel's transistors
   * - DAC step at the rule's IB_TRIM
     - nominal pixel
     - 86.3 (ff_hot) / 105.1 / 133.2 (ss_cold)
     - 84.1 (ff_hot) / 100.2 / 121.4 (ss_cold)
     - carriers
     - model bench, from the channel's transistors
   * - Offset spread before trim
     - the model's budget of device mismatch
     - 326 (ff_hot) / 397 / 505 (ss_cold)
     - 318 (ff_hot) / 380 / 460 (ss_cold)
     - carriers rms
     - model bench, from the channel's transistors
   * - Model LSB against the channel's search
     - nominal pixel
     - 0.42 (ss_cold) / 0.98 / 1.41 (ff_cold)
     - 0.38 (ss_hot) / 0.58 / 1.03 (ff_cold)
     - %
     - model bench, from the channel's transistors
   * - S-curve width of the model's decision noise
     - 1000 threshold, an estimate from .noise
     - 136.2 (ff_cold) / 152.3 / 173.7 (ss_hot)
     - 137.4 (ff_cold) / 152.4 / 173.4 (ss_hot)
     - carriers rms
     - model bench, from the channel's transistors
   * - Trimmed spread, model population
     - 10,000 pixels, 330 injections a decision, the rule's IB_TRIM
     - 26.9 (ff_hot) / 32.1 / 40.3 (ss_cold)
     - not taken with POL high
     - e- rms
     - model bench, from the channel's transistors
   * - Model population in range
     - the same
     - 100.00 (tt) / 100.00 / 100.00 (tt)
     - not taken with POL high
     - %
     - model bench, from the channel's transistors
   * - Noise hits at threshold
     - the same population, mean a pixel, an estimate from .noise
     - 2.0e-05 (ff_cold) / 3.1e-03 / 3.3e-01 (ss_hot)
     - not taken with POL high
     - Hz
     - model bench, from the channel's transistors
   * - Threshold spread after trim
     - 1000 target, 30 mismatch samples, IB_TRIM by the rule
     - - / 32.3 / -
     - - / 29.3 / -
     - carriers rms
     - channel, tt only; electrons in CI, holes in make holes; limit 40
   * - Mean trimmed threshold
     - the same samples
     - - / 983.8 / -
     - - / 998.7 / -
     - carriers
     - channel, tt only; electrons in CI, holes in make holes; 940 to 1060
   * - Trim codes used
     - the same samples
     - - / 7 / -
     - - / 11 / -
     - 
     - channel, tt only; electrons in CI, holes in make holes; limit 12
   * - Threshold spread before trim
     - the same samples
     - - / 385 / -
     - - / 434 / -
     - carriers rms
     - channel, tt only; electrons in CI, holes in make holes; reported
