Egrix readout channel
=====================

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip on SKY130 at 1.8 V. A
charge-sensitive preamplifier with Krummenacher feedback integrates the electrons collected from
the sensor and returns to its baseline at constant current, so the width of the discriminator's
pulse (time over threshold, ToT) measures the charge. A two-stage discriminator with a
push-pull output drives HIT, a 4-bit-plus-sign current DAC trims each channel's threshold, and a
successive-approximation trim search on the chip sets the code in production
(doc/procedure.rst). Charge injection and local bias mirrors complete the channel.

Block diagram
-------------

::

   VCAL_HI VCAL_LO INJ INJ_EN
      |     |     |    |
   +--v-----v-----v----v--+  CAL   +------------------------+  OUT  +-------------------+
   | egrix_inject         |------->| egrix_preamp           |------>| egrix_disc        |--> HIT
   +----------------------+   IN ->| NMOS input, regulated  |       | NMOS pair, clamped|
   sensor: 100 fF, leakage         | cascode, Cf, Cinj,     |       | push-pull output  |
                                   | Krummenacher pair      |       +--^-----^------^---+
                                   +--^-------------^-------+       VTH  TRIM_A  TRIM_B
                                 VREF_KRUM      bias lines              |      |
   IB_PRE IB_KRUM IB_DISC IB_TRIM +--------------------+        +------+------+-----+
  ------------------------------->| egrix_bias         |------->| egrix_trimdac      |<-- TRIM[3:0], TRIM_SIGN
                                  +--------------------+        +--------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Pin
     - Direction
     - Level
     - Description
   * - IN
     - input
     - about 0.6 V
     - sensor input, electrons collected
   * - HIT
     - output
     - CMOS, 0 or VDD
     - high while the pulse is above the threshold
   * - INJ
     - input
     - CMOS
     - injection strobe, its rise steps CAL from VCAL_HI to VCAL_LO
   * - INJ_EN
     - input
     - CMOS
     - enables the injection switch
   * - VCAL_HI, VCAL_LO
     - input
     - 0.9 to 1.0 V
     - injection levels, Q = Cinj (VCAL_HI - VCAL_LO)
   * - TRIM0 to TRIM3
     - input
     - CMOS
     - trim magnitude, TRIM3 the most significant bit
   * - TRIM_SIGN
     - input
     - CMOS
     - trim sign, high raises the threshold
   * - VTH
     - input
     - about 10 mV above VREF_KRUM
     - threshold voltage, set once a chip
   * - VREF_KRUM
     - input
     - 0.72 V
     - baseline of the preamplifier output
   * - IB_PRE
     - bias
     - PMOS diode to VDD, 125 nA out
     - preamplifier load and booster
   * - IB_KRUM
     - bias
     - NMOS diode to VSS, 24 nA in
     - Krummenacher tail, sets the return current
   * - IB_DISC
     - bias
     - NMOS diode to VSS, 50 nA in
     - discriminator
   * - IB_TRIM
     - bias
     - NMOS diode to VSS, 9.5 nA in
     - trim DAC unit
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Detector capacitance
     -
     - 100 fF
     -
   * - Detector leakage
     - 0 nA
     -
     - 1 nA

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, 0 and 70 C, high resistance
and capacitance) and ff_cold and ff_hot (1.98 V, 0 and 70 C, low resistance and capacitance).

Bias and reference inputs
-------------------------

