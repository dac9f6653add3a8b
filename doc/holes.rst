Hole-mode rows outside CI
=========================

.. Written by make holes through benches/holes_record.py. Edit the generator, not this file.

make holes ran on the tree of 2bc52bd, with POL high, the tester's VCAL levels exchanged and
every drawn block extracted, except the headroom bench, which names devices as in the schematic
and runs on it. The trimmed spread takes 30 mismatch samples at tt with the seeds of CI's own
30, so its pixels are the same draws as the electron-mode row's. IB_TRIM is 10.39 nA and the
search's LSB 100.25 h+, the chip's rule applied to the model population in hole mode. The island
is extracted whole and hit in turn, as in electron mode. Charges are in holes (h+). The 95 %
interval of each sigma is the chi-square interval of the sample sigma.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hole mode
     - Status
   * - dispersion
     - at most 40
     - 29.3 h+ rms (23.3 to 39.3)
     - met
   * - dispersion_mean
     - at least 940, at most 1060
     - 998.7 h+
     - met
   * - trim_range
     - at most 12
     - 11
     - met
   * - untrimmed
     - reported
     - 434 h+ rms (346 to 583)
     - 
   * - island function
     - at most 0
     - 0 at worst
     - met

The search flagged 0 of 30 pixels out of range and made 0 wrong decisions. Codes used:

.. list-table::
   :header-rows: 1

   * - Code
     - -6
     - -5
     - -4
     - -3
     - -2
     - -1
     - 0
     - +1
     - +2
     - +3
     - +4
     - +8
     - +9
     - +10
     - +11
   * - Pixels
     - 1
     - 3
     - 2
     - 2
     - 2
     - 4
     - 4
     - 3
     - 1
     - 2
     - 2
     - 1
     - 1
     - 1
     - 1

Island
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Neighbour disturbance (holes)
     - Power a pixel (uW)
   * - tt
     - 0
     - 14.3
     - 7.55
   * - ss_cold
     - 0
     - 15.8
     - 6.64
   * - ss_hot
     - 0
     - 18.8
     - 6.70
   * - ff_cold
     - 0
     - 11.2
     - 8.41
   * - ff_hot
     - 0
     - 13.4
     - 8.60

Headroom
--------

At ss_cold with POL high, OUT falls 99.0 mV for 6000 holes, and the least margin of |Vds| -
|Vdsat| over that pulse among the signal path's saturated devices is 55.6 mV (the pull-up XPU,
which DEC's flip takes out of saturation, left out). At idle the least margins are 57.0, 59.2
and 59.2 mV at codes -15, 0 and +15.
