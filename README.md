# Egrix

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip, designed at transistor
level on SKY130 at 1.8 V. A charge-sensitive preamplifier with Krummenacher feedback integrates
the electrons from the sensor, a two-stage continuous-time discriminator turns the pulse into a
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

Every figure in this section comes from one `bash .ci/run` on a clean clone of commit 54fb819,
run beside ../shared with CI=true, the machine's own environment and a new empty HOME, unless it
names another run. All seven `signoff run`s ended SIGNOFF PASS, and every figure of the rows
that the run of 3868b99 also had came out the same. What is still short of an aim of the design
is listed in `signoff/pending`.

In the channel's configuration every bench simulates all five blocks as their drawn and
extracted netlists (capacitance only), joined by the wire estimates between blocks in
egrix_channel, which are no lighter than the drawn island's worst pixel. signoff's own table
calls the plain decks' rows (enc, power and the phase margins) "on the schematic" because
those decks also hold the kit's flop netlists that load HIT. The worst corner is given with the
tt figure beside it. Power, dispersion, function_tt and the logic rows are held at tt only; tot
and walk are the worst of codes -15, 0 and +15, with VTH tuned again for 1000 e- at each.

| Row | Limit | tt | Worst | At | Netlist |
|---|---|---|---|---|---|
| dispersion: threshold spread after trim, 1000 e- target | at most 40 e- rms | 23.6 e- | | tt, 30 samples at the rule's 8.79 nA | every block extracted |
| dispersion_mean | 940 to 1060 e- | 1015 e- | | tt, 30 samples | the same |
| trim_range: codes used | at most 12 | 10 | | tt, 30 samples | the same |
| untrimmed (reported) | none | 490 e- rms | | tt, 30 samples | the same |
| leakage_shift, 0 to 1 nA | at most 100 e- | 3.3 e- | 5.1 e- | ss_hot | the same |
| leakage_threshold | 980 to 1020 e- | 998 e- | 1005 e- | ff_cold | the same |
| enc, 100 fF, no leakage (estimate from .noise) | at most 180 e- | 152 e- | 172.8 e- | ss_hot | the same |
| tot, 6000 e- at 1000 e- | at most 200 ns | 148 ns | 178 ns | ss_hot | the same, DAC at 9.5 nA |
| tot_threshold | 980 to 1020 e- | 998 e- | 1006 e- | ff_cold | the same |
| walk, 1200 to 6000 e- | at most 100 ns | 55.3 ns | 69.2 ns | ss_cold | the same, DAC at 9.5 nA |
| walk_threshold | 980 to 1020 e- | 998 e- | 1006 e- | ff_cold | the same |
| power, idle, trim DAC at full code | at most 9 uW | 8.36 uW | | tt | the same, DAC at 9.5 nA |
| enc_stretch | at most 120 e- | 152 e- | 172.8 e- (missed) | ss_hot | the same |
| power_stretch | at most 5 uW | 8.36 uW (missed) | | tt | the same |
| model_tot: model against transistors on ToT | at most 10 % | 1.99 % | 2.29 % | ff_cold | model against the same |
| noise_hits (reported): a trimmed pixel's noise-hit rate, an estimate from .noise | none | 1.1e-3 Hz | 0.14 Hz | ss_hot | model, 10,000 trimmed pixels |
| scurve_width (reported): S-curve width through the discriminator, 1400 injections | none | 146.6 e- +- 3.8 % | | tt | every block extracted, seeded noise from .noise |
| scurve_offset (reported): 50 % point less that of the same train noise-free | none | -11.5 +- 7.8 e- | | tt | the same |
| scurve_hits, scurve_hit_rate (reported): noise hits with no charge at 350 e- | none | 82 hits, 129 kHz | | tt | the same |
| model_width, model_hit_rate (reported): the model's width and Rice rate at 350 e- | none | 148.5 e-, 198 kHz | | tt | model |
| goal width_agreement: the model's width against the transistors' | at most 12 % | 1.3 % | | tt | model against transistors |
| goal hit_rate_ratio: the model's rate over the count | 0.5 to 2 | 1.54 | | tt | the same |
| goal on scurve_hits | at least 50 | 82 | | tt | transistors |
| function_tt: search through d_cosim, then hits | 0 errors | 0 | | tt | every block extracted |
| function: hit train from a supply ramp | 0 errors | 0 | 0 | every corner | the same |
| return_undershoot (reported): OUT's undershoot over its peak after 1500 e- and 6000 e- (aim at most 10 %) | none | 33.7 % | 41.4 % | ff_cold | every block extracted |
| return_undershoot_e (reported): the undershoot as input charge | none | 2121 e- | 2715 e- | ff_cold | the same |
| return_lobe (reported): the second lobe over a 1000 e- threshold's height (aim under 25 %) | none | 32.7 % | 45.4 % | ff_cold | the same |
| csa_phase_margin | at least 60 deg | 75.9 deg | 66.0 deg | ff_hot | the same |
| booster_phase_margin | at least 45 deg | 57.4 deg | 55.5 deg | ff_cold | the same |
| leakage_loop_phase_margin | at least 45 deg | 89.8 deg | 89.8 deg | ff_hot | the same |
| rtl_bench: testbench failures (single and island search) | 0 | 0 | | no corner | RTL, Icarus |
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
whose operating point fails goes on silently.