Each bias current enters the diode that is its own bias line in egrix_bias, and every line has
a MOS capacitor of 0.8 to 1.0 pF at tt. VTH is tuned once a chip so that the population's median fires
at the 1000 e- target with every code at 0, 730 mV at tt. The injection scale is 56.5 mV of
VCAL step per 1000 e- at tt, and moves with the MIM corner.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 8 12 7 19

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - ENC, an estimate from .noise
     - 100 fF, no leakage
     - 137 (ff_cold)
     - 152
     - 172 (ss_hot)
     - e- rms
     - channel; limit 180
   * - Time over threshold
     - 6000 e-, 1000 e- threshold, worst of codes -15, 0, +15
     - 134 (ff_cold)
     - 148
     - 177 (ss_hot)
     - ns
     - channel; limit 200
   * - Time walk
     - 1200 to 6000 e-, worst of the same codes
     - 41.1 (ff_hot)
     - 55.1
     - 69.5 (ss_cold)
     - ns
     - channel; limit 100
   * - Threshold shift with leakage
     - 0 to 1 nA
     - 2.5 (ff_cold)
     - 3.8
     - 5.7 (ss_hot)
     - e-
     - channel; limit 100
   * - Threshold spread after trim
     - 1000 e- target, 30 mismatch samples
     -
     - 34.7
     -
     - e- rms
     - channel, tt only; limit 40
   * - Mean trimmed threshold
     - same samples
     -
     - 993
     -
     - e-
     - channel, tt only; 940 to 1060
   * - Threshold spread before trim
     - same samples
     -
     - 343
     -
     - e- rms
     - channel, tt only
   * - Trim codes used
     - same samples
     -
     -
     - 7
     -
     - channel, tt only; limit 12
   * - Supply power
     - idle, DAC at full code
     -
     - 8.20
     -
     - uW
     - channel, tt only; limit 9
   * - CSA phase margin
     -
     - 65.8 (ff_hot)
     - 76.0
     - 81.8 (ss_cold)
     - deg
     - channel; limit 60
   * - Booster phase margin
     -
     - 55.3 (ff_cold)
     - 57.2
     - 62.9 (ss_cold)
     - deg
     - channel; limit 45
   * - Leakage loop phase margin
     -
     - 89.8 (ff_hot)
     - 89.8
     - 89.9 (ss_cold)
     - deg
     - channel; limit 45
   * - DAC step
     - nominal pixel
     - 101.8 (ff_cold)
     - 122.9
     - 156.7 (ss_hot)
     - e-
     - dac bench, channel
   * - DAC range, the smaller side
     - codes -15 and +15
     - 1516 (ff_cold)
     - 1819
     - 2310 (ss_hot)
     - e-
     - dac bench, channel
   * - Discriminator idle current
     - 18 mV below its trip point
     - 630 (ss_cold)
     - 660
     - 739 (ff_hot)
     - nA
     - discriminator bench, discriminator and DAC extracted
   * - HIT rise time, 10 to 90 %
     - two flop inputs and 5 fF
     - 0.70 (tt)
     - 0.70
     - 1.39 (ff_hot)
     - ns
     - discriminator bench, discriminator and DAC extracted
   * - Model ToT error
     - 6000 e-, 1000 e- threshold
     - 0.14 (ss_hot)
     - 1.97
     - 2.26 (ff_cold)
     - %
     - model bench against the channel; limit 10
   * - Model LSB against the dac bench's
     - nominal pixel
     - 1.17 (ss_cold)
     - 1.35
     - 2.05 (ff_cold)
     - %
     - model bench
   * - Model population in range
     - 10,000 pixels, 64 injections a decision
     - 100
     - 100
     - 100
     - %
     - model
   * - Model trimmed spread
     - same population
     - 35.7 (ff_cold)
     - 42.9
     - 52.6 (ss_hot)
     - e- rms
     - model
   * - Noise hits at threshold
     - trimmed model population
     -
     - 5e-143
     - 3e-81 (ss_hot)
     - Hz
     - model, an estimate from .noise

