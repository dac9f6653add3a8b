Results by corner
=================

Every figure on this page comes from the CI run of 4c5581d, one ``bash .ci/run`` on a clean clone
of that commit, unless it names another run. Its 490 Python tests passed, and six of the seven
``signoff run`` commands ended SIGNOFF PASS, in 2390 s. signoff/egrix.toml passed its spec check
and ended SIGNOFF FAIL on one goal, because the 6000 e- peak that tests/cases records lay 0.25 %
from a fresh run, where 0.2 % is allowed. It is the first CI run of the preamplifier with the tail
cascode (Design review, Electron mode's return), and its figures replace those of the CI runs of
ce0331f and f4a984a, whose rows were equal but noise_hits.

The preamplifier now has a cascode under the Krummenacher tail (XMtail_cascode, W6 L0.5 in six
fingers, its gate on NB_KRUM), the pair's two dummies stand on diffusions of their own, XCshape is
removed and Cf is drawn at 1.73 um (7.0 fF at tt, 6.5 fF before). The tester sets VREF_KRUM to
0.87 V with electrons and 0.88 V with holes, IB_DISC to 54 nA with electrons and the IB_TRIM
ceiling to 11 nA in both modes. The tail's moving capacitance at tt fell from 26.3 to 12.8 fF and
tail_slew_ratio from 1.48 to 0.64. OUT's return past the baseline fell from 34.6 to 14.7 % of the
peak at tt, and at its worst corner from 42.6 % (ff_cold) to 23.0 % (ff_hot). The second lobe fell
from 49.9 to 15.6 % of a threshold's height at worst. With holes the return fell from 31.8 to
16.2 % and the lobe from 35.2 to 8.1 %, both at ff_cold.

ENC fell from 155.8 to 150.6 e- at tt and from 176.7 to 175.3 e- at ss_hot, its worst corner. ToT's
worst corner is now ss_cold, 188.1 ns against 157.6 ns, because the damped return leaves the
discriminator little overdrive as OUT comes back (Design failures, The damped return slows the
discriminator at ss_cold), and ss_hot gives 180.2 ns against 179.4 ns. The walk fell from 55.7 to
44.7 ns at tt and is 66.5 ns at ss_cold (65.9 ns before). The CSA phase margin at ff_hot rose from
63.3 to 67.1 deg, and the booster's at ff_cold fell from 55.5 to 54.2 deg. Power at tt rose from
8.36 to 8.53 uW with IB_DISC at 54 nA and the DAC at full code at 11 nA, and the leakage shift at
1 nA from 5.6 to 7.3 e- at ss_hot. trim_mc now runs at the rule's 9.26 nA and 119.55 e- (8.76 nA
and 104.81 e- before), and its 30 samples spread 421 e- untrimmed and 33.3 e- trimmed (466 and
31.5 e-). The model bench's offset spread at tt rose from 395.8 to 448.3 e-, as the offsets in
carriers grow with Cf (Design failures, The chip's rule above the electrons' IB_TRIM ceiling), and
its population's trimmed spread from 32.0 to 35.8 e-. What is still short of an aim of the design
is listed in ``signoff/pending``.

