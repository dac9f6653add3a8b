# Egrix

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip, designed at transistor
level on SKY130 at 1.8 V. A charge-sensitive preamplifier with Krummenacher feedback integrates
the electrons from the sensor, a two-stage continuous-time discriminator turns the pulse into a
time-over-threshold signal, and a 4-bit-plus-sign current DAC trims each channel's threshold.
Charge injection and local bias mirrors complete the channel. A successive-approximation trim
search in SystemVerilog sets the trim code in production.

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
```

## Results

Every figure below comes from one `bash .ci/run` on a clean clone of commit fffb5f6, whose
`signoff run` ended SIGNOFF PASS on both configurations; what is still short of an aim of the
design is listed in `signoff/pending`. The preamplifier is simulated as its drawn and extracted netlist in every
bench of the channel; the discriminator, trim DAC, injection switch and bias block are
hand-written schematics with junction areas and estimated wire loads, so a row marked extracted
below has the preamplifier extracted and the rest schematic (signoff's own table calls these rows
"on the schematic"). The worst corner is given with the tt figure beside it. Power, dispersion,
function_tt and the logic rows are held at tt only.

| Row | Limit | tt | Worst | At | Netlist |
|---|---|---|---|---|---|
| dispersion: threshold spread after trim, 1000 e- target | at most 40 e- rms | 33.0 e- | | tt, 30 samples | extracted preamplifier |
| dispersion_mean | 940 to 1060 e- | 1016 e- | | tt, 30 samples | extracted preamplifier |
| trim_range: codes used | at most 12 | 12 | | tt, 30 samples | extracted preamplifier |
| untrimmed (reported) | none | 461 e- rms | | tt, 30 samples | extracted preamplifier |
| leakage_shift, 0 to 1 nA | at most 100 e- | 5.6 e- | 10.3 e- | ss_hot | extracted preamplifier |
| leakage_threshold | 980 to 1020 e- | 1010 e- | 1014 e- | ff_cold | extracted preamplifier |
| enc, 100 fF, no leakage (estimate from .noise) | at most 180 e- | 142 e- | 162 e- | ss_hot | extracted preamplifier |
| tot, 6000 e- at 1000 e- | at most 200 ns | 145 ns | 179 ns | ss_hot | extracted preamplifier |
| tot_threshold | 980 to 1020 e- | 1010 e- | 1014 e- | ff_cold | extracted preamplifier |
| walk, 1200 to 6000 e- | at most 100 ns | 45.6 ns | 57.1 ns | ss_cold | extracted preamplifier |
| walk_threshold | 980 to 1020 e- | 1010 e- | 1014 e- | ff_cold | extracted preamplifier |
| power, idle, trim DAC at full code | at most 9 uW | 8.26 uW | | tt | extracted preamplifier |
| enc_stretch | at most 120 e- | 142 e- | 162 e- (missed) | ss_hot | extracted preamplifier |
| power_stretch | at most 5 uW | 8.26 uW (missed) | | tt | extracted preamplifier |
| model_tot: model against transistors on ToT | at most 10 % | 1.45 % | 1.87 % | ff_cold | model against extracted preamplifier |
| noise_hits (reported), an estimate from .noise | none | 1e-128 Hz | 2e-92 Hz | ss_hot | model |
| function_tt: search through d_cosim, then hits | 0 errors | 0 | | tt | extracted preamplifier |
| function: hit train from a supply ramp | 0 errors | 0 | 0 | every corner | extracted preamplifier |
| csa_phase_margin | at least 60 deg | 73.6 deg | 64.1 deg | ff_hot | extracted preamplifier |
| booster_phase_margin | at least 45 deg | 63.5 deg | 62.0 deg | ff_cold | extracted preamplifier |
| leakage_loop_phase_margin | at least 45 deg | 89.8 deg | 89.8 deg | ff_hot | extracted preamplifier |
| rtl_bench: testbench failures | 0 | 0 | | no corner | RTL, Icarus |
| rtl_reset: unknown outputs after reset | 0 | 0 | | no corner | RTL, Icarus |
| flow_violations: routing and DRC | 0 | 0 | | no corner | routed trim search, OpenROAD |
| flow_setup_slow, flow_hold_slow | no negative slack | 17.8 ns, 0.68 ns | | slow corner | routed trim search, OpenROAD |
| flow_setup_fast, flow_hold_fast | no negative slack | 19.3 ns, 0.21 ns | | fast corner | routed trim search, OpenROAD |
| flow_derate, flow_period | at least 5 %, at most 25 ns | 5 %, 25 ns | | | routed trim search, OpenROAD |

The ENC is an estimate from `.noise` at the preamplifier output, integrated from 1 kHz to
10 GHz and divided by the peak output per electron of a small transient. The bench prints no
ENC unless the noise analysis's gain at 1 MHz agrees with an ac run's, because a noise analysis
whose operating point fails goes on silently.

The drawn preamplifier has a configuration of its own, `signoff/preamp.toml`, with drc (the
kit's KLayout deck and Magic's full rules), lvs, pex, its ENC row and a planted layout fault.
Its run in the same CI ended SIGNOFF PASS: the block is 2485 um2 (43.8 x 56.7 um, bounding box
with implants), its extracted wiring is 3.6 fF on IN, 7.6 fF on OUT and 5.6 fF on FB (which
joins OUT in the channel), and the drawn preamplifier alone with the discriminator's input as its
load gives an ENC of 142.0 e- at tt and 161.7 e- at ss_hot (limit 180 e-).

The trim DAC on the nominal pixel, from `signoff sim signoff/egrix.toml dac` at each corner on
the tree of commit ed9bf9f (a bench with no row), shifts the threshold by these amounts at codes
-15 and +15:

| Corner | LSB | Range, the smaller side |
|---|---|---|
| tt | 119 e- | 1707 e- |
| ss_cold | 137 e- | 2005 e- |
| ss_hot | 156 e- | 2272 e- |
| ff_cold | 96 e- | 1339 e- |
| ff_hot | 107 e- | 1504 e- |

At tt the range covers 3.7 sigma of the untrimmed spread, short of the 4 sigma aimed at (see
doc/failures.rst).

That `bash .ci/run` took 9 min 44 s on 8 cores (55 CPU-minutes). The 30 mismatch samples take
about 35 CPU-minutes, the model bench about 1.5 CPU-minutes a corner (10,000 model pixels
trimmed in Verilator take 10 s of that), and the OpenROAD flow of the trim search 120 s of wall
time and 155 s of CPU. On 2 cores that would be about 30 minutes, an estimate from the CPU time
that was not run.

The model bench (benches/model.py) sets the model's parameters from its own block simulations at
each corner, compares its ToT with the transistors' (above), and trims 10,000 model pixels drawn
with its own spreads with the SystemVerilog search in Verilator. At tt it gives an offset spread
of 510 e- rms (trim_mc's transistors give 461 e-), 36.1 e- rms after trim and 99.80 % of the
pixels in range, short of the 99.99 % aimed at; doc/population.rst records 100,000 pixels.
The datasheet is doc/datasheet.rst and the production procedure doc/procedure.rst.

The discriminator alone, from `signoff sim signoff/egrix.toml disc` at each corner on the tree
of commit c8f6292 (benches/disc.sp, schematic, no row), with delays taken from OUT crossing the
static trip point:

| Corner | Idle current | Rise, 3 mV | Rise, 30 mV | Fall, 0.4 mV/ns ramp | Fall, step | HIT rise / fall |
|---|---|---|---|---|---|---|
| tt | 661 nA | 98 ns | 51 ns | 54 ns | 51 ns | 0.49 / 0.25 ns |
| ss_cold | 632 nA | 111 ns | 57 ns | 58 ns | 55 ns | 0.61 / 0.30 ns |
| ss_hot | 647 nA | 110 ns | 60 ns | 64 ns | 62 ns | 0.68 / 0.34 ns |
| ff_cold | 677 nA | 90 ns | 44 ns | 47 ns | 44 ns | 0.52 / 0.25 ns |
| ff_hot | 743 nA | 88 ns | 46 ns | 53 ns | 50 ns | 0.94 / 0.32 ns |

`make headroom` prints |Vds| - |Vdsat| of the signal-path devices at ss_cold and ff_hot, and
doc/design_review.rst records its table.

## Tools

The project needs `signoff`, the sign-off command of this flow. Only a run whose last line is
`SIGNOFF PASS` is signed off. It also needs ngspice 45 with its shared library and XSPICE code
models (d_cosim), Icarus Verilog, Verilator and g++ for the population harness, the
OpenROAD flow scripts in `$FLOW_HOME` with Yosys and OpenROAD for the trim search's flow, the
SKY130 kit under `$PDK_ROOT` (its sky130_fd_sc_hd transistor netlists load HIT, its Liberty
times the flow), KLayout's Python module in `$PYTHON_EXE` for the layout, and Python 3.11 or newer with
the packages in `requirements.txt` (matplotlib only for the datasheet's plots).

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make venv` and `export PATH="$PWD/build/venv/bin:$PATH"` | installs the Python packages into a virtual environment under build/ and puts its python3 first (an operating system's own python3 refuses pip; Debian's python3-venv provides venv; `.ci/run` does all of this and the system packages) |
| `make layout` | draws the preamplifier, the discriminator and the trim DAC into build/gds/ |
| `make sim` | builds the logic and the layout and simulates the whole channel at tt, every bench but the mismatch run, and prints its figures |
| `make headroom` | prints the signal path's headroom at ss_cold and ff_hot with the DAC at -15, 0 and +15 |
| `make population` | trims 100,000 model pixels with the search in Verilator and records the result in doc/population.rst |
| `make mismatch` | runs the offset bench over 200 fixed-seed samples at tt and records the untrimmed spread with its 95 % interval, beside the model's, in doc/mismatch.rst |
| `make pulses` | records the preamplifier's pulses and output capacitance at every corner into tests/cases/, for the discriminator's walk bench |
| `make datasheet` | remakes the datasheet's plots in doc/ from the model bench and benches/datasheet.py at tt |
| `sh flow/run.sh` | takes the trim search through the stock OpenROAD flow on sky130hd into build/flow |
| `bash .ci/run` | installs what the project uses, then builds everything and runs every test: the Python tests and `signoff run` on each configuration in `signoff/` |

