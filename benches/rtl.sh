#!/bin/sh
# Trim search in Icarus: the self-checking testbench around the pixel model, then the reset test
set -eu
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

iverilog -g2012 -Wall -s egrix_trim_search_tb -o "$out/search_tb.vvp" \
    rtl/egrix_trim_search.sv tests/rtl/egrix_pixel_model.sv tests/rtl/egrix_trim_search_tb.sv
vvp -n "$out/search_tb.vvp" > "$out/search_tb.log"
grep '^FAIL' "$out/search_tb.log" >&2 || true
grep '^failures = [0-9]*$' "$out/search_tb.log"

iverilog -g2012 -Wall -s egrix_trim_search_reset_tb -o "$out/reset_tb.vvp" \
    rtl/egrix_trim_search.sv tests/rtl/egrix_trim_search_reset_tb.sv
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
grep '^reset_unknowns = [0-9]*$' "$out/reset_tb.log"
