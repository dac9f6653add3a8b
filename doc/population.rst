Trim search over a model population
===================================

.. Written by make population through egrix/population.py. Edit the generator, not this file.

The trim search of rtl/egrix_trim_search.sv was run in Verilator on 100,000 model pixels in each
mode with 330 injections a decision, the production count, on the tree of 2bc52bd. A model pixel
has no slow loop to recover, so the harness (rtl/harness/egrix_population.cpp) runs the search
with 8 cycles between injections and 1 cycle of settling after a code change. On the chip a slot
of 330 injections 20 us apart after 40 us of settling takes 6.64 ms, so the six slots of a pixel
take 39.8 ms and an island of four 159.4 ms. Every figure below comes from the model, not from
transistors, and was made by the run that wrote this file.

A pixel's threshold at code c is the nominal threshold plus its offset plus the weights of the
set bits of abs(c), taken from the row of the sign of c. Bit b is built from 2^b units drawn
separately, and both signs steer the same units. Every unit of a pixel is scaled by the pixel's
own gain and first stage, each drawn once for the pixel. An injection fires when the search
charge plus a Gaussian draw of the S-curve width exceeds the threshold. The search charge is the
target plus half an LSB, and one LSB lower while check is high. A pixel whose threshold is at or
below 0 e- holds HIT high.

In hole mode (POL high) charges, thresholds and weights are counted in holes (h+). POL exchanges
only the discriminator's inputs and the DAC acts after the exchange, so a set code raises the
threshold in either mode and the search and its harness are the same. The hole-mode spreads are
the model bench's with POL high: the offset has the same device parts with the preamplifier's
baseline entering with the opposite sign, and the LSB and S-curve width follow the hole pulse
and the discriminator with OUT on its other input. The DAC unit mismatch and the pixel gain and
first stage spreads are the electron mode's. Both modes are drawn from the same seeds, and the
shared spreads of the full-scale shift give the rule the same number of offset sigmas in both,
so the same pixels fall out of range, decision noise aside.

Electron mode
-------------

Inputs
~~~~~~

.. csv-table::
   :header: Input, Value

   offset rms, 396.976 e-
   DAC unit mismatch (relative rms of one unit), 0.0346547
   pixel gain (relative rms), 0.00682147
   pixel first stage (relative rms), 0.0354616
   nominal LSB, 104.061 e-
   S-curve width, the noise of each decision, 152.284 e- rms
   S-curve offset, 0 e-
   target, 1000 e-
   nominal threshold at code 0, 1000 e-
   population seed, 7130
   noise seed, 7131

These spreads come from the model bench's own simulations at tt on the extracted layout
(benches/model.py, the run in build/population/model/spec/model/tt), with the LSB at the chip's
rule.

Trim range
~~~~~~~~~~

IB_TRIM is set by the chip's rule: 99.99 % of pixels must have their offset within their own
full-scale shift, each pixel's shift spreading with its gain, its first stage and its 15 units.
The model bench measured the DAC at 9.5 nA, and the step is taken as proportional to IB_TRIM.

.. csv-table::
   :header: Figure, Value

   IB_TRIM, 8.788 nA
   LSB there, 104.06 e-
   full-scale shift, 1561 e- (3.932 offset sigmas)
   full-scale shift spread (relative rms), 0.0372
   offsets within their own full-scale shift by integration, 99.9900 %
   pixels in range by integration, 99.99419 %
   LSB of the channel's own threshold search there, 105.09 e-

Results
~~~~~~~

.. csv-table::
   :header: Figure, Value, Meaning

   pixels, 100000, "pixels trimmed"
   untrimmed_mean_e, 1001, "threshold mean at code 0 (e-)"
   untrimmed_rms_e, 394.7, "threshold rms at code 0 (e-)"
   trimmed_mean_e, 1000, "threshold mean at the chosen code, pixels in range (e-)"
   trimmed_rms_e, 32.1, "threshold rms at the chosen code, pixels in range (e-)"
   trimmed_worst_e, 100.6, "largest distance from the target, pixels in range (e-)"
   in_range_percent, 99.9910, "share of pixels in range (%)"
   out_of_range, 9, "pixels with out_of_range set"
   out_of_range_low, 5, "of which at code -15"
   out_of_range_high, 4, "of which at code +15"
   noise_free_rms_e, 30.38, "trimmed rms had every decision been noise-free (e-)"
   codes_off_noise_free, 0, "pixels more than one code from the noise-free search"
   search_cycles, 1584500000, "clock cycles of the search"
   search_cpu_s, 368, "CPU time of the harness (s)"

