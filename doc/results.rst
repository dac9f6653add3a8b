Results by corner
=================

Every figure on this page comes from one ``bash .ci/run`` on a clean clone of commit ce0331f,
unless it names another run. Its 490 Python tests passed and all seven ``signoff run`` commands
ended SIGNOFF PASS, in 1882 s. It is the first CI run of the split preamplifier, in which M1
idles at a quarter of the tail with holes (Design review, Hole mode's split), and the figures
below replace those of the CI run of 55661b8.

The hole-mode rows moved with the split. ENC at ss_hot fell from 178.1 to 153.6 h+, ToT from
191.0 to 183.6 ns and power from 8.71 to 8.45 uW, and the CSA phase margin at ff_hot rose from
61.4 to 68.9 deg. The leakage shift at 1 nA rose from 5.5 to 9.4 h+ at ss_hot, because 1 nA is
now a larger part of M_N's idle current, and with the faster discharge the return past the
baseline at ff_cold grew from 28.9 to 31.8 % (Design failures, The hole return after the split).
The walk rose from 60.2 to 73.8 ns at ss_cold, with IB_DISC back at 52 nA from 62 nA; whether the
split or the lower IB_DISC caused it was not separated.

Electron mode's rows stay within 0.5 % wherever the figure does not depend on a mismatch draw.
The leakage shift, a difference of two threshold searches, moved by up to 0.6 e- (4.9 to 5.5 e-
at ss_cold), model_tot by at most 0.03 points, the S-curve's width within its fit's standard
error (147.9 to 148.8 e-) and its noise-hit count by one (91 to 92), and the island's disturbance
by up to 1.2 e-. The preamplifier and the bias block gained devices with the split, which moves
every later device's mismatch draw, so CI's 30 samples are other pixels than before: their
untrimmed spread is 466 e- against 385 e-, and the trimmed spread 31.5 e- against 32.3 e-.
trim_mc now runs at the rule's settings on the split: 8.76 nA and 104.81 e- with electrons (8.79
nA and 105.09 e- before) and 9.48 nA and 103.93 h+ with holes (10.39 nA and 100.25 h+). The model
population's trimmed spread and noise-hit rates come from the CI run of f4a984a, for the reason
given under Trim. What is still short of an aim of the design is listed in ``signoff/pending``.

