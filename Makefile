PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/egrix_trim_search.sv rtl/egrix_trim_search_cosim.sv

.PHONY: all venv rtl layout lef test signoff check sim headroom datasheet mismatch pulses clean

# PYTHON PACKAGES, in a virtual environment; put build/venv/bin first on PATH to use it
VENV_PYTHON ?= python3

venv: build/venv/requirements.txt

build/venv/requirements.txt: requirements.txt
	rm -rf build/venv
	$(VENV_PYTHON) -m venv build/venv
	build/venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

all: rtl layout population-harness

# LOGIC
build/rtl/egrix_trim_search_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s egrix_trim_search_cosim $(RTL)

ISLAND_RTL := rtl/egrix_trim_search.sv rtl/egrix_island_search.sv rtl/egrix_island_search_cosim.sv

# The island's search on transistors runs in Verilator, whose shim in d_cosim keeps no time of
# its own (doc/failures.rst). vlnggen names the library after its first .v file, and these are
# .sv, so it writes .so and the rule renames it.
ISLAND_LOGIC := build/island_trim/logic/egrix_island_search_cosim.so

$(ISLAND_LOGIC): $(ISLAND_RTL)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice -b vlnggen -- -Wall --top-module egrix_island_search_cosim $(abspath $(ISLAND_RTL))
	mv $(@D)/.so $@

rtl: build/rtl/egrix_trim_search_cosim.vvp

# LAYOUT
build/gds/egrix_preamp.gds: layout/egrix_preamp.py layout/primitives.py
	$(PYTHON_EXE) layout/egrix_preamp.py

build/gds/egrix_trimdac.gds: layout/egrix_trimdac.py layout/primitives.py
	$(PYTHON_EXE) layout/egrix_trimdac.py

build/gds/egrix_disc.gds: layout/egrix_disc.py layout/primitives.py
	$(PYTHON_EXE) layout/egrix_disc.py

build/gds/egrix_inject.gds: layout/egrix_inject.py layout/primitives.py
	$(PYTHON_EXE) layout/egrix_inject.py

build/gds/egrix_bias.gds: layout/egrix_bias.py layout/primitives.py
	$(PYTHON_EXE) layout/egrix_bias.py

# the island places the drawn blocks as they are built
ISLAND_BLOCKS := $(foreach block,preamp disc trimdac inject bias,build/gds/egrix_$(block).gds)

build/gds/egrix_island.gds: layout/egrix_island.py layout/primitives.py $(ISLAND_BLOCKS)
	$(PYTHON_EXE) layout/egrix_island.py

layout: $(ISLAND_BLOCKS) build/gds/egrix_island.gds

# LEF ABSTRACTS of every drawn block and the island, from the drawn GDS by Magic's lef write
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEFS := $(foreach block,preamp disc trimdac inject bias island,build/lef/egrix_$(block).lef)

build/lef/egrix_%.lef: build/gds/egrix_%.gds cells/egrix_%.spice layout/write_lef.tcl
	@mkdir -p build/lef
	CELL=egrix_$* GDS=$< SCHEMATIC=cells/egrix_$*.spice LEF=$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_lef.tcl > build/lef/egrix_$*.log 2>&1 \
	  || { cat build/lef/egrix_$*.log; exit 1; }

lef: $(LEFS)

# the committed pictures of the layouts, remade by hand after a layout change
doc/records/layout_%.png: build/gds/egrix_%.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< $@

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each into its own log, then each log in turn; the channel's run
# is the longest and sets the time, and the others end within it. The short ones run at a lower
# priority, so they take the cores that the channel's run leaves idle rather than slowing it.
# The island's runs keep the channel's priority, because at the lower one they got a tenth of a
# core each and ran past their 45-minute time-out. A configuration without an exit status of 0
# fails the target.
LONGEST := egrix island

signoff: rtl layout lef population-harness
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.rc; \
	  priority=$$(case " $(LONGEST) " in *" $$name "*) echo 0;; *) echo 10;; esac); \
	  ( nice -n $$priority signoff run $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log || status=1; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "== $$config did not pass"; status=1; }; \
	done; exit $$status

check: rtl test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# WHOLE CHANNEL AT TT
sim: rtl layout
	signoff sim signoff/egrix.toml noise power stability tot walk leakage channel cosim --corner tt

# SIGNAL-PATH HEADROOM at the two extreme corners, with the DAC at -15, 0 and +15, and in hole
# mode at ss_cold, where OUT falls toward the input cascode's edge; the deck
# names devices as in the schematic, so it runs on the schematic (the extracted preamplifier
# adds only capacitance)
headroom: rtl layout
	signoff sim signoff/egrix.toml headroom --corner ss_cold --schematic --out build/headroom/ss_cold
	signoff sim signoff/egrix.toml headroom --corner ff_hot --schematic --out build/headroom/ff_hot
	signoff sim signoff/egrix.toml headroom --corner ss_cold --schematic --at pol=1 \
	  --out build/headroom/ss_cold_holes
	@cat build/headroom/ss_cold/spec/headroom/ss_cold/command.log build/headroom/ff_hot/spec/headroom/ff_hot/command.log \
	  build/headroom/ss_cold_holes/spec/headroom/ss_cold_pol_1.0/command.log

