Egrix readout channel
=====================

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip on SKY130 at 1.8 V. A
charge-sensitive preamplifier with Krummenacher feedback integrates the electrons collected from
the sensor, or its holes with POL high, and returns to its baseline at constant current, so the width of the discriminator's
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
     - sensor input, electrons collected, or holes with POL high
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
     - 0.9 to 1.1 V
     - injection levels, Q = Cinj (VCAL_HI - VCAL_LO) electrons; VCAL_LO above VCAL_HI gives holes
   * - POL
     - input
     - CMOS, static
     - polarity for the whole chip, low collects electrons and high holes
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
     - about 10 mV above VREF_KRUM, below it with POL high
     - threshold voltage, set once a chip
   * - VREF_KRUM
     - input
     - 0.72 V, 0.74 V with POL high
     - baseline of the preamplifier output
   * - IB_PRE
     - bias
     - NMOS diode to VSS, 125 nA in
     - preamplifier load and booster
   * - IB_KRUM
     - bias
     - NMOS diode to VSS, 24 nA in, 26 nA with POL high
     - Krummenacher tail, sets the return current
   * - IB_DISC
     - bias
     - NMOS diode array to VSS, 52 nA in, 62 nA with POL high
     - discriminator
   * - IB_TRIM
     - bias
     - NMOS diode array to VSS, set for each chip, at most 9.5 nA in, 11 nA with POL high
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
a MOS capacitor of 0.8 to 1.0 pF at tt. IB_PRE enters an NMOS diode, and each preamplifier copies
that line into a PMOS load diode of its own with its own 1.0 pF, so pixels share no line whose
loads' drains swing with OUT. VTH is tuned once a chip so that the population's median fires
at the 1000 e- target with every code at 0, 729.8 mV at tt. The injection scale is 55.6 mV of
VCAL step per 1000 e- at tt, and moves with the MIM corner. IB_TRIM is set for each chip from
VTH scans of its pixels (doc/procedure.rst). The chip's rule on the model bench's spreads gives
8.79 nA at tt (8.74 nA from the model bench's emulation of the tester's scans) and 8.04 to
9.31 nA over the corners, and 10.39 nA at tt and 9.53 to 10.96 nA in hole mode (the model bench
in the CI run of 55661b8). The rows that take the DAC at codes -15 and +15 are held at each
mode's ceiling, 9.5 nA and 11 nA. The
NB_DISC and NB_TRIM diodes are series-parallel arrays of their copies' units, which keeps every
pixel's DAC step within 3.6 % rms of the others at tt.

The channel has two settings, one a mode, which the tester sets with POL:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Input
     - Electrons
     - Holes
     - Why
   * - IB_PRE
     - 125 nA
     - 125 nA
     -
   * - IB_KRUM
     - 24 nA
     - 26 nA
     - the return is slower with holes (doc/failures.rst)
   * - IB_DISC
     - 52 nA
     - 62 nA
     - HIT's fall comes through the pair's mirror with holes
   * - VREF_KRUM
     - 0.72 V
     - 0.74 V
     - headroom of the tails and the DAC with the pulse and VTH below the baseline
   * - IB_TRIM ceiling
     - 9.5 nA
     - 11 nA
     - the DAC's step is about a fifth smaller in holes
   * - VTH at tt
     - 729.8 mV
     - 729.1 mV
     - the median's 1000-carrier threshold, on the signal's side of the baseline
   * - VCAL_LO
     - below VCAL_HI
     - above VCAL_HI
     - INJ's rise carries the mode's carriers

A discharge boosted while HIT is high would allow a lower idle IB_KRUM and settings for low
noise and low power, but with the boost steered in the CSA phase margin fell to 27 to 56 deg at
ff_cold on the schematic preamplifier and bias block of a study on 40c4488, so it was not kept
(doc/failures.rst).

Electrical characteristics
--------------------------

