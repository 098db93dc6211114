#!/bin/bash
set -u

project=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$project/build/flow}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
results=$work/orfs/results/sky130hd/invslope_ctrl/base
logs=$work/orfs/logs/sky130hd/invslope_ctrl/base
reports=$work/orfs/reports/sky130hd/invslope_ctrl/base

fail() {
  echo "flow.sh: $1" >&2
  exit 1
}

mkdir -p "$work" && cd "$work" || fail "cannot work in $work"
rm -rf orfs sta
mkdir -p sta

# STOCK FLOW
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work/orfs" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" > flow.log 2>&1 || fail "the stock flow stopped, see $work/flow.log"
[ -s "$results/6_final.odb" ] && [ -s "$results/6_final.v" ] || fail "the flow wrote no routed design"

# ROUTE VIOLATIONS
# The detailed router's last count and the antenna check after it, from the flow's metrics (the last
# entry of each); the router's own report must agree.
metric() {
  grep -oE "\"$1\": *[0-9]+" "$logs/5_2_route.json" | tail -n 1 | grep -oE '[0-9]+$'
}
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)
[ -n "$drc" ] && [ -n "$antenna" ] || fail "no route metrics in $logs/5_2_route.json"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed route report"
[ "$(grep -c 'violation type' "$reports/5_route_drc.rpt")" -eq "$drc" ] ||
  fail "the route report and the route metrics disagree"

# GATE-LEVEL RUN
# FUNCTIONAL takes the cells without timing, and UNIT_DELAY puts 1 ns on each flip-flop so that the
# bench's edges never race the netlist's.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s invslope_gate_tb -o sta/gate.vvp \
  "$project/tb/invslope_gate_tb.sv" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$results/6_final.v" > gate.log 2>&1 || fail "the gate-level bench did not compile, see $work/gate.log"
vvp -n sta/gate.vvp +vcd="$work/sta/gate.vcd" >> gate.log 2>&1 || fail "the gate-level bench failed, see $work/gate.log"
grep -q '^gate bench passed' gate.log || fail "the gate-level bench did not finish, see $work/gate.log"

# Standby: EN low and the clock running, after a conversion.
vvp -n sta/gate.vvp +vcd="$work/sta/standby.vcd" +standby > standby.log 2>&1 ||
  fail "the gate-level standby run failed, see $work/standby.log"
grep -q '^gate bench passed' standby.log ||
  fail "the gate-level standby run did not finish, see $work/standby.log"

# TIMING AND POWER
# The standby step is the typical one on the standby run's VCD.
for corner in slow fast typical standby; do
  vcd=$work/sta/gate.vcd
  [ "$corner" = standby ] && vcd=$work/sta/standby.vcd
  (cd sta && STA_CORNER=$corner FLOW_RESULTS=$results STA_VCD=$vcd \
    openroad -exit -no_init -threads 1 "$project/flow/power.tcl") > "sta_$corner.log" 2>&1 ||
    fail "the $corner step stopped, see $work/sta_$corner.log"
done

# The worst of the corners that give a figure; each must give it once.
figure() {
  local values
  values=$(awk -v name="$1" '$1 == name { print $2 }' sta/*.figures)
  [ "$(grep -cE '^-?[0-9]+\.[0-9]+$' <<< "$values")" -eq "$2" ] || return
  sort -g <<< "$values" | head -n 1
}
setup=$(figure setup_slack_ns 2)
hold=$(figure hold_slack_ns 2)
power=$(figure power_uw 1)
standby=$(figure standby_power_uw 1)
[ -n "$setup" ] && [ -n "$hold" ] && [ -n "$power" ] && [ -n "$standby" ] ||
  fail "a figure is missing from $work/sta"

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "power_uw = $power"
echo "standby_power_uw = $standby"
