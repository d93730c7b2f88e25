#!/usr/bin/env bash
# Structural check of the gated counter's clock-domain crossings (Yosys, tb/cdc_check.py): prints unsynchronised = N
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/cdc}
source=${1:-$root/rtl/gridos_counter.sv}
top=${2:-gridos_counter}
mkdir -p "$work"

[ -s "$source" ] || { echo "Error: no RTL file $source" >&2; exit 1; }
# abc is not run, but Yosys still wants a short TMPDIR on these machines
export TMPDIR=/tmp
rm -f "$work/cdc_netlist.json"
status=0
yosys -q -l "$work/cdc_yosys.log" \
  -p "read_slang $source; hierarchy -top $top; proc; flatten; opt; opt_dff; write_json $work/cdc_netlist.json" \
  > /dev/null 2>&1 || status=$?
[ "$status" -eq 0 ] || { tail -n 20 "$work/cdc_yosys.log" >&2; echo "Error: Yosys stopped with exit code $status on $source" >&2; exit 1; }

python3 "$root/tb/cdc_check.py" "$work/cdc_netlist.json" --top "$top" | tee "$work/cdc.log"
grep -Eq '^unsynchronised = [0-9]+$' "$work/cdc.log" || { echo "Error: the check printed no unsynchronised figure" >&2; exit 1; }
