# Egrix

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip, designed at transistor
level on SKY130 at 1.8 V. A charge-sensitive preamplifier with Krummenacher feedback integrates
the electrons from the sensor, or its holes with the chip's polarity bit POL high, a two-stage continuous-time discriminator turns the pulse into a
time-over-threshold signal, and a 4-bit-plus-sign current DAC trims each channel's threshold.
Charge injection and local bias mirrors complete the channel. A successive-approximation trim
search in SystemVerilog sets the trim code in production. Four channels are tiled into a 2x2
island at a 100 um pitch that shares one bias block and one trim search.

```
 VCAL_HI VCAL_LO INJ INJ_EN
      |     |     |    |
   +--v-----v-----v----v--+  CAL    +-------------------------------+  OUT  +--------------------+
   | egrix_inject         |-------->| egrix_preamp                  |------>| egrix_disc         |--> HIT
   | CMOS switches        |         | NMOS input, regulated cascode |       | NMOS pair, clamped |
   +----------------------+   IN -->| Cf, Cinj, Krummenacher pair,  |       | push-pull output   |
   sensor: 100 fF, leakage          | slow leakage loop             |       +---^------^-----^---+
                                    +------^------------^-----------+        VTH  |TRIM_A|TRIM_B
                                       VREF_KRUM   bias lines                     | +----+-----+
   IB_PRE IB_KRUM IB_DISC IB_TRIM  +-----------------+------------------+         | | egrix_   |<-- TRIM[3:0]
  -------------------------------->| egrix_bias: diodes and line caps   |---------+>| trimdac  |<-- TRIM_SIGN
                                   +------------------------------------+           +----------+
   egrix_trim_search (SystemVerilog) reads HIT and drives INJ, CHECK, TRIM[3:0] and TRIM_SIGN
   egrix_island: four pixels (the channel without egrix_bias), one egrix_bias, one
   egrix_island_search that trims the four in turn through their own INJ_EN and HIT
```

## Results

Every figure in this section comes from one `bash .ci/run` on a clean clone of commit 55661b8,
run beside ../shared with CI=true, the machine's own environment and a new empty HOME, unless it
names another run. All seven `signoff run`s ended SIGNOFF PASS. The later clean-clone runs of
7b899c4 and 8ef2fdf (CI time, below) gave every row the same figure and passed as well. Every row of the channel's
configuration that the run of c23b229 also judged gives the same figure to the printed digit,
and the cosimulation's search and check charges moved with its corrected LSB (1061.5 to
1056.8 e- and 938.5 to 943.2 e-), its errors staying 0. Three figures moved elsewhere: the discriminator's own walk row, on the pulses that `make pulses` regenerated (55.5
to 55.9 ns at tt and 67.0 to 67.4 ns at ss_cold), the injection bench's charges at the levels of
the corrected injection scale (its errors stay 0), and the island's neighbour disturbance by
about 1 e- (54.6 to 55.8 e- at tt, 50.6 to 49.7 e- at ff_cold). The island's bench takes a 100 ns
step, which its own comment finds moves the disturbance by up to 3.3 e-, and the only change on
its path is the bench currents written as expressions with zero deltas for `make budget`; that
this moved it was not checked further. What is still short of an aim of
the design is listed in `signoff/pending`.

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

| Row | Limit | tt | Worst | At | Netlist |
|---|---|---|---|---|---|
| dispersion: threshold spread after trim, 1000 e- target | at most 40 e- rms | 32.3 e- | | tt, 30 samples at the rule's 8.79 nA | every block extracted |
| dispersion_mean | 940 to 1060 e- | 983.8 e- | | tt, 30 samples | the same |
| trim_range: codes used | at most 12 | 7 | | tt, 30 samples | the same |
| untrimmed (reported) | none | 385 e- rms | | tt, 30 samples | the same |
| leakage_shift, 0 to 1 nA | at most 100 e- | 4.2 e- | 5.5 e- | ss_hot | the same |
| leakage_threshold | 980 to 1020 e- | 987.7 e- | 987.6 e- | ss_cold | the same |
| enc, 100 fF, no leakage (estimate from .noise) | at most 180 e- | 155.9 e- | 176.8 e- | ss_hot | the same |
| tot, 6000 e- at 1000 e- | at most 200 ns | 148.6 ns | 179.3 ns | ss_hot | the same, DAC at 9.5 nA |
| tot_threshold | 980 to 1020 e- | 987.2 e- | 986.9 e- | ss_hot | the same |
| walk, 1200 to 6000 e- | at most 100 ns | 55.7 ns | 65.9 ns | ss_cold | the same, DAC at 9.5 nA |
| walk_threshold | 980 to 1020 e- | 987.2 e- | 986.9 e- | ss_hot | the same |
| power, idle, trim DAC at full code | at most 9 uW | 8.36 uW | | tt | the same, DAC at 9.5 nA |
| enc_stretch | at most 120 e- | 155.9 e- | 176.8 e- (missed) | ss_hot | the same |
| power_stretch | at most 5 uW | 8.36 uW (missed) | | tt | the same |
| model_tot: model against transistors on ToT | at most 10 % | 2.01 % | 2.48 % | ff_cold | model against the same |
| noise_hits (reported): a trimmed pixel's noise-hit rate, an estimate from .noise | none | 3.1e-3 Hz | 0.33 Hz | ss_hot | model, 10,000 trimmed pixels |
| scurve_width (reported): S-curve width through the discriminator, 1400 injections | none | 147.9 e- +- 3.8 % | | tt | every block extracted, seeded noise from .noise |
| scurve_offset (reported): 50 % point less that of the same train noise-free | none | -10.5 e- | | tt | the same |
| scurve_hits, scurve_hit_rate (reported): noise hits with no charge at 350 e- | none | 91 hits, 186 kHz | | tt | the same |
| model_width, model_hit_rate (reported): the model's width and Rice rate at 350 e- | none | 152.3 e-, 223 kHz | | tt | model |
| goal width_agreement: the model's width against the transistors' | at most 12 % | 2.9 % | | tt | model against transistors |
| goal hit_rate_ratio: the model's rate over the count | 0.5 to 2 | 1.20 | | tt | the same |
| goal on scurve_hits | at least 50 | 91 | | tt | transistors |
| function_tt: search through d_cosim, then hits | 0 errors | 0 | | tt | every block extracted |
| function: hit train from a supply ramp | 0 errors | 0 | 0 | every corner | the same |
| return_undershoot (reported): OUT's undershoot over its peak after 1500 e- and 6000 e- (aim at most 10 %) | none | 34.7 % | 42.6 % | ff_cold | every block extracted |
| return_undershoot_e (reported): the undershoot as input charge | none | 2197 e- | 2801 e- | ff_cold | the same |
| return_lobe (reported): the second lobe over a 1000 e- threshold's height (aim under 25 %) | none | 35.9 % | 49.8 % | ff_cold | the same |
| tail_slew_ratio (reported): the Krummenacher tail's moving capacitance times OUT's return slope after 6000 e-, over the tail current | none | 1.48 | 1.96 | ff_cold | the same |
| tail_coupling (reported): (Cgs2 + Cw) / (Cgs2 + Cw + C), OUT to the tail | none | 0.130 | 0.155 | ff_hot | the same |
| goals on the snapshots at tt: the pulses' baseline and 6000 e- peak against tests/cases, trim_mc's IB_TRIM and LSB and the cosimulation's LSB and injection scale against the benches that measure them | within 0.05 mV, 0.2 %, 0.5 % and 0.5 % | pulses equal to the printed digit; the typed constants within 0.046 % (the hole-mode injection scale) | | tt | the same |
| csa_phase_margin | at least 60 deg | 74.3 deg | 63.3 deg | ff_hot | the same |
| booster_phase_margin | at least 45 deg | 57.4 deg | 55.5 deg | ff_cold | the same |
| leakage_loop_phase_margin | at least 45 deg | 89.8 deg | 89.8 deg | ff_hot | the same |
| rtl_bench: testbench failures (single and island search, both modes) | 0 | 0 | | no corner | RTL, Icarus |
| rtl_reset: unknown outputs after reset (single and island search) | 0 | 0 | | no corner | RTL, Icarus |
| flow_violations: routing and DRC | 0 | 0 | | no corner | routed trim search, OpenROAD |
| flow_setup_slow, flow_hold_slow | no negative slack | 17.8 ns, 0.64 ns | | slow corner | routed trim search, OpenROAD |
| flow_setup_fast, flow_hold_fast | no negative slack | 19.3 ns, 0.19 ns | | fast corner | routed trim search, OpenROAD |
| flow_derate, flow_period | at least 5 %, at most 25 ns | 5 %, 25 ns | | | routed trim search, OpenROAD |
| inject function: charge errors of the drawn switch | 0 errors | 0 | 0 | every corner | egrix_inject extracted |
| bias startup: lines not settled 0.5 ms after a supply ramp | 0 errors | 0 | 0 | every corner | egrix_bias extracted |
| island function: hits in the pixel hit, none in its neighbours | 0 errors | 0 | 0 | every corner | the island extracted whole |

