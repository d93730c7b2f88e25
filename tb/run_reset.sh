#!/usr/bin/env bash
# Reset test of the gated counter (Icarus): prints unknown_outputs = N
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/counter_reset_tb.vvp" "$root/tb/gridos_counter_reset_tb.sv" "$root/rtl/gridos_counter.sv"
status=0
vvp -n "$work/counter_reset_tb.vvp" > "$work/counter_reset_tb.log" 2>&1 || status=$?
cat "$work/counter_reset_tb.log"
[ "$status" -eq 0 ] || { echo "Error: the reset test stopped with exit code $status" >&2; exit 1; }

grep -Eq '^unknown_outputs = [0-9]+$' "$work/counter_reset_tb.log" || { echo "Error: the reset test printed no unknown_outputs figure" >&2; exit 1; }
