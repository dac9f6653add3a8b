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

   offset rms, 512.231 e-
   DAC unit mismatch (relative rms of one unit), 0.0284234
   nominal LSB, 96.6485 e-
   ENC on each injection, 141.385 e- rms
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
   untrimmed_rms_e, 509.3, "threshold rms at code 0 (e-)"
   trimmed_mean_e, 1003, "threshold mean at the chosen code, pixels in range (e-)"
   trimmed_rms_e, 35.75, "threshold rms at the chosen code, pixels in range (e-)"
   trimmed_worst_e, 137.3, "largest distance from the target, pixels in range (e-)"
   in_range_percent, 99.6640, "share of pixels in range (%)"
   out_of_range, 336, "pixels with out_of_range set"
   out_of_range_low, 175, "of which at code -15"
   out_of_range_high, 161, "of which at code +15"
   noise_free_rms_e, 28.18, "trimmed rms had every decision been noise-free (e-)"
   codes_off_noise_free, 0, "pixels more than one code from the noise-free search"
   search_cycles, 1121072300, "clock cycles of the search"
   search_cpu_s, 112.1, "CPU time of the harness (s)"

The share in range is 99.6640 %, so the goal of at least 99.99 % is not met. The trimmed figures
leave out the pixels that are out of range, because production masks them. The noise of 64
injections a decision adds 22.0 e- in quadrature to the noise-free trimmed rms.

Codes
-----

.. csv-table::
   :header: Code, Pixels

   -15, 326
   -14, 223
   -13, 379
   -12, 541
   -11, 849
   -10, 1259
   -9, 1711
   -8, 2395
   -7, 3184
   -6, 3922
   -5, 4820
   -4, 5654
   -3, 6307
   -2, 6939
   -1, 7532
   0, 7592
   +1, 7406
   +2, 6971
   +3, 6425
   +4, 5726
   +5, 4946
   +6, 3971
   +7, 3153
   +8, 2462
   +9, 1734
   +10, 1269
   +11, 801
   +12, 606
   +13, 363
   +14, 234
   +15, 300