## Blocks

| Block | File | Ports |
|---|---|---|
| egrix_preamp | cells/egrix_preamp.spice, layout/egrix_preamp.py | IN OUT FB BO BI LO LI CAL VREF_KRUM NB_KRUM PB_LOAD PB_KRUM VDD VSS |
| egrix_disc | cells/egrix_disc.spice, layout/egrix_disc.py | OUT VTH TRIM_A TRIM_B NB_DISC HIT VDD VSS |
| egrix_trimdac | cells/egrix_trimdac.spice, layout/egrix_trimdac.py | TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN NB_TRIM VCAS TRIM_A TRIM_B VDD VSS |
| egrix_inject | cells/egrix_inject.spice | INJ INJ_EN VCAL_HI VCAL_LO CAL VDD VSS |
| egrix_bias | cells/egrix_bias.spice | IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS |
| egrix_channel | cells/egrix_channel.spice | IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0..3 TRIM_SIGN VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS |
| egrix_trim_search | rtl/egrix_trim_search.sv | clk rst_n start hit inject check trim_sign trim_mag[3:0] done out_of_range |

Each bench current's pin on egrix_bias is also its bias line (IB_PRE is PB_LOAD, IB_KRUM is
NB_KRUM, IB_DISC is NB_DISC, IB_TRIM is NB_TRIM). The preamplifier is drawn with its three
loops open: egrix_channel joins FB to OUT, BI to BO and LI to LO, and the stability bench opens
them at the drawn block's own pins. The trim DAC's cascode gate VCAS is tied to VTH.