The ENC is an estimate from `.noise` at the preamplifier output, integrated from 1 kHz to
10 GHz and divided by the peak output per electron of a small transient. The bench prints no
ENC unless the noise analysis's gain at 1 MHz agrees with an ac run's, because a noise analysis
whose operating point fails goes on silently. With the exchange's gates on OUT, ENC and ToT at
ss_hot are 0.5 % and 0.8 % above those of c7057ae's circuit with the same charge reading
(doc/design_review.rst, E1).

The S-curve and the noise hits are taken on the extracted channel with seeded records of the
input-referred densities that the scurve bench's own .noise run finds, at the charge source and
(the discriminator's own) at VTH, because ngspice's devices are silent in transient. The model's
one noise figure takes the same densities through the pole of the discriminator's rising delay
at its least overdrive (egrix/model.py). `make scurve` on 2bc52bd confirmed it at every
corner, the model's width within -3.6 % to +2.9 % of the transistors' (doc/scurve.rst).

The Krummenacher return undershoots and rings back (doc/design_review.rst, R62), because the
pair's tail node cannot follow OUT back down on the tail current alone (R63, the tail bench), so
a hit soon after another sees its threshold moved: `make rate` on 2bc52bd finds a double-pulse
resolution of 550 ns, set by the return's second lobe, and a count rate of 0.69 MHz at 10 % loss
at tt on transistors, and with POL high 369 ns and 0.63 MHz (doc/rate.rst, doc/rate_holes.rst). A
discharge boosted while HIT is high was tried on the schematic and not kept, because with the
boost steered in the CSA phase margin fell to 27 to 56 deg at ff_cold (doc/failures.rst).

The untrimmed spread of these 30 samples is 385 e-, against 381 e- over the 200 samples of
doc/mismatch.rst (347 to 423 e-) and 375 e- over the 100 of doc/dispersion.rst (329 to 435 e-). The
model bench's budget from device sensitivities in the same run is 397 e- at tt, and its 10,000
model pixels trim to 32.1 e- rms as production runs them, with the S-curve width on every
decision, all in range.

### Hole mode

With POL high the channel collects holes: the discriminator's inputs are exchanged and the
tester sets hole mode's own settings (VREF_KRUM 0.74 V, IB_KRUM 26 nA, IB_DISC 62 nA, the
IB_TRIM ceiling at 11 nA, VCAL_LO above VCAL_HI). CI judges every row that the polarity
changes again with POL high, as binding rows of signoff/egrix.toml and signoff/inject.toml at the
specification's limits, at every corner where the row runs in electron mode. The rows that do not
fit in CI's time are judged by `make holes`, whose record is doc/holes.rst. The rows not listed
here (the logic and flow rows, the S-curve rows, the tail's criterion, the pulses' snapshot goals, the
preamplifier's, the DAC's and the bias block's own configurations, and the discriminator's walk
on recorded pulses) are judged in electron mode only.

| Row (POL high) | Limit | tt | Worst | At | Judged by |
|---|---|---|---|---|---|
| dispersion: trimmed spread at the rule's 10.39 nA | at most 40 h+ rms | 29.3 h+ (23.3 to 39.3) | | tt, CI's 30 seeds | `make holes` on 2bc52bd |
| dispersion_mean | 940 to 1060 h+ | 998.7 h+ | | tt, the same | the same |
| trim_range: codes used | at most 12 | 11 | | tt, the same | the same |
| untrimmed (reported) | none | 434 h+ rms | | tt, the same | the same |
| leakage_shift_holes, 0 to 1 nA into IN | at most 100 e- | 3.8 h+ | 5.5 h+ | ss_hot | CI |
| leakage_threshold_holes | 980 to 1020 | 989.3 h+ | 988.2 h+ | ss_hot | CI |
| enc_holes | at most 180 e- | 157.4 e- | 178.1 e- | ss_hot | CI |
| tot_holes, 6000 holes at 1000 | at most 200 ns | 157.3 ns | 191.0 ns | ss_hot | CI, DAC at 11 nA |
| tot_threshold_holes | 980 to 1020 | 989.2 h+ | 987.6 h+ | ss_hot | CI |
| walk_holes, 1200 to 6000 holes | at most 100 ns | 47.3 ns | 60.2 ns | ss_cold | CI, DAC at 11 nA |
| walk_threshold_holes | 980 to 1020 | 989.2 h+ | 987.6 h+ | ss_hot | CI |
| power_holes | at most 9 uW | 8.71 uW | | tt | CI, DAC at 11 nA |
| model_tot_holes | at most 10 % | 1.40 % | 1.58 % | ff_hot | CI, the model bench's own session |
| csa_phase_margin_holes | at least 60 deg | 71.4 deg | 61.4 deg | ff_hot | CI |
| booster_phase_margin_holes | at least 45 deg | 57.4 deg | 55.5 deg | ff_cold | CI |
| leakage_loop_phase_margin_holes | at least 45 deg | 89.8 deg | 89.8 deg | ss_hot | CI |
| function_tt_holes: search through d_cosim, then hits | 0 errors | 0 | | tt | CI |
| function_holes: hit train from a supply ramp, a 50000-hole overload among it | 0 errors | 0 | 0 | every corner | CI |
| return_undershoot_holes (reported): OUT's return past the baseline over the pulse after 1500 and 6000 holes (aim at most 10 %) | none | 23.6 % | 28.9 % | ff_cold | CI |
| return_undershoot_e_holes (reported): that return as input charge | none | 774 h+ | 850 h+ | ff_hot | CI |
| return_lobe_holes (reported): the second lobe over a 1000-hole threshold's height (aim under 25 %) | none | 17.6 % | 25.8 % | ff_cold | CI |
| inject function_holes: the switch with VCAL_LO above VCAL_HI | 0 errors | 0 | 0 | every corner | CI (signoff/inject.toml) |
| island function with POL high | 0 errors | 0 | 0 | every corner | `make holes` on 2bc52bd |
| rtl_bench's hole-mode cases | 0 failures | 0 | | no corner | CI, within rtl_bench |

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
Vdsat over that pulse (`make holes`, schematic names).

