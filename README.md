# Egrix

Egrix is one readout channel of a hybrid-pixel X-ray inspection chip, designed at transistor
level on SKY130 at 1.8 V and under 9 uW. A charge-sensitive preamplifier with Krummenacher
feedback integrates the electrons from the sensor, or its holes with the polarity bit POL high.
A two-stage discriminator turns the pulse into a time-over-threshold signal on HIT, and a
4-bit-plus-sign current DAC trims each channel's threshold. Charge injection and local bias
mirrors complete the channel. A successive-approximation search in SystemVerilog sets the trim
code in production (doc/procedure.rst). Four channels are tiled into a 2x2 island at a 100 um
pitch that shares one bias block and one trim search.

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
```

## Results

The worst corner of each row, every drawn block extracted, from `bash .ci/run` on a clean clone
of f4a984a (CI=true, an empty HOME, the operating system's own python3). The hole-mode spreads
come from `make holes` on 1f8b635 and the double-pulse resolution from `make rate` on f9d7f6c.
doc/results.rst gives every corner and the tt figures.

| Row | Limit | Electrons | Holes (POL high) |
|---|---|---|---|
| Trimmed threshold spread at 1000 carriers, tt | at most 40 rms | 31.5 e- (30 samples) | 33.3 h+ (30 samples) |
| Untrimmed spread, tt (reported) | none | 466 e- | 403 h+ |
| Threshold shift, 0 to 1 nA leakage | at most 100 | 5.6 e- (ss_hot) | 9.4 h+ (ss_hot) |
| ENC, 100 fF, estimate from .noise | at most 180 | 176.7 e- (ss_hot) | 153.6 h+ (ss_hot) |
| ToT, 6000 carriers at 1000 | at most 200 ns | 179.4 ns (ss_hot) | 183.6 ns (ss_hot) |
| Time walk, 1200 to 6000 carriers | at most 100 ns | 65.9 ns (ss_cold) | 73.8 ns (ss_cold) |
| Supply power, tt | at most 9 uW | 8.36 uW | 8.45 uW |
| Model against transistors on ToT | at most 10 % | 2.47 % (ff_cold) | 1.63 % (ff_hot) |
| CSA phase margin | at least 60 deg | 63.3 deg (ff_hot) | 68.9 deg (ff_hot) |
| Whole channel and trim search, errors | 0 | 0 | 0 |
| Return undershoot over the peak (aim 10 %) | none | 42.6 % (ff_cold) | 31.8 % (ff_cold) |
| Double-pulse resolution, tt (reported) | none | 550 ns | 401 ns |

**What moved with hole mode's split.** With POL high, LO's load is now three quarters of the
Krummenacher tail instead of half, so M1 idles at a quarter of the tail while holes discharge at
three quarters. Against the CI run of 87ccd2f, hole mode's ENC fell from 178.1 to 153.6 h+, its
ToT from 191.0 to 183.6 ns with IB_DISC back at the electrons' 52 nA (from 62 nA), its CSA phase
margin rose from 61.4 to 68.9 deg and its power fell from 8.71 to 8.45 uW. What it gave up: the
walk at ss_cold rose from 60.2 to 73.8 ns (the split and the lower IB_DISC were not run apart),
the return rings harder (31.8 against 28.9 % at ff_cold, and 401 against 369 ns of double-pulse
resolution), and leakage into IN is compensated up to M1's idle current, 6.3 to 6.5 nA over the
corners, instead of 13 nA. Electron mode keeps its circuit and its ENC, ToT, phase margins and
power within 0.2 %. The spreads moved in both modes because the added devices change every
mismatch sample's draw (doc/design_review.rst, Hole mode's split).

## Folders

| Folder | What it holds | Written by |
|---|---|---|
| cells/ | the SPICE subcircuit of each block, the pixel, the channel and the island, with the reasons for the sizes beside the devices | hand |
| layout/ | one klayout.db script a drawn block and the island; GDS goes to build/gds/ | hand; `make layout` draws |
| rtl/ | the trim search and the island search, synthesisable, and their d_cosim wrappers | hand |
| behavioural/ | the simulation-only SystemVerilog view of egrix_channel and egrix_island; its parameter file | hand; the parameter file by `make behavioural` |
| benches/ | what a signoff row runs: plain ngspice decks, bench scripts, and fixture/ with the sensor, the drivers and the tester's settings (fixture/tester.spice) | hand |
| egrix/ | the library that the benches share: the ngspice session, threshold searches, measurements, the model, the population, the netlist readers, the mismatch budgets and the reader of the tester's settings | hand |
| records/ | the generators that make targets run after signoff to write committed records and plots | hand |
| signoff/ | one configuration a block and the channel; the locked *.limits.toml copies; `pending`, the figures not yet met | hand; *.limits.toml copied from the lock |
| tests/ | pytest tests, the RTL testbenches (tests/rtl/), the planted faults (tests/faults/) | hand |
| tests/cases/ | the preamplifier's recorded pulses that the discriminator's walk bench replays | `make pulses` |
| doc/ | the datasheet, the production procedure, the design review, the design failures, and the pages below | hand |
| doc/records/ | records and plots, each headed by the make target, generator and run that wrote it | `make population`, `dispersion`, `holes`, `scurve`, `rate`, `budget`, `mismatch`, `island-trim`, `characteristics`, `datasheet`, and the layout pictures |
| flow/ | the OpenROAD flow script and constraints for the trim search and the island search | hand |
| build/ | everything built or simulated; never committed | make and signoff |

## Set-up

```
make sim          # the whole channel at tt: every bench but the mismatch run
bash .ci/run      # installs what it uses, builds everything, runs the tests and every signoff configuration
```

`make venv` and `export PATH="$PWD/build/venv/bin:$PATH"` give the Python packages outside CI.
doc/benches.rst lists every bench, make target and planted fault.

## Tools

The project needs `signoff`, the sign-off command of this flow. Only a run whose last line is
`SIGNOFF PASS` is signed off. It also needs ngspice 45 with its shared library and XSPICE code
models, Icarus Verilog, Verilator and g++, the OpenROAD flow scripts in `$FLOW_HOME` with Yosys
and OpenROAD, the SKY130 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Magic,
and Python 3.11 or newer with the packages in `requirements.txt`.

## Verdict

The `bash .ci/run` of d2004ed, on a clean clone beside ../shared with nothing else running, ended
with all seven configurations SIGNOFF PASS and 490 tests, in 28 min 55 s of wall on 8 cores with
a memory peak of 14.0 GB (doc/ci_runs.rst); every row equals that of the run of f4a984a above.
What is still short of an aim stands in `signoff/pending`: electron mode's ENC against its 5 %
target of 171 e-, the return's aims in both modes, and the rows listed there.

- doc/datasheet.rst: pins, operating conditions, characteristics, curves and layout
- doc/results.rst: every row at every corner in both modes, the island, the trim and the discriminator
- doc/configurations.rst: the seven configurations and what each judges
- doc/ci_runs.rst: CI runs, their wall time and memory, and the CPU time of each bench
- doc/benches.rst: benches, the bench's inputs, make targets and planted faults
- doc/procedure.rst, doc/design_review.rst, doc/failures.rst
- signoff/pending: every figure not yet met, with its best figure and reason
