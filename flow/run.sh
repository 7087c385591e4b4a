#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
results=$orfs/results/sky130hd/ht_ctrl/base
reports=$orfs/reports/sky130hd/ht_ctrl/base
logs=$orfs/logs/sky130hd/ht_ctrl/base
liberty=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

# FLOW
# Yosys and KLayout keep state under HOME, so the tools get their own inside the work folder.
rm -rf "$orfs"
mkdir -p "$orfs/home"
export HOME=$orfs/home
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$reports/5_route_drc.rpt" \
            "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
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

# ACTIVITY
# The routed netlist runs the power pattern after reset and calibration, and only the measured
# searches are dumped. The cell models are the functional ones, so glitches are not counted.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
python3 "$root/flow/power_stimulus.py" "$work/power_stimulus.hex"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/power_tb.vvp" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$results/6_final.v" "$root/flow/ht_ctrl_power_tb.sv" > "$work/power_iverilog.log" 2>&1 \
  || { tail -n 20 "$work/power_iverilog.log" >&2; exit 1; }
rm -f "$work/ht_ctrl_power.vcd"
vvp -n "$work/power_tb.vvp" +stimulus="$work/power_stimulus.hex" +vcd="$work/ht_ctrl_power.vcd" \
  > "$work/power_vvp.log" 2>&1 || { tail -n 20 "$work/power_vvp.log" >&2; exit 1; }

# POWER
cat > "$work/power.tcl" << 'EOF'
read_liberty $env(STA_LIBERTY)
read_db $env(STA_ODB)
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_SPEF)
read_vcd -scope ht_ctrl_power_tb/dut $env(STA_VCD)

# KEY PATH
# Every bit of the measured keys changes, so a key_i driver without activity from the dump means
# the window missed the searches.
set ports [get_ports key_i*]
set idle 0
foreach port $ports {
  set driver [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
  if {[llength $driver] != 1} {
    incr idle
    continue
  }
  lassign [get_property $driver activity] density duty origin
  if {$origin ne "vcd" || $density <= 0} {
    incr idle
  }
}
if {[llength $ports] != 16 || $idle != 0} {
  error "$idle of [llength $ports] key_i bits show no activity from the dump"
}

set report $env(STA_REPORT)
report_activity_annotation -report_unannotated > $report
report_power -digits 4 >> $report
EOF
STA_LIBERTY=$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib STA_ODB=$results/6_final.odb STA_SDC=$root/flow/constraint.sdc \
STA_SPEF=$results/6_final.spef STA_VCD=$work/ht_ctrl_power.vcd STA_REPORT=$work/power_tt.rpt \
  openroad -no_init -threads 2 -exit "$work/power.tcl" > "$work/power_tt.log" 2>&1 \
  || { tail -n 20 "$work/power_tt.log" >&2; exit 1; }
if grep -q -e "^\[ERROR" -e "^\[WARNING" "$work/power_tt.log"; then
  grep -e "^\[ERROR" -e "^\[WARNING" "$work/power_tt.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/flow/flow_figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antenna "$reports/drt_antennas.log" --power "$work/power_tt.rpt" \
  "$work/timing_ss_n40C_1v60.rpt" "$work/timing_ff_n40C_1v95.rpt"
