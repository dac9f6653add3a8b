#!/bin/sh
# Trim search and island search in Icarus: the self-checking testbenches around the pixel model and the behavioural view, then the reset tests
set -eu
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

# RUN
# A compile that warns fails the bench, as an error does.
bench() {
    name=$1
    top=$2
    shift 2
    iverilog -g2012 -Wall -s "$top" -o "$out/$name.vvp" "$@" 2> "$out/$name.compile.log" ||
        { cat "$out/$name.compile.log" >&2; exit 1; }
    if [ -s "$out/$name.compile.log" ]; then
        cat "$out/$name.compile.log" >&2
        echo "$name: the compile warned" >&2
        exit 1
    fi
    vvp -n "$out/$name.vvp" > "$out/$name.log"
}

bench search_tb egrix_trim_search_tb \
    rtl/egrix_trim_search.sv tests/rtl/egrix_pixel_model.sv tests/rtl/egrix_trim_search_tb.sv
bench island_tb egrix_island_search_tb \
    rtl/egrix_trim_search.sv rtl/egrix_island_search.sv tests/rtl/egrix_pixel_model.sv \
    tests/rtl/egrix_island_search_tb.sv
bench reset_tb egrix_trim_search_reset_tb \
    rtl/egrix_trim_search.sv tests/rtl/egrix_trim_search_reset_tb.sv
bench island_reset_tb egrix_island_search_reset_tb \
    rtl/egrix_trim_search.sv rtl/egrix_island_search.sv tests/rtl/egrix_island_search_reset_tb.sv
bench behavioural_tb egrix_behavioural_tb -I behavioural \
    rtl/egrix_trim_search.sv rtl/egrix_island_search.sv behavioural/egrix_channel.sv \
    behavioural/egrix_island.sv tests/rtl/egrix_behavioural_tb.sv

# TOTALS
# Every log must hold its count exactly once, or the bench fails.
total() {
    label=$1
    shift
    awk -v label="$label" '
        $0 ~ "^" label " = [0-9]+$" { sum += $3; seen[FILENAME]++ }
        END {
            for (i = 1; i < ARGC; i++)
                if (seen[ARGV[i]] != 1) {
                    print ARGV[i] ": no single " label " line" > "/dev/stderr"
                    exit 1
                }
            print label " = " sum
        }' "$@"
}

grep -h '^FAIL' "$out/search_tb.log" "$out/island_tb.log" "$out/behavioural_tb.log" >&2 || true
total failures "$out/search_tb.log" "$out/island_tb.log" "$out/behavioural_tb.log"
total reset_unknowns "$out/reset_tb.log" "$out/island_reset_tb.log"

# NOISE
# The share of close decisions made right at 330 injections is printed, with no limit on it.
grep -h '^decided_right_percent = ' "$out/search_tb.log"