### Configurations

| Configuration | What it judges | Extracted | Verdict and figures of that run |
|---|---|---|---|
| signoff/egrix.toml | the whole channel: every row of the first table but the last three, the hole-mode rows of the second marked CI, the goals on the S-curve and on the snapshots, four planted faults | all five blocks | SIGNOFF PASS; 40 of 40 rows met, 13 of 13 goal items, its four planted faults caught |
| signoff/preamp.toml | the drawn preamplifier alone: drc (the kit's KLayout deck and Magic's full rules), lvs, pex, lef, its enc row with the discriminator's input as load, one layout fault | egrix_preamp | SIGNOFF PASS; 2607 um2 (44.6 x 58.5 um with implants); ENC 155.7 e- at tt and 176.7 e- at ss_hot |
| signoff/disc.toml | the drawn discriminator and DAC: drc, lvs, pex, lef, the walk row on the preamplifier's recorded pulses (tests/cases/, `make pulses`) | egrix_disc, egrix_trimdac | SIGNOFF PASS; walk 55.9 ns at tt and 67.4 ns at ss_cold on the pulses that `make pulses` recorded on f2bf54f (55.5 and 67.0 ns on the stale pulses before); egrix_disc 340.99 um2 (30.0 x 11.4 um) |
| signoff/trimdac.toml | the drawn DAC alone: drc, lvs, pex, lef, monotonic over 30 mismatch samples at tt and monotonic_nominal at every corner, one fault | egrix_trimdac | SIGNOFF PASS; 557.45 um2; 0 errors in every sample and at every corner |
| signoff/inject.toml | the drawn injection switch alone: drc, lvs, pex, lef, its function row as charge into a held node at the tester's VCAL levels, and function_holes with the levels exchanged | egrix_inject | SIGNOFF PASS; 54.9 um2; worst charge error 0.30 e- (ss_hot) and 0.48 e- with the levels exchanged (ff_hot) against 12 e-, 0.01 e- with INJ_EN low against 10 e- |
| signoff/bias.toml | the drawn bias block alone: drc, lvs, pex, lef, its startup row with four pixels' loads | egrix_bias | SIGNOFF PASS; 1823 um2 |
| signoff/island.toml | the drawn 2x2 island, extracted whole: drc, lvs, pex, lef, its function row | egrix_island | SIGNOFF PASS; 33027 um2; largest neighbour disturbance 55.8 e- at tt, 73.6 e- at ss_cold; island power 29.2 uW at tt (7.31 uW a pixel) |

