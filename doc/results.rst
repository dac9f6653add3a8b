Results by corner
=================

Every figure on this page comes from one ``bash .ci/run`` on a clean clone of commit 55661b8,
run beside ../shared with CI=true, the machine's own environment and a new empty HOME, unless it
names another run. All seven ``signoff run`` commands ended SIGNOFF PASS. The later clean-clone runs of
7b899c4, 8ef2fdf, a7c56e8 and 3506c57 (doc/ci_runs.rst) gave every row the same figure and passed as well. Every row of the channel's
configuration that the run of c23b229 also judged gives the same figure to the printed digit,
and the cosimulation's search and check charges moved with its corrected LSB (1061.5 to
1056.8 e- and 938.5 to 943.2 e-), its errors staying 0. Three figures moved elsewhere: the discriminator's own walk row, on the pulses that ``make pulses`` regenerated (55.5
to 55.9 ns at tt and 67.0 to 67.4 ns at ss_cold), the injection bench's charges at the levels of
the corrected injection scale (its errors stay 0), and the island's neighbour disturbance by
about 1 e- (54.6 to 55.8 e- at tt, 50.6 to 49.7 e- at ff_cold). The island's bench takes a 100 ns
step, which its own comment finds moves the disturbance by up to 3.3 e-, and the only change on
its path is the bench currents written as expressions with zero deltas for ``make budget``; that
this moved it was not checked further. What is still short of an aim of
the design is listed in ``signoff/pending``.