Typ is tt; min and max are over the five corners, with the corner in brackets. "Channel" means
the channel's configuration, signoff/egrix.toml, whose benches simulate the preamplifier, the
discriminator and the trim DAC as their drawn and extracted netlists, with the injection switch
and the bias block as schematics. Every figure comes from one ``bash .ci/run`` on a clean clone
of commit b399724, whose four configurations ended SIGNOFF PASS, except the DAC and
discriminator rows, from ``signoff sim`` of benches/dac.py and benches/disc.sp at every corner on
the tree of commit da3f187, whose circuit and benches are the same. The model's trimmed spread
includes the noise of 64 injections a decision, which the transistor run's noise-free search
does not see. The trim search's own flow closes timing at
25 ns with a 5 % derate, with 17.8 ns of setup and 0.68 ns of hold slack at the slow corner and
19.3 and 0.21 ns at the fast one, and no routing violation.

Threshold shift with more leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's leakage range ends at 1 nA. The leakage bench of the same run also steps the
detector leakage to 5 and 10 nA, with VTH left where it was tuned at 0 nA:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - 1 nA
     - 5 nA
     - 10 nA
   * - tt
     - 3.8 e-
     - 17.1 e-
     - 30.4 e-
   * - ss_cold
     - 4.9 e-
     - 22.3 e-
     - 40.3 e-
   * - ss_hot
     - 5.7 e-
     - 24.2 e-
     - 44.6 e-
   * - ff_cold
     - 2.5 e-
     - 12.4 e-
     - 21.9 e-
   * - ff_hot
     - 2.9 e-
     - 13.8 e-
     - 24.1 e-

Curves
------

.. figure:: datasheet_tot.png

   ToT against charge at a 1000 e- threshold, transistors and model.

.. figure:: datasheet_s_curve.png

   S-curve of the median trimmed pixel of the model population, its width the ENC.

.. figure:: datasheet_noise.png

   Noise density at OUT from .noise, alone and weighted by the discriminator's transfer.

.. figure:: datasheet_dac.png

   Threshold shift against trim code on the nominal pixel, transistors and model.

.. figure:: datasheet_thresholds.png

   Thresholds of the model population at code 0 and after the search.

.. figure:: layout_preamp.png

   The drawn preamplifier, made by layout/render_png.py from layout/egrix_preamp.py.

The plots come from `make datasheet` on the tree of commit da3f187, which runs the model bench
and benches/datasheet.py at tt with `signoff sim` on the channel with its three blocks
extracted, and draws them with benches/datasheet_plots.py. The model converts the DAC's trip
shifts to electrons with the threshold's own slope from the dac bench's search, so its LSB
lies within 2.1 % of the transistors' at every corner (model bench, the run above).

Layout
------

Three blocks are drawn, each by a klayout.db script, and pass the kit's KLayout DRC deck,
Magic's full rules and LVS in their own configurations of the same run; every bench of the
channel simulates them extracted (capacitance only). Areas are bounding boxes with implants.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 44

   * - Block
     - Script
     - Area
     - Extracted wiring
   * - egrix_preamp
     - layout/egrix_preamp.py
     - 2485 um2 (43.8 x 56.7 um)
     - IN 10.97 fF (3.67 fF without the 20 um pad), OUT 7.70 fF, FB 4.37 fF
   * - egrix_disc
     - layout/egrix_disc.py
     - 347.75 um2 (30.0 x 11.6 um)
     - TRIM_A 1.36 fF, TRIM_B 8.12 fF, DEC 1.41 fF, OUT 1.81 fF
   * - egrix_trimdac
     - layout/egrix_trimdac.py
     - 557.45 um2 (22.0 x 25.4 um)
     - TRIM_A 0.235 fF, TRIM_B 0.236 fF, SUM 1.33 fF, STEER 0.60 fF

The wiring is each net's capacitance to every other net in the pex netlists of that run. The
injection switch and the bias block are still schematics with junction areas and estimated wire
loads.

.. figure:: layout_disc.png

   The drawn discriminator, made by layout/render_png.py from layout/egrix_disc.py.

.. figure:: layout_trimdac.png

   The drawn trim DAC, made by layout/render_png.py from layout/egrix_trimdac.py.