In hole mode ENC at ss_hot rose from 153.6 to 155.0 h+, ToT at ss_hot fell from 183.6 to 175.3 ns,
with its worst now 175.6 ns at ss_cold, the walk at ss_cold fell from 73.8 to 63.0 ns and power
rose from 8.45 to 8.48 uW. The CSA phase margin at ff_hot rose from 68.9 to 73.3 deg. The leakage
shift at 1 nA rose from 9.4 to 12.0 h+ at ss_hot, and the leakage into IN at which OUT's baseline
has moved 5 mV is now 6.00 to 6.27 nA over the corners, against 6.27 to 6.46 nA. The rule asks for
9.69 nA and an LSB of 121.56 h+ at tt (9.48 nA and 103.93 h+ before).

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
     - 33.3 e-
     - 
     - tt, 30 samples at the rule's 9.26 nA
     - every block extracted
   * - dispersion_mean
     - 940 to 1060 e-
     - 987.7 e-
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
     - 421 e- rms
     - 
     - tt, 30 samples
     - the same
   * - leakage_shift, 0 to 1 nA
     - at most 100 e-
     - 4.4 e-
     - 7.3 e-
     - ss_hot
     - the same
   * - leakage_threshold
     - 980 to 1020 e-
     - 990.5 e-
     - 989.8 e-
     - ss_cold
     - the same
   * - enc, 100 fF, no leakage (estimate from .noise)
     - at most 180 e-
     - 150.6 e-
     - 175.3 e-
     - ss_hot
     - the same
   * - tot, 6000 e- at 1000 e-
     - at most 200 ns
     - 145.7 ns
     - 188.1 ns
     - ss_cold
     - the same, DAC at 11 nA
   * - tot_threshold
     - 980 to 1020 e-
     - 989.3 e-
     - 989.2 e-
     - ss_cold
     - the same
   * - walk, 1200 to 6000 e-
     - at most 100 ns
     - 44.7 ns
     - 66.5 ns
     - ss_cold
     - the same, DAC at 11 nA
   * - walk_threshold
     - 980 to 1020 e-
     - 989.3 e-
     - 989.2 e-
     - ss_cold
     - the same
   * - power, idle, trim DAC at full code
     - at most 9 uW
     - 8.53 uW
     - 
     - tt
     - the same, DAC at 11 nA
   * - enc_stretch
     - at most 120 e-
     - 150.6 e-
     - 175.3 e- (missed)
     - ss_hot
     - the same
   * - power_stretch
     - at most 5 uW
     - 8.53 uW (missed)
     - 
     - tt
     - the same
   * - model_tot: model against transistors on ToT
     - at most 10 %
     - 1.34 %
     - 4.76 %
     - ss_hot
     - model against the same
   * - noise_hits (reported): a trimmed pixel's noise-hit rate, an estimate from .noise
     - none
     - 7.3e-4 Hz
     - 0.20 Hz
     - ss_hot
     - model, 10,000 trimmed pixels (see Trim)
   * - scurve_width (reported): S-curve width through the discriminator, 1400 injections
     - none
     - 139.3 e- +- 3.9 %
     - 
     - tt
     - every block extracted, seeded noise from .noise
   * - scurve_offset (reported): 50 % point less that of the same train noise-free
     - none
     - -6.3 e-
     - 
     - tt
     - the same
   * - scurve_hits, scurve_hit_rate (reported): noise hits with no charge at 350 e-
     - none
     - 87 hits, 144 kHz
     - 
     - tt
     - the same
   * - model_width, model_hit_rate (reported): the model's width and Rice rate at 350 e-
     - none
     - 145.9 e-, 209 kHz
     - 
     - tt
     - model
   * - goal width_agreement: the model's width against the transistors'
     - at most 12 %
     - 4.8 %
     - 
     - tt
     - model against transistors
   * - goal hit_rate_ratio: the model's rate over the count
     - 0.5 to 2
     - 1.46
     - 
     - tt
     - the same
   * - goal on scurve_hits
     - at least 50
     - 87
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
     - 14.7 %
     - 23.0 %
     - ff_hot
     - every block extracted
   * - return_undershoot_e (reported): the undershoot as input charge
     - none
     - 874 e-
     - 1351 e-
     - ff_hot
     - the same
   * - return_lobe (reported): the second lobe over a 1000 e- threshold's height (aim under 25 %)
     - none
     - 6.1 %
     - 15.6 %
     - ff_hot
     - the same
   * - tail_slew_ratio (reported): the Krummenacher tail's moving capacitance times OUT's return slope after 6000 e-, over the tail current
     - none
     - 0.642
     - 0.907
     - ff_cold
     - the same
   * - tail_coupling (reported): (Cgs2 + Cw) / (Cgs2 + Cw + C), OUT to the tail
     - none
     - 0.224
     - 0.233
     - ff_cold
     - the same
   * - goals on the snapshots at tt: the pulses' baseline and 6000 e- peak against tests/cases, trim_mc's IB_TRIM and LSB in both modes, and the cosimulation's LSB and injection scale in both modes, against the benches that measure them
     - within 0.05 mV, 0.2 %, 0.5 % and 0.5 %
     - the baseline equal to the printed digit and the peak 0.25 % off (missed; tests/cases was recorded again in 4c5581d); the typed constants within 0.034 % (hole mode's IB_TRIM)
     - 
     - tt
     - the same
   * - csa_phase_margin
     - at least 60 deg
     - 73.7 deg
     - 67.1 deg
     - ff_hot
     - the same
   * - booster_phase_margin
     - at least 45 deg
     - 56.2 deg
     - 54.2 deg
     - ff_cold
     - the same
   * - leakage_loop_phase_margin
     - at least 45 deg
     - 89.7 deg
     - 89.7 deg
     - ss_cold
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

The ENC is an estimate from ``.noise`` at the preamplifier output, integrated from 1 kHz to 10 GHz
and divided by the peak output per electron of a small transient. The bench prints no ENC unless
the noise analysis's gain at 1 MHz agrees with an ac run's, because a noise analysis whose
operating point fails goes on silently. When the exchange's gates were put on OUT, ENC and ToT at
ss_hot rose 0.5 % and 0.8 % against c7057ae's circuit with the same charge reading (Design review,
E1).