In the channel's configuration every bench simulates all five blocks as their drawn and
extracted netlists (capacitance only), joined by the wire estimates between blocks in
egrix_channel, which are no lighter than the drawn island's worst pixel. signoff's own table
calls the plain decks' rows (enc, power and the phase margins) "on the schematic" because
those decks also hold the kit's flop netlists that load HIT. The worst corner is given with the
tt figure beside it. Power, dispersion, function_tt and the logic rows are held at tt only; tot
and walk are the worst of codes -15, 0 and +15, with VTH tuned again for 1000 e- at each. Every
charge is read from the step source's current less the standing current that the simulator's
rshunt draws through it, so ENC reads 2 % higher than in the runs before 7ee8b37
(doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst
     - At
     - Netlist
   * - dispersion: threshold spread after trim, 1000 e- target
     - at most 40 e- rms
     - 32.3 e-
     - 
     - tt, 30 samples at the rule's 8.79 nA
     - every block extracted
   * - dispersion_mean
     - 940 to 1060 e-
     - 983.8 e-
     - 
     - tt, 30 samples
     - the same
   * - trim_range: codes used
     - at most 12
     - 7
     - 
     - tt, 30 samples
     - the same
   * - untrimmed (reported)
     - none
     - 385 e- rms
     - 
     - tt, 30 samples
     - the same
   * - leakage_shift, 0 to 1 nA
     - at most 100 e-
     - 4.2 e-
     - 5.5 e-
     - ss_hot
     - the same
   * - leakage_threshold
     - 980 to 1020 e-
     - 987.7 e-
     - 987.6 e-
     - ss_cold
     - the same
   * - enc, 100 fF, no leakage (estimate from .noise)
     - at most 180 e-
     - 155.9 e-
     - 176.8 e-
     - ss_hot
     - the same
   * - tot, 6000 e- at 1000 e-
     - at most 200 ns
     - 148.6 ns
     - 179.3 ns
     - ss_hot
     - the same, DAC at 9.5 nA
   * - tot_threshold
     - 980 to 1020 e-
     - 987.2 e-
     - 986.9 e-
     - ss_hot
     - the same
   * - walk, 1200 to 6000 e-
     - at most 100 ns
     - 55.7 ns
     - 65.9 ns
     - ss_cold
     - the same, DAC at 9.5 nA
   * - walk_threshold
     - 980 to 1020 e-
     - 987.2 e-
     - 986.9 e-
     - ss_hot
     - the same
   * - power, idle, trim DAC at full code
     - at most 9 uW
     - 8.36 uW
     - 
     - tt
     - the same, DAC at 9.5 nA
   * - enc_stretch
     - at most 120 e-
     - 155.9 e-
     - 176.8 e- (missed)
     - ss_hot
     - the same
   * - power_stretch
     - at most 5 uW
     - 8.36 uW (missed)
     - 
     - tt
     - the same
   * - model_tot: model against transistors on ToT
     - at most 10 %
     - 2.01 %
     - 2.48 %
     - ff_cold
     - model against the same
   * - noise_hits (reported): a trimmed pixel's noise-hit rate, an estimate from .noise
     - none
     - 3.1e-3 Hz
     - 0.33 Hz
     - ss_hot
     - model, 10,000 trimmed pixels
   * - scurve_width (reported): S-curve width through the discriminator, 1400 injections
     - none
     - 147.9 e- +- 3.8 %
     - 
     - tt
     - every block extracted, seeded noise from .noise
   * - scurve_offset (reported): 50 % point less that of the same train noise-free
     - none
     - -10.5 e-
     - 
     - tt
     - the same
   * - scurve_hits, scurve_hit_rate (reported): noise hits with no charge at 350 e-
     - none
     - 91 hits, 186 kHz
     - 
     - tt
     - the same
   * - model_width, model_hit_rate (reported): the model's width and Rice rate at 350 e-
     - none
     - 152.3 e-, 223 kHz
     - 
     - tt
     - model
   * - goal width_agreement: the model's width against the transistors'
     - at most 12 %
     - 2.9 %
     - 
     - tt
     - model against transistors
   * - goal hit_rate_ratio: the model's rate over the count
     - 0.5 to 2
     - 1.20
     - 
     - tt
     - the same
   * - goal on scurve_hits
     - at least 50
     - 91
     - 
     - tt
     - transistors
   * - function_tt: search through d_cosim, then hits
     - 0 errors
     - 0
     - 
     - tt
     - every block extracted
   * - function: hit train from a supply ramp
     - 0 errors
     - 0
     - 0
     - every corner
     - the same
   * - return_undershoot (reported): OUT's undershoot over its peak after 1500 e- and 6000 e- (aim at most 10 %)
     - none
     - 34.7 %
     - 42.6 %
     - ff_cold
     - every block extracted
   * - return_undershoot_e (reported): the undershoot as input charge
     - none
     - 2197 e-
     - 2801 e-
     - ff_cold
     - the same
   * - return_lobe (reported): the second lobe over a 1000 e- threshold's height (aim under 25 %)
     - none
     - 35.9 %
     - 49.8 %
     - ff_cold
     - the same
   * - tail_slew_ratio (reported): the Krummenacher tail's moving capacitance times OUT's return slope after 6000 e-, over the tail current
     - none
     - 1.48
     - 1.96
     - ff_cold
     - the same
   * - tail_coupling (reported): (Cgs2 + Cw) / (Cgs2 + Cw + C), OUT to the tail
     - none
     - 0.130
     - 0.155
     - ff_hot
     - the same
   * - goals on the snapshots at tt: the pulses' baseline and 6000 e- peak against tests/cases, trim_mc's IB_TRIM and LSB and the cosimulation's LSB and injection scale against the benches that measure them
     - within 0.05 mV, 0.2 %, 0.5 % and 0.5 %
     - pulses equal to the printed digit; the typed constants within 0.046 % (the hole-mode injection scale)
     - 
     - tt
     - the same
   * - csa_phase_margin
     - at least 60 deg
     - 74.3 deg
     - 63.3 deg
     - ff_hot
     - the same
   * - booster_phase_margin
     - at least 45 deg
     - 57.4 deg
     - 55.5 deg
     - ff_cold
     - the same
   * - leakage_loop_phase_margin
     - at least 45 deg
     - 89.8 deg
     - 89.8 deg
     - ff_hot
     - the same
   * - rtl_bench: testbench failures (single and island search, both modes)
     - 0
     - 0
     - 
     - no corner
     - RTL, Icarus
   * - rtl_reset: unknown outputs after reset (single and island search)
     - 0
     - 0
     - 
     - no corner
     - RTL, Icarus
   * - flow_violations: routing and DRC
     - 0
     - 0
     - 
     - no corner
     - routed trim search, OpenROAD
   * - flow_setup_slow, flow_hold_slow
     - no negative slack
     - 17.8 ns, 0.64 ns
     - 
     - slow corner
     - routed trim search, OpenROAD
   * - flow_setup_fast, flow_hold_fast
     - no negative slack
     - 19.3 ns, 0.19 ns
     - 
     - fast corner
     - routed trim search, OpenROAD
   * - flow_derate, flow_period
     - at least 5 %, at most 25 ns
     - 5 %, 25 ns
     - 
     - 
     - routed trim search, OpenROAD
   * - inject function: charge errors of the drawn switch
     - 0 errors
     - 0
     - 0
     - every corner
     - egrix_inject extracted
   * - bias startup: lines not settled 0.5 ms after a supply ramp
     - 0 errors
     - 0
     - 0
     - every corner
     - egrix_bias extracted
   * - island function: hits in the pixel hit, none in its neighbours
     - 0 errors
     - 0
     - 0
     - every corner
     - the island extracted whole


The ENC is an estimate from ``.noise`` at the preamplifier output, integrated from 1 kHz to
10 GHz and divided by the peak output per electron of a small transient. The bench prints no
ENC unless the noise analysis's gain at 1 MHz agrees with an ac run's, because a noise analysis
whose operating point fails goes on silently. With the exchange's gates on OUT, ENC and ToT at
ss_hot are 0.5 % and 0.8 % above those of c7057ae's circuit with the same charge reading
(doc/design_review.rst, E1).

The S-curve and the noise hits are taken on the extracted channel with seeded records of the
input-referred densities that the scurve bench's own .noise run finds, at the charge source and
(the discriminator's own) at VTH, because ngspice's devices are silent in transient. The model's
one noise figure takes the same densities through the pole of the discriminator's rising delay
at its least overdrive (egrix/model.py). ``make scurve`` on 2bc52bd confirmed it at every
corner, the model's width within -3.6 % to +2.9 % of the transistors' (doc/records/scurve.rst).

The Krummenacher return undershoots and rings back (doc/design_review.rst, R62), because the
pair's tail node cannot follow OUT back down on the tail current alone (R63, the tail bench), so
a hit soon after another sees its threshold moved: ``make rate`` on 2bc52bd finds a double-pulse
resolution of 550 ns, set by the return's second lobe, and a count rate of 0.69 MHz at 10 % loss
at tt on transistors, and with POL high 369 ns and 0.63 MHz (doc/records/rate.rst, doc/records/rate_holes.rst). A
discharge boosted while HIT is high was tried on the schematic and not kept, because with the
boost steered in the CSA phase margin fell to 27 to 56 deg at ff_cold (doc/failures.rst).

The untrimmed spread of these 30 samples is 385 e-, against 381 e- over the 200 samples of
doc/records/mismatch.rst (347 to 423 e-) and 375 e- over the 100 of doc/records/dispersion.rst (329 to 435 e-). The
model bench's budget from device sensitivities in the same run is 397 e- at tt, and its 10,000
model pixels trim to 32.1 e- rms as production runs them, with the S-curve width on every
decision, all in range.

Hole mode
---------

With POL high the channel collects holes: the discriminator's inputs are exchanged and the
tester sets hole mode's own settings (VREF_KRUM 0.74 V, IB_KRUM 26 nA, IB_DISC 62 nA, the
IB_TRIM ceiling at 11 nA, VCAL_LO above VCAL_HI). CI judges every row that the polarity
changes again with POL high, as binding rows of signoff/egrix.toml and signoff/inject.toml at the
specification's limits, at every corner where the row runs in electron mode. The rows that do not
fit in CI's time are judged by ``make holes``, whose record is doc/records/holes.rst. The rows not listed
here (the logic and flow rows, the S-curve rows, the tail's criterion, the pulses' snapshot goals, the
preamplifier's, the DAC's and the bias block's own configurations, and the discriminator's walk
on recorded pulses) are judged in electron mode only.

.. list-table::
   :header-rows: 1

   * - Row (POL high)
     - Limit
     - tt
     - Worst
     - At
     - Judged by
   * - dispersion: trimmed spread at the rule's 10.39 nA
     - at most 40 h+ rms
     - 29.3 h+ (23.3 to 39.3)
     - 
     - tt, CI's 30 seeds
     - ``make holes`` on 2bc52bd
   * - dispersion_mean
     - 940 to 1060 h+
     - 998.7 h+
     - 
     - tt, the same
     - the same
   * - trim_range: codes used
     - at most 12
     - 11
     - 
     - tt, the same
     - the same
   * - untrimmed (reported)
     - none
     - 434 h+ rms
     - 
     - tt, the same
     - the same
   * - leakage_shift_holes, 0 to 1 nA into IN
     - at most 100 e-
     - 3.8 h+
     - 5.5 h+
     - ss_hot
     - CI
   * - leakage_threshold_holes
     - 980 to 1020
     - 989.3 h+
     - 988.2 h+
     - ss_hot
     - CI
   * - enc_holes
     - at most 180 e-
     - 157.4 e-
     - 178.1 e-
     - ss_hot
     - CI
   * - tot_holes, 6000 holes at 1000
     - at most 200 ns
     - 157.3 ns
     - 191.0 ns
     - ss_hot
     - CI, DAC at 11 nA
   * - tot_threshold_holes
     - 980 to 1020
     - 989.2 h+
     - 987.6 h+
     - ss_hot
     - CI
   * - walk_holes, 1200 to 6000 holes
     - at most 100 ns
     - 47.3 ns
     - 60.2 ns
     - ss_cold
     - CI, DAC at 11 nA
   * - walk_threshold_holes
     - 980 to 1020
     - 989.2 h+
     - 987.6 h+
     - ss_hot
     - CI
   * - power_holes
     - at most 9 uW
     - 8.71 uW
     - 
     - tt
     - CI, DAC at 11 nA
   * - model_tot_holes
     - at most 10 %
     - 1.40 %
     - 1.58 %
     - ff_hot
     - CI, the model bench's own session
   * - csa_phase_margin_holes
     - at least 60 deg
     - 71.4 deg
     - 61.4 deg
     - ff_hot
     - CI
   * - booster_phase_margin_holes
     - at least 45 deg
     - 57.4 deg
     - 55.5 deg
     - ff_cold
     - CI
   * - leakage_loop_phase_margin_holes
     - at least 45 deg
     - 89.8 deg
     - 89.8 deg
     - ss_hot
     - CI
   * - function_tt_holes: search through d_cosim, then hits
     - 0 errors
     - 0
     - 
     - tt
     - CI
   * - function_holes: hit train from a supply ramp, a 50000-hole overload among it
     - 0 errors
     - 0
     - 0
     - every corner
     - CI
   * - return_undershoot_holes (reported): OUT's return past the baseline over the pulse after 1500 and 6000 holes (aim at most 10 %)
     - none
     - 23.6 %
     - 28.9 %
     - ff_cold
     - CI
   * - return_undershoot_e_holes (reported): that return as input charge
     - none
     - 774 h+
     - 850 h+
     - ff_hot
     - CI
   * - return_lobe_holes (reported): the second lobe over a 1000-hole threshold's height (aim under 25 %)
     - none
     - 17.6 %
     - 25.8 %
     - ff_cold
     - CI
   * - inject function_holes: the switch with VCAL_LO above VCAL_HI
     - 0 errors
     - 0
     - 0
     - every corner
     - CI (signoff/inject.toml)
   * - island function with POL high
     - 0 errors
     - 0
     - 0
     - every corner
     - ``make holes`` on 2bc52bd
   * - rtl_bench's hole-mode cases
     - 0 failures
     - 0
     - 
     - no corner
     - CI, within rtl_bench


The hole-mode rows of CI are binding rows of the channel's configuration rather than goals,
because signoff's goals check cannot catch a planted fault ("fails = 'goals' is not a check that
can catch a fault"), and the exchange's planted fault, XSA driven by the wrong phase of POL, is
caught by enc_holes: 453 to 7562 e- over the corners. The cosimulation finds 0 errors in both
modes, its held-high pixel ending at the code of its own sweep (+11 for electrons, +12 for holes)
and its pixel that needs +15 at +15 with the end check at one LSB less charge. In hole mode VTH
is 729.1 mV at tt, 10.9 mV below VREF_KRUM, and 1000 holes take 55.7 mV of VCAL step, against
729.8 mV and 55.6 mV for electrons. The leakage bench in hole mode records the shift up to the
idle Ikrum/2: 45 to 84 h+ at 10 nA and 84 to 144 h+ at 12 nA over the corners, and at 13 nA the
slow loop runs out of range (438 to 663 h+, and at ss_cold the pixel fires with no charge). At ss_cold with POL high
OUT falls 99.0 mV for 6000 holes, and every signal-path device keeps at least 55.6 mV beyond
Vdsat over that pulse (``make holes``, schematic names).

Island
------

Four pixels are tiled at a 100 um pitch, mirrored about the island's centre, with their bump
pads at their own centres so the bumps keep the sensor's pitch, one bias block at the centre
under the shared lines, and every pin at the island's top or bottom edge (doc/records/layout_island.png).
Each preamplifier copies the shared NMOS line NB_LOAD into its own load diode, because a shared
PB_LOAD let one pixel's 50000 e- overload move its neighbours by 730 e- at ss_cold
(doc/failures.rst). POL runs beside the other shared lines. The island's row, on the island
extracted whole, in CI and, with POL high, in ``make holes``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Neighbour disturbance
     - Island power
     - A pixel
     - Disturbance, holes
     - A pixel, holes
   * - tt
     - 55.8 e-
     - 29.2 uW
     - 7.31 uW
     - 14.3 h+
     - 7.55 uW
   * - ss_cold
     - 73.6 e-
     - 25.7 uW
     - 6.43 uW
     - 15.9 h+
     - 6.64 uW
   * - ss_hot
     - 59.4 e-
     - 26.0 uW
     - 6.49 uW
     - 19.0 h+
     - 6.70 uW
   * - ff_cold
     - 49.7 e-
     - 32.5 uW
     - 8.14 uW
     - 11.2 h+
     - 8.41 uW
   * - ff_hot
     - 49.5 e-
     - 33.3 uW
     - 8.32 uW
     - 13.5 h+
     - 8.60 uW


The disturbance is the largest move of a neighbour's OUT from its baseline toward its threshold
while another pixel takes 6000 or 50000 carriers, in carriers of the pixels' own OUT gain,
against a quarter of the 1000 threshold. One trim search serves the island (rtl/egrix_island_search.sv): 5648 um2 of
cells, 6477 um2 after routing, on a 121 um square die (``make island-flow`` on the tree of commit
479c656), against 40,000 um2 for the island. doc/datasheet.rst gives the rest, and
doc/procedure.rst how the search maps onto the island.

Trim
----

IB_TRIM is a bench current, so the tester sets it for each chip (doc/procedure.rst): VTH scans at
a fixed 1000 e- injection at codes 0, +15 and -15 give each pixel's offset and full-scale shifts
at the 9.5 nA ceiling, and IB_TRIM is scaled until 99.99 % of pixels have their own offset within
their own full-scale shift. The model bench applies that rule at every corner from its own
simulations there: the offset spread from its gate-shift budget, the DAC's steps, and each
pixel's step spread from its gain, its first stage and its units. It then trims 10,000 model
pixels with the SystemVerilog search in Verilator at the rule's LSB, with 330 injections a
decision and the model's S-curve width of the same run on every decision. From the CI run of 55661b8:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset spread
     - LSB at 9.5 nA
     - IB_TRIM by the rule
     - LSB there
     - From emulated scans
     - Trimmed, production
     - Noise-free
     - In range
   * - tt
     - 397.0 e-
     - 112.5 e-
     - 8.79 nA
     - 105.1 e-
     - 8.74 nA
     - 32.1 e-
     - 30.4 e-
     - 100 %
   * - ss_cold
     - 504.9 e-
     - 136.6 e-
     - 9.22 nA
     - 133.2 e-
     - 9.17 nA
     - 40.3 e-
     - 38.9 e-
     - 100 %
   * - ss_hot
     - 474.2 e-
     - 146.6 e-
     - 8.04 nA
     - 125.2 e-
     - 8.00 nA
     - 37.9 e-
     - 36.1 e-
     - 100 %
   * - ff_cold
     - 343.9 e-
     - 92.2 e-
     - 9.31 nA
     - 91.6 e-
     - 9.25 nA
     - 27.9 e-
     - 26.4 e-
     - 100 %
   * - ff_hot
     - 326.3 e-
     - 99.8 e-
     - 8.13 nA
     - 86.3 e-
     - 8.09 nA
     - 26.9 e-
     - 24.9 e-
     - 100 %


The model's S-curve width there is 152.3, 158.7, 173.7, 136.2 and 152.1 e-, a trimmed pixel's
noise-hit rate 3.1e-3, 1.8e-2, 0.33, 2.0e-5 and 2.6e-3 Hz, and the rate reaches 1 Hz a pixel at
833, 863, 945, 750 and 835 e-. The widest S-curve, at ss_hot, needs 330 injections a decision
for 12 e- of added noise, the production count (doc/procedure.rst). The model's trimmed spread
at ss_cold, 40.3 e-, lies above the 40 e- that the specification sets at tt (signoff/pending).

In hole mode the same bench gives an offset spread of 380, 460, 450, 332 and 318 h+, an LSB at
9.5 nA of 91.1, 105.4, 117.3, 75.6 and 82.3 h+, and a rule of 10.39, 10.89, 9.53, 10.96 and
9.62 nA, above electron mode's 9.5 nA ceiling, so hole mode's ceiling is 11 nA; the LSB there is
100.2, 121.4, 118.1, 88.1 and 84.1 h+. The rows that take the DAC at codes -15 and +15 in hole
mode run at 11 nA. The hole-mode population is not trimmed at every corner; ``make population``
trims 100,000 pixels at tt in each mode.

The LSBs are those of the channel's own threshold search (the dac bench's), and the rule's
full-scale shift is 3.93 offset sigmas at every corner. By integration 99.9942 % of pixels end
in range at every corner; ``make population`` on 2bc52bd trims 100,000 pixels at tt to 32.1 e- rms
and, in hole mode, 30.9 h+ rms, with 99.991 % in range in each (doc/records/population.rst). The DAC's
step is proportional to IB_TRIM within 1.0 % and linear within 0.07 % over 7.5 to 9.5 nA at tt,
ss_cold and ff_cold (``signoff sim signoff/egrix.toml dac`` at those corners on the tree of
bd3f68d); above 9.5 nA, where hole mode's rule sets it, the proportion was not measured.

