#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:?usage: logic_power.sh FOLDER}")
results=$root/build/flow/orfs/results/sky130hd/ht_ctrl/base
liberty=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v"; do
  [ -f "$file" ] || { echo "missing $file, which make logic builds" >&2; exit 1; }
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
