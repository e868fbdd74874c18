#!/usr/bin/env bash
# Phase accumulator layout flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

# the flow's own make, on two cores, with its work under build/flow
orfs() {
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}
setting() {
  local value
  value=$(orfs -s "print-$1" | sed -n "s/^$1: *//p")
  [ -n "$value" ] || { echo "run.sh: the flow has no $1" >&2; return 1; }
  echo "$value"
}
fail() {
  tail -n 30 "$1" >&2
  echo "run.sh: $2, see $1" >&2
  exit 1
}

# the logs beside the bench's own when signoff runs it, whatever the outcome
keep_logs() {
  if [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ]; then
    cp -f "$work/flow.log" "$work/measure.log" "$SIGNOFF_DIR/" 2>/dev/null || true
  fi
}
trap keep_logs EXIT

# a fresh run from synthesis to the final database
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log" "$work/measure.log"
mkdir -p "$work"
start=$SECONDS
orfs finish > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow failed"
echo "flow: $((SECONDS - start)) s, log in $work/flow.log"

# slack, violations, cells and die from the final database
RESULTS_DIR=$(setting RESULTS_DIR)
REPORTS_DIR=$(setting REPORTS_DIR)
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)
PORT_SDC=$(setting PORT_SDC)
export RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES PORT_SDC
openroad -no_init -no_splash -exit "$root/flow/measure.tcl" > "$work/measure.log" 2>&1 \
  || fail "$work/measure.log" "the measurement failed"
grep -E '^[a-z0-9_]+ = ' "$work/measure.log" || true

# each figure that the specification reads
for name in setup_slack_ns hold_slack_ns violations; do
  grep -qE "^$name = -?[0-9]" "$work/measure.log" || fail "$work/measure.log" "no figure $name"
done