The bench supplies these:

| Input | Value | Source |
|---|---|---|
| IB_PRE | 125 nA out of a PMOS diode | current source with 10 Gohm |
| IB_KRUM | 24 nA | current source with 10 Gohm |
| IB_DISC | 50 nA | current source with 10 Gohm |
| IB_TRIM | 9.5 nA, one LSB | current source with 10 Gohm |
| VREF_KRUM | 0.72 V | 1 kohm and 10 pF |
| VTH | tuned per corner for 1000 e-, 731.0 mV at tt (11.0 mV above VREF_KRUM, 16.1 uV per electron) | 1 kohm and 10 pF |
| VCAL_HI, VCAL_LO | 1.0 V, and 57.0 mV lower for 1000 e- at tt (the tester's scale, measured on the nominal pixel) | 1 kohm and 10 pF |
| TRIM0 to TRIM3, TRIM_SIGN, INJ, INJ_EN | 0 or VDD, 1 ns edges | 1 kohm |
| VDD | 1.62, 1.8 or 1.98 V | 1 ohm |

The trim search runs at 40 MHz with one injection a decision on transistors, 20 us between
injections and 10 us after each code change, so a search with its end check takes 190 us. Its
injections use the tester's nominal LSB of 123 e-, the dac bench's figure at tt (the search
charge is 1061.5 e-). The channel
bench ramps the supply in 20 us and waits 0.5 ms before its first hit.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| IN | input | about 0.6 V, the input device's Vgs | sensor input, electrons collected |
| HIT | output | CMOS, 0 or VDD | discriminator output, high while OUT is above the threshold |
| INJ | input | CMOS | injection strobe: its rise steps CAL from VCAL_HI to VCAL_LO |
| INJ_EN | input | CMOS | enables the injection switch |
| VCAL_HI, VCAL_LO | input | 0.9 to 1.0 V | injection levels, Q = -Cinj (VCAL_HI - VCAL_LO) |
| TRIM0 to TRIM3 | input | CMOS | trim magnitude, TRIM3 the most significant bit |
| TRIM_SIGN | input | CMOS | trim sign, high raises the threshold |
| VTH | input | about 11 mV above VREF_KRUM | threshold voltage, tuned per chip |
| VREF_KRUM | input | 0.72 V | baseline of OUT, set by the Krummenacher pair |
| IB_PRE | bias | PMOS diode to VDD, 125 nA out | preamplifier load and booster current |
| IB_KRUM | bias | NMOS diode to VSS, 24 nA in | Krummenacher tail |
| IB_DISC | bias | NMOS diode to VSS, 50 nA in | discriminator |
| IB_TRIM | bias | NMOS diode to VSS, 9.5 nA in | trim DAC LSB |
| VDD, VSS | supply | 1.62 to 1.98 V | supply and ground |

## Benches

The sensor is a bench model: 100 fF of kit MIM, 10 fF of which is driven by a step with a 1 ns
edge through 50 ohm, and a leakage source of 0 or 1 nA. Charge is the integral of the step
source's current. HIT is loaded by the clock pin of one sky130_fd_sc_hd__dfrtp_1 and the D pin
of another, as the kit's transistor netlists held in reset, and 5 fF of wire: the routed trim
search puts exactly these pins and 4.81 fF of wire on hit. The trim search
benches run the logic through d_cosim with Icarus.

| Bench | File | Figures |
|---|---|---|
| noise | benches/noise.sp | enc_e |
| power | benches/power.sp | power_uw (idle, trim DAC at full code) |
| stability | benches/stability.sp | csa_pm_deg, booster_pm_deg, leakage_pm_deg (Tian's method) |
| tot | benches/tot.py | threshold_e, tot_ns, the worst of codes -15, 0 and +15 with VTH tuned again at each |
| walk | benches/walk.py | threshold_e, walk_ns, the worst of codes -15, 0 and +15 |
| leakage | benches/leakage.py | threshold_e, shift_e, and the shifts at 5 and 10 nA |
| dac | benches/dac.py | lsb_e, range_e and both end shifts (no row) |
| disc | benches/disc.sp | the discriminator and DAC alone: static trip point, rising delay at 3 and 30 mV of peak overdrive, trailing delay on a 0.4 mV/ns ramp and on a step, HIT's 10-90 % edges, idle current (no row) |
| headroom | benches/headroom.py, `make headroom` | \|Vds\| - \|Vdsat\| of the signal-path devices at ss_cold and ff_hot, DAC at -15, 0 and +15 (no row, schematic names) |
| offset | benches/offset.py | static threshold offset of a mismatch sample, split into the OUT baseline and the discriminator (no row, `--samples 30`) |
| channel | benches/channel.py | errors over the hit train from a supply ramp |
| cosim | benches/cosim.py | errors of the trim search on transistors at tt, with a second pixel whose HIT idles high |
| trim_mc | benches/trim_mc.py | threshold_e, untrimmed_e, code_magnitude over 30 mismatch samples |
| model | benches/model.py | the model's parameters from block simulations at the corner, tot_error_pct against the transistors' ToT, the population trimmed in Verilator, noise_hit_rate_hz |
| rtl | benches/rtl.sh | failures, reset_unknowns (Icarus) |
| flow | benches/flow.py, flow/ | route_violations, setup and hold slack at the slow and fast corners, derate_pct, period_ns (OpenROAD) |
| datasheet | benches/datasheet.py | ToT against charge and the DAC's transfer on transistors at tt, for the plots (no row) |
| preamp noise | benches/preamp_noise.sp, in signoff/preamp.toml | enc_e of the drawn preamplifier alone |
| disc walk | benches/disc_walk.py, in signoff/disc.toml | walk_ns of the drawn discriminator and DAC alone, on the preamplifier's recorded pulses (tests/cases/, `make pulses`) |
| steps | benches/trimdac_steps.py, in signoff/trimdac.toml | errors (steps under half an LSB), lsb_na and each bit's weight, the drawn DAC alone at the discriminator's load voltages |
| pulses, zout | benches/pulses.py, benches/zout.sp | the preamplifier's pulses at OUT and its output capacitance, which `make pulses` records for the disc walk bench (no row) |
| disc_idle | benches/disc_idle.sp | TRIM_A and TRIM_B at the discriminator's trip point, the steps bench's levels (no row) |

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
| tests/faults/krum_reference_one_unit.patch | the Krummenacher reference diode drawn as one unit of a two-unit stack, so the return current falls | tot, a figure the model computes from the return current |

## Open items

`signoff/pending` lists every figure not yet met and every part not yet built, each with its
reason and best figure, and CI prints it. doc/design_review.rst holds the review of the plan and
the findings since, and doc/failures.rst the design failures met and their fixes.