The share in range is 99.9910 %, so the goal of at least 99.99 % is met. The trimmed figures
leave out the pixels that are out of range, because production masks them. The noise of 330
injections a decision adds 10.4 e- in quadrature to the noise-free trimmed rms.

Codes
~~~~~

.. csv-table::
   :header: Code, Pixels

   -15, 8
   -14, 12
   -13, 26
   -12, 83
   -11, 190
   -10, 328
   -9, 629
   -8, 1195
   -7, 1862
   -6, 3030
   -5, 4490
   -4, 6040
   -3, 7676
   -2, 8985
   -1, 10141
   0, 10528
   +1, 10173
   +2, 9023
   +3, 7788
   +4, 6012
   +5, 4451
   +6, 3011
   +7, 1916
   +8, 1124
   +9, 639
   +10, 338
   +11, 168
   +12, 89
   +13, 26
   +14, 10
   +15, 9

Hole mode
---------

Inputs
~~~~~~

.. csv-table::
   :header: Input, Value

   offset rms, 380.231 h+
   DAC unit mismatch (relative rms of one unit), 0.0346547
   pixel gain (relative rms), 0.00682147
   pixel first stage (relative rms), 0.0354616
   nominal LSB, 99.6713 h+
   S-curve width, the noise of each decision, 152.383 h+ rms
   S-curve offset, 0 h+
   target, 1000 h+
   nominal threshold at code 0, 1000 h+
   population seed, 7130
   noise seed, 7131

These spreads come from the model bench's own simulations at tt on the extracted layout
(benches/model.py, the run in build/population/model/spec/model/tt), with the LSB at the chip's
rule.

Trim range
~~~~~~~~~~

IB_TRIM is set by the chip's rule: 99.99 % of pixels must have their offset within their own
full-scale shift, each pixel's shift spreading with its gain, its first stage and its 15 units.
The model bench measured the DAC at 9.5 nA, and the step is taken as proportional to IB_TRIM.

.. csv-table::
   :header: Figure, Value

   IB_TRIM, 10.392 nA
   LSB there, 99.67 h+
   full-scale shift, 1495 h+ (3.932 offset sigmas)
   full-scale shift spread (relative rms), 0.0372
   offsets within their own full-scale shift by integration, 99.9900 %
   pixels in range by integration, 99.99419 %
   LSB of the channel's own threshold search there, 100.25 h+

Results
~~~~~~~

.. csv-table::
   :header: Figure, Value, Meaning

   pixels, 100000, "pixels trimmed"
   untrimmed_mean_e, 1001, "threshold mean at code 0 (h+)"
   untrimmed_rms_e, 378, "threshold rms at code 0 (h+)"
   trimmed_mean_e, 1000, "threshold mean at the chosen code, pixels in range (h+)"
   trimmed_rms_e, 30.9, "threshold rms at the chosen code, pixels in range (h+)"
   trimmed_worst_e, 96.35, "largest distance from the target, pixels in range (h+)"
   in_range_percent, 99.9910, "share of pixels in range (%)"
   out_of_range, 9, "pixels with out_of_range set"
   out_of_range_low, 5, "of which at code -15"
   out_of_range_high, 4, "of which at code +15"
   noise_free_rms_e, 29.1, "trimmed rms had every decision been noise-free (h+)"
   codes_off_noise_free, 0, "pixels more than one code from the noise-free search"
   search_cycles, 1584500000, "clock cycles of the search"
   search_cpu_s, 400.1, "CPU time of the harness (s)"

The share in range is 99.9910 %, so the goal of at least 99.99 % is met. The trimmed figures
leave out the pixels that are out of range, because production masks them. The noise of 330
injections a decision adds 10.4 h+ in quadrature to the noise-free trimmed rms.

Codes
~~~~~

.. csv-table::
   :header: Code, Pixels

   -15, 8
   -14, 12
   -13, 26
   -12, 83
   -11, 190
   -10, 328
   -9, 630
   -8, 1198
   -7, 1856
   -6, 3026
   -5, 4493
   -4, 6035
   -3, 7680
   -2, 8979
   -1, 10155
   0, 10534
   +1, 10162
   +2, 9020
   +3, 7794
   +4, 6013
   +5, 4445
   +6, 3019
   +7, 1908
   +8, 1128
   +9, 634
   +10, 342
   +11, 168
   +12, 89
   +13, 26
   +14, 10
   +15, 9

