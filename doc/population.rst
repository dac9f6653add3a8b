Trim search over a model population
===================================

.. Written by make population through egrix/population.py. Edit the generator, not this file.

The trim search of rtl/egrix_trim_search.sv was run in Verilator on 100,000 model pixels with 64
injections a decision. A model pixel has no slow loop to recover, so the harness
(rtl/harness/egrix_population.cpp) runs the search with 35 cycles between injections and 1 cycle
of settling after a code change. Every figure below comes from the model, not from transistors,
and was made by the make population run that wrote this file.

A pixel's threshold at code c is the nominal threshold plus its offset plus the weights of the
set bits of abs(c), taken from the row of the sign of c. Bit b is built from 2^b units drawn
separately, and both signs steer the same units. An injection fires when the search charge plus
a Gaussian draw of the ENC exceeds the threshold. The search charge is the target plus half an
LSB, and one LSB lower while check is high. A pixel whose threshold is at or below 0 e- holds
HIT high.

Inputs
------

.. csv-table::
   :header: Input, Value

   offset rms, 393.808 e-
   DAC unit mismatch (relative rms of one unit), 0.0473238
   nominal LSB, 121.268 e-
   ENC on each injection, 151.539 e- rms
   target, 1000 e-
   nominal threshold at code 0, 1000 e-
   population seed, 7130
   noise seed, 7131

These spreads come from the model bench's own simulations at tt (benches/model.py, run by make
population before the search).

Results
-------

.. csv-table::
   :header: Figure, Value, Meaning

   pixels, 100000, "pixels trimmed"
   untrimmed_mean_e, 1001, "threshold mean at code 0 (e-)"
   untrimmed_rms_e, 391.5, "threshold rms at code 0 (e-)"
   trimmed_mean_e, 1003, "threshold mean at the chosen code, pixels in range (e-)"
   trimmed_rms_e, 42.82, "threshold rms at the chosen code, pixels in range (e-)"
   trimmed_worst_e, 168.2, "largest distance from the target, pixels in range (e-)"
   in_range_percent, 99.9990, "share of pixels in range (%)"
   out_of_range, 1, "pixels with out_of_range set"
   out_of_range_low, 0, "of which at code -15"
   out_of_range_high, 1, "of which at code +15"
   noise_free_rms_e, 35.68, "trimmed rms had every decision been noise-free (e-)"
   codes_off_noise_free, 0, "pixels more than one code from the noise-free search"
   search_cycles, 1120402241, "clock cycles of the search"
   search_cpu_s, 313.9, "CPU time of the harness (s)"

The share in range is 99.9990 %, so the goal of at least 99.99 % is met. The trimmed figures
leave out the pixels that are out of range, because production masks them. The noise of 64
injections a decision adds 23.7 e- in quadrature to the noise-free trimmed rms.

Codes
-----

.. csv-table::
   :header: Code, Pixels

   -15, 0
   -14, 2
   -13, 4
   -12, 16
   -11, 32
   -10, 119
   -9, 288
   -8, 564
   -7, 1169
   -6, 2203
   -5, 3722
   -4, 5741
   -3, 8007
   -2, 10099
   -1, 11611
   0, 12392
   +1, 11610
   +2, 10186
   +3, 8204
   +4, 5756
   +5, 3812
   +6, 2252
   +7, 1162
   +8, 612
   +9, 264
   +10, 130
   +11, 25
   +12, 12
   +13, 4
   +14, 1
   +15, 1
