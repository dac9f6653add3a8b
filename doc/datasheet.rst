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
     - about 10 mV above OUT's baseline, about 11 mV below it with POL high
     - threshold voltage, set once a chip
   * - VREF_KRUM
     - input
     - 0.72 V, 0.74 V with POL high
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
     - NMOS diode array to VSS, 52 nA in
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

Each bias current enters the diode that is its own bias line in egrix_bias, and every line has a
MOS capacitor of 0.8 to 1.0 pF at tt. IB_PRE enters an NMOS diode, and each preamplifier copies
that line into a PMOS load diode of its own with its own 1.0 pF, so pixels share no line whose
loads' drains swing with OUT. VTH is tuned once a chip so that the population's median fires at the
1000-carrier target with every code at 0, 729.9 mV at tt with electrons and 773.5 mV with holes on
the nominal pixel (the channel bench in the CI run of ce0331f, every drawn block extracted). The
injection scale is 55.6 mV of VCAL step per 1000 carriers at tt in both modes (the cosim bench of
the same run), and moves with the MIM corner. IB_TRIM is set for each chip from VTH scans of its
pixels (Production trim procedure, step 4). The chip's rule on the model bench's spreads gives
8.76 nA at tt (8.71 nA from the model bench's emulation of the tester's scans) and 8.02 to
9.28 nA over the corners, and 9.48 nA at tt and 8.67 to 10.05 nA in hole mode (the model bench in
the same run). The rows that take the DAC at codes -15 and +15 are held at each mode's ceiling,
9.5 nA and 11 nA. The NB_DISC and NB_TRIM diodes are series-parallel arrays of their copies'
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
     - hole mode's ToT, 183.6 ns at ss_hot against the 190 ns target
   * - IB_DISC
     - 52 nA
     - 52 nA
     -
   * - VREF_KRUM
     - 0.72 V
     - 0.74 V
     - headroom of the tails and the DAC with the pulse and VTH below the baseline
   * - IB_TRIM ceiling
     - 9.5 nA
     - 11 nA
     - the DAC's step is 7.5 to 9.5 % smaller in holes, and the rule asks for 10.05 nA at ff_cold
   * - VTH at tt
     - 729.9 mV
     - 773.5 mV
     - the median's 1000-carrier threshold, on the signal's side of OUT's baseline
   * - VCAL_LO
     - below VCAL_HI
     - above VCAL_HI
     - INJ's rise carries the mode's carriers

The VTH, ToT and DAC figures in the table come from the channel, tot and model benches of the CI
run of ce0331f, every drawn block extracted.

A discharge boosted while HIT is high would allow a lower idle IB_KRUM and settings for low
noise and low power, but with the boost steered in the CSA phase margin fell to 27 to 56 deg at
ff_cold on the schematic preamplifier and bias block of a study on 40c4488, so it was not kept
(Design failures, Boosted discharge that rings in its boosted state).

Electrical characteristics
--------------------------

