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
     - about 11 mV above VREF_KRUM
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
at the 1000 e- target with every code at 0, 731 mV at tt. The injection scale is 57.0 mV of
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
     - 128 (ff_cold)
     - 142
     - 162 (ss_hot)
     - e- rms
     - extracted preamplifier; limit 180
   * - Time over threshold
     - 6000 e-, 1000 e- threshold
     - 129 (ff_cold)
     - 145
     - 179 (ss_hot)
     - ns
     - extracted preamplifier; limit 200
   * - Time walk
     - 1200 to 6000 e-
     - 35.4 (ff_hot)
     - 45.6
     - 57.1 (ss_cold)
     - ns
     - extracted preamplifier; limit 100
   * - Threshold shift with leakage
     - 0 to 1 nA
     - 2.8 (ff_cold)
     - 5.6
     - 10.3 (ss_hot)
     - e-
     - extracted preamplifier; limit 100
   * - Threshold spread after trim
     - 1000 e- target, 30 mismatch samples
     - 
     - 33.0
     - 
     - e- rms
     - extracted preamplifier, tt only; limit 40
   * - Mean trimmed threshold
     - same samples
     - 
     - 1016
     - 
     - e-
     - extracted preamplifier, tt only; 940 to 1060
   * - Threshold spread before trim
     - same samples
     - 
     - 461
     - 
     - e- rms
     - extracted preamplifier, tt only
   * - Trim codes used
     - same samples
     - 
     - 
     - 12
     - 
     - extracted preamplifier, tt only; limit 12
   * - Supply power
     - idle, DAC at full code
     - 
     - 8.26
     - 
     - uW
     - extracted preamplifier, tt only; limit 9
   * - CSA phase margin
     - 
     - 64.0 (ff_hot)
     - 73.6
     - 80.4 (ss_cold)
     - deg
     - extracted preamplifier; limit 60
   * - Booster phase margin
     - 
     - 62.0 (ff_cold)
     - 63.5
     - 75.6 (ss_cold)
     - deg
     - extracted preamplifier; limit 45
   * - Leakage loop phase margin
     - 
     - 89.8
     - 89.8
     - 89.8
     - deg
     - extracted preamplifier; limit 45
   * - DAC step
     - nominal pixel
     - 96 (ff_cold)
     - 119
     - 156 (ss_hot)
     - e-
     - dac bench, extracted preamplifier
   * - DAC range, the smaller side
     - codes -15 and +15
     - 1339 (ff_cold)
     - 1707
     - 2272 (ss_hot)
     - e-
     - dac bench, extracted preamplifier
   * - Discriminator idle current
     - 18 mV below its trip point
     - 632 (ss_cold)
     - 661
     - 743 (ff_hot)
     - nA
     - discriminator bench, schematic
   * - HIT rise time, 10 to 90 %
     - two flop inputs and 3 fF
     - 0.49 (tt)
     - 0.49
     - 0.94 (ff_hot)
     - ns
     - discriminator bench, schematic
   * - Model ToT error
     - 6000 e-, 1000 e- threshold
     - 0.08 (ff_hot)
     - 1.45
     - 1.87 (ff_cold)
     - %
     - model bench against transistors; limit 10
   * - Model population in range
     - 10,000 pixels, 64 injections a decision
     - 99.63 (ff_cold)
     - 99.80
     - 100 (ss, ff_hot)
     - %
     - model
   * - Model trimmed spread
     - same population
     - 29.7 (ff_cold)
     - 36.1
     - 46.0 (ss_hot)
     - e- rms
     - model
   * - Noise hits at threshold
     - trimmed model population
     - 
     - 1e-128
     - 2e-92 (ss_hot)
     - Hz
     - model, an estimate from .noise

Typ is tt; min and max are over the five corners, with the corner in brackets. Every figure
comes from one `bash .ci/run` on a clean clone of commit fffb5f6, whose two configurations
ended SIGNOFF PASS, except the DAC rows, from `signoff sim` of benches/dac.py on the tree of
commit ed9bf9f, and the discriminator rows, from benches/disc.sp on commit c8f6292, whose
circuit is the same.
"Extracted preamplifier" means the drawn preamplifier extracted and the other blocks schematic.
The trim search's own flow closes timing at 25 ns with a 5 % derate, with 17.8 ns of setup and
0.68 ns of hold slack at the slow corner and 19.3 and 0.21 ns at the fast one, and no routing
violation.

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

The plots come from `make datasheet`, which runs the model bench and benches/datasheet.py at tt
with `signoff sim` and draws them with benches/datasheet_plots.py. The model's DAC steps sit
about 18 % below the transistors', because the model converts volts to electrons at the pulse's
peak, while the threshold moves with the charge that just fires.

Layout
------

The preamplifier is drawn by layout/egrix_preamp.py: 2485 um2 (43.8 x 56.7 um, bounding box
with implants), 3.6 fF of extracted wiring on IN and 7.6 fF on OUT. It passes the kit's DRC
decks and LVS, and every bench of the channel simulates it extracted. The discriminator, DAC,
injection switch and bias block are schematics with junction areas and estimated wire loads.