In the channel's configuration every bench simulates all five blocks as their drawn and extracted
netlists (capacitance only), joined by the wire estimates between blocks in egrix_channel, which
are no lighter than the drawn island's worst pixel. signoff's own table calls the plain decks'
rows (enc, power and the phase margins) "on the schematic" because those decks also hold the
kit's flop netlists that load HIT. The worst corner is given with the tt figure beside it. Power,
dispersion, function_tt and the logic rows are held at tt only; tot and walk are the worst of
codes -15, 0 and +15, with VTH tuned again for 1000 e- at each. Every threshold search is centred
on OUT's baseline, which the channel reads at rest on the same circuit before it searches. Every
charge is read from the step source's current less the standing current that the simulator's
rshunt draws through it, so ENC reads 2 % higher than in the runs before 7ee8b37 (Design
failures, Charge read through the step source's standing current).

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
     - 31.5 e-
     - 
     - tt, 30 samples at the rule's 8.76 nA
     - every block extracted
   * - dispersion_mean
     - 940 to 1060 e-
     - 987.9 e-
     - 
     - tt, 30 samples
     - the same
   * - trim_range: codes used
     - at most 12
     - 10
     - 
     - tt, 30 samples
     - the same
   * - untrimmed (reported)
     - none
     - 466 e- rms
     - 
     - tt, 30 samples
     - the same
   * - leakage_shift, 0 to 1 nA
     - at most 100 e-
     - 4.1 e-
     - 5.6 e-
     - ss_hot
     - the same
   * - leakage_threshold
     - 980 to 1020 e-
     - 987.6 e-
     - 987.6 e-
     - ss_cold
     - the same
   * - enc, 100 fF, no leakage (estimate from .noise)
     - at most 180 e-
     - 155.8 e-
     - 176.7 e-
     - ss_hot
     - the same
   * - tot, 6000 e- at 1000 e-
     - at most 200 ns
     - 148.7 ns
     - 179.4 ns
     - ss_hot
     - the same, DAC at 9.5 nA
   * - tot_threshold
     - 980 to 1020 e-
     - 987.2 e-
     - 986.4 e-
     - ss_cold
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
     - 986.4 e-
     - ss_cold
     - the same
   * - power, idle, trim DAC at full code
     - at most 9 uW
     - 8.36 uW
     - 
     - tt
     - the same, DAC at 9.5 nA
   * - enc_stretch
     - at most 120 e-
     - 155.8 e-
     - 176.7 e- (missed)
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
     - 2.02 %
     - 2.47 %
     - ff_cold
     - model against the same
   * - noise_hits (reported): a trimmed pixel's noise-hit rate, an estimate from .noise
     - none
     - 3.0e-3 Hz
     - 0.32 Hz
     - ss_hot
     - model, 10,000 trimmed pixels, the CI run of f4a984a (see Trim)
   * - scurve_width (reported): S-curve width through the discriminator, 1400 injections
     - none
     - 148.8 e- +- 3.8 %
     - 
     - tt
     - every block extracted, seeded noise from .noise
   * - scurve_offset (reported): 50 % point less that of the same train noise-free
     - none
     - -9.4 e-
     - 
     - tt
     - the same
   * - scurve_hits, scurve_hit_rate (reported): noise hits with no charge at 350 e-
     - none
     - 92 hits, 188 kHz
     - 
     - tt
     - the same
   * - model_width, model_hit_rate (reported): the model's width and Rice rate at 350 e-
     - none
     - 152.2 e-, 223 kHz
     - 
     - tt
     - model
   * - goal width_agreement: the model's width against the transistors'
     - at most 12 %
     - 2.2 %
     - 
     - tt
     - model against transistors
   * - goal hit_rate_ratio: the model's rate over the count
     - 0.5 to 2
     - 1.18
     - 
     - tt
     - the same
   * - goal on scurve_hits
     - at least 50
     - 92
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
     - 34.6 %
     - 42.6 %
     - ff_cold
     - every block extracted
   * - return_undershoot_e (reported): the undershoot as input charge
     - none
     - 2194 e-
     - 2797 e-
     - ff_cold
     - the same
   * - return_lobe (reported): the second lobe over a 1000 e- threshold's height (aim under 25 %)
     - none
     - 35.9 %
     - 49.9 %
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
   * - goals on the snapshots at tt: the pulses' baseline and 6000 e- peak against tests/cases, trim_mc's IB_TRIM and LSB in both modes, and the cosimulation's LSB and injection scale in both modes, against the benches that measure them
     - within 0.05 mV, 0.2 %, 0.5 % and 0.5 %
     - pulses equal to the printed digit; the typed constants within 0.040 % (the cosimulation's LSB)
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

The ENC is an estimate from ``.noise`` at the preamplifier output, integrated from 1 kHz to 10
GHz and divided by the peak output per electron of a small transient. The bench prints no ENC
unless the noise analysis's gain at 1 MHz agrees with an ac run's, because a noise analysis whose
operating point fails goes on silently. With the exchange's gates on OUT, ENC and ToT at ss_hot
are 0.5 % and 0.8 % above those of c7057ae's circuit with the same charge reading (Design review,
E1).

The S-curve and the noise hits are taken on the extracted channel with seeded records of the
input-referred densities that the scurve bench's own .noise run finds, at the charge source and
(the discriminator's own) at VTH, because ngspice's devices are silent in transient. The model's
one noise figure takes the same densities through the pole of the discriminator's rising delay at
its least overdrive (egrix/model.py). ``make scurve`` on 815af00, on the split and in electron
mode with the model bench on c3d6902, confirmed it at tt and ss_hot, the model's width +2.2 % and
-0.7 % from the transistors' 148.8 and 174.9 e-. ss_cold, ff_cold and ff_hot were not run again
on the split. Before the split, ``make scurve`` on 2bc52bd put the model's width within -3.6 % to
-0.1 % of the transistors' at those three corners.

The Krummenacher return undershoots and rings back (Design review, R62), because the pair's tail
node cannot follow OUT back down on the tail current alone (R63, the tail bench), so a hit soon
after another sees its threshold moved. ``make rate`` on f9d7f6c finds a double-pulse resolution
of 550 ns, set by the return's second lobe, and a count rate of 0.69 MHz at 10 % loss at tt on
transistors, and with POL high 401 ns and 0.65 MHz. A discharge boosted while HIT is high was
tried on the schematic and not kept, because with the boost steered in the CSA phase margin fell
to 27 to 56 deg at ff_cold (Design failures, Boosted discharge that rings in its boosted state).

The untrimmed spread of these 30 samples is 466 e- (371 to 626 e-), against 371 e- over the 200
samples of ``make mismatch`` on 5187cb5 (338 to 411 e-) and 521 e- over the 100 of ``make
dispersion`` on f9d7f6c (457 to 605 e-), each set drawing its own pixels. The model bench's
budget from device sensitivities in the same run is 395.8 e- at tt. Its 10,000 model pixels trim
to 30.3 e- rms without the decision noise that production adds and to 32.0 e- rms with it, all in
range (the latter from the CI run of f4a984a; Trim below).

Hole mode
---------

With POL high the channel collects holes: the discriminator's inputs are exchanged, XSlo adds
LO's third load stack so that M1 idles at a quarter of the tail, and the tester sets hole mode's
own settings (VREF_KRUM 0.74 V, IB_KRUM 26 nA, IB_DISC 52 nA, the IB_TRIM ceiling at 11 nA,
VCAL_LO above VCAL_HI, VTH 0.765 V before it is tuned). CI judges every row that the polarity
changes again with POL high, as binding rows of signoff/egrix.toml and signoff/inject.toml at the
specification's limits, at every corner where the row runs in electron mode. The rows that do not
fit in CI's time are judged by ``make holes``, last run on 1f8b635 (its record, Hole-mode rows
outside CI). The rows not listed here (the logic and flow rows, the S-curve rows, the tail's
criterion, the pulses' snapshot goals, the preamplifier's, the DAC's and the bias block's own
configurations, and the discriminator's walk on recorded pulses) are judged in electron mode
only.

.. list-table::
   :header-rows: 1

   * - Row (POL high)
     - Limit
     - tt
     - Worst
     - At
     - Judged by
   * - dispersion: trimmed spread at the rule's 9.48 nA
     - at most 40 h+ rms
     - 33.3 h+ (26.6 to 44.8)
     - 
     - tt, CI's 30 seeds
     - ``make holes`` on 1f8b635
   * - dispersion_mean
     - 940 to 1060 h+
     - 988.1 h+
     - 
     - tt, the same
     - the same
   * - trim_range: codes used
     - at most 12
     - 8
     - 
     - tt, the same
     - the same
   * - untrimmed (reported)
     - none
     - 403 h+ rms
     - 
     - tt, the same
     - the same
   * - leakage_shift_holes, 0 to 1 nA into IN
     - at most 100 e-
     - 6.8 h+
     - 9.4 h+
     - ss_hot
     - CI
   * - leakage_threshold_holes
     - 980 to 1020
     - 988.1 h+
     - 987.7 h+
     - ff_hot
     - CI
   * - enc_holes
     - at most 180 e-
     - 134.4 h+
     - 153.6 h+
     - ss_hot
     - CI
   * - tot_holes, 6000 holes at 1000
     - at most 200 ns
     - 146.3 ns
     - 183.6 ns
     - ss_hot
     - CI, DAC at 11 nA
   * - tot_threshold_holes
     - 980 to 1020
     - 987.4 h+
     - 987.3 h+
     - ff_hot
     - CI
   * - walk_holes, 1200 to 6000 holes
     - at most 100 ns
     - 55.4 ns
     - 73.8 ns
     - ss_cold
     - CI, DAC at 11 nA
   * - walk_threshold_holes
     - 980 to 1020
     - 987.4 h+
     - 987.3 h+
     - ff_hot
     - CI
   * - power_holes
     - at most 9 uW
     - 8.45 uW
     - 
     - tt
     - CI, DAC at 11 nA
   * - model_tot_holes
     - at most 10 %
     - 1.14 %
     - 1.63 %
     - ff_hot
     - CI, the model bench's own session
   * - csa_phase_margin_holes
     - at least 60 deg
     - 77.5 deg
     - 68.9 deg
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
     - 89.9 deg
     - 89.9 deg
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
     - 23.7 %
     - 31.8 %
     - ff_cold
     - CI
   * - return_undershoot_e_holes (reported): that return as input charge
     - none
     - 1102 h+
     - 1333 h+
     - ff_hot
     - CI
   * - return_lobe_holes (reported): the second lobe over a 1000-hole threshold's height (aim under 25 %)
     - none
     - 21.0 %
     - 35.2 %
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
     - ``make holes`` on 1f8b635
   * - rtl_bench's hole-mode cases
     - 0 failures
     - 0
     - 
     - no corner
     - CI, within rtl_bench

The hole-mode rows of CI are binding rows of the channel's configuration rather than goals,
because signoff's goals check cannot catch a planted fault ("fails = 'goals' is not a check that
can catch a fault"), and the exchange's planted fault, XSA driven by the wrong phase of POL, is
caught by enc_holes: 500 to 7883 e- over the corners. The cosimulation finds 0 errors in both
modes, its held-high pixel ending at the code of its own sweep (+11 for electrons, +10 for holes)
and its pixel that needs +15 at +15 with the end check at one LSB less charge. In hole mode VTH
is 773.5 mV at tt, 33.5 mV above VREF_KRUM and 11.3 mV below OUT's baseline, which the power deck
reads at 784.8 mV at its operating point. With electrons VTH is 729.9 mV and the baseline 720.1
mV, and 1000 carriers take 55.6 mV of VCAL step in either mode.

With holes the slow loop meets leakage into IN by lowering M_N's idle current, which equals M1's
quarter of the tail. The leakage bench in hole mode prints range_na, the leakage that moves OUT's
baseline by 5 mV: 6.38 nA at tt and 6.27 to 6.46 nA over the corners. The shift grows well before
that: over the corners it is 11.5 to 20.8 h+ at 2 nA, 29.3 to 51.7 h+ at 4 nA, 47.2 to 79.5 h+ at
5 nA and 130 to 163 h+ at 6 nA, against the specification's range of 1 nA. At ss_cold with POL
high OUT falls 102.2 mV for 6000 holes, and every signal-path device keeps at least 56.5 mV
beyond Vdsat over that pulse, the pull-up XPU left out (``make holes`` on 1f8b635, schematic
names).

Island
------

Four pixels are tiled at a 100 um pitch, mirrored about the island's centre, with their bump pads
at their own centres so the bumps keep the sensor's pitch, one bias block at the centre under the
shared lines, and every pin at the island's top or bottom edge (doc/records/layout_island.png).
Each preamplifier copies the shared NMOS line NB_LOAD into its own load diode, because a shared
PB_LOAD let one pixel's 50000 e- overload move its neighbours by 730 e- at ss_cold (Design
failures, Overload kick on the shared load line). POL runs beside the other shared lines. The
island's row, on the island extracted whole, in the CI run and, with POL high, in ``make holes``
on 1f8b635:

.. list-table::
   :header-rows: 1

   * - Corner
     - Neighbour disturbance
     - Island power
     - A pixel
     - Disturbance, holes
     - A pixel, holes
   * - tt
     - 55.7 e-
     - 29.2 uW
     - 7.31 uW
     - 15.9 h+
     - 7.34 uW
   * - ss_cold
     - 72.9 e-
     - 25.7 uW
     - 6.43 uW
     - 18.7 h+
     - 6.45 uW
   * - ss_hot
     - 58.7 e-
     - 26.0 uW
     - 6.49 uW
     - 19.7 h+
     - 6.51 uW
   * - ff_cold
     - 50.9 e-
     - 32.6 uW
     - 8.14 uW
     - 12.9 h+
     - 8.18 uW
   * - ff_hot
     - 50.7 e-
     - 33.3 uW
     - 8.32 uW
     - 14.1 h+
     - 8.36 uW

The disturbance is the largest move of a neighbour's OUT from its baseline toward its threshold
while another pixel takes 6000 or 50000 carriers, in carriers of the pixels' own OUT gain,
against a quarter of the 1000 threshold. The island's bench takes a 100 ns maximum step, which
gave a disturbance within 3.3 e- of a 20 ns step (the bench's own note), and the electron-mode
disturbance moved by up to 1.2 e- against the CI run of 55661b8. One trim search serves the
island (rtl/egrix_island_search.sv): 5648 um2 of cells, 6477 um2 after routing, on a 121 um
square die (``make island-flow`` on the tree of commit 479c656), against 40,000 um2 for the
island. The datasheet gives the rest (Egrix readout channel, Island), and the Production trim
procedure how the search maps onto the island.

Trim
----

IB_TRIM is a bench current, so the tester sets it for each chip (Production trim procedure): VTH
scans at a fixed 1000 e- injection at codes 0, +15 and -15 give each pixel's offset and
full-scale shifts at the 9.5 nA ceiling, and IB_TRIM is scaled until 99.99 % of pixels have their
own offset within their own full-scale shift. The model bench applies that rule at every corner
from its own simulations there: the offset spread from its gate-shift budget, the DAC's steps,
and each pixel's step spread from its gain, its first stage and its units. It then trims 10,000
model pixels with the SystemVerilog search in Verilator at the rule's LSB, with 330 injections a
decision. From the CI run of ce0331f, except the production column and the share in range, which
come from the CI run of f4a984a:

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
     - 395.8 e-
     - 112.5 e-
     - 8.76 nA
     - 104.8 e-
     - 8.71 nA
     - 32.0 e-
     - 30.3 e-
     - 100 %
   * - ss_cold
     - 503.5 e-
     - 136.6 e-
     - 9.19 nA
     - 132.8 e-
     - 9.14 nA
     - 40.1 e-
     - 38.6 e-
     - 100 %
   * - ss_hot
     - 472.8 e-
     - 146.6 e-
     - 8.02 nA
     - 124.9 e-
     - 7.97 nA
     - 37.8 e-
     - 36.0 e-
     - 100 %
   * - ff_cold
     - 342.4 e-
     - 92.0 e-
     - 9.28 nA
     - 91.2 e-
     - 9.23 nA
     - 27.8 e-
     - 26.3 e-
     - 100 %
   * - ff_hot
     - 324.8 e-
     - 99.6 e-
     - 8.11 nA
     - 85.9 e-
     - 8.06 nA
     - 26.8 e-
     - 24.8 e-
     - 100 %

In the CI run of ce0331f the model population took a decision noise of 1.0 e- rms instead of the
model's S-curve width, because a later loop of the model bench (benches/model_parameters.py)
reused the variable that held the width, so its trimmed spread equalled the noise-free one. The
bench was corrected in c3d6902, and the CI run of f4a984a, whose rows equal those of ce0331f
except noise_hits, gives the production column above, against 32.1, 40.3, 37.9, 27.9 and 26.9 e-
in the CI run of 55661b8. With the width on every decision the model population trims to 32.0 e-
rms at tt, as ``make population`` on 941e5cf does with 100,000 pixels. At ss_cold it trims to
40.1 e-, above the 40 e- that the specification sets, which applies at typical on transistors,
where CI's 30 samples trim to 31.5 e-.

The model's S-curve width at the five corners is 152.2, 158.6, 173.6, 136.2 and 152.0 e-. In the
CI run of f4a984a a trimmed pixel's noise-hit rate is 3.0e-3, 1.7e-2, 0.32, 1.9e-5 and 2.5e-3
Hz, and the rate reaches 1 Hz a pixel at 832, 863, 944, 749 and 835 e-. The widest S-curve, at
ss_hot, needs 329 injections a decision for 12 e- of added noise, within the production count of
330 (Production trim procedure, Steps).

In hole mode the same bench gives an offset spread of 391, 494, 463, 343 and 320 h+, an LSB at
9.5 nA of 102.6, 124.4, 132.7, 85.1 and 90.4 h+, and a rule of 9.48, 9.91, 8.67, 10.05 and 8.80
nA. The rule lies above electron mode's 9.5 nA ceiling at ss_cold and ff_cold, so hole mode keeps
its ceiling of 11 nA, and the LSB at the rule is 103.9, 132.7, 122.9, 92.0 and 85.5 h+. The rows
that take the DAC at codes -15 and +15 in hole mode run at 11 nA. The hole-mode population is not
trimmed at every corner; ``make population`` trims 100,000 pixels at tt in each mode.

The LSB at 9.5 nA is the mean of the model's DAC weights, 1.0 % below the channel's own threshold
search there at tt (113.6 e-), and the LSB at the rule is that search's, scaled to the rule's
IB_TRIM. The rule's full-scale shift is 3.93 offset sigmas at every corner. By integration
99.9942 % of pixels end in range at every corner in both modes; ``make population`` on 941e5cf
trims 100,000 pixels at tt to 32.0 e- rms and, in hole mode, 31.1 h+ rms, with 99.991 % in range
in each. The DAC's step is proportional to IB_TRIM within 1.0 % and linear within 0.07 % over 7.5
to 9.5 nA at tt, ss_cold and ff_cold (``signoff sim signoff/egrix.toml dac`` at those corners on
the tree of bd3f68d); above 9.5 nA, where hole mode's rule sets it at ss_cold and ff_cold, the
proportion was not measured.

On transistors, trim_mc runs at the rule's 8.76 nA and the LSB of 104.81 e- that the channel's
search measures there, typed in from the model bench at tt on the split (``make population`` on
941e5cf gives the same). Over CI's 30 samples it gives 31.5 e- rms (25.1 to 42.4 e-) with codes
up to 10 in magnitude, and over the 100 samples of ``make dispersion`` on f9d7f6c 29.3 e- rms
(25.7 to 34.1 e-), where one pixel needs code -15 (signoff/pending, dispersion_range). In hole
mode it runs at 9.48 nA and 103.93 h+, and over the same 30 seeds gives 33.3 h+ rms (26.6 to 44.8
h+) with codes up to 8 (``make holes`` on 1f8b635). The untrimmed spread is 371 e- over the 200
samples of ``make mismatch`` on 5187cb5 (338 to 411 e-), 466 e- (371 to 626 e-) over CI's 30 and
403 h+ over the same 30 in hole mode; the model's budget is 395.8 e- and 390.6 h+.

Discriminator
-------------

The discriminator alone, from ``signoff sim signoff/egrix.toml disc`` at each corner on the tree
of commit 175746c (benches/disc.sp, the drawn discriminator and DAC extracted, electron mode, no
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
against the discriminator of 7f950d6 (Design review, E1). ``make headroom`` prints \|Vds\| -
\|Vdsat\| of the signal-path devices at ss_cold and ff_hot, and in hole mode at ss_cold (Design
review, Headroom).