#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
orfs=$(realpath -m "${1:?usage: build.sh FOLDER}")
results=$orfs/results/sky130hd/ht_ctrl/base
reports=$orfs/reports/sky130hd/ht_ctrl/base
logs=$orfs/logs/sky130hd/ht_ctrl/base
: "${FLOW_HOME:?FLOW_HOME is not set}"

# FLOW
# Yosys and KLayout keep state under HOME, so the tools get their own inside the work folder.
rm -rf "$orfs"
mkdir -p "$orfs/home"
if ! HOME=$orfs/home make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" > "$orfs/flow.log" 2>&1; then
  tail -n 30 "$orfs/flow.log" >&2
  echo "the flow failed, see $orfs/flow.log" >&2
  exit 1
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$reports/5_route_drc.rpt" \
            "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done
