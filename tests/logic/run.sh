#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

# run one testbench and pass on its figure line
run() {
  local bench=$1 figure=$2
  shift 2
  iverilog -g2012 -o "$out/$bench.vvp" "$@" || { echo "$bench does not compile" >&2; exit 1; }
  vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || {
    tail -20 "$out/$bench.log"; echo "$bench did not run to its end" >&2; exit 1; }
  grep -E '^(FAIL|UNKNOWN|checks:)' "$out/$bench.log" | head -40 || true
  grep -qE "^$figure = [0-9]+$" "$out/$bench.log" || {
    tail -20 "$out/$bench.log"; echo "$bench printed no $figure" >&2; exit 1; }
  grep -E "^$figure = " "$out/$bench.log"
}

run test_ctrl_tb failures rtl/test_ctrl.sv tests/logic/tester_view.sv tests/logic/test_ctrl_tb.sv
run test_ctrl_reset_tb unknown_outputs rtl/test_ctrl.sv tests/logic/test_ctrl_reset_tb.sv
