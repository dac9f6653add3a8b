Production trim procedure
=========================

The chip is tiled from 2x2 islands, and each island carries one trim search for its four pixels
(rtl/egrix_island_search.sv around rtl/egrix_trim_search.sv), so the tester trims every island of
a chip at once and each island trims its pixels one after the other. The tester supplies the bias
currents, VREF_KRUM, VTH and the two injection levels, runs the search clock, and reads back each
pixel's code and out_of_range flag. The steps below are in the order the tester runs them.
Figures come from the benches named beside them, at tt unless the step says otherwise.

Test conditions
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Input
     - Setting
     - Note
   * - VDD
     - 1.8 V (1.62 to 1.98 V)
     - the chip's operating supply (Retest)
   * - IB_PRE, IB_KRUM, IB_DISC
     - 125 nA, 24 nA, 54 nA (hole mode 125 nA, 26 nA, 52 nA)
     - each from a high-impedance source
   * - IB_TRIM
     - set for each chip in step 4, at most 11 nA
     - the same
   * - VREF_KRUM
     - 0.87 V (hole mode 0.88 V)
     - sets OUT's baseline
   * - VCAL_HI
     - 1.0 V
     - VCAL_LO sets the charge below it
   * - Search clock
     - 40 MHz
     - 25 ns, the period the flow closes timing at

The benches take these settings, and those of hole collection below, from one file of SPICE
parameters (benches/fixture/tester.spice), where each is written once for each mode. The Python
benches read it through egrix/settings.py, so a setting is changed in that file alone.

Steps
-----

1. **Power-up.** Ramp VDD, apply the bias currents and references, and hold every trim input at
   code 0. Wait at least 0.5 ms before the first injection, because the slow leakage loop and the
   bias line capacitors settle over that time. The channel bench's first hit comes 0.5 ms after a
   20 us ramp, with no error at any corner in either mode. OUT settles within 1 mV of its resting
   level at most 174 us after the ramp with electrons and 251 us with holes (settle_us, both at
   ss_hot, in the CI run of 4c5581d on the extracted channel), so the wait is 1.99 times the
   slowest settling, against 2.09 times in the CI run of ce0331f before the tail cascode. Hole mode
   settles more slowly because the slow loop pulls LO down from near VDD with the tail less LO's
   load, a quarter of the tail.

