Hole-mode rows outside CI
=========================

.. Written by make holes through benches/holes_record.py. Edit the generator, not this file.

make holes ran on the tree of 022c726, with POL high, the tester's VCAL levels exchanged and
every drawn block extracted, except the headroom bench, which names devices as in the schematic
and runs on it. The trimmed spread takes 30 mismatch samples at tt with the seeds of CI's own
30, so its pixels are the same draws as the electron-mode row's. IB_TRIM is 10.39 nA and the
search's LSB 109.86 h+, the chip's rule applied to the model population in hole mode. The island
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
     - 32.8 h+ rms (26.1 to 44.1)
     - met
   * - dispersion_mean
     - at least 940, at most 1060
     - 990.4 h+
     - met
   * - trim_range
     - at most 12
     - 8
     - met
   * - untrimmed
     - reported
     - 463 h+ rms (368 to 622)
     - 
   * - island function
     - at most 0
     - 0 at worst
     - met

The search flagged 0 of 30 pixels out of range and made 0 wrong decisions. Codes used:

.. list-table::
   :header-rows: 1

   * - Code
     - -7
     - -6
     - -5
     - -4
     - -3
     - -1
     - 0
     - +1
     - +2
     - +3
     - +4
     - +6
     - +7
     - +8
   * - Pixels
     - 1
     - 3
     - 1
     - 1
     - 5
     - 2
     - 3
     - 3
     - 1
     - 4
     - 2
     - 1
     - 1
     - 2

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
     - 15.1
     - 7.53
   * - ss_cold
     - 0
     - 16.6
     - 6.63
   * - ss_hot
     - 0
     - 19.9
     - 6.69
   * - ff_cold
     - 0
     - 11.7
     - 8.39
   * - ff_hot
     - 0
     - 14.2
     - 8.58

Headroom
--------

At ss_cold with POL high, OUT falls 94.4 mV for 6000 holes, and the least margin of |Vds| -
|Vdsat| over that pulse among the signal path's saturated devices is 55.7 mV (the pull-up XPU,
which DEC's flip takes out of saturation, left out). At idle the least margins are 57.5, 59.2
and 59.2 mV at codes -15, 0 and +15.
