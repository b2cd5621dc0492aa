#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/test_ctrl/base
logs=$work/logs/ihp-sg13g2/test_ctrl/base

# yosys-abc hangs on a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$corner LIBERTY=$flow_home/platforms/ihp-sg13g2/lib/$lib \
    ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/test_ctrl.sdc \
    openroad -no_init -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 || {
      tail -20 "$work/sta_$corner.log"; exit 1; }
  grep -E '^(setup|hold)_slack_' "$work/sta_$corner.log"
done

# router violations after the last iteration
count=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+$') || {
  echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
echo "route_violations = $count"