The S-curve and the noise hits are taken on the extracted channel with seeded records of the
input-referred densities that the scurve bench's own .noise run finds, at the charge source and
(the discriminator's own) at VTH, because ngspice's devices are silent in transient. The model's
one noise figure takes the same densities through the pole of the discriminator's rising delay at
its least overdrive (egrix/model.py). At tt the model's width is 145.9 e-, 4.8 % above the
transistors' 139.3 e-. ``make scurve`` on 7ab8908 puts it 6.2 % and 3.5 % above the transistors'
151.6 and 163.3 e- at ss_cold and ss_hot, and 0.4 % below their 143.3 e- at ff_hot. At ff_cold the
scurve bench refused its noise-free train, which missed 1018.2 e- above a hit at 1015.6 e-, beyond
the 2 e- of overlap that it accepts (Design failures, A noise-free train off a step at ff_cold). Before the split
``make scurve`` on 2bc52bd put the model within -3.6 % to -0.1 % of the transistors' at ss_cold,
ff_cold and ff_hot.

The Krummenacher return undershoots and rings back (Design review, R62), because the pair's tail
node cannot follow OUT back down on the tail current alone (R63, the tail bench), so a hit soon
after another sees its threshold moved. ``make rate`` on 2b5eac6, the same circuit and settings,
finds a double-pulse resolution of 243.1 ns and a count rate of 0.669 MHz at 10 % loss at tt on
transistors, and with POL high 216.2 ns and 0.693 MHz (550 and 401 ns before the tail cascode, on
f9d7f6c). A discharge boosted while HIT is high was tried on the schematic and not kept, because
with the boost steered in the CSA phase margin fell to 27 to 56 deg at ff_cold (Design failures,
Boosted discharge that rings in its boosted state).

The untrimmed spread of these 30 samples is 421 e- (335 to 566 e-), against 371 e- over the 200
samples of ``make mismatch`` on 5187cb5 (338 to 411 e-), before the tail cascode, and 416 e- over
the 100 of ``make dispersion`` on 948285b (365 to 483 e-), each set drawing its own pixels. The model bench's budget from device sensitivities in the same run is 448.3 e- at tt. Its
10,000 model pixels trim to 34.4 e- rms without the decision noise that production adds and to
35.8 e- rms with it, all in range (Trim below).

Hole mode
---------

With POL high the channel collects holes: the discriminator's inputs are exchanged, XSlo adds LO's
third load stack so that M1 idles at a quarter of the tail, and the tester sets hole mode's own
settings (VREF_KRUM 0.88 V, IB_KRUM 26 nA, IB_DISC 52 nA, the IB_TRIM ceiling at 11 nA, VCAL_LO
above VCAL_HI, VTH 0.905 V before it is tuned). CI judges every row that the polarity changes again
with POL high, as binding rows of signoff/egrix.toml and signoff/inject.toml at the specification's
limits, at every corner where the row runs in electron mode. The rows that do not fit in CI's time
are judged by ``make holes`` on ee40cbf (its record, Hole-mode rows outside CI). The rows not listed here (the logic
and flow rows, the S-curve rows, the tail's criterion, the pulses' snapshot goals, the
preamplifier's, the DAC's and the bias block's own configurations, and the discriminator's walk on
recorded pulses) are judged in electron mode only.

.. list-table::
   :header-rows: 1

   * - Row (POL high)
     - Limit
     - tt
     - Worst
     - At
     - Judged by
   * - dispersion: trimmed spread at the rule's 9.69 nA
     - at most 40 h+ rms
     - 38.6 h+ (30.8 to 51.9)
     - 
     - tt, CI's 30 seeds
     - ``make holes`` on ee40cbf
   * - dispersion_mean
     - 940 to 1060 h+
     - 996.3 h+
     - 
     - tt, the same
     - the same
   * - trim_range: codes used
     - at most 12
     - 7
     - 
     - tt, the same
     - the same
   * - untrimmed (reported)
     - none
     - 393 h+ rms
     - 
     - tt, the same
     - the same
   * - leakage_shift_holes, 0 to 1 nA into IN
     - at most 100 e-
     - 8.4 h+
     - 12.0 h+
     - ss_hot
     - CI
   * - leakage_threshold_holes
     - 980 to 1020
     - 990.3 h+
     - 989.8 h+
     - ss_hot
     - CI
   * - enc_holes
     - at most 180 e-
     - 134.1 h+
     - 155.0 h+
     - ss_hot
     - CI
   * - tot_holes, 6000 holes at 1000
     - at most 200 ns
     - 138.1 ns
     - 175.6 ns
     - ss_cold
     - CI, DAC at 11 nA
   * - tot_threshold_holes
     - 980 to 1020
     - 990.0 h+
     - 989.4 h+
     - ff_hot
     - CI
   * - walk_holes, 1200 to 6000 holes
     - at most 100 ns
     - 50.2 ns
     - 63.0 ns
     - ss_cold
     - CI, DAC at 11 nA
   * - walk_threshold_holes
     - 980 to 1020
     - 990.0 h+
     - 989.4 h+
     - ff_hot
     - CI
   * - power_holes
     - at most 9 uW
     - 8.48 uW
     - 
     - tt
     - CI, DAC at 11 nA
   * - model_tot_holes
     - at most 10 %
     - 2.91 %
     - 7.01 %
     - ff_hot
     - CI, the model bench's own session
   * - csa_phase_margin_holes
     - at least 60 deg
     - 78.0 deg
     - 73.3 deg
     - ff_hot
     - CI
   * - booster_phase_margin_holes
     - at least 45 deg
     - 56.4 deg
     - 54.4 deg
     - ff_cold
     - CI
   * - leakage_loop_phase_margin_holes
     - at least 45 deg
     - 89.8 deg
     - 89.8 deg
     - ss_cold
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
     - 9.1 %
     - 16.2 %
     - ff_cold
     - CI
   * - return_undershoot_e_holes (reported): that return as input charge
     - none
     - 422 h+
     - 625 h+
     - ff_cold
     - CI
   * - return_lobe_holes (reported): the second lobe over a 1000-hole threshold's height (aim under 25 %)
     - none
     - 2.3 %
     - 8.1 %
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
     - ``make holes`` on ee40cbf
   * - rtl_bench's hole-mode cases
     - 0 failures
     - 0
     - 
     - no corner
     - CI, within rtl_bench

The hole-mode rows of CI are binding rows of the channel's configuration rather than goals, because
signoff's goals check cannot catch a planted fault ("fails = 'goals' is not a check that can catch
a fault"), and the exchange's planted fault, XSA driven by the wrong phase of POL, is caught by
enc_holes at four corners of five, with up to 5833 e- at ff_hot. The cosimulation finds 0 errors in
both modes, its held-high pixel ending at the code of its own sweep (+9 in both modes) and its
pixel that needs +15 at +15 with the end check at one LSB less charge (929 carriers). In hole mode
VTH is 916.6 mV at tt, 36.6 mV above VREF_KRUM and 9.1 mV below OUT's baseline, which the power
deck reads at 925.7 mV at its operating point. With electrons VTH is 878.3 mV and the baseline
870.5 mV, and 1000 carriers take 55.6 mV of VCAL step in either mode.

With holes the slow loop meets leakage into IN by lowering M_N's idle current, which equals M1's
quarter of the tail. The leakage bench in hole mode prints range_na, the leakage that moves OUT's
baseline by 5 mV: 6.15 nA at tt and 6.00 to 6.27 nA over the corners. The shift grows well before
that: over the corners it is 13.9 to 25.8 h+ at 2 nA, 37.9 to 66.1 h+ at 4 nA, 64.2 to 103.2 h+ at
5 nA and 244 to 352 h+ at 6 nA, against the specification's range of 1 nA. At ss_cold with POL high
OUT falls 95.5 mV for 6000 holes, and every signal-path device keeps at least 49.8 mV beyond Vdsat
over that pulse, the discriminator's XM1 the least and the pull-up XPU left out (the base case of
``make budget`` on 2b5eac6, schematic names).

