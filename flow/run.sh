#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
config=${2:-$root/flow/config.mk}
mkdir -p "$work"
work=$(cd "$work" && pwd)
config=$(cd "$(dirname "$config")" && pwd)/$(basename "$config")

# Remove the last run so that no stale report can be read.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES=${FLOW_CORES:-4} finish