2. **Injection scale.** One injection puts Q = Cinj (VCAL_HI - VCAL_LO) on IN. At tt 1000 e- needs
   a step of 55.6 mV (cosim bench in the CI run of 4c5581d, measured on the nominal pixel against
   the bench's charge source). Cinj is a 1 um MIM whose value moves by up to 30 % over the
   capacitor corners, so the scale is calibrated once a wafer against a known charge and stored
   with the wafer's records.

3. **VTH with every code at 0.** Inject 1000 e- on every pixel and step VTH until half of the
   pixels fire on at least half of 64 injections. This puts the population's median at the 1000 e-
   target before trim (878.3 mV at tt, about 8 mV above OUT's baseline of 870.5 mV). Repeat at
   2000 e-: the median's move is the chip's slope, about 12.6 mV per 1000 e- at tt. VTH then stays
   at the 1000 e- setting for the rest of the test. These figures are the nominal pixel's in the
   channel, cosim and power benches of the CI run of 4c5581d.

4. **Trim range.** IB_TRIM scales every step of every pixel's DAC, so the tester sets it from the
   chip it measures. With IB_TRIM at its ceiling of 11 nA and a fixed 1000 e- injection, find for
   every pixel the VTH that puts its 50 % point at 1000 e-, once at code 0 and once at each of -15
   and +15. The differences, divided by the chip's slope, give each pixel's offset and its two
   full-scale shifts in electrons. The scans run in VTH because a charge scan cannot reach these
   points: at code -15 most thresholds lie below the baseline (about -1100 e- at 11 nA at tt,
   1000 e- less the DAC's 2108 e- at -15), where HIT is held high, and at code 0 about 11 % of
   pixels lie below 3 ENC, where noise hits swamp the count (an offset sigma of 448 e- and an ENC
   of 150.6 e- put that share below 452 e-). These figures are the model bench's and the noise
   bench's at tt in the CI run of 4c5581d.

   - The offset sigma and the relative spread of the full-scale shifts are each taken as half
     the distance between their 16th and 84th percentiles, so the low tail does not bias them.
   - IB_TRIM is then scaled so that 99.99 % of pixels have their own offset within their own
     full-scale shift. The share is the integral of a Gaussian offset over a Gaussian
     full-scale shift with the measured sigmas (egrix/population.py, ``tester_rule``). Each
     pixel's full-scale shift spreads 4.0 % rms with its own first stage, bias diodes and
     units, so the shift must reach about 3.94 offset sigmas, against 3.89 for a nominal step.
   - The step was found proportional to IB_TRIM within 1.0 % over 7.5 to 9.5 nA (the dac
     bench at tt, ss_cold and ff_cold on the tree of bd3f68d, before the tail cascode), and
     the new setting is 11 nA times the needed over the measured full-scale shift. Between
     9.5 and 11 nA the proportion was not measured. The ceiling holds if the rule asks for
     more, and the pixels beyond it are then masked in step 6.
   - Scan codes -15 and +15 again at the new setting. Their median difference over 30 is the
     LSB that the search charge uses.

   At tt the model bench's emulation of these scans on 10,000 model pixels gives IB_TRIM = 9.21 nA
   and an LSB of 117.0 e-, against 9.26 nA and 117.7 e- from the spreads themselves, and the
   channel's own threshold search measures an LSB of 119.5 e- at 9.26 nA. The rule asks for 8.48 to
   9.78 nA over the five corners, more than 9.5 nA at ss_cold and ff_cold, so the ceiling is 11 nA
   (the model bench in the CI run of 4c5581d; Design failures, The chip's rule above the electrons'
   IB_TRIM ceiling). The rows of the specification that take the DAC at codes -15 and +15 (tot,
   walk and power) are judged at the 11 nA ceiling, the worst case.

5. **Search.** Set VCAL_LO for the search charge, the target plus half an LSB (1059.8 e- at tt),
   and pulse start. Every decision takes 330 injections, so that the noise of the decisions adds at
   most 12 e- in quadrature to the trimmed spread: N must be at least (pi/2) W squared over (12 e-)
   squared, where W is the S-curve width, the noise that a decision sees through the discriminator.
   The model's widest S-curve is at ss_hot, 169.1 e-, which needs 312 injections, and with holes
   145.3 h+, also at ss_hot (the model bench in the CI run of 4c5581d), so 330 injections serve
   both modes. On transistors the width at ss_hot is 163.3 +- 6.3 e- (``make scurve`` on 7ab8908,
   estimates from .noise on the channel with every block extracted), which needs 291 injections
   (269 to 314 within its standard error) and at 330 adds 11.3 e-. At tt the CI run of 4c5581d
   puts the transistors' width at 139.3 e-, and the model's 145.9 e- lies 4.8 % above it. ss_cold,
   ff_cold and ff_hot have not been run on transistors since the split. A decision errs only where
   the threshold at the code it tests lies within about W over sqrt(N) of the charge, and the pixel
   then ends one code off whichever bit erred, so every decision takes the same N.

   Every pixel takes six slots: five decisions and a sixth in which check is high. The tester takes
   one LSB less charge (940.2 e- at tt) in the sixth slot of every pixel on the whole chip, because
   VCAL_HI and VCAL_LO are shared by every island. The charge is Cinj (VCAL_HI - VCAL_LO), so
   VCAL_LO moves one LSB up toward VCAL_HI for the check. Only a pixel that stands at +15 is
   injected in that slot, and every other pixel's search idles through it with its code held. So
   every island keeps the same schedule, and no island's end check moves the charge under another
   island's decision.

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Setting
        - Cycles at 40 MHz
        - Time
      * - Between injections (SPACING)
        - 800
        - 20 us
      * - After a code change (SETTLE)
        - 1,600
        - 40 us
      * - One slot of 330 injections
        - 265,600
        - 6.64 ms
      * - Six slots, one pixel
        - 1,593,600
        - 39.8 ms
      * - Four pixels, one island
        - 6,374,419
        - 159.4 ms

   A code change sets or clears DAC units at once, and the first stage takes tens of microseconds
   to recover from the kick: after a change from code 0 to +8 the threshold is still 27 e- above
   its final value 10 us later at ss_cold, 5 e- after 20 us and settled after 40 us (an emulation
   on the nominal pixel with VTH moved for the offset, on the tree of f02fc51 before the tail
   cascode, in Design failures, Trim search decisions before the DAC settles). SETTLE is therefore
   40 us, which costs 0.2 ms a pixel. The transistor runs at tt take 20 us, enough there.

   Each pixel ends with its code on trim_sign and trim_mag and its out_of_range flag.

   **In the island.** One start pulse trims pixels 0, 1, 2 and 3 in turn. During a pixel's
   turn only its INJ_EN is high, so only that pixel is injected and only its HIT reaches the
   search, and its trim lines follow the trial codes. The other three pixels hold their codes
   and flags in their own registers. Every turn lasts six slots and four cycles, and done
   rises once, after pixel 3, 4 x 1,593,604 + 3 cycles after start. Every island of the chip
   runs at once, so a 256 x 256 chip of 16,384 islands takes the island's 159.4 ms, which the
   model bench prints at every corner (search_pixel_ms, search_island_ms, search_chip_ms).

   .. list-table::
      :header-rows: 1
      :widths: 25 15 60

      * - Port
        - Width
        - Function
      * - start
        - 1
        - a rising edge starts the island, ignored while it runs
      * - hit
        - 4
        - each pixel's HIT; only the searched pixel's reaches the search
      * - inject, check
        - 1 each
        - the shared INJ, and the sixth slot of every turn
      * - inj_en
        - 4
        - one-hot for the searched pixel, all low when idle
      * - trim_sign, trim_mag
        - 4, 4 x 4
        - each pixel's code, held in its own register
      * - done, out_of_range
        - 1, 4
        - done after pixel 3, each pixel's flag

6. **Out-of-range pixels.** A pixel whose out_of_range is set ended at -15 or +15 with its
   threshold still off target, so the DAC cannot reach it. Such pixels are masked in the
   chip's pixel configuration and left out of the next step.

7. **S-curve of every trimmed pixel.** With the codes applied, inject from 800 to 1200 e- in
   steps of 10 e-, 100 injections a step, and fit the 50 % point and the width of each pixel's
   S-curve. The search leaves a one-sided residual below the search charge, so a good pixel
   sits within half an LSB of the target (940.2 to 1059.8 e- at tt). A pixel outside 930 to
   1070 e-, or whose width is over 180 e- rms, is masked too. The trimmed spread of the chip is
   the rms of the 50 % points.

8. **Records.** Store for each chip its VTH, slope, IB_TRIM, LSB, the injection scale and the
   temperature, and for each pixel its code, out_of_range, mask bit, S-curve 50 % point and
   width.

Hole collection
---------------

A chip bonded to a p-on-n silicon sensor collects holes. The tester sets POL high for the whole
chip, and the steps above then run with these changes:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Step
     - Electron mode
     - Hole mode
   * - Bias
     - IB_KRUM 24 nA, IB_DISC 54 nA
     - IB_KRUM 26 nA, IB_DISC 52 nA, IB_KRUM raised for the ToT of a hole pulse
   * - VREF_KRUM
     - 0.87 V
     - 0.88 V; OUT's baseline lies about 45 mV above VREF_KRUM
   * - IB_TRIM ceiling
     - 11 nA
     - 11 nA
   * - Injection levels
     - VCAL_LO below VCAL_HI
     - VCAL_LO above VCAL_HI, so that INJ's rise carries holes inside the capture window
   * - VTH
     - above OUT's baseline (878.3 mV at tt, 7.9 mV over 870.5 mV)
     - below OUT's baseline (916.6 mV at tt, 9.1 mV under 925.7 mV), stepped until half of the
       pixels fire
   * - End check
     - VCAL_LO one LSB up, toward VCAL_HI
     - VCAL_LO one LSB down, toward VCAL_HI
   * - IB_TRIM and LSB
     - the rule on the chip's scans
     - the same rule on the chip's scans in hole mode

The trim codes, TRIM_SIGN included, keep their meaning: a set code raises the overdrive that the
discriminator's pair needs in either mode, so the search and its schedule are the same. A
pixel's offset is not the same in the two modes, because the baseline's part of it changes sign,
so a chip used in both modes is trimmed in each and keeps two sets of codes. POL and the
hole-mode settings are set before step 1, and POL never moves during a measurement. A change of
mode on a powered chip was not simulated.

The VTH and baseline figures in the table are those of the channel and power benches in
the CI run of 4c5581d, on the extracted channel. In that run ToT with holes is 175.6 ns at ss_cold
and 175.3 ns at ss_hot, against the 190 ns target that IB_KRUM's 26 nA is set for.

The injection scale in hole mode is 55.6 mV of VCAL step per 1000 holes at tt (cosim bench with POL
high in the same run, extracted). With holes the slow loop compensates leakage into IN only up to
M1's idle current, a quarter of the tail, and the threshold moves as the leakage nears it. The
leakage bench with POL high puts that range (range_na, the leakage at which OUT's baseline has
moved 5 mV) at 6.00 to 6.27 nA over the corners and 6.15 nA at tt. Its threshold shift is 38 to
66 h+ at 4 nA over the corners, within the 100 carriers of the leakage row, 64 to 103 h+ at 5 nA,
over it at ss_cold and ss_hot, and 244 to 352 h+ at 6 nA, over it at every corner. Hole mode is
therefore specified for leakage up to 4 nA, where the specification asks for 1 nA. Before the tail
cascode the shift at 5 nA stayed within 80 h+ (the CI run of ce0331f).

At tt the rule in hole mode asks for 9.69 nA, where the channel's own search measures an LSB of
121.6 h+, and 8.84 to 10.27 nA over the corners (the model bench in the CI run of 4c5581d). The
11 nA ceiling, the same in both modes, therefore covers the rule at every corner, with 0.73 nA to
spare at ff_cold. The DAC's step was measured proportional to IB_TRIM only up to 9.5 nA, before the
tail cascode, and the rule exceeds that at tt, ss_cold and ff_cold in hole mode. The 30 samples of
``make holes`` on ee40cbf trim to 38.6 h+ rms at 9.69 nA with codes from -5 to +7 (the record
"Hole-mode rows outside CI").

Figures of the production trim
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Trimmed spread, model population as production runs it, tt
     - 35.7 e- rms, 35.6 h+ rms in hole mode
     - ``make population`` on 2b5eac6, 100,000 model pixels in each mode with the S-curve width
       on every decision, 99.991 % in range in each
   * - Trimmed spread on transistors, noise-free search, tt
     - 34.6 e- rms (30.4 to 40.2 e-)
     - ``make dispersion`` on 948285b, 100 samples of seed 20261 at 9.26 nA, codes up to 10
   * - The same over CI's 30 samples
     - 33.3 e- rms (26.5 to 44.8 e-), 38.6 h+ rms (30.8 to 51.9 h+) in hole mode
     - trim_mc in the CI run of 4c5581d at 9.26 nA, and in ``make holes`` on ee40cbf at 9.69 nA
   * - The same on model pixels with the S-curve width on every decision, each corner
     - 35.8, 47.4, 42.7, 30.7 and 30.2 e- rms at tt, ss_cold, ss_hot, ff_cold and ff_hot
     - the model bench in the CI run of 4c5581d, 10,000 model pixels a corner, every one in
       range, electron mode
   * - Noise-hit rate a trimmed pixel
     - 7.3e-4 Hz at tt, 0.20 Hz at ss_hot
     - the same model benches, estimates from .noise, with 1 Hz a pixel at 803 e- at tt and
       925 e- at ss_hot
   * - Time of a pixel, of an island, of a 256 x 256 chip
     - 39.8 ms, 159.4 ms, 159.4 ms
     - the timing above

Retest
------

The codes are valid for the VTH and bias settings, and the supply and temperature, they were found
with. A move of supply or temperature shifts every threshold and can widen the trimmed spread, so
the procedure runs at the chip's operating supply and temperature. A change of VTH moves every
threshold by about 1000 e- per 12.6 mV at tt, so it needs a new S-curve check, and a change of
IB_TRIM scales every code's step and needs a new search.
