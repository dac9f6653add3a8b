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

clean:
	rm -rf build
