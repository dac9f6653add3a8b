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
     - 
   * - IB_PRE, IB_KRUM, IB_DISC, IB_TRIM
     - 125 nA, 24 nA, 50 nA, 9.5 nA
     - each from a high-impedance source
   * - VREF_KRUM
     - 0.72 V
     - baseline of OUT
   * - VCAL_HI
     - 1.0 V
     - VCAL_LO sets the charge below it
   * - Search clock
     - 40 MHz
     - 25 ns, the period the flow closes timing at

Steps
-----

1. **Power-up.** Ramp VDD, apply the bias currents and references, and hold every trim input
   at code 0. Wait at least 0.5 ms before the first injection, because the slow leakage loop
   and the bias line capacitors settle over that time (the channel bench's first hit comes
   0.5 ms after a 20 us ramp, with no error at any corner).

2. **Injection scale.** One injection puts Q = Cinj (VCAL_HI - VCAL_LO) on IN. At tt 1000 e-
   needs a step of 56.5 mV (cosim bench, measured on the nominal pixel against the bench's
   charge source). Cinj is a 1 um MIM whose value moves by up to 30 % over the capacitor
   corners, so the scale is calibrated once a wafer against a known charge and stored with the
   wafer's records.

3. **VTH with every code at 0.** Inject 1000 e- on every pixel and step VTH until half of the
   pixels fire on at least half of 64 injections. This puts the population's median at the
   1000 e- target before trim (730 mV at tt, about 10 mV above VREF_KRUM). VTH then stays fixed
   for the rest of the test.

4. **Search.** Set VCAL_LO for the search charge, the target plus half an LSB (1061.5 e-, with
   the tester's nominal LSB of 123 e- from the dac bench at tt), pulse start, and follow the
   search's check output: while check is high the charge is one LSB lower (938.5 e-). Production
   runs the search with 64 injections a decision, because the charge source and the channel are
   noisy (ENC 152 e- rms at tt, an estimate from .noise on the channel with every block
   extracted, the README's CI run).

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
        - 400
        - 10 us
      * - One decision of 64 injections
        - 51,600
        - 1.29 ms
      * - Five decisions and the end check
        - 309,600
        - 7.7 ms

   Each pixel ends with its code on trim_sign and trim_mag and its out_of_range flag.

   **In the island.** One start pulse trims pixels 0, 1, 2 and 3 in turn. During a pixel's
   turn only its INJ_EN is high, so only that pixel is injected and only its HIT reaches the
   search, and its trim lines follow the trial codes. The other three pixels hold their codes
   and flags in their own registers. Every turn lasts six slots and four cycles, whether or not
   the pixel needs the end check, so every island of the chip keeps the same schedule for the
   shared VCAL_LO. The tester raises VCAL_LO by one LSB, for one LSB less charge, in the sixth
   slot of every turn. Check rises only in an island whose pixel stands at +15, and the other
   islands are idle in that slot. Done rises once, after pixel 3, 4 x 309,604 + 3 cycles after start at 64 injections a
   decision (31.0 ms an island, four times a pixel's 7.7 ms).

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
        - the shared INJ, and the end check of the sixth slot
      * - inj_en
        - 4
        - one-hot for the searched pixel, all low when idle
      * - trim_sign, trim_mag
        - 4, 4 x 4
        - each pixel's code, held in its own register
      * - done, out_of_range
        - 1, 4
        - done after pixel 3, each pixel's flag

5. **Out-of-range pixels.** A pixel whose out_of_range is set ended at -15 or +15 with its
   threshold still off target, so the DAC cannot reach it. Such pixels are masked in the
   chip's pixel configuration and left out of the next step.

6. **S-curve of every trimmed pixel.** With the codes applied, inject from 800 to 1200 e- in
   steps of 10 e-, 100 injections a step, and fit the 50 % point and the width of each pixel's
   S-curve. The search leaves a one-sided residual below the search charge, so a good pixel
   sits within half an LSB of the target (938.5 to 1061.5 e- at tt). A pixel outside 930 to 1070 e-, or whose width is over
   180 e- rms, is masked too. The trimmed spread of the population is the rms of the 50 %
   points (34.7 e- over 30 mismatch samples on transistors at tt with a noise-free search,
   limit 40 e-; the model population gives 42.9 e- with the noise of 64 injections a decision).

7. **Records.** Store for each chip its VTH, the injection scale and the temperature, and for
   each pixel its code, out_of_range, mask bit, S-curve 50 % point and width.

Retest
------

The codes are valid for the VTH and bias settings they were found with. A change of VTH moves
every threshold by about 1000 e- per 14.5 mV at tt, so it needs a new S-curve check, and a change
of IB_TRIM scales every code's step and needs a new search.
