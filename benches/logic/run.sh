#!/usr/bin/env bash
# Runs both logic testbenches of ht_ctrl in Icarus and prints their summed failures and reset_unknown.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

count() {
  local values
  values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || { echo "$2 holds no single count of $1" >&2; return 1; }
  echo "$values"
}

# SYSTEMVERILOG BENCH
iverilog -g2012 -Wall -o "$work/ht_ctrl_tb.vvp" "$root/benches/logic/ht_ctrl_tb.sv" "$root/rtl/ht_ctrl.sv" 2> "$work/iverilog.log" \
  || { cat "$work/iverilog.log"; exit 1; }
vvp -n "$work/ht_ctrl_tb.vvp" > "$work/vvp.log" || { cat "$work/vvp.log"; exit 1; }
grep -v -e '^failures = ' -e '^reset_unknown = ' "$work/vvp.log" || true
sv_failures=$(count failures "$work/vvp.log")
reset_unknown=$(count reset_unknown "$work/vvp.log")

# COCOTB BENCH
# Only the failed checks and the closing lines of the cocotb log are repeated here.
python3 "$root/benches/logic/run_cocotb.py" > "$work/cocotb.log" 2>&1 || { tail -40 "$work/cocotb.log"; exit 1; }
grep -e 'check failed' -e 'Traceback' -e '^cocotb tests run' "$work/cocotb.log" || true
cocotb_failures=$(count failures "$work/cocotb.log")

echo "failures = $((sv_failures + cocotb_failures))"
echo "reset_unknown = $reset_unknown"
