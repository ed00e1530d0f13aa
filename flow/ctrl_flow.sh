#!/bin/bash
# Controller flow run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Print the figures from the measure logs and the router's metrics
print_figures() {
  local work=$1 setup_slow setup_fast hold_slow hold_fast power violations
  setup_slow=$(figure setup_slack_slow_ns "$work/measure_slow.log") || return 1
  setup_fast=$(figure setup_slack_fast_ns "$work/measure_fast.log") || return 1
  hold_slow=$(figure hold_slack_slow_ns "$work/measure_slow.log") || return 1
  hold_fast=$(figure hold_slack_fast_ns "$work/measure_fast.log") || return 1
  power=$(figure power_typical_uw "$work/measure_typical.log") || return 1
  violations=$(python3 -c "import json,sys; print(int(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors']))" \
    "$work/logs/sky130hd/ctrl/base/5_2_route.json") || { echo "ctrl_flow: no router count" >&2; return 1; }

  echo "setup_slack_slow_ns = $setup_slow"
  echo "setup_slack_fast_ns = $setup_fast"
  echo "hold_slack_slow_ns = $hold_slow"
  echo "hold_slack_fast_ns = $hold_fast"
  python3 -c "import sys; print('setup_slack_ns = %s' % min(sys.argv[1:3], key=float)); print('hold_slack_ns = %s' % min(sys.argv[3:5], key=float))" \
    "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"
  echo "route_violations = $violations"
  echo "power_uw = $power"
}

# Read one figure line
figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2" 2>/dev/null | tail -1)
  test -n "$value" || { echo "ctrl_flow: no $1 in $2" >&2; return 1; }
  echo "$value"
}

if [ "${1:-}" = "--figures" ]; then
  print_figures "$2"
  exit
fi
mkdir -p "$work"

# Keep ctrl_time's timing cells as in cells/ctrl_time.spice
# The input latches stay free, so that hold repair can place delay cells ahead of them.
cat > "$work/keep_cells.tcl" <<'TCL'
foreach cell [get_cells -hierarchical u_time.*] {
  if {![string match {u_time.u_lat_[ad]*} [get_full_name $cell]]} { set_dont_touch $cell }
}
TCL

# Build no clock tree
# TritonCTS here crashes on a clock inverter whose net has no input pin (u_drv_wpre, which
# drives the WPRE_B port alone). The CLK pin drives six cells, so its net is left to the
# resizer and timed with propagated clocks on the routed wires.
cat > "$work/no_tree.tcl" <<'TCL'
rename clock_tree_synthesis {}
proc clock_tree_synthesis {args} { puts "ctrl_flow: no clock tree built" }
TCL

# Repair hold ahead of the latches
# The latches borrow, so their D pins show a setup slack of exactly zero, and the resizer
# would add no hold delay there. Setup is judged further on, at AL and DL.
cat > "$work/post_tree.tcl" <<'TCL'
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose
detailed_placement
TCL

echo "ctrl_flow: ORFS in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PRE_FLOORPLAN_TCL="$work/keep_cells.tcl" PRE_CTS_TCL="$work/no_tree.tcl" \
  POST_CTS_TCL="$work/post_tree.tcl" NUM_CORES=1 > "$work/orfs.log" 2>&1 || {
  tail -30 "$work/orfs.log"; echo "ctrl_flow: the flow failed"; exit 1; }
echo "ctrl_flow: flow done in $(( $(date +%s) - start )) s"

# Time and measure the routed design
results=$work/results/sky130hd/ctrl/base
for file in 6_final.odb 6_final.spef; do
  test -s "$results/$file" || { echo "ctrl_flow: $results/$file is missing"; exit 1; }
done
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
platform=$flow_home/platforms/sky130hd

# Load one Liberty at a time, so that no corner borrows another's latency
measure() {
  local corner=$1 liberty=$2
  cat > "$work/measure_$corner.tcl" <<TCL
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -format end -group_path_count 3
report_checks -path_delay min
report_checks -path_delay max
puts "setup_slack_${corner}_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_${corner}_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# Pins toggle at random, half the cycles
set_power_activity -input -activity 0.5 -duty 0.5
report_power
puts "power_${corner}_uw = [format %.3f [expr {[lindex [sta::design_power [sta::parse_scene {}]] 3] * 1e6}]]"
TCL
  openroad -no_init -exit "$work/measure_$corner.tcl" > "$work/measure_$corner.log" 2>&1 || {
    tail -20 "$work/measure_$corner.log"; echo "ctrl_flow: timing at $corner failed"; exit 1; }
}
measure slow "${lib}__ss_n40C_1v60.lib"
measure fast "${lib}__ff_n40C_1v95.lib"
measure typical "${lib}__tt_025C_1v80.lib"
echo "ctrl_flow: reports in $work/measure_*.log"

print_figures "$work"
echo "ctrl_flow: done in $(( $(date +%s) - start )) s"