The S-curve and the noise hits are taken on the extracted channel with seeded records of the
input-referred densities that the scurve bench's own .noise run finds, at the charge source and
(the discriminator's own) at VTH, because ngspice's devices are silent in transient. The model's
one noise figure takes the same densities through the pole of the discriminator's rising delay
at its least overdrive (egrix/model.py), and `make scurve` confirms it at every corner: widths
within -3.7 % to +1.3 % and Rice rates 0.91 to 1.74 times the counts (doc/scurve.rst).

The Krummenacher return undershoots and rings back (doc/design_review.rst, R62), so a hit soon
after another sees its threshold moved: `make rate` finds a double-pulse resolution of 434 ns
and a count rate of 0.69 MHz at 10 % loss at tt on transistors (doc/rate.rst). A discharge
boosted while HIT is high was tried on the schematic and not kept, because with the boost
steered in the CSA phase margin fell to 27 to 56 deg at ff_cold (doc/failures.rst), so the
channel keeps its one setting, IB_PRE 125 nA and IB_KRUM 24 nA.

The untrimmed spread of these 30 samples is 490 e- (391 to 659 e-), against 381 e- over the 200
samples of doc/mismatch.rst (347 to 423 e-) and over the 100 of doc/dispersion.rst (335 to
443 e-); the stacked bias diodes redraw every sample's mismatch. The model bench's budget from
device sensitivities in the same run is 394.8 e- at tt, and its 10,000 model pixels trim to
31.9 e- rms as production runs them, with the S-curve width on every decision, all in range.

### Configurations

| Configuration | What it judges | Extracted | Verdict and figures of that run |
|---|---|---|---|
| signoff/egrix.toml | the whole channel: every row above but the last three, four goals, three planted faults | all five blocks | SIGNOFF PASS; 26 of 26 rows met, 4 of 4 goals, its three planted faults caught |
| signoff/preamp.toml | the drawn preamplifier alone: drc (the kit's KLayout deck and Magic's full rules), lvs, pex, lef, its enc row with the discriminator's input as load, one layout fault | egrix_preamp | SIGNOFF PASS; 2607 um2 (44.6 x 58.5 um with implants); ENC 152.1 e- at tt and 172.9 e- at ss_hot |
| signoff/disc.toml | the drawn discriminator and DAC: drc, lvs, pex, lef, the walk row on the preamplifier's recorded pulses (tests/cases/, `make pulses`) | egrix_disc, egrix_trimdac | SIGNOFF PASS; walk 55.4 ns at tt and 69.3 ns at ss_cold; egrix_disc 347.75 um2 |
| signoff/trimdac.toml | the drawn DAC alone: drc, lvs, pex, lef, monotonic over 30 mismatch samples at tt and monotonic_nominal at every corner, one fault | egrix_trimdac | SIGNOFF PASS; 557.45 um2; 0 errors in every sample and at every corner |
| signoff/inject.toml | the drawn injection switch alone: drc, lvs, pex, lef, its function row as charge into a held node at the tester's VCAL levels | egrix_inject | SIGNOFF PASS; 54.9 um2; worst charge error 0.30 e- (ss_hot) against 12 e-, 0.01 e- with INJ_EN low against 10 e- |
| signoff/bias.toml | the drawn bias block alone: drc, lvs, pex, lef, its startup row with four pixels' loads | egrix_bias | SIGNOFF PASS; 1823 um2, the stacked diodes inside the same outline; every line settled within 91 us of the ramp's start at every corner (PB_KRUM the slowest) |
| signoff/island.toml | the drawn 2x2 island, extracted whole: drc, lvs, pex, lef, its function row | egrix_island | SIGNOFF PASS; 33027 um2; largest neighbour disturbance 53.9 e- at tt, 68.8 e- at ss_cold; island power 29.2 uW at tt (7.31 uW a pixel) |

The extracted wiring, each net's capacitance to every other net in `signoff extract` netlists of
the same tree: IN 10.97 fF (3.67 fF of it without the 20 um pad), OUT 7.73 fF, FB 4.39 fF (which
joins OUT in the channel), NB_LOAD 8.03 fF and PB_LOAD 35.8 fF in the preamplifier; TRIM_A
1.36 fF, TRIM_B 8.12 fF, DEC 1.41 fF and OUT 1.81 fF in the discriminator; TRIM_A 0.235 fF, TRIM_B
0.236 fF, SUM 1.33 fF and STEER 0.60 fF in the DAC; CAL 1.66 fF in the injection switch. In the
island's worst pixel IN has 11.03 fF, OUT 18.85 fF, TRIM_A 2.39 fF, TRIM_B 9.13 fF and HIT
4.48 fF, and no pixel's IN, OUT or HIT couples to another pixel's.

### CI time

The `bash .ci/run` of 54fb819 above took 20 min 8 s of wall and 146 CPU-minutes on 8 cores, with
nothing else on the machine, under the 30 minutes aimed at. The run's memory peaked at 20.5 GB
of the machine's 23 GB (free's used memory every 10 s). The benches' own records of their CPU
in that run:

