Trim search over a model population
===================================

.. Written by make population through egrix/population.py. Edit the generator, not this file.

The trim search of rtl/egrix_trim_search.sv was run in Verilator on 100,000 model pixels with
330 injections a decision, the production count, on the tree of a1f9f96. A model pixel has no
slow loop to recover, so the harness (rtl/harness/egrix_population.cpp) runs the search with 8
cycles between injections and 1 cycle of settling after a code change. On the chip a slot of 330
injections 20 us apart after 40 us of settling takes 6.64 ms, so the six slots of a pixel take
39.8 ms and an island of four 159.4 ms. Every figure below comes from the model, not from
transistors, and was made by the make population run that wrote this file.

A pixel's threshold at code c is the nominal threshold plus its offset plus the weights of the
set bits of abs(c), taken from the row of the sign of c. Bit b is built from 2^b units drawn
separately, and both signs steer the same units. Every unit of a pixel is scaled by the pixel's
own gain and first stage, each drawn once for the pixel. An injection fires when the search
charge plus a Gaussian draw of the S-curve width exceeds the threshold. The search charge is the
target plus half an LSB, and one LSB lower while check is high. A pixel whose threshold is at or
below 0 e- holds HIT high.

Inputs
------

.. csv-table::
   :header: Input, Value

   offset rms, 394.805 e-
   DAC unit mismatch (relative rms of one unit), 0.0366943
   pixel gain (relative rms), 0.00652852
   pixel first stage (relative rms), 0.0357695
   nominal LSB, 103.514 e-
   S-curve width, the noise of each decision, 148.467 e- rms
   S-curve offset, 0 e-
   target, 1000 e-
   nominal threshold at code 0, 1000 e-
   population seed, 7130
   noise seed, 7131

These spreads come from the model bench's own simulations at tt (benches/model.py, run by make
population before the search), with the LSB at the chip's rule.

Trim range
----------

IB_TRIM is set by the chip's rule: 99.99 % of pixels must have their offset within their own
full-scale shift, each pixel's shift spreading with its gain, its first stage and its 15 units.
The model bench measured the DAC at 9.5 nA, and the step is taken as proportional to IB_TRIM.

.. csv-table::
   :header: Figure, Value

   IB_TRIM, 8.790 nA
   LSB there, 103.51 e-
   full-scale shift, 1553 e- (3.933 offset sigmas)
   full-scale shift spread (relative rms), 0.0376
   offsets within their own full-scale shift by integration, 99.9900 %
   pixels in range by integration, 99.99419 %
   LSB of the channel's own threshold search there, 104.54 e-

Results
-------

.. csv-table::
   :header: Figure, Value, Meaning

   pixels, 100000, "pixels trimmed"
   untrimmed_mean_e, 1001, "threshold mean at code 0 (e-)"
   untrimmed_rms_e, 392.5, "threshold rms at code 0 (e-)"
   trimmed_mean_e, 1000, "threshold mean at the chosen code, pixels in range (e-)"
   trimmed_rms_e, 31.89, "threshold rms at the chosen code, pixels in range (e-)"
   trimmed_worst_e, 100.5, "largest distance from the target, pixels in range (e-)"
   in_range_percent, 99.9910, "share of pixels in range (%)"
   out_of_range, 9, "pixels with out_of_range set"
   out_of_range_low, 5, "of which at code -15"
   out_of_range_high, 4, "of which at code +15"
   noise_free_rms_e, 30.26, "trimmed rms had every decision been noise-free (e-)"
   codes_off_noise_free, 0, "pixels more than one code from the noise-free search"
   search_cycles, 1584500000, "clock cycles of the search"
   search_cpu_s, 199.4, "CPU time of the harness (s)"

The share in range is 99.9910 %, so the goal of at least 99.99 % is met. The trimmed figures
leave out the pixels that are out of range, because production masks them. The noise of 330
injections a decision adds 10.1 e- in quadrature to the noise-free trimmed rms.

Codes
-----

.. csv-table::
   :header: Code, Pixels

   -15, 8
   -14, 12
   -13, 25
   -12, 84
   -11, 190
   -10, 329
   -9, 626
   -8, 1201
   -7, 1857
   -6, 3021
   -5, 4493
   -4, 6036
   -3, 7679
   -2, 8996
   -1, 10137
   0, 10541
   +1, 10166
   +2, 9013
   +3, 7804
   +4, 6009
   +5, 4442
   +6, 3022
   +7, 1908
   +8, 1121
   +9, 635
   +10, 342
   +11, 169
   +12, 89
   +13, 26
   +14, 10
   +15, 9
