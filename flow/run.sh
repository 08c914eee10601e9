#!/usr/bin/env bash
# Calibration logic flow

set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the work folder}"
: "${FLOW_HOME:=/opt/orfs/flow}"

root=$(pwd)
work=$(realpath -m "$SIGNOFF_DIR")/orfs

# Start from an empty work folder, because make does not see changes to the configuration
rm -rf "$work"
mkdir -p "$work"

# Run one design up to the final report and read its figures
# One make call takes the design through every stage. It stops at the final report, because
# the figures need neither the merged GDS nor the final netlist. NUM_CORES is 1, because a
# second thread raised the CPU time by about a tenth and left the results unchanged.
route() {
  local design=$1 config=$2 prefix=$3
  local log=$work/$design.log
  local reports=$work/reports/ihp-sg13g2/$design/base
  local logs=$work/logs/ihp-sg13g2/$design/base

  echo "flow: $design from synthesis to the final report" >&2
  if ! make -C "$FLOW_HOME" -j 1 \
      DESIGN_CONFIG="$root/flow/$config" \
      WORK_HOME="$work" \
      NUM_CORES=1 \
      "$logs/6_report.log" >"$log" 2>&1; then
    echo "flow: $design failed, see $log" >&2
    tail -n 20 "$log" >&2
    exit 1
  fi

  echo "flow: reading the reports of $design" >&2
  python3 "$root/flow/read_reports.py" "$design" "$prefix" "$reports/6_corner_slack.rpt" \
    "$logs/5_2_route.json" "$reports/5_route_drc.rpt"
}

route jonto_cal config.mk ""
route jonto_quad_cal quad_config.mk quad_
