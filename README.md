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
of 4c5581d (CI=true, an empty HOME, the operating system's own python3). The hole-mode spreads
come from `make holes` on ee40cbf and the double-pulse resolution from `make rate` on 2b5eac6,
whose circuit and settings are 4c5581d's. doc/results.rst gives every corner and the tt figures.

| Row | Limit | Electrons | Holes (POL high) |
|---|---|---|---|
| Trimmed threshold spread at 1000 carriers, tt | at most 40 rms | 33.3 e- (30 samples) | 38.6 h+ (30 samples) |
| Untrimmed spread, tt (reported) | none | 421 e- | 393 h+ |
| Threshold shift, 0 to 1 nA leakage | at most 100 | 7.3 e- (ss_hot) | 12.0 h+ (ss_hot) |
| ENC, 100 fF, estimate from .noise | at most 180 | 175.3 e- (ss_hot) | 155.0 h+ (ss_hot) |
| ToT, 6000 carriers at 1000 | at most 200 ns | 188.1 ns (ss_cold) | 175.6 ns (ss_cold) |
| Time walk, 1200 to 6000 carriers | at most 100 ns | 66.5 ns (ss_cold) | 63.0 ns (ss_cold) |
| Supply power, tt | at most 9 uW | 8.53 uW | 8.48 uW |
| Model against transistors on ToT | at most 10 % | 4.76 % (ss_hot) | 7.01 % (ff_hot) |
| CSA phase margin | at least 60 deg | 67.1 deg (ff_hot) | 73.3 deg (ff_hot) |
| Whole channel and trim search, errors | 0 | 0 | 0 |
| Return undershoot over the peak (aim 10 %) | none | 23.0 % (ff_hot) | 16.2 % (ff_cold) |
| Return's second lobe over a threshold's height (aim 25 %) | none | 15.6 % (ff_hot) | 8.1 % (ff_cold) |
| Double-pulse resolution, tt (reported) | none | 243.1 ns | 216.2 ns |

**What moved with the damped electron return.** A cascode under the Krummenacher tail (W6 L0.5,
its gate on NB_KRUM), the pair's dummies on diffusions of their own and XCshape removed took the
tail node's moving capacitance from 26 to 12.8 fF at tt, and Cf went from 6.5 to 7.0 fF. VREF_KRUM
is now 0.87 V with electrons and 0.88 V with holes, IB_DISC 54 nA with electrons, and the IB_TRIM
ceiling 11 nA in both modes. Against the CI run of f4a984a, electron mode's undershoot at its worst
corner fell from 42.6 to 23.0 % and its second lobe from 49.9 to 15.6 %, and the double-pulse
resolution from 550 to 243 ns (401 to 216 ns with holes). The CSA phase margin rose from 63.3 to
67.1 deg (68.9 to 73.3 deg with holes), ENC fell from 176.7 to 175.3 e-, and hole mode's ENC rose
from 153.6 to 155.0 h+. What it gave up: ToT's worst corner is now ss_cold, where the damped return
slows the discriminator's release (188.1 ns, 179.4 ns at ss_hot before), the walk at ss_cold rose
from 65.9 to 66.5 ns, power from 8.36 to 8.53 uW, and with Cf the model bench's offset sigma rose
from 396 to 448 e- and the rule's LSB at tt from 104.8 to 119.5 e- (CI's 30 samples spread 421 e-
against 466 e-, another draw), and hole mode's trimmed spread over CI's 30 seeds rose from 33.3 to
38.6 h+ (the added devices change every later draw). The undershoot misses the 20 % that this work aimed
at by 1 to 3 % at ff_hot and ff_cold (doc/design_review.rst, Electron mode's return).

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

The `bash .ci/run` of 4c5581d, on a clean clone beside ../shared, ended with all seven
configurations SIGNOFF PASS and 490 tests, in 29 min 35 s of wall on 8 cores with a memory peak of
15.4 GB, with records running beside it at the lowest priority (doc/ci_runs.rst). What is still
short of an aim stands in `signoff/pending`: electron mode's ENC against its 5 % target of 171 e-,
the return's undershoot aim in both modes, and the rows listed there.

- doc/datasheet.rst: pins, operating conditions, characteristics, curves and layout
- doc/results.rst: every row at every corner in both modes, the island, the trim and the discriminator
- doc/configurations.rst: the seven configurations and what each judges
- doc/ci_runs.rst: CI runs, their wall time and memory, and the CPU time of each bench
- doc/benches.rst: benches, the bench's inputs, make targets and planted faults
- doc/procedure.rst, doc/design_review.rst, doc/failures.rst
- signoff/pending: every figure not yet met, with its best figure and reason