| Bench | Runs | CPU | What the bench records |
|---|---|---|---|
| scurve | 1 (tt, six workers) | 23.5 min | its processes' CPU, printed as cpu_s and worker_cpu_s |
| trim_mc | 30 samples | 21.4 min | ngspice's transients |
| model | 5 corners | 20.0 min | its process's CPU, printed as cpu_s, without the Verilator harness |
| island (signoff/island.toml) | 5 corners | 13.0 min | ngspice's transients |
| channel | 5 corners | 6.1 min | ngspice's transients |
| tot, walk, leakage | 5 corners each | 4.3, 4.2 and 2.2 min | ngspice's transients |
| damping | 5 corners | 1.5 min | ngspice's transients |
| cosim | 1 | 0.8 min | ngspice's transient, without the logic's process |

The other benches (the plain decks, the flow, the logic and the other configurations) record no
CPU of their own. The earlier runs:

| Commit | PATH's python3 | Wall | User CPU |
|---|---|---|---|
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
(doc/failures.rst). The island's row, on the island extracted whole:

| Corner | Neighbour disturbance | Island power | A pixel |
|---|---|---|---|
| tt | 53.9 e- | 29.2 uW | 7.31 uW |
| ss_cold | 68.8 e- | 25.7 uW | 6.44 uW |
| ss_hot | 58.2 e- | 26.0 uW | 6.49 uW |
| ff_cold | 49.2 e- | 32.6 uW | 8.14 uW |
| ff_hot | 46.8 e- | 33.3 uW | 8.32 uW |

