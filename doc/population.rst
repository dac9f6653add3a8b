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

   offset rms, 402 e-
   DAC unit mismatch (relative rms of one unit), 0.04
   nominal LSB, 119 e-
   ENC on each injection, 142 e- rms
   target, 1000 e-
   nominal threshold at code 0, 1000 e-
   population seed, 7130
   noise seed, 7131

These spreads are placeholders until the model bench supplies its own at its corner. The
untrimmed spread, LSB and ENC are the tt figures of the signed-off run, and the unit mismatch is
an estimate for one W = 1 um, L = 8 um unit of the trim DAC.

Results
-------

.. csv-table::
   :header: Figure, Value, Meaning

   pixels, 100000, "pixels trimmed"
   untrimmed_mean_e, 1001, "threshold mean at code 0 (e-)"
   untrimmed_rms_e, 399.7, "threshold rms at code 0 (e-)"
   trimmed_mean_e, 1002, "threshold mean at the chosen code, pixels in range (e-)"
   trimmed_rms_e, 41.2, "threshold rms at the chosen code, pixels in range (e-)"
   trimmed_worst_e, 158.8, "largest distance from the target, pixels in range (e-)"
   in_range_percent, 99.9990, "share of pixels in range (%)"
   out_of_range, 1, "pixels with out_of_range set"
   out_of_range_low, 0, "of which at code -15"
   out_of_range_high, 1, "of which at code +15"
   noise_free_rms_e, 34.81, "trimmed rms had every decision been noise-free (e-)"
   codes_off_noise_free, 0, "pixels more than one code from the noise-free search"
   search_cycles, 1120402241, "clock cycles of the search"
   search_cpu_s, 112.9, "CPU time of the harness (s)"

The share in range is 99.9990 %, so the goal of at least 99.99 % is met. The trimmed figures
leave out the pixels that are out of range, because production masks them. The noise of 64
injections a decision adds 22.0 e- in quadrature to the noise-free trimmed rms.

Codes
-----

.. csv-table::
   :header: Code, Pixels

   -15, 1
   -14, 1
   -13, 8
   -12, 19
   -11, 57
   -10, 168
   -9, 343
   -8, 696
   -7, 1360
   -6, 2400
   -5, 3924
   -4, 5834
   -3, 8058
   -2, 9753
   -1, 11218
   0, 11911
   +1, 11190
   +2, 9953
   +3, 8150
   +4, 5842
   +5, 4023
   +6, 2456
   +7, 1308
   +8, 735
   +9, 345
   +10, 166
   +11, 54
   +12, 16
   +13, 7
   +14, 3
   +15, 1