Every configuration's lef check passed on the abstracts that `make lef` writes. The extracted
wiring of the discriminator, each net's capacitance to every other net in its extracted netlist
of that run: TRIM_A 1.35 fF, TRIM_B 8.17 fF, DEC 1.42 fF, OUT 0.72 fF, G1 3.36 fF and G2 3.38 fF
(the pair's gates behind the exchange), VTH 6.06 fF and POL 5.76 fF. The preamplifier, the DAC and
the injection switch are as drawn before: IN 10.97 fF (3.67 fF of it without the 20 um pad), OUT
7.73 fF, FB 4.39 fF, NB_LOAD 8.03 fF and PB_LOAD 35.8 fF in the preamplifier; TRIM_A 0.235 fF,
TRIM_B 0.236 fF, SUM 1.33 fF and STEER 0.60 fF in the DAC; CAL 1.66 fF in the injection switch.
The island adds IN 0.05 fF, OUT 3.75 fF, TRIM_A 0.80 fF, TRIM_B 0.76 fF and HIT 3.99 fF to each
pixel beyond its blocks' own wiring, within egrix_channel's estimates (the run of c23b229). In the
island extracted in the run of 55661b8 each pixel's nets carry IN 11.03 fF, OUT 16.59 fF, TRIM_A
2.38 fF, TRIM_B 9.18 fF and HIT 4.60 fF in all, no pixel's IN, OUT or HIT couples to another
pixel's, and no IN couples to HIT, INJ or a trim line.

### CI time

The `bash .ci/run` of 8ef2fdf (the records of the kept preamplifier made again on 2bc52bd; no
circuit, bench or row changed since 7b899c4) ran on a clean clone with `env -i`, so with the
operating system's own python3, and an empty HOME. It ended with all seven `signoff run`s
SIGNOFF PASS and 350 tests, and every row's, goal's and fault's text equal to the run of
7b899c4's. It took 58 min 22 s of wall on 8 cores, 28 minutes past the 30 minutes aimed at, for
the reasons given for the run of 55661b8 below, with a memory peak of 17.5 GB (free's used
memory every 10 s). It is the first run here of the Makefile that starts the island's benches
at the channel's priority, and nothing was reniced by hand. The 350 tests are five fewer than
7b899c4's because 7f38088 removed the code that those five covered.

The `bash .ci/run` of 7b899c4 (the same circuit as 55661b8's, after the operating point tried for
the margins was withdrawn, doc/design_review.rst) ended with all seven `signoff run`s SIGNOFF
PASS and 355 tests, and every row's figure equal to the run of 55661b8's. It took 56 min 13 s of
wall on 8 cores with a memory peak of 16.0 GB. At 20 minutes the island's benches, which that
tree's Makefile ran at the lower priority, were reniced by hand to the channel's priority, as
the Makefile of e94483b now starts them, because at a tenth of a core each they ran past their
45-minute time-out in the run of 220d6e8.

The `bash .ci/run` of 55661b8 above took 47 min 11 s of wall on 8 cores, with nothing else on the
machine, 17 minutes past the 30 minutes aimed at. Its memory peaked at 17.4 GB of the machine's
23 GB (free's used memory every 10 s). The whole run's user CPU was not taken; the benches'
own CPU adds up to 380 CPU-minutes in the table below, against 221 in the run of c23b229. The
rows new in this run (the damping bench with POL high, the tail bench and the pulses bench at tt
for the snapshot goals) add 7.6 CPU-minutes of it. The rest is the same benches taking longer on
this machine: the damping bench's electron runs, whose code did not change, took 3.5 against 2.2
CPU-minutes, the model bench 59.8 against 36.4, trim_mc 48.2 against 26.8 and the island bench
32.6 against 19.9, about 1.6 to 1.8 times as long for each run. No count of injections, samples
or corners was cut to get under the aim. The table is `python3 benches/cpu_table.py
build/signoff` on that run's folders: a bench that drives ngspice through egrix/spice.py logs
each process's CPU, and a plain deck is timed from its command line to its last file, which for
the configurations run at a lower priority beside the channel's (the preamplifier's noise deck)
counts the time it waited.

| Configuration | Bench | Mode | Runs | CPU-min | Timed by |
|---|---|---|---|---|---|
| bias | startup | electrons | 5 | 3.1 | process CPU |
| disc | walk | electrons | 5 | 18.2 | process CPU |
| egrix | channel | electrons | 5 | 12.0 | process CPU |
| egrix | channel | holes | 5 | 10.7 | process CPU |
| egrix | cosim | electrons | 1 | 5.2 | process CPU |
| egrix | cosim | holes | 1 | 5.3 | process CPU |
| egrix | damping | electrons | 5 | 3.5 | process CPU |
| egrix | damping | holes | 5 | 4.5 | process CPU |
| egrix | flow | electrons | 1 | 6.1 | wall |
| egrix | leakage | electrons | 5 | 4.3 | process CPU |
| egrix | leakage | holes | 5 | 6.4 | process CPU |
| egrix | model | electrons | 5 | 59.8 | process CPU |
| egrix | noise | electrons | 5 | 5.1 | wall |
| egrix | noise | holes | 5 | 7.8 | wall |
| egrix | power | electrons | 1 | 0.5 | wall |
| egrix | power | holes | 1 | 0.4 | wall |
| egrix | pulses | electrons | 1 | 1.6 | process CPU |
| egrix | rtl | electrons | 1 | 1.4 | wall |
| egrix | scurve | electrons | 1 | 50.4 | process CPU |
| egrix | stability | electrons | 5 | 1.2 | wall |
| egrix | stability | holes | 5 | 1.4 | wall |
| egrix | tail | electrons | 5 | 1.5 | process CPU |
| egrix | tot | electrons | 5 | 7.8 | process CPU |
| egrix | tot | holes | 5 | 7.6 | process CPU |
| egrix | trim_mc | electrons | 30 | 48.2 | process CPU |
| egrix | walk | electrons | 5 | 7.9 | process CPU |
| egrix | walk | holes | 5 | 7.5 | process CPU |
| inject | inject | electrons | 5 | 10.5 | process CPU |
| island | island | electrons | 5 | 32.6 | process CPU |
| preamp | noise | electrons | 5 | 46.8 | wall |
| trimdac | steps | electrons | 35 | 0.9 | process CPU |
| all | all | electrons | | 328.6 | |
| all | all | holes | | 51.6 | |

The same table for the run of c23b229 (28 min 46 s of wall, 209 CPU-minutes) gave 190.4
CPU-minutes in electron mode and 30.1 in hole mode, with no damping bench in hole mode and no tail
or pulses bench.

`make holes` holds what did not fit: the 30 trim_mc samples in hole mode (25.2 CPU-minutes) and
the island's five corners in hole mode (14.9 CPU-minutes), with the headroom bench (0.5), by the
same table on its run folders; in CI they would have taken the run past 30 minutes. The
earlier runs:

| Commit | PATH's python3 | Wall | User CPU |
|---|---|---|---|
| 8ef2fdf (records made again since 7b899c4), env -i | the operating system's own (3.13), empty HOME | 58 min 22 s | not taken; every row's figure equal to the run of 7b899c4, memory peak 17.5 GB |
| 7b899c4 | the normal PATH's (3.11), a new empty HOME | 56 min 13 s | not taken; the island reniced by hand at 20 min, memory peak 16.0 GB |
| 5440369 (docs only since 55661b8), env -i | the operating system's own (3.13), empty HOME | 48 min 14 s | not taken; every row's figure equal to the run of 55661b8 |
| 55661b8 | the normal PATH's (3.11), a new empty HOME | 47 min 11 s | not taken (380 CPU-minutes of benches), memory peak 17.4 GB |
| c23b229 | the normal PATH's (3.11), a new empty HOME | 28 min 46 s | 209 CPU-minutes, memory peak 16.3 GB |
| e683610, env -i | the operating system's own (3.13), empty HOME | 28 min 24 s | 204 CPU-minutes, memory peak 15.9 GB |
| e683610 (review since c23b229: cosim's reporting, the datasheet generator, comments, docs) | the normal PATH's (3.11), a new empty HOME | 28 min 18 s | 199 CPU-minutes, memory peak 17.2 GB |
| 083d2f9, stopped after the kernel killed an island process | the normal PATH's (3.11), a new empty HOME | stopped after about 22 min | not taken |
| 17370e0, stopped after the kernel killed three model processes | the normal PATH's (3.11), a new empty HOME | stopped after about 22 min | not taken |
| de09793 (tests, docs and the rate bench's interval since 54fb819), env -i | the operating system's own (3.13), empty HOME | 20 min 35 s | 150 CPU-minutes |
| de09793 | the normal PATH's (3.11), a new empty HOME | 23 min 5 s | 167 CPU-minutes |
| c98cdd1, env -i | the operating system's own (3.13), empty HOME | 19 min 36 s | 139 CPU-minutes |
| d4e4bee (docs only since 3868b99), env -i | the operating system's own (3.13), empty HOME | 22 min 28 s | 157 CPU-minutes |
| 3868b99 | the normal PATH's (3.11), a new empty HOME | 22 min 42 s | 160 CPU-minutes |
| 9de85ad | the operating system's own (3.13), empty HOME | 20 min 46 s | 150 CPU-minutes |
| 9de85ad | the normal PATH's (3.11), a new temporary HOME | 19 min 33 s | 136 CPU-minutes |
| 7f950d6 | the operating system's own (3.13) | 18 min 2 s | 122 CPU-minutes |
| b1e2db8, the landing run | not known | 31 min 55 s | not known |
| c459e8e, with other runs on the machine | the operating system's own (3.13) | 47 min 0 s | 281 CPU-minutes |
| e2faf29 | the operating system's own (3.13) | 27 min 53 s | 176 CPU-minutes |
| c5efeb0 | the normal PATH's (3.11) | 30 min 51 s | 188 CPU-minutes |
| 9c555b1, the configurations beside the channel's at a lower priority | the normal PATH's (3.11) | 29 min 5 s | 202 CPU-minutes |

### Island

Four pixels are tiled at a 100 um pitch, mirrored about the island's centre, with their bump
pads at their own centres so the bumps keep the sensor's pitch, one bias block at the centre
under the shared lines, and every pin at the island's top or bottom edge (doc/layout_island.png).
Each preamplifier copies the shared NMOS line NB_LOAD into its own load diode, because a shared
PB_LOAD let one pixel's 50000 e- overload move its neighbours by 730 e- at ss_cold
(doc/failures.rst). POL runs beside the other shared lines. The island's row, on the island
extracted whole, in CI and, with POL high, in `make holes`:

| Corner | Neighbour disturbance | Island power | A pixel | Disturbance, holes | A pixel, holes |
|---|---|---|---|---|---|
| tt | 55.8 e- | 29.2 uW | 7.31 uW | 14.3 h+ | 7.55 uW |
| ss_cold | 73.6 e- | 25.7 uW | 6.43 uW | 15.9 h+ | 6.64 uW |
| ss_hot | 59.4 e- | 26.0 uW | 6.49 uW | 19.0 h+ | 6.70 uW |
| ff_cold | 49.7 e- | 32.5 uW | 8.14 uW | 11.2 h+ | 8.41 uW |
| ff_hot | 49.5 e- | 33.3 uW | 8.32 uW | 13.5 h+ | 8.60 uW |

The disturbance is the largest move of a neighbour's OUT from its baseline toward its threshold
while another pixel takes 6000 or 50000 carriers, in carriers of the pixels' own OUT gain,
against a quarter of the 1000 threshold. One trim search serves the island (rtl/egrix_island_search.sv): 5648 um2 of
cells, 6477 um2 after routing, on a 121 um square die (`make island-flow` on the tree of commit
479c656), against 40,000 um2 for the island. doc/datasheet.rst gives the rest, and
doc/procedure.rst how the search maps onto the island.

### Trim

IB_TRIM is a bench current, so the tester sets it for each chip (doc/procedure.rst): VTH scans at
a fixed 1000 e- injection at codes 0, +15 and -15 give each pixel's offset and full-scale shifts
at the 9.5 nA ceiling, and IB_TRIM is scaled until 99.99 % of pixels have their own offset within
their own full-scale shift. The model bench applies that rule at every corner from its own
simulations there: the offset spread from its gate-shift budget, the DAC's steps, and each
pixel's step spread from its gain, its first stage and its units. It then trims 10,000 model
pixels with the SystemVerilog search in Verilator at the rule's LSB, with 330 injections a
decision and the model's S-curve width of the same run on every decision. From the CI run above:

| Corner | Offset spread | LSB at 9.5 nA | IB_TRIM by the rule | LSB there | From emulated scans | Trimmed, production | Noise-free | In range |
|---|---|---|---|---|---|---|---|---|
| tt | 397.0 e- | 112.5 e- | 8.79 nA | 105.1 e- | 8.74 nA | 32.1 e- | 30.4 e- | 100 % |
| ss_cold | 504.9 e- | 136.6 e- | 9.22 nA | 133.2 e- | 9.17 nA | 40.3 e- | 38.9 e- | 100 % |
| ss_hot | 474.2 e- | 146.6 e- | 8.04 nA | 125.2 e- | 8.00 nA | 37.9 e- | 36.1 e- | 100 % |
| ff_cold | 343.9 e- | 92.2 e- | 9.31 nA | 91.6 e- | 9.25 nA | 27.9 e- | 26.4 e- | 100 % |
| ff_hot | 326.3 e- | 99.8 e- | 8.13 nA | 86.3 e- | 8.09 nA | 26.9 e- | 24.9 e- | 100 % |

The model's S-curve width there is 152.3, 158.7, 173.7, 136.2 and 152.1 e-, a trimmed pixel's
noise-hit rate 3.1e-3, 1.8e-2, 0.33, 2.0e-5 and 2.6e-3 Hz, and the rate reaches 1 Hz a pixel at
833, 863, 945, 750 and 835 e-. The widest S-curve, at ss_hot, needs 330 injections a decision
for 12 e- of added noise, the production count (doc/procedure.rst). The model's trimmed spread
at ss_cold, 40.3 e-, lies above the 40 e- that the specification sets at tt (signoff/pending).

In hole mode the same bench gives an offset spread of 380, 460, 450, 332 and 318 h+, an LSB at
9.5 nA of 91.1, 105.4, 117.3, 75.6 and 82.3 h+, and a rule of 10.39, 10.89, 9.53, 10.96 and
9.62 nA, above electron mode's 9.5 nA ceiling, so hole mode's ceiling is 11 nA; the LSB there is
100.2, 121.4, 118.1, 88.1 and 84.1 h+. The rows that take the DAC at codes -15 and +15 in hole
mode run at 11 nA. The hole-mode population is not trimmed at every corner; `make population`
trims 100,000 pixels at tt in each mode.

The LSBs are those of the channel's own threshold search (the dac bench's), and the rule's
full-scale shift is 3.93 offset sigmas at every corner. By integration 99.9942 % of pixels end
in range at every corner; `make population` on 2bc52bd trims 100,000 pixels at tt to 32.1 e- rms
and, in hole mode, 30.9 h+ rms, with 99.991 % in range in each (doc/population.rst). The DAC's
step is proportional to IB_TRIM within 1.0 % and linear within 0.07 % over 7.5 to 9.5 nA at tt,
ss_cold and ff_cold (`signoff sim signoff/egrix.toml dac` at those corners on the tree of
bd3f68d); above 9.5 nA, where hole mode's rule sets it, the proportion was not measured.

On transistors, trim_mc runs at the rule's 8.79 nA and the LSB of 105.09 e- that the channel's
search measures there, typed in from doc/population.rst. Over CI's 30 samples it gives 32.3 e-
rms (25.7 to 43.4 e-) with codes up to 7 in magnitude, and over the 100 samples of `make
dispersion` on 2bc52bd 31.2 e- rms (27.4 to 36.3 e-) (doc/dispersion.rst).
In hole mode it runs at 10.39 nA and 100.25 h+, and over the same 30 seeds gives 29.3 h+ rms
(23.3 to 39.3 h+) with codes up to 11 (`make holes`, doc/holes.rst). The untrimmed spread is
381 e- over the 200 samples of doc/mismatch.rst (347 to 423 e-, on the tree of 7e56a99), 385 e-
(307 to 518 e-) over CI's 30 and 434 h+ over the same 30 in hole mode; the model's budget is
397.0 e- and 380.2 h+.

### Discriminator

The discriminator alone, from `signoff sim signoff/egrix.toml disc` at each corner on the tree of
commit 175746c (benches/disc.sp, the drawn discriminator and DAC extracted, electron mode, no
row), with delays taken from OUT crossing the static trip point:

| Corner | Idle current | Rise, 3 mV | Rise, 30 mV | Fall, 0.4 mV/ns ramp | Fall, step | HIT rise / fall |
|---|---|---|---|---|---|---|
| tt | 660 nA | 124 ns | 64.0 ns | 61.3 ns | 60.1 ns | 0.78 / 0.36 ns |
| ss_cold | 638 nA | 151 ns | 80.9 ns | 72.1 ns | 72.2 ns | 0.96 / 0.43 ns |
| ss_hot | 643 nA | 141 ns | 77.5 ns | 74.2 ns | 74.1 ns | 1.09 / 0.49 ns |
| ff_cold | 678 nA | 117 ns | 56.4 ns | 54.1 ns | 52.4 ns | 0.81 / 0.37 ns |
| ff_hot | 725 nA | 116 ns | 58.8 ns | 62.0 ns | 61.2 ns | 1.45 / 0.48 ns |

The exchange's gates sit in series with the pair's gates, and at ss_cold, where both devices of
each gate pass 0.72 V near their threshold, they add 14 ns to the rise at 3 mV and 12 ns at 30 mV
against the discriminator of 7f950d6 (doc/design_review.rst, E1). `make headroom` prints
|Vds| - |Vdsat| of the signal-path devices at ss_cold and ff_hot, and in hole mode at ss_cold.

## Tools

The project needs `signoff`, the sign-off command of this flow. Only a run whose last line is
`SIGNOFF PASS` is signed off. It also needs ngspice 45 with its shared library and XSPICE code
models (d_cosim), Icarus Verilog, Verilator and g++ for the population harness, the
OpenROAD flow scripts in `$FLOW_HOME` with Yosys and OpenROAD for the trim search's flow, the
SKY130 kit under `$PDK_ROOT` (its sky130_fd_sc_hd transistor netlists load HIT, its Liberty
times the flow), KLayout's Python module in `$PYTHON_EXE` for the layout, Magic for the LEF abstracts, and Python 3.11 or newer with
the packages in `requirements.txt` (matplotlib only for the datasheet's plots).

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make venv` and `export PATH="$PWD/build/venv/bin:$PATH"` | installs the Python packages into a virtual environment under build/ and puts its python3 first (an operating system's own python3 refuses pip; Debian's python3-venv provides venv; `.ci/run` does all of this and the system packages) |
| `make layout` | draws the preamplifier, the discriminator, the trim DAC, the injection switch, the bias block and the 2x2 island into build/gds/ |
| `make lef` | writes a LEF abstract of every drawn block and of the island into build/lef/ with Magic's `lef write` (layout/write_lef.tcl): the schematic's ports become pins and every other shape an obstruction; each analog configuration's lef check judges them |
| `make sim` | builds the logic and the layout and simulates the whole channel at tt, every bench but the mismatch run, and prints its figures |
| `make headroom` | prints the signal path's headroom at ss_cold and ff_hot with the DAC at -15, 0 and +15, then through a 6000 e- pulse, and the same in hole mode at ss_cold |
| `make population` | runs the model bench at tt, sets IB_TRIM by the chip's rule from its spreads, trims 100,000 model pixels with the search in Verilator at 330 injections a decision and records the result in doc/population.rst (trim_mc types its IB_TRIM and LSB from this record) |
| `make dispersion` | runs trim_mc over 100 samples at tt on a seed that CI does not use and records the trimmed and untrimmed spreads with their intervals, the codes and each pixel's step and residual in doc/dispersion.rst (about 4 CPU-hours) |
| `make mismatch` | runs the offset bench over 200 fixed-seed samples at tt and records the untrimmed spread with its 95 % interval, beside the model's, in doc/mismatch.rst |
| `make pulses` | records the preamplifier's pulses and output capacitance at every corner into tests/cases/, for the discriminator's walk bench; rerun after any change to the preamplifier, because goals of signoff/egrix.toml compare the recorded baseline and 6000 e- peak at tt with a fresh run |
| `make budget` | moves IB_KRUM, IB_DISC and IB_PRE by one step each and adds capacitance across Cf and on the Krummenacher tail, each as a parameter of the benches, and records ToT, ENC, the CSA phase margin, power, headroom, the return and tail_slew_ratio against each in both modes, with the Krummenacher headroom table, in doc/budget.rst (about 50 CPU-minutes on three workers); under each mode's table it solves for the Cf and IB_KRUM that meet 63 deg at ff_hot and 190 ns at ss_hot, and gives the ENC that costs |
| `make datasheet` | remakes the datasheet's plots in doc/ from the model bench and benches/datasheet.py at tt |
| `sh flow/run.sh` | takes the trim search through the stock OpenROAD flow on sky130hd into build/flow, on FLOW_CORES cores (4 unless set) |
| `make island-flow` | takes the island's search, with the single search inside, through the same flow into build/flow_island on two cores (a record) |
| `make island-trim` | runs the island's search in Verilator through d_cosim on the extracted island at tt, the four pixels in turn, and records the four codes against a threshold sweep in doc/island_trim.rst (a record; ngspice's vlnggen builds the library) |
| `make scurve` | runs the scurve bench at every corner with noise-hit counts at 2.5 and 3 ENC, and the model bench at the same corners, and records the widths, offsets and counts beside the model's in doc/scurve.rst with the datasheet's S-curve and noise-hit plots (about 3 CPU-hours); `make scurve SCURVE_CORNERS="tt ss_hot"` runs some corners, and the record names those it left out |
| `make holes` | runs the hole-mode rows that do not fit in CI's time, with POL high: trim_mc over CI's 30 seeds at tt at hole mode's rule, the island's row at every corner, and the headroom bench at ss_cold, and records them in doc/holes.rst (about 2 CPU-hours) |
| `python3 benches/cpu_table.py build/signoff` | prints the CPU time of every bench in each mode from the run folders of the last `signoff run`s |
| `python3 benches/datasheet_table.py build/signoff build/holes COMMIT doc/datasheet_characteristics.rst` | writes the datasheet's electrical characteristics in both modes from the run folders of a CI run and of `make holes` |
| `make behavioural` | runs the model bench at every corner on five workers and writes behavioural/egrix_parameters.svh, the behavioural view's parameters and the model's check values, with records/behavioural_parameters.py |
| `make rate` | measures the double-pulse resolution and the count rate at 10 % loss on transistors at tt on three workers, with electrons and then with holes, and records them in doc/rate.rst and doc/rate_holes.rst with the datasheet's rate plots (about 74 CPU-minutes a mode); doc/rate.rst is from the electron-mode run on 7f0d1e5, and no hole-mode record has been made on the present circuit |
| `bash .ci/run` | installs what the project uses, then builds everything and runs every test: the Python tests and `signoff run` on each configuration in `signoff/`, side by side, each log printed in turn |

## Blocks

| Block | File | Ports |
|---|---|---|
| egrix_preamp | cells/egrix_preamp.spice, layout/egrix_preamp.py | IN OUT FB BO BI LO LI CAL VREF_KRUM NB_KRUM NB_LOAD PB_KRUM VDD VSS |
| egrix_disc | cells/egrix_disc.spice, layout/egrix_disc.py | OUT VTH POL TRIM_A TRIM_B NB_DISC HIT VDD VSS |
| egrix_trimdac | cells/egrix_trimdac.spice, layout/egrix_trimdac.py | TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN NB_TRIM VCAS TRIM_A TRIM_B VDD VSS |
| egrix_inject | cells/egrix_inject.spice, layout/egrix_inject.py | INJ INJ_EN VCAL_HI VCAL_LO CAL VDD VSS |
| egrix_bias | cells/egrix_bias.spice, layout/egrix_bias.py | IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS |
| egrix_pixel | cells/egrix_pixel.spice | IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0..3 TRIM_SIGN POL VTH VREF_KRUM NB_LOAD NB_KRUM PB_KRUM NB_DISC NB_TRIM OUT TRIM_A TRIM_B VDD VSS |
| egrix_channel | cells/egrix_channel.spice | IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0..3 TRIM_SIGN POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS |
| egrix_island | cells/egrix_island.spice, layout/egrix_island.py | IN0..3 HIT0..3 INJ INJ_EN0..3 VCAL_HI VCAL_LO TRIM0_p..TRIM3_p TRIM_SIGN_p for each pixel p POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS |
| egrix_trim_search | rtl/egrix_trim_search.sv | clk rst_n start hit inject check trim_sign trim_mag[3:0] done out_of_range |
| egrix_island_search | rtl/egrix_island_search.sv | clk rst_n start hit[3:0] inject check inj_en[3:0] trim_sign[3:0] trim_mag[3:0][3:0] done out_of_range[3:0] |
| egrix_channel, egrix_island (behavioural views) | behavioural/egrix_channel.sv, behavioural/egrix_island.sv, behavioural/egrix_parameters.svh | the schematic's pins, for digital simulation only (Behavioural view of the channel and the island) |

Each bench current's pin on egrix_bias is also its bias line (IB_PRE is NB_LOAD, IB_KRUM is
NB_KRUM, IB_DISC is NB_DISC, IB_TRIM is NB_TRIM). Each preamplifier copies NB_LOAD into a PMOS
diode of its own, PB_LOAD, which its 25 load units and its booster's load mirror, so no line
that pixels share carries the gate of a device whose drain swings with OUT. egrix_pixel is the
channel without its bias block; egrix_channel is one pixel and one bias block, and carries the
wire estimates between the pixel's blocks, no lighter than the drawn island's worst pixel. The preamplifier is drawn with its three
loops open: egrix_channel joins FB to OUT, BI to BO and LI to LO, and the stability bench opens
them at the drawn block's own pins. The trim DAC's cascode gate VCAS is tied to VTH.

The bench supplies these:

| Input | Value | Source |
|---|---|---|
| IB_PRE | 125 nA into an NMOS diode | current source with 10 Gohm |
| IB_KRUM | 24 nA, 26 nA with POL high | current source with 10 Gohm |
| IB_DISC | 52 nA, 62 nA with POL high | current source with 10 Gohm |
| IB_TRIM | 9.5 nA, the ceiling of the chip's rule, 11 nA with POL high, in every bench but trim_mc, which runs at the rule's 8.79 nA at tt, 10.39 nA with POL high (doc/population.rst) | current source with 10 Gohm |
| VREF_KRUM | 0.72 V, 0.74 V with POL high | 1 kohm and 10 pF |
| VTH | tuned per corner for 1000 carriers, 729.8 mV at tt (9.8 mV above VREF_KRUM, 14.2 uV per electron), 729.1 mV with POL high (10.9 mV below, 14.7 uV per hole); cosim bench of the CI run above, extracted blocks | 1 kohm and 10 pF |
| VCAL_HI, VCAL_LO | 1.0 V, and 55.6 mV lower for 1000 e- at tt, 55.7 mV higher for 1000 holes (the tester's scale, measured on the nominal pixel by the same cosim bench) | 1 kohm and 10 pF |
| POL | 0 or VDD through 1 kohm, from the run's parameter pol | 1 kohm |
| TRIM0 to TRIM3, TRIM_SIGN, INJ, INJ_EN | 0 or VDD, 1 ns edges | 1 kohm |
| VDD | 1.62, 1.8 or 1.98 V | 1 ohm |

The trim search runs at 40 MHz with one injection a decision on transistors, the code changing
2 us after each injection and the next injection 20 us after each code change (40 us in
production), and every search takes six slots, so it ends 132 us after its start. The island's
search on transistors (`make island-trim`) has the same slots. Its injections use the channel's own LSB at the
bench's IB_TRIM: 113.6 e- at 9.5 nA (search charge 1056.8 e-, the model bench's search LSB at
tt, which a goal compares) in the cosim bench in both modes, while the hole-mode search measures
91.6 h+ at 11 nA (signoff/pending, hole_mode); doc/island_trim.rst's run of the island's search
took 123 e- (1061.5 e-), the LSB typed before;
105.09 e- at 8.79 nA (1052.5 e-) in trim_mc, and 100.25 h+ at 10.39 nA in trim_mc with POL high. The channel
bench ramps the supply in 20 us and waits 0.5 ms before its first hit.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| IN | input | about 0.6 V, the input device's Vgs | sensor input, electrons collected, or holes with POL high |
| HIT | output | CMOS, 0 or VDD | discriminator output, high while OUT is above the threshold |
| INJ | input | CMOS | injection strobe: its rise steps CAL from VCAL_HI to VCAL_LO |
| INJ_EN | input | CMOS | enables the injection switch |
| VCAL_HI, VCAL_LO | input | 0.9 to 1.1 V | injection levels, Cinj (VCAL_HI - VCAL_LO) of electrons; the tester sets VCAL_LO above VCAL_HI for holes |
| POL | input | CMOS, static | polarity for the whole chip: low collects electrons, high holes; it exchanges OUT and VTH at the discriminator's pair |
| TRIM0 to TRIM3 | input | CMOS | trim magnitude, TRIM3 the most significant bit |
| TRIM_SIGN | input | CMOS | trim sign, high raises the threshold |
| VTH | input | about 10 mV above VREF_KRUM, below it with POL high | threshold voltage, tuned per chip |
| VREF_KRUM | input | 0.72 V, 0.74 V with POL high | baseline of OUT, set by the Krummenacher pair |
| IB_PRE | bias | NMOS diode to VSS, 125 nA in | preamplifier load and booster current, copied into each pixel's own load diode |
| IB_KRUM | bias | NMOS diode to VSS, 24 nA in, 26 nA with POL high | Krummenacher tail |
| IB_DISC | bias | NMOS diode array to VSS, 52 nA in, 62 nA with POL high | discriminator |
| IB_TRIM | bias | NMOS diode array to VSS, set for each chip, at most 9.5 nA in, 11 nA with POL high | trim DAC LSB |
| VDD, VSS | supply | 1.62 to 1.98 V | supply and ground |

## Benches

The sensor is a bench model: 100 fF of kit MIM, 10 fF of which is driven by a step with a 1 ns
edge through 50 ohm, and a leakage source of 0 or 1 nA. Charge is the integral of the step
source's current, less the 2.4 pA that the simulator's rshunt draws through it at rest. HIT is loaded by the clock pin of one sky130_fd_sc_hd__dfrtp_1 and the D pin
of another, as the kit's transistor netlists held in reset, and 5 fF of wire: the routed trim
search puts exactly these pins and 4.81 fF of wire on hit. The cosim bench and trim_mc run the
logic through d_cosim with Icarus, and the island's search (island_trim) runs it with
Verilator, from a library that ngspice's vlnggen builds.

| Bench | File | Figures |
|---|---|---|
| noise | benches/noise.sp, with benches/noise.py after it | enc_e, and each device group's share of ENC squared (noise_share_*_pct) from ngspice's device totals |
| power | benches/power.sp | power_uw (idle, trim DAC at full code) |
| stability | benches/stability.sp | csa_pm_deg, booster_pm_deg, leakage_pm_deg (Tian's method) |
| tot | benches/tot.py | threshold_e, tot_ns, the worst of codes -15, 0 and +15 with VTH tuned again at each |
| walk | benches/walk.py | threshold_e, walk_ns, the worst of codes -15, 0 and +15 |
| leakage | benches/leakage.py | threshold_e, shift_e, and the shifts at 5 and 10 nA, in hole mode (leakage into IN) at 5, 10, 12 and 13 nA, up to the idle Ikrum/2 |
| dac | benches/dac.py | lsb_e, range_e and both end shifts at the 9.5 nA ceiling, the LSB and range at 8.5 and 7.5 nA, and the LSB's deviation from proportional and from linear in IB_TRIM (no row) |
| disc | benches/disc.sp | the discriminator and DAC alone: static trip point, rising delay at 3 and 30 mV of peak overdrive, trailing delay on a 0.4 mV/ns ramp and on a step, HIT's 10-90 % edges, idle current (no row) |
| headroom | benches/headroom.py, `make headroom` | \|Vds\| - \|Vdsat\| of the signal-path devices at ss_cold and ff_hot, DAC at -15, 0 and +15, then the least over a 6000 e- pulse, and the Krummenacher table (VREF_KRUM, M_N's overdrive, M2's Vds and margin, M1's, the tail's and the input cascode's margins) idle, in the pulse and past the baseline; in hole mode at ss_cold in `make holes` and `make budget` (no row, schematic names) |
| offset | benches/offset.py | static threshold offset of a mismatch sample, split into the OUT baseline and the discriminator (no row, `--samples 30`) |
| channel | benches/channel.py | errors over the hit train from a supply ramp |
| damping | benches/damping.py | OUT's return after 1500, 6000 and 50000 carriers with VTH at the 1000-carrier threshold, each pulse measured on its own side (OUT rises for electrons and falls for holes): each peak, the return past the baseline and its time, and the second lobe on the pulse's side in mV; undershoot_pct (the worse over the peak), undershoot_e (the larger return over the gain a carrier) and second_lobe_pct (over a 1000-carrier threshold's height), in both modes |
| tail | benches/tail.py | the Krummenacher tail node's moving capacitance part by part (the upper tail device's drain, M1's and M2's sources, the dummy, the junctions, the wiring to fixed nets) from the extracted preamplifier's devices and wiring at the operating point, the tail current, OUT's mean return slope between 80 % and 20 % of the peak after 6000 e-, slew_ratio (their product over the tail current) and coupling ((Cgs2 + Cw) / (Cgs2 + Cw + C)); electron mode |
| cosim | benches/cosim.py | errors of the trim search on transistors at tt, with a second pixel whose HIT idles high and a third that needs +15, each in its own process |
| trim_mc | benches/trim_mc.py | threshold_e, untrimmed_e, code_magnitude over 30 mismatch samples, at the IB_TRIM and LSB of the chip's rule at tt |
| scurve | benches/scurve.py, `make scurve` | the S-curve through the discriminator on transistors with seeded noise records from .noise: width_e and its standard error, offset_e (50 % point less that of the same train noise-free), width_over_enc, and the noise hits with no charge at 350 e- (quiet_hits, quiet_rate_hz with its 95 % interval); eight workers, 1400 injections |
| rate | benches/rate.py, `make rate` | the double-pulse resolution (resolution_ns: the interval after a 6000 e- hit beyond which a second hit's threshold stays within 10 % of a single hit's, with the threshold at each interval) and the count rate at 10 % loss of Poisson trains of 6000 e- hits (rate_10pct_mhz), with the dead times of the paralysable and non-paralysable models; three workers, no row |
| model | benches/model.py | the model's parameters from block simulations at the corner with the offset and step budgets, tot_error_pct against the transistors' ToT, the decision noise (decision_width_e, noise_hit_rate_quiet_hz at 350 e-, one_hz_threshold_e), the chip's IB_TRIM rule from its spreads and from emulated scans, the population trimmed in Verilator at the rule's LSB and 330 injections a decision with the S-curve width on each, noise_hit_rate_hz of its trimmed pixels, injections_needed, the search's time a pixel, an island and a chip |
| rtl | benches/rtl.sh | failures, reset_unknowns (Icarus), and decided_right_percent, the share of noisy decisions kept right a quarter LSB below the charge (no bar); failures include the behavioural view's checks against the model and the two searches run against the view (Behavioural view of the channel and the island, Checks) |
| flow | benches/flow.py, flow/ | route_violations, setup and hold slack at the slow and fast corners, derate_pct, period_ns (OpenROAD) |
| datasheet | benches/datasheet.py | ToT against charge and the DAC's transfer on transistors at tt, for the plots (no row) |
| preamp noise | benches/preamp_noise.sp, in signoff/preamp.toml | enc_e of the drawn preamplifier alone |
| disc walk | benches/disc_walk.py, in signoff/disc.toml | walk_ns of the drawn discriminator and DAC alone, on the preamplifier's recorded pulses (tests/cases/, `make pulses`) |
| steps | benches/trimdac_steps.py, in signoff/trimdac.toml | errors (steps under half an LSB), lsb_na and each bit's weight, the drawn DAC alone at the discriminator's load voltages |
| pulses, zout | benches/pulses.py, benches/zout.sp | the preamplifier's pulses at OUT and its output capacitance, which `make pulses` records for the disc walk bench, and the recorded baseline and 6000 e- peak beside the fresh ones, which goals compare at tt |
| disc_idle | benches/disc_idle.sp | TRIM_A and TRIM_B at the discriminator's trip point, the steps bench's levels (no row) |
| inject | benches/inject.py, in signoff/inject.toml | errors of the drawn injection switch alone: the charge of every INJ edge into a held node through a Cinj-sized MIM, against Cinj (VCAL_HI - VCAL_LO) with the MIM's capacitance measured in the same run, at the tester's VCAL levels, and with INJ_EN low; errors_holes the same with the levels exchanged |
| startup | benches/startup.py, in signoff/bias.toml | errors of the drawn bias block alone from a 20 us supply ramp, its lines loaded by four pixels' schematics (benches/fixture/bias_load.spice): lines not within 1 % of their operating point 0.5 ms later, each line's settling time |
| island | benches/island.py, in signoff/island.toml | errors of the drawn island, extracted whole: each pixel hit in turn with 6000 e- and 50000 e- after a supply ramp, missed or extra hits in the pixel hit and any hit in a neighbour; the largest disturbance at a neighbour's OUT in electrons, each shared line's largest movement, the island's power and the bench's time |
| island_trim | benches/island_trim.py, in signoff/island.toml, `make island-trim` | the island's search in Verilator through d_cosim on the extracted island at tt against a threshold sweep of each pixel, with every edge of the logic checked against the tester's schedule (no row) |

In hole mode a row's `at = {pol = 1}` sets the deck parameter pol, or SIGNOFF_POL for a bench
script. The bench fixture then drives POL high, steps holes into the sensor, sets VTH on the
other side of the baseline, exchanges the tester's VCAL levels and takes hole mode's settings
(VREF_KRUM 0.74 V, IB_KRUM 26 nA, IB_DISC 62 nA, the IB_TRIM ceiling at 11 nA); the leakage source then pushes
current into IN. The model bench and the inject bench take both modes in one session.

`make budget` gives the benches five more parameters in the same way: delta_ib_pre,
delta_ib_krum and delta_ib_disc move the bench currents (benches/fixture/bench_currents.spice),
and extra_cf and extra_tail add capacitance across Cf and from the Krummenacher tail to VSS
(benches/fixture/dut.spice, benches/stability.sp). All five are zero in every row. A step's
charge that comes during an earlier hit's recovery is read against a run of the same train
without that step (`Channel.injected_at`), because the earlier hit's return through the charge
capacitor is in the step source's current.

The benches that search for a threshold drive one ngspice session through its shared library
(`egrix/spice.py`), with the threshold searches in `egrix/bench.py` and the measurements in
`egrix/measure.py`. `tests/` holds their tests with known answers.

Planted faults, each a patch that signoff applies to a copy:

| Patch | What it breaks | Caught by |
|---|---|---|
| tests/faults/trim_sign_steering_swapped.patch | the DAC's steering switches exchanged, in the schematic and the layout script | function_tt |
| tests/faults/trimdac_bit3_seven_units.patch | bit 3 of the DAC drawn with seven units, schematic and script | monotonic of the trim DAC |
| tests/faults/layout_cf_cinj_swapped.patch | Cf and Cinj drawn at each other's size | lvs of the preamplifier |
| tests/faults/logic_end_check_inverted.patch | the search's end check taken with the wrong sense | rtl_bench |
| tests/faults/pol_gate_wrong_phase.patch | the exchange's gate XSA, OUT to G1 in electron mode, driven by the wrong phase of POL, in the schematic and the layout script, so OUT meets VTH in hole mode | enc_holes |
| tests/faults/krum_reference_one_unit.patch | the Krummenacher reference diode drawn as one unit of a two-unit stack, in the schematic and the layout script, so the return current falls | tot, a figure the model computes from the return current |

## Open items

`signoff/pending` lists every figure not yet met and every part not yet built, each with its
reason and best figure, and CI prints it. doc/design_review.rst holds the review of the plan and
the findings since, and doc/failures.rst the design failures met and their fixes. The 5 %
margins at the worst corner in both modes are not reached yet (signoff/pending, margin_targets);
the sensitivity budget and the Krummenacher headroom table that the next operating point is to
be chosen from are in doc/budget.rst, which the design review's section on the margins and the
return includes.