Each row is given in both modes: electrons with POL low, and holes with POL high at hole mode's
settings (VREF_KRUM 0.74 V, IB_KRUM 26 nA, IB_DISC 62 nA, IB_TRIM's ceiling 11 nA). Typ is tt; min and max are over
the five corners, with the corner in brackets. "Channel" means the channel's configuration,
signoff/egrix.toml, whose benches simulate all five blocks as their drawn and extracted
netlists. The rows that take the DAC at codes -15 and +15 run at their mode's IB_TRIM ceiling.
Charges are in electrons or in holes, as the mode collects.

.. include:: records/datasheet_characteristics.rst

The table above is written by records/datasheet_table.py from the run folders of the
clean-clone CI run of 7b899c4, whose seven configurations ended SIGNOFF PASS, and, for the
hole-mode trimmed spread, of ``make holes`` on 2bc52bd, both on the preamplifier of 1fa030f. The figures below come
from the records that each row names.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 22 7 9

   * - Parameter
     - Conditions
     - Electrons, min / typ / max
     - Holes, min / typ / max
     - Unit
     - Source
   * - Threshold spread after trim
     - 100 mismatch samples of ``make dispersion``, IB_TRIM by the rule
     - 27.4 / 31.2 / 36.3
     - not run with POL high
     - e- rms
     - channel, tt only, doc/records/dispersion.rst on 2bc52bd; min and max the 95 % interval
   * - Threshold spread after trim, as production runs it
     - 100,000 model pixels at 330 injections a decision, IB_TRIM by the rule
     - - / 32.1 / -
     - - / 30.9 / -
     - carriers rms
     - model, ``make population`` on 2bc52bd at tt, 99.991 % in range in each mode (doc/records/population.rst)
   * - Threshold spread before trim
     - 200 samples of ``make mismatch``
     - 347 / 381 / 423
     - not run with POL high
     - e- rms
     - channel, tt only, doc/records/mismatch.rst on 7e56a99; min and max the 95 % interval
   * - Discriminator idle current
     - 18 mV below its trip point
     - 638 (ss_cold) / 660 / 725 (ff_hot)
     - not run with POL high
     - nA
     - benches/disc.sp on 175746c, discriminator and DAC extracted
   * - Discriminator rising delay
     - 3 mV of peak overdrive
     - 116 (ff_hot) / 124 / 151 (ss_cold)
     - not run with POL high
     - ns
     - the same
   * - HIT rise time, 10 to 90 %
     - two flop inputs and 5 fF
     - 0.78 (tt) / 0.78 / 1.45 (ff_hot)
     - not run with POL high
     - ns
     - the same
   * - S-curve width, an estimate from .noise
     - 1000 e- threshold, through the discriminator
     - 141.4 (ff_cold) / 147.9 / 175.0 (ss_hot)
     - not run with POL high
     - e- rms
     - transistors with seeded noise, ``make scurve`` on 2bc52bd
   * - Threshold for 1 Hz of noise hits a pixel
     - 
     - 750 (ff_cold) / 833 / 945 (ss_hot)
     - not run with POL high
     - e-
     - model, ``make scurve`` on 2bc52bd

Noise
~~~~~

ENC squared splits between the devices of the preamplifier as below, from ngspice's device
totals of the noise bench (``signoff sim`` at every corner on the tree of 9d83816, before the
bias diodes were stacked, whose share is in the rest):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - tt
     - ss_hot
   * - Input device, channel noise
     - 27.6 %
     - 29.4 %
   * - Input device, flicker noise
     - 12.0 %
     - 11.8 %
   * - Krummenacher M1 (reference side)
     - 20.8 %
     - 19.1 %
   * - Krummenacher tail
     - 13.8 %
     - 13.9 %
   * - M_N
     - 11.3 %
     - 10.8 %
   * - Krummenacher M2 (OUT side)
     - 5.5 %
     - 5.9 %
   * - The 25 load units and the local load diode
     - 4.3 %
     - 4.4 %
   * - Booster and its load
     - 2.9 %
     - 2.7 %
   * - Cascode
     - 1.8 %
     - 1.9 %
   * - The rest (slow loop, capacitors, bias, discriminator, DAC, injection)
     - 0.1 %
     - 0.2 %

The Krummenacher M1, its tail and M_N carry the parallel noise of Ikrum/2 into IN, almost half
of ENC squared, and that current also sets the discharge that ToT measures.

A tester sees the noise as the width of each pixel's S-curve and as hits with no charge. The
scurve bench drives seeded records of the input-referred densities from its own .noise run (at
the charge source, and the discriminator's own at VTH) into the extracted channel, and fits the
S-curve of 1400 injections. The model takes the same densities through the pole of the
discriminator's rising delay at its least overdrive (egrix/model.py). From ``make scurve`` on
2bc52bd (doc/records/scurve.rst), estimates from .noise:

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 16 14 16

   * - Corner
     - ENC (e-)
     - S-curve width (e-)
     - Model width (e-)
     - Offset (e-)
     - 1 Hz at (e-)
   * - tt
     - 156.2
     - 147.9 +- 5.7
     - 152.3
     - -10.5 +- 8.2
     - 833
   * - ss_cold
     - 159.4
     - 158.8 +- 6.1
     - 158.7
     - -11.4 +- 8.4
     - 863
   * - ss_hot
     - 177.2
     - 175.0 +- 6.7
     - 173.7
     - -6.9 +- 9.3
     - 945
   * - ff_cold
     - 142.2
     - 141.4 +- 5.4
     - 136.2
     - -7.3 +- 7.5
     - 750
   * - ff_hot
     - 158.7
     - 156.5 +- 6.0
     - 152.1
     - -12.7 +- 8.4
     - 835

The ENC here is the scurve bench's own, its .noise over the peak gain of a 500 e- pulse, and
lies 0.2 to 0.5 e- above the noise bench's in the CI run of 7b899c4, which takes the gain from a
smaller step. The offset is the 50 % point less that of the same train without noise. The
model's Rice rate is 0.78 to 1.53 times the noise hits counted at 2.5 and 3 ENC, above the count
in eight of ten, so its rate and its 1 Hz threshold mostly err on the high side.

Threshold shift with more leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's leakage range ends at 1 nA. The leakage bench of the same CI run also steps
the detector leakage further, with VTH left where it was tuned at 0 nA: out of IN to 5 and 10 nA
in electron mode, and into IN to the idle Ikrum/2 in hole mode, 13 nA at hole mode's 26 nA,
where the slow loop runs out of range. The shifts are in e- for electrons and in holes for holes.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - 1 nA, electrons
     - 5 nA
     - 10 nA
     - 1 nA, holes
     - 5 nA
     - 10 nA
     - 12 nA
     - 13 nA
   * - tt
     - 4.2
     - 16.9
     - 30.8
     - 3.8
     - 20.7
     - 59.4
     - 105.0
     - 598.1
   * - ss_cold
     - 4.9
     - 22.4
     - 41.7
     - 5.3
     - 27.8
     - 77.2
     - 134.4
     - no threshold
   * - ss_hot
     - 5.5
     - 24.9
     - 45.8
     - 5.5
     - 31.0
     - 84.3
     - 143.8
     - 663.0
   * - ff_cold
     - 3.0
     - 12.4
     - 22.4
     - 2.5
     - 15.9
     - 45.4
     - 84.0
     - 550.5
   * - ff_hot
     - 3.0
     - 14.1
     - 24.9
     - 2.9
     - 17.2
     - 50.0
     - 90.3
     - 438.0

At 13 nA in hole mode the ss_cold pixel fires with no charge, so it has no threshold.

Return after a hit
~~~~~~~~~~~~~~~~~~

OUT returns to its baseline at constant current, then goes past it and rings back
(doc/design_review.rst, R62 and R63). With electrons OUT rises and undershoots, and with holes
it falls and overshoots, so a hit that arrives during that return sees its threshold raised by
the return's charge, and one that arrives on the second lobe sees it lowered. The figures come
from the damping bench in the CI run of 55661b8, every drawn block extracted, VTH at the
1000-carrier threshold, each pulse measured on its own side.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Electrons, after a hit of
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1500 e-: peak, return past the baseline (mV)
     - 27.1, 8.8
     - 22.8, 6.6
     - 22.5, 5.5
     - 32.7, 13.6
     - 32.1, 11.9
   * - 6000 e-: peak, return past the baseline (mV)
     - 115.3, 40.0
     - 93.5, 30.5
     - 90.2, 24.4
     - 144.2, 61.5
     - 131.7, 54.6
   * - 6000 e-: return at (ns after the charge)
     - 222
     - 244
     - 263
     - 202
     - 216
   * - 6000 e-: second lobe (mV)
     - 6.5
     - 4.5
     - 3.2
     - 10.9
     - 10.2
   * - 50000 e-: return past the baseline (mV)
     - 85.5
     - 69.2
     - 63.4
     - 114.9
     - 118.1
   * - Return over the peak, the worse charge (%)
     - 34.7
     - 32.6
     - 27.0
     - 42.6
     - 41.4
   * - Return as input charge (e-)
     - 2197
     - 1990
     - 1613
     - 2801
     - 2530
   * - Second lobe over a 1000-carrier threshold's height (%)
     - 35.9
     - 29.2
     - 21.2
     - 49.8
     - 47.2

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Holes (POL high), after a hit of
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1500 holes: peak, return past the baseline (mV)
     - 27.2, 6.4
     - 22.8, 4.8
     - 22.6, 4.2
     - 32.5, 9.4
     - 32.0, 8.8
   * - 6000 holes: peak, return past the baseline (mV)
     - 108.9, 14.1
     - 92.1, 11.7
     - 91.0, 10.6
     - 129.8, 17.8
     - 127.8, 18.3
   * - 6000 holes: return at (ns after the charge)
     - 216
     - 243
     - 261
     - 187
     - 203
   * - 6000 holes: second lobe (mV)
     - 3.2
     - 2.1
     - 1.6
     - 5.6
     - 5.4
   * - 50000 holes: return past the baseline (mV)
     - 16.6
     - 15.8
     - 14.4
     - 20.8
     - 19.0
   * - Return over the peak, the worse charge (%)
     - 23.6
     - 21.2
     - 18.4
     - 28.9
     - 27.5
   * - Return as input charge (holes)
     - 774
     - 760
     - 694
     - 812
     - 850
   * - Second lobe over a 1000-carrier threshold's height (%)
     - 17.6
     - 13.6
     - 10.4
     - 25.8
     - 25.2

With holes the return is smaller against the pulse, and the 1500-hole pulse sets the worse
figure, where 6000 e- sets it with electrons. The tail bench of the same run gives the cause in
electron mode: the Krummenacher tail's moving capacitance slewed at OUT's return needs 1.48 times
the tail current at tt, 0.97 to 1.96 over the corners (tail_slew_ratio).

The design aims are an undershoot of at most 10 % and a second lobe under 25 %, and both are
missed (signoff/pending, damping).

The same return sets the channel's rate. ``make rate`` on 2bc52bd measured it on transistors at
tt, every block extracted, in both modes (doc/records/rate.rst, doc/records/rate_holes.rst):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Electrons, tt
     - Holes, tt
   * - Double-pulse resolution, a second 6000-carrier hit counted with its threshold within 10 %
     - 550 ns
     - 369 ns
   * - Second hit's threshold at 190 ns after a 6000-carrier hit (the shortest counted)
     - +213 %
     - +73 %
   * - Second hit's threshold at the return's deepest point
     - -37 % at 360 ns
     - -19 % at 320 ns
   * - Second hit's threshold at the return's second lobe
     - +11.5 % at 525 ns
     - +6.2 % at 450 ns
   * - Count rate at 10 % loss, Poisson train of 6000-carrier hits
     - 0.69 MHz
     - 0.63 MHz
   * - Dead time, paralysable model fitted to the losses
     - 149 ns
     - 163 ns

In electron mode the second lobe of the return rings past the 10 % tolerance, so the resolution
is set there, at 550 ns, and not where the undershoot comes back within it (about 437 ns, between
the grid's 425 and 450 ns). On 7f0d1e5, before the polarity exchange was drawn, the lobe reached
+9.6 % at 500 ns and the resolution was 434 ns; which change since then moved the lobe was not
looked into. In hole mode the return's overshoot and lobe are smaller (the damping rows), and the
resolution is 369 ns.

Curves
------

The curves show electron mode, and the rate plots both modes.

.. figure:: records/datasheet_tot.png

   ToT against charge at a 1000 e- threshold, transistors and model.

.. figure:: records/datasheet_s_curve.png

   S-curve at a 1000 e- threshold at tt, transistors with seeded noise from .noise
   (``make scurve`` on 2bc52bd), its fit and the model's.

.. figure:: records/datasheet_noise_hits.png

   Noise-hit rate a pixel against threshold at tt and ss_hot, the model and the counts on
   transistors (``make scurve`` on 2bc52bd), estimates from .noise.

.. figure:: records/datasheet_noise.png

   Noise density at OUT from .noise, and the decision noise through its pole.

.. figure:: records/datasheet_dac.png

   Threshold shift against trim code on the nominal pixel, transistors and model.

.. figure:: records/datasheet_thresholds.png

   Thresholds of the model population at code 0 and after the search.

.. figure:: records/datasheet_rate.png

   The second hit's threshold against its interval after a 6000 e- hit, and the counted rate
   of Poisson trains, transistors at tt (``make rate``).

.. figure:: records/datasheet_rate_holes.png

   The same with POL high, after a 6000 h+ hit (``make rate``).

.. figure:: records/layout_preamp.png

   The drawn preamplifier, made by layout/render_png.py from layout/egrix_preamp.py.

The plots come from `make datasheet` on the tree of commit 2bc52bd, which runs the model bench
and benches/datasheet.py at tt with `signoff sim` on the channel with every drawn block
extracted, and draws them with records/datasheet_plots.py. The model converts the DAC's trip
shifts to electrons with the threshold's own slope from the dac bench's search, so its LSB
lies within 1.5 % of the transistors' at every corner (model bench, the run above).

Layout
------

Every block is drawn by a klayout.db script and passes the kit's KLayout DRC deck, Magic's full
rules and LVS in its own configuration; every bench of the channel simulates the five blocks
extracted (capacitance only). Areas are bounding boxes with implants, and the wiring comes from
the extracted netlists, both of the CI run of 55661b8.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 44

   * - Block
     - Script
     - Area
     - Extracted wiring
   * - egrix_preamp
     - layout/egrix_preamp.py
     - 2607 um2 (44.6 x 58.5 um)
     - IN 10.97 fF (3.67 fF without the 20 um pad), OUT 7.73 fF, FB 4.39 fF, NB_LOAD 8.03 fF,
       PB_LOAD 35.8 fF
   * - egrix_disc
     - layout/egrix_disc.py
     - 340.99 um2 (30.0 x 11.4 um)
     - TRIM_A 1.35 fF, TRIM_B 8.17 fF, DEC 1.42 fF, OUT 0.72 fF, G1 3.36 fF, G2 3.38 fF, POL
       5.76 fF, with the polarity exchange
   * - egrix_trimdac
     - layout/egrix_trimdac.py
     - 557.45 um2 (22.0 x 25.4 um)
     - TRIM_A 0.235 fF, TRIM_B 0.236 fF, SUM 1.33 fF, STEER 0.60 fF
   * - egrix_inject
     - layout/egrix_inject.py
     - 54.90 um2 (5.91 x 9.29 um)
     - CAL 1.66 fF, INJ 1.24 fF, INJ_EN 1.19 fF
   * - egrix_bias
     - layout/egrix_bias.py
     - 1823 um2 (42.2 x 43.2 um)
     - IB_PRE 14.8 fF, IB_KRUM 19.9 fF, PB_KRUM 34.3 fF, IB_DISC 18.9 fF, IB_TRIM 16.5 fF

The wiring is each net's capacitance to every other net in the block's extracted netlist.

.. figure:: records/layout_preamp.png

   The drawn preamplifier, made by layout/render_png.py from layout/egrix_preamp.py.

.. figure:: records/layout_disc.png

   The drawn discriminator with the polarity exchange at its left, made by layout/render_png.py
   from layout/egrix_disc.py.

.. figure:: records/layout_trimdac.png

   The drawn trim DAC, made by layout/render_png.py from layout/egrix_trimdac.py.

.. figure:: records/layout_inject.png

   The drawn injection switch, made by layout/render_png.py from layout/egrix_inject.py.

.. figure:: records/layout_bias.png

   The drawn bias block, made by layout/render_png.py from layout/egrix_bias.py.

Island
------

Four pixels are tiled into a 2x2 island at a pitch of 100 um, mirrored about the island's
centre, with one bias block at the centre and one trim search for the four. Each pixel is the
channel without its bias block (cells/egrix_pixel.spice), with its bump pad on IN at its own
centre, so the bumps keep the sensor's 100 um pitch across islands. The shared lines run down
the island's middle on met3, each pixel reaches them on met4, and every pin is at the island's
top or bottom edge. layout/egrix_island.py places the drawn blocks and wires them with explicit
straps.

::

     HIT0 TRIM0_0 .. TRIM_SIGN_0 INJ_EN0      shared lines, pins at the top      HIT1 .. INJ_EN1
   +------------------------------------+  +------------+  +------------------------------------+
   | pixel 0: inject, preamp, disc, DAC |--| VSS IB_TRIM |--| pixel 1, mirrored                  |
   |          bump pad on IN0           |  | IB_DISC     |  |          bump pad on IN1           |
   +------------------------------------+  | VCAL_LO     |  +------------------------------------+
                                           | VCAL_HI INJ |
                                           | VTH POL     |<-- egrix_bias at the centre
   +------------------------------------+  | VREF_KRUM   |  +------------------------------------+
   | pixel 2, mirrored                  |--| IB_KRUM     |--| pixel 3, turned                    |
   |          bump pad on IN2           |  | PB_KRUM     |  |          bump pad on IN3           |
   +------------------------------------+  | IB_PRE VDD  |  +------------------------------------+
     HIT2 .. INJ_EN2                       +------------+                      HIT3 .. INJ_EN3

Each pixel's PB_LOAD stays inside its preamplifier: the island shares NB_LOAD, an NMOS line
whose loads' drains do not swing, because a shared PB_LOAD let one pixel's overload move its
neighbours by 730 e- at ss_cold (doc/failures.rst). The island is extracted whole, so the
couplings between pixels come from its layout.

The figures below come from ``signoff run signoff/island.toml`` in the CI run of 55661b8, the island
extracted whole (capacitance only), with its bench benches/island.py: all four pixels at code 0
with VTH tuned for 1000 e- on pixel 0, a 20 us supply ramp and 0.5 ms of wait, then each pixel
hit in turn with 6000 e- and a 50000 e- overload.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Missed, extra and neighbour hits (row: 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Largest disturbance at a neighbour's OUT, e- (a quarter of the threshold is 250 e-)
     - 55.8
     - 73.6
     - 59.4
     - 49.7
     - 49.5
   * - Island power, uW
     - 29.2
     - 25.7
     - 26.0
     - 32.5
     - 33.3
   * - Power a pixel, uW
     - 7.31
     - 6.43
     - 6.49
     - 8.14
     - 8.32
   * - Largest movement of IB_DISC and IB_KRUM during the train, mV
     - 0.91, 0.83
     - 0.90, 0.83
     - 0.68, 0.70
     - 1.16, 0.94
     - 0.98, 0.88
   * - Time the bench took, s (CPU-bound wall clock at a lower priority, beside the channel's configuration)
     - 2552
     - 2559
     - 2547
     - 2570
     - 2557

The disturbance is the largest rise of a neighbour's OUT above its own baseline while another
pixel is hit, in electrons of the pixels' own OUT gain at 6000 e- (19.5 uV/e at tt). Every other
shared line moves less than 0.27 mV (PB_KRUM at ff_cold), IB_PRE 0.08 mV, NB_TRIM 0.014 mV
and VTH 0.13 mV. In the extracted island no pixel's IN, OUT or HIT couples to another pixel's,
and no IN couples to HIT, INJ, INJ_EN or a trim line.

POL runs beside the other shared lines to every pixel's discriminator. In hole mode the same
bench, with POL high and hole mode's settings, gives the figures below (``make holes`` on
2bc52bd, doc/records/holes.rst). The disturbance is then a neighbour's OUT falling below its baseline,
toward its threshold, in holes.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure, hole mode
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Missed, extra and neighbour hits (row: 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Largest disturbance at a neighbour's OUT, holes
     - 14.3
     - 15.8
     - 18.8
     - 11.2
     - 13.4
   * - Island power, uW
     - 30.2
     - 26.5
     - 26.8
     - 33.6
     - 34.4
   * - Power a pixel, uW
     - 7.55
     - 6.64
     - 6.70
     - 8.41
     - 8.60

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Island figure
     - Value
   * - Pitch
     - 100 um, four pixels in 200 x 200 um
   * - Drawn area
     - 33027 um2 (165.3 x 199.8 um bounding box), 8257 um2 a pixel
   * - Wiring in the worst pixel (pex)
     - IN 11.03 fF, OUT 16.59 fF, TRIM_A 2.38 fF, TRIM_B 9.18 fF, HIT 4.60 fF (the CI run of 55661b8)
   * - IN to OUT
     - 0.76 fF (the preamplifier alone 0.62 fF)
   * - Shared trim search (``make island-flow``)
     - 5648 um2 of cells, 6477 um2 after routing, on a 121 um square die at 40.8 %
       utilisation, no route violation, setup and hold slack 17.8 and 0.64 ns (slow), 19.3 and
       0.19 ns (fast)

.. figure:: records/layout_island.png

   The drawn 2x2 island, made by layout/render_png.py from layout/egrix_island.py.