Island
------

Four pixels are tiled at a 100 um pitch, mirrored about the island's centre, with their bump pads
at their own centres so the bumps keep the sensor's pitch, one bias block at the centre under the
shared lines, and every pin at the island's top or bottom edge (doc/records/layout_island.png).
Each preamplifier copies the shared NMOS line NB_LOAD into its own load diode, because a shared
PB_LOAD let one pixel's 50000 e- overload move its neighbours by 730 e- at ss_cold (Design
failures, Overload kick on the shared load line). POL runs beside the other shared lines. The
island's row, on the island extracted whole, in the CI run of 4c5581d and, with POL high, in ``make
holes`` on ee40cbf:

.. list-table::
   :header-rows: 1

   * - Corner
     - Neighbour disturbance
     - Island power
     - A pixel
     - Disturbance, holes
     - A pixel, holes
   * - tt
     - 46.8 e-
     - 29.4 uW
     - 7.36 uW
     - 17.2 h+
     - 7.34 uW
   * - ss_cold
     - 39.1 e-
     - 25.9 uW
     - 6.47 uW
     - 20.3 h+
     - 6.46 uW
   * - ss_hot
     - 44.8 e-
     - 26.1 uW
     - 6.53 uW
     - 21.0 h+
     - 6.51 uW
   * - ff_cold
     - 46.4 e-
     - 32.8 uW
     - 8.20 uW
     - 13.7 h+
     - 8.18 uW
   * - ff_hot
     - 54.4 e-
     - 33.5 uW
     - 8.37 uW
     - 14.8 h+
     - 8.35 uW

