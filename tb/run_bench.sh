#!/usr/bin/env bash
# Self-checking bench of the gated counter (Icarus): prints failures = N
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
frequencies=${1:-$root/tb/model_frequencies.txt}
mkdir -p "$work"

[ -s "$frequencies" ] || { echo "Error: no frequency file $frequencies" >&2; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -o "$work/counter_tb.vvp" "$root/tb/gridos_counter_tb.sv" "$root/rtl/gridos_counter.sv"
status=0
vvp -n "$work/counter_tb.vvp" +frequencies="$frequencies" > "$work/counter_tb.log" 2>&1 || status=$?
cat "$work/counter_tb.log"
[ "$status" -eq 0 ] || { echo "Error: the bench stopped with exit code $status" >&2; exit 1; }

grep -Eq '^failures = [0-9]+$' "$work/counter_tb.log" || { echo "Error: the bench printed no failures figure" >&2; exit 1; }