The disturbance is the largest rise of a neighbour's OUT above its baseline while another pixel
takes 6000 e- or 50000 e-, in electrons of the pixels' own OUT gain, against a quarter of the
1000 e- threshold. One trim search serves the island (rtl/egrix_island_search.sv): 5648 um2 of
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
| tt | 394.8 e- | 113.0 e- | 8.79 nA | 104.5 e- | 8.74 nA | 31.9 e- | 30.3 e- | 100 % |
| ss_cold | 480.2 e- | 130.8 e- | 9.22 nA | 127.0 e- | 9.17 nA | 38.2 e- | 36.8 e- | 100 % |
| ss_hot | 467.1 e- | 145.8 e- | 8.04 nA | 123.4 e- | 8.00 nA | 37.3 e- | 35.5 e- | 100 % |
| ff_cold | 342.3 e- | 93.1 e- | 9.31 nA | 91.2 e- | 9.25 nA | 27.7 e- | 26.3 e- | 100 % |
| ff_hot | 323.8 e- | 100.1 e- | 8.13 nA | 85.7 e- | 8.08 nA | 26.6 e- | 24.7 e- | 100 % |

The model's S-curve width there is 148.5, 153.6, 169.1, 132.6 and 148.0 e-, a trimmed pixel's
noise-hit rate 1.1e-3, 4.9e-3, 0.14, 4.8e-6 and 8.2e-4 Hz, and the rate reaches 1 Hz a pixel at
813, 836, 920, 730 and 813 e-. The widest S-curve, at ss_hot, needs 312 injections a decision
for 12 e- of added noise, so the production count stays at 330 (doc/procedure.rst).

The LSBs are those of the channel's own threshold search (the dac bench's), the rule's
full-scale shift is 3.93 offset sigmas at every corner, and no corner needs more than the 9.5 nA
at which tot, walk and power are judged. By integration 99.9942 % of pixels end in range at
every corner; `make population` trims 100,000 pixels at tt to 31.89 e- rms with 99.991 % in
range (doc/population.rst). The DAC's step is proportional to IB_TRIM within 1.0 % and linear within 0.07 % over 7.5 to
9.5 nA at tt, ss_cold and ff_cold (`signoff sim signoff/egrix.toml dac` at those corners on the
tree of bd3f68d: 88.3, 100.6 and 113.0 e- at tt).

On transistors, trim_mc runs at the rule's 8.79 nA and the LSB of 104.54 e- that the channel's
search measures there, typed in from doc/population.rst. Over CI's 30 samples it gives
23.6 e- rms (18.8 to 31.7 e-), and over the 100 samples of `make dispersion` 32.4 e- rms (28.5 to 37.6 e-), one pixel outside half an LSB of the target and a residual from 1 to 113 e- (doc/dispersion.rst),
against 40.0 e- (35.1 to 46.5 e-) at 9.5 nA on the same seeds before this work. The untrimmed
spread is 381 e- over the 200 samples of doc/mismatch.rst (347 to 423 e-, on the tree of
7e56a99), 381 e-, 335 to 443 e- over the 100 of doc/dispersion.rst and 490 e- (391 to 659 e-) over CI's 30; the
model's budget is 394.8 e-.

### Discriminator

The discriminator alone, from `signoff sim signoff/egrix.toml disc` at each corner on the tree of
commit 7f950d6 (benches/disc.sp, the drawn discriminator and DAC extracted, no row), with delays
taken from OUT crossing the static trip point:

| Corner | Idle current | Rise, 3 mV | Rise, 30 mV | Fall, 0.4 mV/ns ramp | Fall, step | HIT rise / fall |
|---|---|---|---|---|---|---|
| tt | 660 nA | 123 ns | 63.2 ns | 61.0 ns | 59.5 ns | 0.76 / 0.37 ns |
| ss_cold | 638 nA | 137 ns | 69.1 ns | 63.9 ns | 62.4 ns | 0.94 / 0.42 ns |
| ss_hot | 643 nA | 136 ns | 73.5 ns | 71.0 ns | 70.4 ns | 1.07 / 0.48 ns |
| ff_cold | 677 nA | 117 ns | 55.8 ns | 54.0 ns | 52.0 ns | 0.78 / 0.37 ns |
| ff_hot | 725 nA | 116 ns | 58.3 ns | 61.9 ns | 60.8 ns | 1.45 / 0.47 ns |