The disturbance is the largest move of a neighbour's OUT from its baseline toward its threshold
while another pixel takes 6000 or 50000 carriers, in carriers of the pixels' own OUT gain, against
a quarter of the 1000 threshold. The island's bench takes a 100 ns maximum step, which gave a
disturbance within 3.3 e- of a 20 ns step (the bench's own note). Against the CI run of ce0331f the
electron-mode disturbance fell at four corners and rose at ff_hot, from 50.7 to 54.4 e-. One trim
search serves the island (rtl/egrix_island_search.sv): 5648 um2 of cells, 6477 um2 after routing,
on a 121 um square die (``make island-flow`` on the tree of commit 479c656), against 40,000 um2 for
the island. The datasheet gives the rest (Egrix readout channel, Island), and the Production trim
procedure how the search maps onto the island.

Trim
----

IB_TRIM is a bench current, so the tester sets it for each chip (Production trim procedure): VTH
scans at a fixed 1000 e- injection at codes 0, +15 and -15 give each pixel's offset and full-scale
shifts at the 11 nA ceiling, and IB_TRIM is scaled until 99.99 % of pixels have their own offset
within their own full-scale shift. The model bench applies that rule at every corner from its own
simulations there: the offset spread from its gate-shift budget, the DAC's steps, and each pixel's
step spread from its gain, its first stage and its units. It then trims 10,000 model pixels with
the SystemVerilog search in Verilator at the rule's LSB, with 330 injections a decision. From
the CI run of 4c5581d:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset spread
     - LSB at 11 nA
     - IB_TRIM by the rule
     - LSB there
     - From emulated scans
     - Trimmed, production
     - Noise-free
     - In range
   * - tt
     - 448.3 e-
     - 139.7 e-
     - 9.26 nA
     - 119.5 e-
     - 9.21 nA
     - 35.8 e-
     - 34.4 e-
     - 100 %
   * - ss_cold
     - 599.7 e-
     - 178.5 e-
     - 9.69 nA
     - 161.3 e-
     - 9.64 nA
     - 47.4 e-
     - 46.0 e-
     - 100 %
   * - ss_hot
     - 537.6 e-
     - 182.7 e-
     - 8.48 nA
     - 143.3 e-
     - 8.43 nA
     - 42.7 e-
     - 41.1 e-
     - 100 %
   * - ff_cold
     - 384.1 e-
     - 113.5 e-
     - 9.78 nA
     - 103.0 e-
     - 9.72 nA
     - 30.7 e-
     - 29.5 e-
     - 100 %
   * - ff_hot
     - 375.8 e-
     - 126.9 e-
     - 8.54 nA
     - 99.3 e-
     - 8.49 nA
     - 30.2 e-
     - 28.7 e-
     - 100 %

With the S-curve width on every decision the model population trims to 35.8 e- rms at tt, and
``make population`` on 2b5eac6 trims 100,000 pixels there to 35.7 e- rms. At ss_cold it trims to
47.4 e-, above the 40 e- that the specification sets, which applies at typical on transistors,
where CI's 30 samples trim to 33.3 e-. Against the CI run of f4a984a the production column rose at
every corner (32.0, 40.1, 37.8, 27.8 and 26.8 e- before), as did the LSB at the rule (119.5 against
104.8 e- at tt) and the offset spread (448.3 against 395.8 e- at tt).

The model's S-curve width at the five corners is 145.9, 161.1, 169.1, 126.8 and 142.7 e-. A trimmed
pixel's noise-hit rate is 7.3e-4, 5.0e-2, 0.20, 5.9e-7 and 2.3e-4 Hz, and the rate reaches 1 Hz a
pixel at 803, 881, 925, 702 and 788 e-. The widest S-curve, at ss_hot, needs 312 injections a
decision for 12 e- of added noise, within the production count of 330 (Production trim procedure,
Steps).

In hole mode the same bench gives an offset spread of 451, 603, 526, 401 and 358 h+, an LSB at
11 nA of 134.4, 173.0, 171.6, 112.9 and 114.4 h+, and a rule of 9.69, 10.06, 8.84, 10.27 and
9.02 nA, with the LSB at the rule 121.6, 159.9, 140.9, 108.7 and 98.8 h+. The 11 nA ceiling covers
the rule at every corner in both modes. The rows that take the DAC at codes -15 and +15 run at
11 nA in both modes. The hole-mode population is not trimmed at every corner; ``make population``
trims 100,000 pixels at tt in each mode.

The LSB at 11 nA is the mean of the model's DAC weights, 1.6 % below the channel's own threshold
search there at tt (142.0 e-), and the LSB at the rule is that search's, scaled to the rule's
IB_TRIM. The rule's full-scale shift is 3.93 to 3.94 offset sigmas at every corner. By integration
99.9942 % of pixels end in range at every corner in both modes; ``make population`` on 2b5eac6
trims 100,000 pixels at tt to 35.7 e- rms and, in hole mode, 35.6 h+ rms, with 99.991 % in range in
each. The DAC's step was proportional to IB_TRIM within 1.0 % and linear within 0.07 % over 7.5 to
9.5 nA at tt, ss_cold and ff_cold (``signoff sim signoff/egrix.toml dac`` at those corners on the
tree of bd3f68d, before the tail cascode). Above 9.5 nA, where the model bench measures the DAC at
the 11 nA ceiling and the rule sets it at ss_cold and ff_cold in both modes and at tt in hole mode,
the proportion was not measured.

On transistors, trim_mc runs at the rule's 9.26 nA and the LSB of 119.55 e- that the channel's
search measures there, typed in from the model bench at tt (``make population`` on 2b5eac6 gives
the same). Over CI's 30 samples it gives 33.3 e- rms (26.5 to 44.8 e-) with codes from -5 to +7.
Over the 100 samples of ``make dispersion`` on 948285b it gives 34.6 e- rms (30.4 to 40.2 e-),
with codes up to 10 (29.3 e- before the tail cascode, where one pixel needed code -15). In hole
mode ``make holes`` on ee40cbf ran it at 9.69 nA and 121.56 h+ over the same 30 seeds, with
38.6 h+ rms (30.8 to 51.9 h+) and codes from -5 to +7. The untrimmed spread is
421 e- (335 to 566 e-) over CI's 30 samples, against 371 e- over the 200 samples of ``make
mismatch`` on 5187cb5 (338 to 411 e-), before the tail cascode, and 393 h+ (313 to 528 h+) over
the same 30 in hole mode in ``make holes`` on ee40cbf. The model's budget is 448.3 e- and 451.3 h+.

Discriminator
-------------

The discriminator alone, from ``signoff sim signoff/egrix.toml disc`` at each corner on the tree of
commit 175746c (benches/disc.sp, the drawn discriminator and DAC extracted, electron mode, no row),
with delays taken from OUT crossing the static trip point. That tree is before the tail cascode and
its tester settings, with VTH at 0.74 V, IB_DISC at 52 nA and IB_TRIM at 9.5 nA, and the bench was
not run at today's 0.89 V, 54 nA and 11 nA:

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

The exchange's gates sit in series with the pair's gates. At ss_cold on 175746c, where both devices
of each gate passed 0.72 V near their threshold, they added 14 ns to the rise at 3 mV and 12 ns at
30 mV against the discriminator of 7f950d6 (Design review, E1). ``make headroom`` prints \|Vds\| -
\|Vdsat\| of the signal-path devices at ss_cold and ff_hot, and in hole mode at ss_cold (Design
review, Headroom).