Each row is given in both modes: electrons with POL low, and holes with POL high at hole mode's
settings (VREF_KRUM 0.74 V, IB_KRUM 26 nA, IB_DISC 52 nA, IB_TRIM's ceiling 11 nA). Typ is tt; min
and max are over the five corners, with the corner in brackets. "Channel" means the channel's
configuration, signoff/egrix.toml, whose benches simulate all five blocks as their drawn and
extracted netlists. The rows that take the DAC at codes -15 and +15 run at their mode's IB_TRIM
ceiling. Charges are in electrons or in holes, as the mode collects.

.. include:: records/datasheet_characteristics.rst

The table above is written by records/datasheet_table.py from the run folders of the
clean-clone CI run of f4a984a, whose seven configurations ended SIGNOFF PASS, and, for the
hole-mode rows of the 30 trimmed samples, of ``make holes`` on 1f8b635. Both trees hold the same
circuit, with the split Krummenacher pair. The CI run of f4a984a holds the model bench's fix of
c3d6902, so its model population takes the model's S-curve width on every decision. Its other
rows equal those of the CI run of ce0331f that the rest of this page cites. The figures below
come from the records that each row names.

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
     - 25.7 / 29.3 / 34.1
     - not run with POL high
     - e- rms
     - channel, tt only, ``make dispersion`` on f9d7f6c; min and max the 95 % interval, one
       pixel at code -15
   * - Threshold spread after trim, as production runs it
     - 100,000 model pixels at 330 injections a decision, IB_TRIM by the rule
     - - / 32.0 / -
     - - / 31.1 / -
     - carriers rms
     - model, ``make population`` on 941e5cf at tt, 99.991 % in range in each mode
   * - Threshold spread before trim
     - 200 samples of ``make mismatch``
     - 338 / 371 / 411
     - 378 / 415 / 460
     - carriers rms
     - channel, tt only, ``make mismatch`` on 5187cb5; min and max the 95 % interval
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
     - 148.8 at tt, 174.9 at ss_hot
     - not run with POL high
     - e- rms
     - transistors with seeded noise, ``make scurve`` on 815af00 at tt and ss_hot only;
       ss_cold, ff_cold and ff_hot were not run again on the split
   * - Threshold for 1 Hz of noise hits a pixel
     - 
     - 749 (ff_cold) / 832 / 944 (ss_hot)
     - not taken with POL high
     - e-
     - model, the CI run of f4a984a

Noise
~~~~~

ENC squared splits between the devices of the preamplifier as below, from ngspice's device
totals of the noise bench in the CI run of ce0331f, every drawn block extracted. ENC is 155.8 e-
and 134.4 h+ at tt, and 176.7 e- and 153.6 h+ at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - Electrons, tt
     - Electrons, ss_hot
     - Holes, tt
     - Holes, ss_hot
   * - Input device, channel noise
     - 26.7 %
     - 28.4 %
     - 33.7 %
     - 35.4 %
   * - Input device, flicker noise
     - 12.0 %
     - 11.7 %
     - 15.6 %
     - 15.0 %
   * - Krummenacher M1 (reference side)
     - 21.1 %
     - 19.2 %
     - 19.6 %
     - 18.3 %
   * - Krummenacher tail
     - 14.2 %
     - 14.2 %
     - 7.1 %
     - 6.8 %
   * - M_N
     - 11.6 %
     - 11.0 %
     - 8.9 %
     - 8.6 %
   * - Krummenacher M2 (OUT side)
     - 5.7 %
     - 6.0 %
     - 4.1 %
     - 4.3 %
   * - The 25 load units, the local load diode, its sink and its capacitor
     - 4.2 %
     - 4.3 %
     - 5.2 %
     - 5.3 %
   * - Booster and its load
     - 2.7 %
     - 2.6 %
     - 3.3 %
     - 3.2 %
   * - Cascode
     - 1.7 %
     - 2.1 %
     - 1.9 %
     - 2.7 %
   * - The rest (LO's stacks and switch, capacitors, bias, discriminator, DAC, injection)
     - 0.3 %
     - 0.4 %
     - 0.5 %
     - 0.4 %

The Krummenacher M1, its tail and M_N carry the network's parallel noise into IN. With
electrons M1 idles at half the tail, Ikrum/2, which is also the discharge that ToT measures, and
the three make 46.8 % of ENC squared at tt. With holes M1 idles at a quarter of the tail while
the discharge is three quarters of it, so the three make 35.6 % of a smaller total, and the
input device's channel and flicker noise rise to 49.4 %.

A tester sees the noise as the width of each pixel's S-curve and as hits with no charge. The
scurve bench drives seeded records of the input-referred densities from its own .noise run (at
the charge source, and the discriminator's own at VTH) into the extracted channel, and fits the
S-curve of 1400 injections. The model takes the same densities through the pole of the
discriminator's rising delay at its least overdrive (egrix/model.py). The table comes from
``make scurve`` on 815af00 in electron mode, with the model bench on c3d6902 (the record "S-curve
and noise hits on transistors"), and the 1 Hz threshold from the model bench in the CI run of
f4a984a. Its figures are estimates from .noise. The record was made on the split at tt and
ss_hot only, and ss_cold, ff_cold and ff_hot were not run again on the split.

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
     - 156.1
     - 148.8 +- 5.7
     - 152.2
     - -9.4 +- 8.2
     - 832
   * - ss_hot
     - 177.1
     - 174.9 +- 6.7
     - 173.6
     - -6.9 +- 9.3
     - 944

The ENC here is the scurve bench's own, its .noise over the peak gain of a 500 e- pulse, and lies
0.3 e- at tt and 0.4 e- at ss_hot above the noise bench's in the CI run of ce0331f, which takes
the gain from a smaller step. The CI runs of ce0331f and f4a984a repeat the scurve bench at tt
with the same 148.8 e-. The offset is the 50 % point less that of the same train without noise.
The model's Rice rate is 1.03 to 1.50 times the noise hits counted at 2.5 and 3 ENC at tt and
ss_hot, above the count in all four, so its rate and its 1 Hz threshold err on the high side
there. The model's 1 Hz threshold at the other corners is 863 e- at ss_cold, 749 e- at ff_cold
and 835 e- at ff_hot (the CI run of f4a984a). Before the split, ``make scurve`` on 2bc52bd found
the model's width within -3.6 % to -0.1 % of the transistors' at ss_cold, ff_cold and ff_hot,
and the model's rate below the count at 3 ENC at ff_cold and ff_hot (0.78 and 0.95 times).

Threshold shift with more leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's leakage range ends at 1 nA. The leakage bench of the CI run of ce0331f
also steps the detector leakage further, with VTH left where it was tuned at 0 nA: out of IN to
5 and 10 nA in electron mode, and into IN to 2, 4, 5 and 6 nA in hole mode. With holes the slow
loop compensates leakage only up to M1's idle current, a quarter of the tail, and the last
column gives the leakage into IN at which OUT's baseline has moved 5 mV (range_na). The shifts
are in e- for electrons and in holes for holes, every drawn block extracted.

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
     - 4.1
     - 16.9
     - 30.8
     - 6.8
     - 14.9
     - 37.3
     - 58.9
     - 130.0
     - 6.38
   * - ss_cold
     - 5.5
     - 23.2
     - 42.4
     - 9.3
     - 19.7
     - 49.9
     - 76.1
     - 155.7
     - 6.46
   * - ss_hot
     - 5.6
     - 24.9
     - 45.8
     - 9.4
     - 20.8
     - 51.7
     - 79.5
     - 150.6
     - 6.46
   * - ff_cold
     - 3.0
     - 12.3
     - 23.2
     - 4.9
     - 11.5
     - 29.3
     - 47.2
     - 163.1
     - 6.27
   * - ff_hot
     - 3.0
     - 13.7
     - 24.9
     - 5.9
     - 12.3
     - 32.3
     - 51.7
     - 134.2
     - 6.27

At 6 nA in hole mode the shift exceeds the leakage row's 100 carriers at every corner, and at
5 nA it stays within it at every corner (80 h+ at most, at ss_hot), so hole mode is specified
for leakage into IN up to 5 nA.

Return after a hit
~~~~~~~~~~~~~~~~~~

OUT returns to its baseline at constant current, then goes past it and rings back (Design
review, R62 and R63). With electrons OUT rises and undershoots, and with holes it falls and
overshoots, so a hit that arrives during that return sees its threshold raised by the return's
charge, and one that arrives on the second lobe sees it lowered. The figures come from the
damping bench in the CI run of ce0331f, every drawn block extracted, VTH at the 1000-carrier
threshold, each pulse measured on its own side. A threshold's height is 1000 carriers at the
1500-carrier pulse's gain.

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
     - 32.7, 13.7
     - 32.1, 11.9
   * - 1500 e-: return over the peak (%)
     - 32.6
     - 29.1
     - 24.4
     - 41.8
     - 37.1
   * - 1500 e-: second lobe over a 1000-carrier threshold's height (%)
     - 10.1
     - 7.6
     - 5.4
     - 16.6
     - 14.0
   * - 6000 e-: peak, return past the baseline (mV)
     - 115.4, 40.0
     - 93.6, 30.5
     - 90.2, 24.4
     - 144.3, 61.4
     - 131.7, 54.5
   * - 6000 e-: return at (ns after the charge)
     - 223
     - 244
     - 264
     - 201
     - 216
   * - 6000 e-: second lobe (mV)
     - 6.5
     - 4.5
     - 3.2
     - 11.0
     - 10.2
   * - 6000 e-: return over the peak (%)
     - 34.6
     - 32.6
     - 27.0
     - 42.6
     - 41.4
   * - 6000 e-: second lobe over a 1000-carrier threshold's height (%)
     - 35.9
     - 29.3
     - 21.2
     - 49.9
     - 47.3
   * - 50000 e-: return past the baseline (mV)
     - 85.1
     - 68.9
     - 63.1
     - 114.5
     - 117.7
   * - 6000 e-: return as input charge (e-)
     - 2194
     - 1988
     - 1611
     - 2797
     - 2527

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
     - 29.1, 6.9
     - 23.9, 4.5
     - 24.0, 3.9
     - 35.2, 11.2
     - 34.8, 10.3
   * - 1500 holes: return over the peak (%)
     - 23.7
     - 18.9
     - 16.4
     - 31.8
     - 29.5
   * - 1500 holes: second lobe over a 1000-carrier threshold's height (%)
     - 7.0
     - 4.2
     - 3.0
     - 13.5
     - 11.5
   * - 6000 holes: peak, return past the baseline (mV)
     - 114.5, 21.6
     - 95.5, 15.4
     - 95.2, 13.9
     - 137.4, 30.7
     - 136.2, 31.2
   * - 6000 holes: return at (ns after the charge)
     - 209
     - 232
     - 258
     - 178
     - 197
   * - 6000 holes: second lobe (mV)
     - 4.1
     - 2.1
     - 1.6
     - 8.3
     - 7.8
   * - 6000 holes: return over the peak (%)
     - 18.9
     - 16.1
     - 14.6
     - 22.3
     - 22.9
   * - 6000 holes: second lobe over a 1000-carrier threshold's height (%)
     - 21.0
     - 13.2
     - 10.1
     - 35.2
     - 33.2
   * - 50000 holes: return past the baseline (mV)
     - 30.2
     - 24.0
     - 22.4
     - 50.6
     - 44.8
   * - 6000 holes: return as input charge (holes)
     - 1102
     - 957
     - 862
     - 1295
     - 1333

With holes the return is smaller against the pulse, and the 1500-hole pulse sets the larger
return, where 6000 e- sets it with electrons. The 6000-carrier pulse sets the larger second lobe
in both modes. The split made the hole return larger than before (Design failures, The hole
return after the split). The tail bench of the same run gives the cause in electron mode: the
Krummenacher tail's moving capacitance slewed at OUT's return needs 1.48 times the tail current
at tt, 0.97 to 1.96 over the corners (tail_slew_ratio).

The design aims are a return of at most 10 % of the peak and a second lobe under 25 %. The
return misses its aim at every corner in both modes. The lobe meets it only at ss_hot with
electrons, and at tt, ss_cold and ss_hot with holes (signoff/pending, damping).

The same return sets the channel's rate. ``make rate`` on f9d7f6c measured it on transistors at
tt, every block extracted, in both modes (the records "Double-pulse resolution and count rate on
transistors" and its hole-mode counterpart):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Electrons, tt
     - Holes, tt
   * - Double-pulse resolution, a second 6000-carrier hit counted with its threshold within 10 %
     - 550.0 ns
     - 400.9 ns
   * - Second hit's threshold at 190 ns after a 6000-carrier hit (the shortest counted)
     - +212.7 %
     - +82.6 %
   * - Second hit's threshold at the return's deepest point
     - -37.2 % at 360 ns
     - -22.8 % at 330 ns
   * - Second hit's threshold at the return's second lobe
     - +11.5 % at 525 ns
     - +6.2 % at 500 ns
   * - Count rate at 10 % loss, Poisson train of 6000-carrier hits
     - 0.693 MHz
     - 0.651 MHz
   * - Dead time, paralysable model fitted to the losses
     - 149.2 ns
     - 157.2 ns

In electron mode the second lobe of the return rings past the 10 % tolerance, so the resolution
is set there, at 550 ns, and not where the undershoot comes back within it (about 437 ns, between
the grid's 425 and 450 ns). On 7f0d1e5, before the polarity exchange was drawn, the lobe reached
+9.6 % at 500 ns and the resolution was 434 ns. Which change since then moved the lobe was not
looked into. In hole mode the lobe stays within the tolerance, and the resolution is set where
the overshoot comes back within it, at 400.9 ns. It was 369 ns before the split, whose larger
hole return lengthened it (Design failures, The hole return after the split).

Curves
------

The curves show electron mode, and the rate and loop-gain plots both modes.

.. figure:: records/datasheet_tot.png

   ToT against charge at a 1000 e- threshold, transistors and model.

.. figure:: records/datasheet_s_curve.png

   S-curve at a 1000 e- threshold at tt, transistors with seeded noise from .noise
   (``make scurve`` on 815af00), its fit and the model's.

.. figure:: records/datasheet_noise_hits.png

   Noise-hit rate a pixel against threshold at tt and ss_hot, the model and the counts on
   transistors (``make scurve`` on 815af00), estimates from .noise.

.. figure:: records/datasheet_noise.png

   Noise density at OUT from .noise, and the decision noise through its pole.

.. figure:: records/datasheet_dac.png

   Threshold shift against trim code on the nominal pixel, transistors and model.

.. figure:: records/datasheet_thresholds.png

   Thresholds of the model population at code 0 and after the search.

.. figure:: records/datasheet_rate.png

   The second hit's threshold against its interval after a 6000 e- hit, and the counted rate
   of Poisson trains, transistors at tt (``make rate`` on f9d7f6c).

.. figure:: records/datasheet_rate_holes.png

   The same with POL high, after a 6000 h+ hit (``make rate`` on f9d7f6c).

.. figure:: records/datasheet_loop_gain.png

   Gain and phase of the CSA loop at ff_hot, where its phase margin is least, in both modes. The
   crossover is 5.74 MHz with 63.3 deg of margin with electrons and 5.78 MHz with 68.9 deg with
   holes.

.. figure:: records/layout_preamp.png

   The drawn preamplifier, made by layout/render_png.py from layout/egrix_preamp.py.

The ToT, noise, DAC, threshold and loop-gain plots come from ``make datasheet`` on the tree of
081a8c3 (the threshold plot's population with the model's S-curve width, the others equal to those
of 457926a), which runs the model bench and benches/datasheet.py at tt and the stability bench at
ff_hot in both modes with ``signoff sim`` on the channel with every drawn block extracted, and
draws them with records/datasheet_plots.py and records/loop_gain_plot.py. The S-curve and
noise-hit plots come from ``make scurve`` on 815af00 at tt and ss_hot, on the split, and the rate
plots from ``make rate`` on f9d7f6c. The model converts the DAC's trip shifts to carriers with the
threshold's own slope from the dac bench's search, so its LSB lies within 1.5 % of the
transistors' at every corner with electrons and within 2.3 % with holes (the model bench in the
CI run of ce0331f).

Layout
------

Every block is drawn by a klayout.db script and passes the kit's KLayout DRC deck, Magic's full
rules and LVS in its own configuration; every bench of the channel simulates the five blocks
extracted (capacitance only). Areas are bounding boxes with implants, and the wiring comes from
the extracted netlists, both of the CI run of ce0331f.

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
     - IN 10.97 fF (3.77 fF of it to VSS and 3.76 fF to LO), OUT 7.73 fF, FB 4.39 fF, LO 26.0 fF,
       NB_LOAD 8.26 fF, PB_KRUM 27.8 fF, the local PB_LOAD 35.3 fF, POL 0.29 fF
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

Each pixel's PB_LOAD stays inside its preamplifier: the island shares NB_LOAD, an NMOS line whose
loads' drains do not swing, because a shared PB_LOAD let one pixel's overload move its neighbours
by 730 e- at ss_cold (Design failures, Overload kick on the shared load line). The island is
extracted whole, so the couplings between pixels come from its layout.

The figures below come from ``signoff run signoff/island.toml`` in the CI run of ce0331f, the island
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
     - 55.7
     - 72.9
     - 58.7
     - 50.9
     - 50.7
   * - Island power, uW
     - 29.2
     - 25.7
     - 26.0
     - 32.6
     - 33.3
   * - Power a pixel, uW
     - 7.31
     - 6.43
     - 6.49
     - 8.14
     - 8.32
   * - Largest movement of IB_DISC and IB_KRUM during the train, mV
     - 0.90, 0.83
     - 0.90, 0.83
     - 0.68, 0.70
     - 1.16, 0.94
     - 0.98, 0.88
   * - Time the bench took, s (wall clock, beside the other configurations)
     - 517
     - 536
     - 531
     - 543
     - 518

The disturbance is the largest rise of a neighbour's OUT above its own baseline while another pixel
is hit, in electrons of the pixels' own OUT gain at 6000 e- (19.5 uV/e at tt). Every other shared
line moves less than 0.25 mV (VDD 0.24 mV at ff_cold, PB_KRUM 0.23 mV at ff_hot), IB_PRE 0.08 mV,
IB_TRIM 0.013 mV and VTH 0.13 mV. In the extracted island no pixel's IN, OUT or HIT couples to
another pixel's, and no IN couples to HIT, INJ, INJ_EN or a trim line.

POL runs beside the other shared lines to every pixel's discriminator. In hole mode the same bench,
with POL high and hole mode's settings, gives the figures below (``make holes`` on 1f8b635, the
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
     - 15.9
     - 18.7
     - 19.7
     - 12.9
     - 14.1
   * - Island power, uW
     - 29.3
     - 25.8
     - 26.0
     - 32.7
     - 33.4
   * - Power a pixel, uW
     - 7.34
     - 6.45
     - 6.51
     - 8.18
     - 8.36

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
     - IN 11.03 fF, OUT 16.59 fF, TRIM_A 2.38 fF, TRIM_B 9.18 fF, HIT 4.60 fF (the CI run of ce0331f)
   * - IN to OUT
     - 0.76 fF (the preamplifier alone 0.62 fF to OUT and FB, which the channel joins)
   * - Shared trim search (``make island-flow``)
     - 5648 um2 of cells, 6477 um2 after routing, on a 121 um square die at 40.8 %
       utilisation, no route violation, setup and hold slack 17.8 and 0.64 ns (slow), 19.3 and
       0.19 ns (fast)

.. figure:: records/layout_island.png

   The drawn 2x2 island, made by layout/render_png.py from layout/egrix_island.py.
