#!/usr/bin/env bash
set -euo pipefail

# The flow itself runs in the build (make logic); this bench times, checks and measures its result.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow/bench}")
orfs=$root/build/flow/orfs
results=$orfs/results/sky130hd/ht_ctrl/base
reports=$orfs/reports/sky130hd/ht_ctrl/base
logs=$orfs/logs/sky130hd/ht_ctrl/base
liberty=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$reports/5_route_drc.rpt" \
            "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || { echo "missing $file, which make logic builds" >&2; exit 1; }
done

# TIMING
cat > "$work/sta.tcl" << 'EOF'
read_liberty $env(STA_LIBERTY)
set_cmd_units -time ns
read_db $env(STA_ODB)
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_SPEF)

set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

set report $env(STA_REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report

# OPEN NETS
# A signal net is open when it lacks exactly one driver, has no load or carries no routed wire.
set open_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set drivers 0
  set loads 0
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} { incr drivers } elseif {[$iterm isInputSignal]} { incr loads }
  }
  foreach bterm [$net getBTerms] {
    if {[$bterm getIoType] eq "INPUT"} { incr drivers } else { incr loads }
  }
  if {$drivers != 1 || $loads == 0 || [$net getWire] eq "NULL"} {
    incr open_nets
  }
}
set channel [open $report a]
puts $channel "open_nets $open_nets"
close $channel

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
EOF

# The slow library sits just past the macro's slow corner (ss, 1.62 V, -20 C) and bounds setup.
# The fast one is the kit's fastest, near the fast corner's 1.98 V, and bounds hold. Cold was
# the worse temperature for both on this design.
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  STA_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib STA_ODB=$results/6_final.odb \
  STA_SDC=$root/flow/constraint.sdc STA_SPEF=$results/6_final.spef STA_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -threads 2 -exit "$work/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; exit 1; }
  if grep -q "^\[ERROR" "$work/sta_$corner.log"; then
    grep "^\[ERROR" "$work/sta_$corner.log" >&2
    exit 1
  fi
done

# ACTIVITY AND POWER
bash "$root/flow/logic_power.sh" "$work"

# FIGURES
python3 "$root/flow/flow_figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antenna "$reports/drt_antennas.log" --power "$work/power_tt.rpt" \
  "$work/timing_ss_n40C_1v60.rpt" "$work/timing_ff_n40C_1v95.rpt"