# DATASHEET PLOTS, from the model bench and the datasheet bench at tt and the CSA loop's gain at
# ff_hot in both modes, where its phase margin is least; the PNGs are committed
datasheet: rtl layout population-harness
	signoff sim signoff/egrix.toml stability --corner ff_hot --at pol=0,1 --out build/datasheet/stability
	signoff sim signoff/egrix.toml model --corner tt --out build/datasheet/model
	signoff sim signoff/egrix.toml datasheet --corner tt --out build/datasheet/transistors
	$(PYTHON) records/datasheet_plots.py build/datasheet doc/records
	$(PYTHON) records/loop_gain_plot.py build/datasheet/stability ff_hot doc/records/datasheet_loop_gain.png

# DATASHEET CHARACTERISTICS in both modes from the run folders of the last `make check` (CI) and
# of `make holes`, naming the commit that the CI run was made on
CI_COMMIT ?= $(shell git rev-parse --short HEAD)

characteristics:
	$(PYTHON) records/datasheet_table.py build/signoff build/holes $(CI_COMMIT) \
	  doc/records/datasheet_characteristics.rst

# CPU TIME of every bench in each mode, from the run folders of the last `make signoff`
cpu-table:
	$(PYTHON) records/cpu_table.py build/signoff

.PHONY: characteristics cpu-table

# PREAMPLIFIER PULSES at OUT and its output capacitance at every corner, which the discriminator's
# walk bench replays from tests/cases/; rerun after a change to the preamplifier
pulses: rtl layout
	signoff sim signoff/egrix.toml pulses zout --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/pulses
	$(PYTHON) records/pulses_record.py build/pulses tests/cases

# UNTRIMMED SPREAD, 200 fixed-seed samples of the offset bench at tt in each mode (POL low, then
# high) against the model's budgets, recorded in doc/records/mismatch.rst
MISMATCH_JOBS ?= 3

mismatch: rtl layout population-harness
	signoff sim signoff/egrix.toml offset --corner tt --samples 200 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/offset
	signoff sim signoff/egrix.toml offset --corner tt --samples 200 --at pol=1 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/offset_holes
	signoff sim signoff/egrix.toml model --corner tt --out build/mismatch/model
	$(PYTHON) records/mismatch_record.py build/mismatch/offset build/mismatch/offset_holes \
	  build/mismatch/model doc/records/mismatch.rst

# TRIMMED SPREAD ON TRANSISTORS, 100 samples of trim_mc at tt on a seed that CI does not use,
# recorded in doc/records/dispersion.rst (about 4 CPU-hours)
DISPERSION_SEED := 20261
DISPERSION_SAMPLES := 100
JOBS ?= 8

# A row that the 100 samples miss still gets its record, and the target then fails with signoff's
# status.
dispersion: rtl layout
	signoff sim signoff/egrix.toml trim_mc --corner tt --samples $(DISPERSION_SAMPLES) \
	  --seed $(DISPERSION_SEED) -j $(JOBS) --out build/dispersion/run; status=$$?; \
	  [ $$status -le 1 ] || exit $$status; \
	  $(PYTHON) records/dispersion_record.py build/dispersion/run doc/records/dispersion.rst \
	    $(DISPERSION_SEED) || exit 1; exit $$status

.PHONY: dispersion

# S-CURVE AND NOISE HITS ON TRANSISTORS at every corner, one corner at a time on six workers,
# with counts at 2.5 and 3 ENC, beside the model bench at the same corners; recorded in
# doc/records/scurve.rst with the datasheet's S-curve and noise-hit plots
SCURVE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

scurve: rtl layout population-harness
	@for corner in $(SCURVE_CORNERS); do \
	  SIGNOFF_SCURVE_RECORD=1 signoff sim signoff/egrix.toml scurve --corner $$corner \
	    --out build/scurve/$$corner || exit 1; \
	done
	signoff sim signoff/egrix.toml model --corner $$(echo $(SCURVE_CORNERS) | tr ' ' ,) \
	  -j 5 --out build/scurve/model
	$(PYTHON) records/scurve_record.py build/scurve doc/records/scurve.rst

.PHONY: scurve

# HOLE-MODE ROWS OUTSIDE CI: the trimmed spread over 30 samples at tt (the seeds of CI's own
# samples, so the same pixels as its electron-mode run) and the island's row at every corner,
# both with POL high, and the hole-mode headroom at ss_cold; recorded in doc/records/holes.rst
HOLE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# the island's five corners on five cores and the samples on three beside them, then the rest
holes: rtl layout
	@mkdir -p build/holes
	( signoff sim signoff/island.toml island --corner $(HOLE_CORNERS) --at pol=1 -j 5 \
	  --out build/holes/island > build/holes/island.log 2>&1; echo $$? > build/holes/island.rc ) & \
	signoff sim signoff/egrix.toml trim_mc --corner tt --samples 30 --at pol=1 -j 3 \
	  --out build/holes/trim_mc > build/holes/trim_mc.log 2>&1; echo $$? > build/holes/trim_mc.rc; wait
	signoff sim signoff/egrix.toml headroom --corner ss_cold --schematic --at pol=1 \
	  --out build/holes/headroom > build/holes/headroom.log 2>&1
	@for run in island trim_mc; do [ "$$(cat build/holes/$$run.rc)" = 0 ] || { cat build/holes/$$run.log; exit 1; }; done
	$(PYTHON) records/holes_record.py build/holes doc/records/holes.rst

