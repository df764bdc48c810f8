#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  ORFS flow of sar_ctrl from scratch and its figures
# ---------------------------------------------------------------------------
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

work=$root/build/flow
reports=$work/reports/sky130hd/sar_ctrl/base
log=$work/flow.log

fail() {
  echo "run.sh: $1" >&2
  exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not installed"
done

orfs() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@") >> "$log" 2>&1
}

# Flow from scratch
rm -rf "$work"
mkdir -p "$work"
if ! orfs finish; then
  tail -n 30 "$log" >&2
  fail "the flow failed, see $log"
fi

# Corner figures of the routed design, one session a corner
CORNER_REPORT=$reports/6_corners.rpt
export CORNER_REPORT
for corner in slow fast; do
  REPORT_CORNER=$corner
  export REPORT_CORNER
  if ! orfs run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="6_corner_$corner"; then
    tail -n 30 "$log" >&2
    fail "the $corner corner report failed, see $log"
  fi
done

python3 flow/figures.py "$CORNER_REPORT" "$reports/5_route_drc.rpt"
