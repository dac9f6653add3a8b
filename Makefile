PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/egrix_trim_search.sv rtl/egrix_trim_search_cosim.sv

.PHONY: all rtl layout test signoff check sim headroom clean

all: rtl layout

# LOGIC
build/rtl/egrix_trim_search_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s egrix_trim_search_cosim $(RTL)

rtl: build/rtl/egrix_trim_search_cosim.vvp

# LAYOUT
build/gds/egrix_preamp.gds: layout/egrix_preamp.py
	$(PYTHON_EXE) layout/egrix_preamp.py

layout: build/gds/egrix_preamp.gds

# the committed picture of the layout, remade by hand after a layout change
doc/layout_preamp.png: build/gds/egrix_preamp.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py build/gds/egrix_preamp.gds doc/layout_preamp.png

# TESTS
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: rtl test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# WHOLE CHANNEL AT TT
sim: rtl layout
	signoff sim signoff/egrix.toml noise power stability tot walk leakage channel cosim --corner tt

# SIGNAL-PATH HEADROOM at the two extreme corners, with the DAC at -15, 0 and +15; the deck
# names devices as in the schematic, so it runs on the schematic (the extracted preamplifier
# adds only capacitance)
headroom: rtl layout
	signoff sim signoff/egrix.toml headroom --corner ss_cold --schematic --out build/headroom/ss_cold
	signoff sim signoff/egrix.toml headroom --corner ff_hot --schematic --out build/headroom/ff_hot
	@cat build/headroom/ss_cold/spec/headroom/ss_cold/command.log build/headroom/ff_hot/spec/headroom/ff_hot/command.log

clean:
	rm -rf build