.PHONY: holes

# DOUBLE-PULSE RESOLUTION AND COUNT RATE ON TRANSISTORS at tt on three workers, with electrons
# and then with holes (POL high), recorded in doc/records/rate.rst and doc/records/rate_holes.rst with their
# datasheet plots; the bench has no row, so CI never runs it. Both runs come before the records,
# so a record can be written again without a run.
rate: layout
	signoff sim signoff/egrix.toml rate --corner tt --out build/rate/tt
	signoff sim signoff/egrix.toml rate --corner tt --at pol=1 --out build/rate/tt_holes
	$(PYTHON) records/rate_record.py build/rate/tt doc/records/rate.rst
	$(PYTHON) records/rate_record.py build/rate/tt_holes doc/records/rate_holes.rst

.PHONY: rate

# SENSITIVITY BUDGET on the extracted channel in both modes: ToT, ENC, the CSA phase margin, power,
# headroom and the return against one step of IB_KRUM, IB_DISC, IB_PRE, Cf and the tail's
# capacitance, each given to the benches as a parameter; recorded in doc/records/budget.rst (about 50
# CPU-minutes on three workers)
BUDGET_JOBS ?= 3

budget: rtl layout
	$(PYTHON) records/budget_record.py run build/budget --jobs $(BUDGET_JOBS)
	$(PYTHON) records/budget_record.py record build/budget doc/records/budget.rst

.PHONY: budget

clean:
	rm -rf build

# TRIM SEARCH OVER A MODEL POPULATION
# The production count of injections a decision. A model pixel fires two cycles after the
# injection and has no slow loop to recover, so injections come 8 cycles apart and a code change
# settles in one cycle. The harness is compiled with the same values.
VERILATOR ?= verilator
POPULATION_TIMING := INJECTIONS=330 SPACING=8 PULSE_WIDTH=2 SETTLE=1 WINDOW=4
POPULATION_HARNESS := build/population/egrix_population

$(POPULATION_HARNESS): rtl/egrix_trim_search.sv rtl/harness/egrix_population.cpp Makefile
	mkdir -p build/population
	$(VERILATOR) --cc --exe --build -O3 --x-assign fast --x-initial fast -Wall -Wno-WIDTHEXPAND \
	  --build-jobs 2 --top-module egrix_trim_search --Mdir build/population/obj \
	  $(addprefix -G,$(POPULATION_TIMING)) \
	  -CFLAGS "$(addprefix -D,$(POPULATION_TIMING))" -MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" \
	  -o ../egrix_population rtl/egrix_trim_search.sv rtl/harness/egrix_population.cpp

population-harness: $(POPULATION_HARNESS)

# 10,000 pixels, printed only
population-check: $(POPULATION_HARNESS)
	$(PYTHON) -m egrix.population --pixels 10000

# 100,000 pixels with the spreads of the model bench at tt, recorded with their figures in
# doc/records/population.rst
population: $(POPULATION_HARNESS) rtl layout
	signoff sim signoff/egrix.toml model --corner tt --out build/population/model
	$(PYTHON) -m egrix.population --pixels 100000 --jobs 2 --record doc/records/population.rst \
	  --spreads-from build/population/model/spec/model/tt/model_record.npz

.PHONY: population-harness population-check population

# ISLAND SEARCH through the stock flow on two cores, with the single search inside; a record
# outside CI
island-flow:
	FLOW_CORES=2 sh flow/run.sh build/flow_island flow/island/config.mk

# ISLAND TRIM SEARCH on transistors at tt, the island extracted whole, recorded in
# doc/records/island_trim.rst; the bench has no row, so CI never runs it (about 13 CPU-minutes, with at
# most three ngspice processes at once)
island-trim: rtl layout $(ISLAND_LOGIC)
	signoff sim signoff/island.toml island_trim --corner tt --out build/island_trim/run
	$(PYTHON) records/island_trim_record.py build/island_trim/run doc/records/island_trim.rst

.PHONY: island-flow island-trim

# BEHAVIOURAL VIEW of the channel and the island: its parameter file from the model bench at
# every corner, five workers at about 2.3 GB each
BEHAVIOURAL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

behavioural: rtl layout population-harness
	signoff sim signoff/egrix.toml model --corner $(BEHAVIOURAL_CORNERS) -j 5 \
	  --out build/behavioural/model
	$(PYTHON) records/behavioural_parameters.py build/behavioural/model behavioural/egrix_parameters.svh

.PHONY: behavioural
