#!/usr/bin/env bash
# Runs the self-checking logic testbench in Icarus and prints failures and reset_unknown.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/ht_ctrl_tb.vvp" "$root/benches/logic/ht_ctrl_tb.sv" "$root/rtl/ht_ctrl.sv" 2> "$work/iverilog.log" \
  || { cat "$work/iverilog.log"; exit 1; }
vvp -n "$work/ht_ctrl_tb.vvp" | tee "$work/vvp.log"
grep -q '^failures = [0-9]' "$work/vvp.log" && grep -q '^reset_unknown = [0-9]' "$work/vvp.log"
