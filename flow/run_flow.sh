#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?must name the OpenROAD-flow-scripts flow folder}"
work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
timing=$work/timing
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$orfs/results/ihp-sg13g2/tvfc_cal/base
logs=$orfs/logs/ihp-sg13g2/tvfc_cal/base

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Pick one figure out of a log
figure() {
  local value
  value=$(sed -n -E "s/^$2 (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$1" | tail -n 1)
  [ -n "$value" ] || fail "no number for '$2' in $1"
  echo "$value"
}

# Start afresh
rm -rf "$orfs" "$timing"
mkdir -p "$orfs" "$timing"

# Synthesise, place, build the tree and route
echo "flow: synthesis to detailed routing of tvfc_cal in $orfs"
(cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$orfs" NUM_CORES=2 route) > "$orfs/flow.log" 2>&1 \
  || { tail -n 20 "$orfs/flow.log" >&2; fail "the flow stopped, see $orfs/flow.log"; }
[ -s "$results/5_route.odb" ] || fail "the flow wrote no $results/5_route.odb"

# Count what detailed routing left
[ -s "$logs/5_2_route.log" ] || fail "no detailed routing log $logs/5_2_route.log"
violations=$(sed -n -E 's/.*Number of violations = ([0-9]+)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# Extract the routed design
echo "flow: extraction of the routed design"
(cd "$timing" && ROUTED_ODB="$results/5_route.odb" RCX_RULES="$platform/rcx_patterns.rules" \
  ROUTED_SPEF="$timing/tvfc_cal.spef" ROUTED_NETLIST="$timing/tvfc_cal.v" \
  openroad -exit -no_init -no_splash -threads 2 "$root/flow/extract.tcl") > "$timing/extract.log" 2>&1 \
  || { tail -n 20 "$timing/extract.log" >&2; fail "extraction stopped, see $timing/extract.log"; }
cells=$(figure "$timing/extract.log" cells)
area=$(figure "$timing/extract.log" area_um2)

# Time each Liberty corner in a session of its own
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: OpenSTA at the $corner corner"
  log=$timing/sta_$corner.log
  TIMING_LIB=$lib ROUTED_NETLIST="$timing/tvfc_cal.v" ROUTED_SPEF="$timing/tvfc_cal.spef" \
    TVFC_SDC="$root/flow/tvfc_cal.sdc" sta -exit -no_init -no_splash "$root/flow/timing.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "OpenSTA stopped at the $corner corner, see $log"; }
  if grep -q -E '^(Error|Warning)' "$log"; then
    grep -E '^(Error|Warning)' "$log" >&2
    fail "OpenSTA complained at the $corner corner, see $log"
  fi
  slack[setup_$corner]=$(figure "$log" setup_slack)
  slack[hold_$corner]=$(figure "$log" hold_slack)
done

# Report
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
echo "route_violations = $violations"
echo "cells = $cells"
echo "area_um2 = $area"
times > "$timing/times.txt"
tail -n 1 "$timing/times.txt" | awk '{
  split($1, user, /[ms]/); split($2, sys, /[ms]/)
  printf "cpu_min = %.2f\n", (user[1] * 60 + user[2] + sys[1] * 60 + sys[2]) / 60
}'