On transistors, trim_mc runs at the rule's 8.79 nA and the LSB of 105.09 e- that the channel's
search measures there, typed in from doc/records/population.rst. Over CI's 30 samples it gives 32.3 e-
rms (25.7 to 43.4 e-) with codes up to 7 in magnitude, and over the 100 samples of `make
dispersion` on 2bc52bd 31.2 e- rms (27.4 to 36.3 e-) (doc/records/dispersion.rst).
In hole mode it runs at 10.39 nA and 100.25 h+, and over the same 30 seeds gives 29.3 h+ rms
(23.3 to 39.3 h+) with codes up to 11 (``make holes``, doc/records/holes.rst). The untrimmed spread is
381 e- over the 200 samples of doc/records/mismatch.rst (347 to 423 e-, on the tree of 7e56a99), 385 e-
(307 to 518 e-) over CI's 30 and 434 h+ over the same 30 in hole mode; the model's budget is
397.0 e- and 380.2 h+.

Discriminator
-------------

The discriminator alone, from ``signoff sim signoff/egrix.toml disc`` at each corner on the tree of
commit 175746c (benches/disc.sp, the drawn discriminator and DAC extracted, electron mode, no
row), with delays taken from OUT crossing the static trip point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle current
     - Rise, 3 mV
     - Rise, 30 mV
     - Fall, 0.4 mV/ns ramp
     - Fall, step
     - HIT rise / fall
   * - tt
     - 660 nA
     - 124 ns
     - 64.0 ns
     - 61.3 ns
     - 60.1 ns
     - 0.78 / 0.36 ns
   * - ss_cold
     - 638 nA
     - 151 ns
     - 80.9 ns
     - 72.1 ns
     - 72.2 ns
     - 0.96 / 0.43 ns
   * - ss_hot
     - 643 nA
     - 141 ns
     - 77.5 ns
     - 74.2 ns
     - 74.1 ns
     - 1.09 / 0.49 ns
   * - ff_cold
     - 678 nA
     - 117 ns
     - 56.4 ns
     - 54.1 ns
     - 52.4 ns
     - 0.81 / 0.37 ns
   * - ff_hot
     - 725 nA
     - 116 ns
     - 58.8 ns
     - 62.0 ns
     - 61.2 ns
     - 1.45 / 0.48 ns


The exchange's gates sit in series with the pair's gates, and at ss_cold, where both devices of
each gate pass 0.72 V near their threshold, they add 14 ns to the rise at 3 mV and 12 ns at 30 mV
against the discriminator of 7f950d6 (doc/design_review.rst, E1). ``make headroom`` prints
.. list-table::
   :header-rows: 1

   * - Vds
     - -
     - Vdsat
     - of the signal-path devices at ss_cold and ff_hot, and in hole mode at ss_cold.