`make headroom` prints |Vds| - |Vdsat| of the signal-path devices at ss_cold and ff_hot, and
doc/design_review.rst records its table.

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
| `make headroom` | prints the signal path's headroom at ss_cold and ff_hot with the DAC at -15, 0 and +15 |
| `make population` | runs the model bench at tt, sets IB_TRIM by the chip's rule from its spreads, trims 100,000 model pixels with the search in Verilator at 330 injections a decision and records the result in doc/population.rst (trim_mc types its IB_TRIM and LSB from this record) |
| `make dispersion` | runs trim_mc over 100 samples at tt on a seed that CI does not use and records the trimmed and untrimmed spreads with their intervals, the codes and each pixel's step and residual in doc/dispersion.rst (about 4 CPU-hours) |
| `make mismatch` | runs the offset bench over 200 fixed-seed samples at tt and records the untrimmed spread with its 95 % interval, beside the model's, in doc/mismatch.rst |
| `make pulses` | records the preamplifier's pulses and output capacitance at every corner into tests/cases/, for the discriminator's walk bench |
| `make datasheet` | remakes the datasheet's plots in doc/ from the model bench and benches/datasheet.py at tt |
| `sh flow/run.sh` | takes the trim search through the stock OpenROAD flow on sky130hd into build/flow, on FLOW_CORES cores (4 unless set) |
| `make island-flow` | takes the island's search, with the single search inside, through the same flow into build/flow_island on two cores (a record) |
| `make island-trim` | runs the island's search in Verilator through d_cosim on the extracted island at tt, the four pixels in turn, and records the four codes against a threshold sweep in doc/island_trim.rst (a record; ngspice's vlnggen builds the library) |
| `make scurve` | runs the scurve bench at every corner with noise-hit counts at 2.5 and 3 ENC, and the model bench at the same corners, and records the widths, offsets and counts beside the model's in doc/scurve.rst with the datasheet's S-curve and noise-hit plots (about 3 CPU-hours) |
| `make holes` | runs the hole-mode rows that do not fit in CI's time, with POL high: trim_mc over CI's 30 seeds at tt at hole mode's rule, the island's row at every corner, and the headroom bench at ss_cold, and records them in doc/holes.rst (about 2 CPU-hours) |
| `python3 benches/cpu_table.py build/signoff` | prints the CPU time of every bench in each mode from the run folders of the last `signoff run`s |
| `make rate` | measures the double-pulse resolution and the count rate at 10 % loss on transistors at tt on three workers and records them in doc/rate.rst with the datasheet's rate plot (about 35 CPU-minutes) |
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
| IB_KRUM | 24 nA | current source with 10 Gohm |
| IB_DISC | 52 nA | current source with 10 Gohm |
| IB_TRIM | 9.5 nA, the ceiling of the chip's rule, in every bench but trim_mc, which runs at the rule's 8.79 nA at tt (doc/population.rst) | current source with 10 Gohm |
| VREF_KRUM | 0.72 V | 1 kohm and 10 pF |
| VTH | tuned per corner for 1000 e-, 730.0 mV at tt (10.0 mV above VREF_KRUM, 14.5 uV per electron; cosim bench of the CI run above, extracted blocks) | 1 kohm and 10 pF |
| VCAL_HI, VCAL_LO | 1.0 V, and 56.5 mV lower for 1000 e- at tt (the tester's scale, measured on the nominal pixel by the same cosim bench) | 1 kohm and 10 pF |
| TRIM0 to TRIM3, TRIM_SIGN, INJ, INJ_EN | 0 or VDD, 1 ns edges | 1 kohm |
| VDD | 1.62, 1.8 or 1.98 V | 1 ohm |

The trim search runs at 40 MHz with one injection a decision on transistors, the code changing
2 us after each injection and the next injection 20 us after each code change (40 us in
production), and every search takes six slots, so it ends 132 us after its start. The island's
search on transistors (`make island-trim`) has the same slots. Its injections use the channel's own LSB at the
bench's IB_TRIM: 123 e- at 9.5 nA (search charge 1061.5 e-) in the cosim bench and 104.54 e- at
8.79 nA (1052.27 e-) in trim_mc. The channel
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
| headroom | benches/headroom.py, `make headroom` | \|Vds\| - \|Vdsat\| of the signal-path devices at ss_cold and ff_hot, DAC at -15, 0 and +15, then the least over a 6000 e- pulse; in hole mode at ss_cold in `make holes` (no row, schematic names) |
| offset | benches/offset.py | static threshold offset of a mismatch sample, split into the OUT baseline and the discriminator (no row, `--samples 30`) |
| channel | benches/channel.py | errors over the hit train from a supply ramp |
| damping | benches/damping.py | OUT's return after 1500 e-, 6000 e- and a 50000 e- overload with VTH at the 1000 e- threshold: each peak, undershoot and its time, and second lobe in mV; undershoot_pct (the worse over the peak), undershoot_e (the larger undershoot over the gain a electron) and second_lobe_pct (over a 1000 e- threshold's height) |
| cosim | benches/cosim.py | errors of the trim search on transistors at tt, with a second pixel whose HIT idles high and a third that needs +15, each in its own process |
| trim_mc | benches/trim_mc.py | threshold_e, untrimmed_e, code_magnitude over 30 mismatch samples, at the IB_TRIM and LSB of the chip's rule at tt |
| scurve | benches/scurve.py, `make scurve` | the S-curve through the discriminator on transistors with seeded noise records from .noise: width_e and its standard error, offset_e (50 % point less that of the same train noise-free), width_over_enc, and the noise hits with no charge at 350 e- (quiet_hits, quiet_rate_hz with its 95 % interval); eight workers, 1400 injections |
| rate | benches/rate.py, `make rate` | the double-pulse resolution (resolution_ns: the interval after a 6000 e- hit beyond which a second hit's threshold stays within 10 % of a single hit's, with the threshold at each interval) and the count rate at 10 % loss of Poisson trains of 6000 e- hits (rate_10pct_mhz), with the dead times of the paralysable and non-paralysable models; three workers, no row |
| model | benches/model.py | the model's parameters from block simulations at the corner with the offset and step budgets, tot_error_pct against the transistors' ToT, the decision noise (decision_width_e, noise_hit_rate_quiet_hz at 350 e-, one_hz_threshold_e), the chip's IB_TRIM rule from its spreads and from emulated scans, the population trimmed in Verilator at the rule's LSB and 330 injections a decision with the S-curve width on each, noise_hit_rate_hz of its trimmed pixels, injections_needed, the search's time a pixel, an island and a chip |
| rtl | benches/rtl.sh | failures, reset_unknowns (Icarus), and decided_right_percent, the share of noisy decisions kept right a quarter LSB below the charge (no bar) |
| flow | benches/flow.py, flow/ | route_violations, setup and hold slack at the slow and fast corners, derate_pct, period_ns (OpenROAD) |
| datasheet | benches/datasheet.py | ToT against charge and the DAC's transfer on transistors at tt, for the plots (no row) |
| preamp noise | benches/preamp_noise.sp, in signoff/preamp.toml | enc_e of the drawn preamplifier alone |
| disc walk | benches/disc_walk.py, in signoff/disc.toml | walk_ns of the drawn discriminator and DAC alone, on the preamplifier's recorded pulses (tests/cases/, `make pulses`) |
| steps | benches/trimdac_steps.py, in signoff/trimdac.toml | errors (steps under half an LSB), lsb_na and each bit's weight, the drawn DAC alone at the discriminator's load voltages |
| pulses, zout | benches/pulses.py, benches/zout.sp | the preamplifier's pulses at OUT and its output capacitance, which `make pulses` records for the disc walk bench (no row) |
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
the findings since, and doc/failures.rst the design failures met and their fixes.
