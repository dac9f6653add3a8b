Egrix readout channel
=====================

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip on SKY130 at 1.8 V. A
charge-sensitive preamplifier with Krummenacher feedback integrates the electrons collected from
the sensor, or its holes with POL high, and returns to its baseline at constant current, so the width of the discriminator's
pulse (time over threshold, ToT) measures the charge. A two-stage discriminator with a
push-pull output drives HIT, a 4-bit-plus-sign current DAC trims each channel's threshold, and a
successive-approximation trim search on the chip sets the code in production (Production trim
procedure). Charge injection and local bias mirrors complete the channel.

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
     - about 8 mV above OUT's baseline, about 9 mV below it with POL high
     - threshold voltage, set once a chip at its operating supply and temperature
   * - VREF_KRUM
     - input
     - 0.87 V, 0.88 V with POL high
     - sets the preamplifier's baseline, which lies about 45 mV above it with POL high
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
     - NMOS diode array to VSS, 54 nA in, 52 nA with POL high
     - discriminator
   * - IB_TRIM
     - bias
     - NMOS diode array to VSS, set for each chip, at most 11 nA in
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

Each bias current enters the diode that is its own bias line in egrix_bias, and every line has a MOS
capacitor of 0.8 to 1.0 pF at tt. IB_PRE enters an NMOS diode, and each preamplifier copies that
line into a PMOS load diode of its own with its own 1.0 pF, so pixels share no line whose loads'
drains swing with OUT. VTH is tuned once a chip, at its operating supply and temperature, so that
the population's median fires at the 1000-carrier target with every code at 0, 878.3 mV at tt with
electrons and 916.6 mV with holes on the nominal pixel (the channel bench in the CI run of 4c5581d,
every drawn block extracted). The injection scale is 55.6 mV of VCAL step per 1000 carriers at tt in
both modes (the cosim bench of the same run), and moves with the MIM corner. IB_TRIM is set for each
chip from VTH scans of its pixels (Production trim procedure, step 4). The chip's rule on the model
bench's spreads gives 9.26 nA at tt (9.21 nA from the model bench's emulation of the tester's scans)
and 8.48 to 9.78 nA over the corners, and 9.69 nA at tt and 8.84 to 10.27 nA in hole mode (the model
bench in the same run). The rows that take the DAC at codes -15 and +15 are held at the ceiling of
11 nA in both modes. The NB_DISC and NB_TRIM diodes are series-parallel arrays of their copies'
units, which keeps every pixel's DAC step within 3.6 % rms of the others at tt.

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
     - hole mode's ToT, 175.3 ns at ss_hot and 175.6 ns at ss_cold against the 190 ns target
   * - IB_DISC
     - 54 nA
     - 52 nA
     - electron mode's ToT at ss_cold, 188.1 ns, within the power target, 8.53 uW at tt (Design
       review, Electron mode's return)
   * - VREF_KRUM
     - 0.87 V
     - 0.88 V
     - the tail cascode's Vds and the discriminator's shorter release at ss_cold, with M1 still
       saturated at ff_hot (Design review, Electron mode's return)
   * - IB_TRIM ceiling
     - 11 nA
     - 11 nA
     - the chip's rule asks for more than 9.5 nA since Cf grew, up to 9.78 nA with electrons and
       10.27 nA with holes, both at ff_cold (Design review, Electron mode's return)
   * - VTH at tt
     - 878.3 mV
     - 916.6 mV
     - the median's 1000-carrier threshold, on the signal's side of OUT's baseline
   * - VCAL_LO
     - below VCAL_HI
     - above VCAL_HI
     - INJ's rise carries the mode's carriers

The VTH, ToT, power and DAC figures in the table come from the channel, tot, power and model
benches of the CI run of 4c5581d, every drawn block extracted.

A discharge boosted while HIT is high would allow a lower idle IB_KRUM and settings for low
noise and low power, but with the boost steered in the CSA phase margin fell to 27 to 56 deg at
ff_cold on the schematic preamplifier and bias block of a study on 40c4488, so it was not kept
(Design failures, Boosted discharge that rings in its boosted state).

Electrical characteristics
--------------------------

Each row is given in both modes: electrons with POL low, and holes with POL high at hole mode's
settings (VREF_KRUM 0.88 V, IB_KRUM 26 nA, IB_DISC 52 nA, IB_TRIM's ceiling 11 nA). Typ is tt; min
and max are over the five corners, with the corner in brackets. "Channel" means the channel's
configuration, signoff/egrix.toml, whose benches simulate all five blocks as their drawn and
extracted netlists. The rows that take the DAC at codes -15 and +15 run at the IB_TRIM ceiling.
Charges are in electrons or in holes, as the mode collects.

.. include:: records/datasheet_characteristics.rst

The table above is written by records/datasheet_table.py from the run folders of the clean-clone CI
run of 4c5581d, whose seven configurations ended SIGNOFF PASS, and, for the hole-mode rows of the
30 trimmed samples, of ``make holes`` on ee40cbf, both on the circuit with the tail cascode and the
kept tester settings. The rest of this page cites the same CI run and the records that each row
below names.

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
     - 100 mismatch samples of ``make dispersion`` (seed 20261), IB_TRIM by the rule
     - 30.4 / 34.6 / 40.2
     - not run with POL high
     - e- rms
     - channel, tt only, ``make dispersion`` on 948285b; min and max the 95 % interval, codes
       up to 10
   * - Threshold spread after trim, as production runs it
     - 100,000 model pixels at 330 injections a decision, IB_TRIM by the rule
     - - / 35.7 / -
     - - / 35.6 / -
     - carriers rms
     - model, ``make population`` on 2b5eac6 at tt, 99.991 % in range in each mode
   * - Threshold spread before trim
     - 200 samples of ``make mismatch``
     - 338 / 371 / 411
     - 378 / 415 / 460
     - carriers rms
     - channel, tt only, ``make mismatch`` on 5187cb5 before the tail cascode; min and max the
       95 % interval
   * - Discriminator idle current
     - 18 mV below its trip point
     - 638 (ss_cold) / 660 / 725 (ff_hot)
     - not run with POL high
     - nA
     - benches/disc.sp on 175746c before the tail cascode, at VTH 0.74 V, IB_DISC 52 nA and
       IB_TRIM 9.5 nA, discriminator and DAC extracted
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
     - 139.3 at tt; 163.3 at ss_hot, the widest of tt, ss_cold and ss_hot
     - not run with POL high
     - e- rms
     - transistors with seeded noise, the CI run of 4c5581d at tt and ``make scurve`` on 7ab8908
       at ss_cold, ss_hot and ff_hot; ff_cold refused (a noise-free train off a step by 2.6 e-)
   * - Threshold for 1 Hz of noise hits a pixel
     - 
     - 702 (ff_cold) / 803 / 925 (ss_hot)
     - not taken with POL high
     - e-
     - model, the CI run of 4c5581d

Noise
~~~~~

ENC squared splits between the devices of the preamplifier as below, from ngspice's device totals
of the noise bench in the CI run of 4c5581d, every drawn block extracted. ENC is 150.6 e- and
134.1 h+ at tt, and 175.3 e- and 155.0 h+ at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - Electrons, tt
     - Electrons, ss_hot
     - Holes, tt
     - Holes, ss_hot
   * - Input device, channel noise
     - 33.2 %
     - 34.6 %
     - 38.9 %
     - 40.0 %
   * - Input device, flicker noise
     - 11.8 %
     - 11.3 %
     - 14.8 %
     - 14.2 %
   * - Krummenacher M1 (reference side)
     - 14.2 %
     - 12.8 %
     - 15.0 %
     - 14.4 %
   * - Krummenacher tail and its cascode
     - 12.0 %
     - 12.1 %
     - 5.2 %
     - 5.3 %
   * - M_N
     - 9.5 %
     - 9.0 %
     - 7.2 %
     - 7.1 %
   * - Krummenacher M2 (OUT side)
     - 6.2 %
     - 6.3 %
     - 4.0 %
     - 4.2 %
   * - The 25 load units, the local load diode, its sink and its capacitor
     - 5.3 %
     - 5.3 %
     - 6.1 %
     - 6.1 %
   * - Booster and its load
     - 4.2 %
     - 4.0 %
     - 4.7 %
     - 4.3 %
   * - Input cascode
     - 3.2 %
     - 4.0 %
     - 3.4 %
     - 3.8 %
   * - The rest (LO's stacks and switch, capacitors, the pair's dummies, bias, discriminator, DAC, injection)
     - 0.5 %
     - 0.5 %
     - 0.7 %
     - 0.7 %

The Krummenacher M1, its tail and M_N carry the network's parallel noise into IN. With electrons M1
idles at half the tail, Ikrum/2, which is also the discharge that ToT measures, and the three make
35.6 % of ENC squared at tt, against 46.8 % in the CI run of ce0331f before the tail cascode. With
holes M1 idles at a quarter of the tail while the discharge is three quarters of it, so the three
make 27.4 % of a smaller total, and the input device's channel and flicker noise rise to 53.7 %.

A tester sees the noise as the width of each pixel's S-curve and as hits with no charge. The scurve
bench drives seeded records of the input-referred densities from its own .noise run (at the charge
source, and the discriminator's own at VTH) into the extracted channel, and fits the S-curve of
1400 injections. The model takes the same densities through the pole of the discriminator's rising
delay at its least overdrive (egrix/model.py). The tt row comes from the scurve and model benches
in the CI run of 4c5581d. The ss_cold, ss_hot and ff_hot rows come from ``make scurve`` on 7ab8908 in
electron mode (the record "S-curve and noise hits on transistors"), and their 1 Hz thresholds from
the model bench in the CI run of 4c5581d, all on the circuit with the tail cascode. The figures are
estimates from .noise. At ff_cold the scurve bench refused its noise-free train.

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
     - 150.7
     - 139.3 +- 5.4
     - 145.9
     - -6.3 +- 7.8
     - 803
   * - ss_cold
     - 160.4
     - 151.6 +- 5.8
     - 161.1
     - -9.9 +- 8.4
     - 881
   * - ss_hot
     - 176.1
     - 163.3 +- 6.3
     - 169.1
     - -3.8 +- 9.2
     - 925
   * - ff_hot
     - 151.2
     - 143.3 +- 5.5
     - 142.7
     - +0.5 +- 7.9
     - 788

The ENC here is the scurve bench's own, its .noise over the peak gain of a 500 e- pulse, and at tt
lies 0.1 e- above the noise bench's in the same run, which takes the gain from a smaller step. The
offset is the 50 % point less that of the same train without noise. At tt the model's Rice rate at
350 e- is 1.46 times the 87 noise hits counted on transistors, above the count, so its rate and its
1 Hz threshold err on the high side there. ``make scurve`` on 7ab8908 finds the model's rate 1.17
to 2.49 times the counts at 2.5 and 3 ENC at tt, ss_cold, ss_hot and ff_hot (1.03 to 1.50 times at tt and
ss_hot before the tail cascode). The model's
1 Hz threshold on the circuit with the tail cascode is 881 e- at ss_cold, 925 e- at ss_hot, 702 e-
at ff_cold and 788 e- at ff_hot (the CI run of 4c5581d). Before the split, ``make scurve`` on
2bc52bd found the model's width within -3.6 % to -0.1 % of the transistors' at ss_cold, ff_cold and
ff_hot, and the model's rate below the count at 3 ENC at ff_cold and ff_hot (0.78 and 0.95 times).

Threshold shift with more leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's leakage range ends at 1 nA. The leakage bench of the CI run of 4c5581d also
steps the detector leakage further, with VTH left where it was tuned at 0 nA: out of IN to 5 and
10 nA in electron mode, and into IN to 2, 4, 5 and 6 nA in hole mode. With holes the slow loop
compensates leakage only up to M1's idle current, a quarter of the tail, and the last column gives
the leakage into IN at which OUT's baseline has moved 5 mV (range_na). The shifts are in e- for
electrons and in holes for holes, every drawn block extracted.

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 9 9 9 9 9 9 10

   * - Corner
     - 1 nA, electrons
     - 5 nA
     - 10 nA
     - 1 nA, holes
     - 2 nA
     - 4 nA
     - 5 nA
     - 6 nA
     - Range, holes (nA)
   * - tt
     - 4.4
     - 20.3
     - 37.3
     - 8.4
     - 18.2
     - 46.9
     - 77.1
     - 279.7
     - 6.15
   * - ss_cold
     - 7.0
     - 32.8
     - 61.4
     - 11.9
     - 25.8
     - 64.5
     - 103.2
     - 352.1
     - 6.19
   * - ss_hot
     - 7.3
     - 32.3
     - 60.2
     - 12.0
     - 25.8
     - 66.1
     - 102.5
     - 244.1
     - 6.27
   * - ff_cold
     - 4.1
     - 15.3
     - 27.7
     - 6.1
     - 13.9
     - 37.9
     - 64.2
     - 322.9
     - 6.00
   * - ff_hot
     - 3.1
     - 16.3
     - 29.5
     - 7.3
     - 16.0
     - 41.6
     - 68.3
     - 273.7
     - 6.07

At 6 nA in hole mode the shift exceeds the leakage row's 100 carriers at every corner, and at 5 nA
at ss_cold and ss_hot (103.2 and 102.5 h+). At 4 nA it stays within it at every corner (66.1 h+ at
most, at ss_hot), so hole mode is specified for leakage into IN up to 4 nA. Before the tail cascode
the shift at 5 nA stayed within 80 h+ and hole mode was specified up to 5 nA (the CI run of
ce0331f).

Return after a hit
~~~~~~~~~~~~~~~~~~

OUT returns to its baseline at constant current, then goes past it and rings back (Design review,
R62 and R63). With electrons OUT rises and undershoots, and with holes it falls and overshoots, so
a hit that arrives during that return sees its threshold raised by the return's charge, and one
that arrives on the second lobe sees it lowered. The tail cascode and the pair's dummies on
diffusions of their own lighten the tail node, so the return is damped, and the larger Cf damps it
further, as far as ToT at ss_cold allows (Design review, Electron mode's return). The figures come
from the damping bench in the CI run of 4c5581d, every drawn block extracted, VTH at the
1000-carrier threshold, each pulse measured on its own side. A threshold's height is 1000 carriers
at the 1500-carrier pulse's gain.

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
     - 25.4, 3.7
     - 21.0, 1.4
     - 20.9, 2.0
     - 30.6, 6.6
     - 29.8, 6.3
   * - 1500 e-: return over the peak (%)
     - 14.4
     - 6.7
     - 9.5
     - 21.4
     - 21.1
   * - 1500 e-: second lobe over a 1000-carrier threshold's height (%)
     - 1.6
     - 0.1
     - 0.3
     - 4.4
     - 4.2
   * - 6000 e-: peak, return past the baseline (mV)
     - 101.5, 14.9
     - 85.5, 6.1
     - 79.2, 7.5
     - 130.7, 26.2
     - 117.7, 27.1
   * - 6000 e-: return at (ns after the charge)
     - 200
     - 203
     - 261
     - 173
     - 195
   * - 6000 e-: second lobe (mV)
     - 1.03
     - 0.05
     - 0.14
     - 3.01
     - 3.12
   * - 6000 e-: return over the peak (%)
     - 14.7
     - 7.2
     - 9.4
     - 20.0
     - 23.0
   * - 6000 e-: second lobe over a 1000-carrier threshold's height (%)
     - 6.1
     - 0.3
     - 1.0
     - 14.6
     - 15.6
   * - 50000 e-: return past the baseline (mV)
     - 24.5
     - 11.8
     - 15.9
     - 35.9
     - 40.2
   * - 6000 e-: return as input charge (e-)
     - 874
     - 434
     - 530
     - 1271
     - 1351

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
     - 27.5, 2.5
     - 22.4, 1.1
     - 22.5, 0.9
     - 33.4, 5.4
     - 33.0, 4.9
   * - 1500 holes: return over the peak (%)
     - 9.1
     - 4.9
     - 4.1
     - 16.2
     - 15.0
   * - 1500 holes: second lobe over a 1000-carrier threshold's height (%)
     - 0.9
     - 0
     - 0
     - 3.4
     - 2.9
   * - 6000 holes: peak, return past the baseline (mV)
     - 107.2, 7.8
     - 87.4, 3.9
     - 89.0, 3.2
     - 127.9, 14.0
     - 129.5, 13.6
   * - 6000 holes: return at (ns after the charge)
     - 182
     - 209
     - 238
     - 149
     - 173
   * - 6000 holes: second lobe (mV)
     - 0.42
     - 0
     - 0
     - 1.82
     - 1.62
   * - 6000 holes: return over the peak (%)
     - 7.3
     - 4.5
     - 3.6
     - 11.0
     - 10.5
   * - 6000 holes: second lobe over a 1000-carrier threshold's height (%)
     - 2.3
     - 0
     - 0
     - 8.1
     - 7.3
   * - 50000 holes: return past the baseline (mV)
     - 9.6
     - 6.4
     - 4.8
     - 14.8
     - 13.9
   * - 6000 holes: return as input charge (holes)
     - 422
     - 258
     - 211
     - 625
     - 613

With holes the return is smaller against the pulse, and the 1500-hole pulse sets the larger return
at every corner. With electrons 1500 e- sets it at ss_hot and ff_cold and 6000 e- at tt, ss_cold
and ff_hot. The 6000-carrier pulse sets the larger second lobe in both modes. Against the CI run of
f4a984a, before the tail cascode, the return at tt fell from 34.6 to 14.7 % of the peak with
electrons and from 23.7 to 9.1 % with holes. The tail bench of the CI run of 4c5581d gives the
cause in electron mode. The Krummenacher tail's moving capacitance at tt is 12.8 fF against 26.3 fF
before, made of the cascode's drain (1.56 fF), M1 (4.24 fF), M2 (0.73 fF), the junctions (3.35 fF)
and the wiring (2.97 fF), with no dummy on the tail. Slewed at OUT's return it needs 0.64 times the
tail current at tt and 0.40 to 0.91 over the corners (tail_slew_ratio), against 1.48 and 0.97 to
1.96 before.

The design aims are a return of at most 10 % of the peak and a second lobe under 25 %, and the
damping work aimed at a return of at most 20 %. With electrons the return meets 10 % at ss_cold and
ss_hot and 20 % at tt as well, and misses both at ff_cold (21.4 %) and ff_hot (23.0 %). With holes
it meets 10 % at tt, ss_cold and ss_hot, and 20 % at every corner (16.2 % at worst, at ff_cold).
The second lobe stays under 25 % at every corner in both modes, 15.6 % at worst with electrons at
ff_hot (signoff/pending, damping).

The same return sets the channel's rate. ``make rate`` on 2b5eac6, the circuit and settings of
the CI run of 4c5581d, measured it on transistors at tt, every block extracted, in both modes (the
records "Double-pulse resolution and count rate on transistors" and its hole-mode counterpart):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Electrons, tt
     - Holes, tt
   * - Double-pulse resolution, a second 6000-carrier hit counted with its threshold within 10 %
     - 243.1 ns
     - 216.2 ns
   * - Second hit's threshold at the shortest interval counted after a 6000-carrier hit
     - +62.3 % at 190 ns
     - +27.6 % at 175 ns
   * - Second hit's threshold at the return's deepest point
     - -7.3 % at 300 and 310 ns
     - -4.2 % at 300 ns
   * - Second hit's threshold at the return's second lobe
     - +1.6 % at 450 ns
     - no lobe on the grid, +0.2 % at 425 ns rising to +1.4 % at 2000 ns
   * - Count rate at 10 % loss, Poisson train of 6000-carrier hits
     - 0.669 MHz
     - 0.693 MHz
   * - Dead time, paralysable model fitted to the losses
     - 154.2 ns
     - 147.8 ns

In both modes the second hit's threshold comes back within the 10 % tolerance as the raised
threshold after the first hit decays, and stays within it at every longer interval of the grid, so
the resolution is set there: 243.1 ns with electrons and 216.2 ns with holes, against 550.0 and
400.9 ns before the tail cascode (``make rate`` on f9d7f6c), when the electrons' second lobe rang
past the tolerance (+11.5 % at 525 ns). At the longest intervals, 1400 to 2000 ns, the threshold
still lies +1.7 to +1.9 % from a single hit's with electrons and +1.2 to +1.4 % with holes, and the
grid does not reach the interval where that offset ends. The count rate at 10 % loss moved little,
from 0.693 to 0.669 MHz with electrons and from 0.651 to 0.693 MHz with holes. The paralysable dead
time, 154.2 ns with electrons and 147.8 ns with holes, lies close to the 144 and 135 ns for which a
6000-carrier hit holds HIT high at tt.

Curves
------

The curves show electron mode, and the rate and loop-gain plots both modes.

.. figure:: records/datasheet_tot.png

   ToT against charge at a 1000 e- threshold, transistors and model.

.. figure:: records/datasheet_s_curve.png

   S-curve at a 1000 e- threshold at tt, transistors with seeded noise from .noise
   (``make scurve`` on 7ab8908), its fit and the model's.

.. figure:: records/datasheet_noise_hits.png

   Noise-hit rate a pixel against threshold at tt, ss_cold and ss_hot, the model and the counts on
   transistors (``make scurve`` on 7ab8908), estimates from .noise.

.. figure:: records/datasheet_noise.png

   Noise density at OUT from .noise, and the decision noise through its pole.

.. figure:: records/datasheet_dac.png

   Threshold shift against trim code on the nominal pixel, transistors and model.

.. figure:: records/datasheet_thresholds.png

   Thresholds of the model population at code 0 and after the search.

.. figure:: records/datasheet_rate.png

   The second hit's threshold against its interval after a 6000 e- hit, and the counted rate
   of Poisson trains, transistors at tt (``make rate`` on 2b5eac6).

.. figure:: records/datasheet_rate_holes.png

   The same with POL high, after a 6000 h+ hit (``make rate`` on 2b5eac6).

.. figure:: records/datasheet_loop_gain.png

   Gain and phase of the CSA loop at ff_hot, where its phase margin is least, in both modes: the
   crossover is 7.69 MHz with 67.1 deg of margin with electrons and 7.92 MHz with 73.3 deg with
   holes (5.74 MHz and 63.3 deg, 5.78 MHz and 68.9 deg before the tail cascode and the lighter
   OUT).

.. figure:: records/layout_preamp.png

   The drawn preamplifier with the tail cascode left of the Krummenacher pair, made by
   layout/render_png.py from layout/egrix_preamp.py on 12aba3d.

The ToT, noise, DAC, threshold and loop-gain plots come from ``make datasheet`` on the tree of
cd5acd8, whose circuit and settings are 4c5581d's, which runs the model bench and benches/datasheet.py at tt and
the stability bench at ff_hot in both modes with ``signoff sim`` on the channel with every drawn
block extracted, and draws them with records/datasheet_plots.py and records/loop_gain_plot.py. The
S-curve and noise-hit plots come from ``make scurve`` on 7ab8908 at tt, ss_cold, ss_hot and ff_hot, and the
rate plots from ``make rate`` on 2b5eac6, on the circuit with it.
The model converts the DAC's trip shifts to carriers with the threshold's own slope from the dac
bench's search, so its LSB lies within 2.5 % of the transistors' at every corner with electrons and
within 5.2 % with holes (the model bench in the CI run of 4c5581d).

Layout
------

Every block is drawn by a klayout.db script and passes the kit's KLayout DRC deck, Magic's full
rules and LVS in its own configuration; every bench of the channel simulates the five blocks
extracted (capacitance only). Areas are bounding boxes with implants, and the wiring comes from the
extracted netlists, both of the CI run of 4c5581d.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 44

   * - Block
     - Script
     - Area
     - Extracted wiring
   * - egrix_preamp
     - layout/egrix_preamp.py
     - 3273 um2 (45.1 x 72.5 um)
     - IN 11.01 fF (3.78 fF of it to VSS and 3.76 fF to LO), OUT 6.77 fF, FB 4.53 fF, LO 26.1 fF,
       NB_LOAD 8.26 fF, PB_KRUM 27.8 fF, the local PB_LOAD 35.2 fF, POL 0.29 fF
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
     - 2267 um2 (42.2 x 53.7 um)
     - IB_PRE 14.8 fF, IB_KRUM 19.8 fF, PB_KRUM 50.3 fF, IB_DISC 18.9 fF, IB_TRIM 16.5 fF

The wiring is each net's capacitance to every other net in the block's extracted netlist.

.. figure:: records/layout_preamp.png

   The drawn preamplifier with the tail cascode left of the Krummenacher pair, made by
   layout/render_png.py from layout/egrix_preamp.py on 12aba3d.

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

Each pixel's PB_LOAD stays inside its preamplifier: the island shares NB_LOAD, an NMOS line whose
loads' drains do not swing, because a shared PB_LOAD let one pixel's overload move its neighbours
by 730 e- at ss_cold (Design failures, Overload kick on the shared load line). The island is
extracted whole, so the couplings between pixels come from its layout.

The figures below come from ``signoff run signoff/island.toml`` in the CI run of 4c5581d, the
island extracted whole (capacitance only), with its bench benches/island.py: all four pixels at
code 0 with VTH tuned for 1000 e- on pixel 0, a 20 us supply ramp and 0.5 ms of wait, then each
pixel hit in turn with 6000 e- and a 50000 e- overload.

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
     - 46.8
     - 39.1
     - 44.8
     - 46.4
     - 54.4
   * - Island power, uW
     - 29.4
     - 25.9
     - 26.1
     - 32.8
     - 33.5
   * - Power a pixel, uW
     - 7.36
     - 6.47
     - 6.53
     - 8.20
     - 8.37
   * - Largest movement of IB_DISC and IB_KRUM during the train, mV
     - 0.68, 0.88
     - 0.55, 0.62
     - 0.46, 0.64
     - 0.91, 1.09
     - 0.78, 1.14
   * - Time the bench took, s (wall clock, beside the other configurations)
     - 653
     - 657
     - 591
     - 1231
     - 1236

The disturbance is the largest rise of a neighbour's OUT above its own baseline while another pixel
is hit, in electrons of the pixels' own OUT gain at 6000 e- (17.4 uV/e at tt). Every other shared
line moves less than 0.25 mV (PB_KRUM 0.23 mV at ff_cold, VDD 0.20 mV at ff_hot), IB_PRE 0.09 mV,
IB_TRIM 0.015 mV, VREF_KRUM 0.06 mV and VTH 0.13 mV. In the extracted island no pixel's IN, OUT or
HIT couples to another pixel's, and no IN couples to HIT, INJ, INJ_EN or a trim line.

POL runs beside the other shared lines to every pixel's discriminator. In hole mode the same bench,
with POL high and hole mode's settings, gives the figures below (``make holes`` on ee40cbf, the
record "Hole-mode rows outside CI", and the island power from that run's folder). The disturbance
is then a neighbour's OUT falling below its baseline, toward its threshold, in holes.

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
     - 17.2
     - 20.3
     - 21.0
     - 13.7
     - 14.8
   * - Island power, uW
     - 29.3
     - 25.8
     - 26.0
     - 32.7
     - 33.4
   * - Power a pixel, uW
     - 7.34
     - 6.46
     - 6.51
     - 8.18
     - 8.35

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
     - IN 11.06 fF, OUT 15.86 fF, TRIM_A 2.38 fF, TRIM_B 9.18 fF, HIT 4.60 fF (the CI run of 4c5581d)
   * - IN to OUT
     - 0.79 fF (the preamplifier alone 0.65 fF to OUT and FB, which the channel joins)
   * - Shared trim search (``make island-flow``)
     - 5648 um2 of cells, 6477 um2 after routing, on a 121 um square die at 40.8 %
       utilisation, no route violation, setup and hold slack 17.8 and 0.64 ns (slow), 19.3 and
       0.19 ns (fast)

.. figure:: records/layout_island.png

   The drawn 2x2 island, made by layout/render_png.py from layout/egrix_island.py on 12aba3d.
