#!/usr/bin/env bash
# Calibration logic flow

set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the work folder}"
: "${FLOW_HOME:=/opt/orfs/flow}"

root=$(pwd)
work=$(realpath -m "$SIGNOFF_DIR")/orfs
log=$work/make.log
reports=$work/reports/ihp-sg13g2/jonto_cal/base
logs=$work/logs/ihp-sg13g2/jonto_cal/base

# Start from an empty work folder, because make does not see changes to the configuration
rm -rf "$work"
mkdir -p "$work"

orfs=(make -C "$FLOW_HOME" -j 1
      DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work"
      NUM_CORES=2)

# Run each stage and stop at the first failure
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! "${orfs[@]}" "$stage" >>"$log" 2>&1; then
    echo "flow: $stage failed, see $log" >&2
    tail -n 20 "$log" >&2
    exit 1
  fi
done

# Read the figures from the final reports
echo "flow: reading reports" >&2
python3 - "$reports/6_corner_slack.rpt" "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'PYTHON'
import json
import math
import sys

slack_path, route_path, drc_path = sys.argv[1:4]
corners = ("slow", "fast")
failed = False


def fail(message):
    global failed
    print(f"flow: {message}", file=sys.stderr)
    failed = True


# Worst slack over both corners
slack = {}
try:
    with open(slack_path) as report:
        for line in report:
            fields = line.split()
            if len(fields) == 3:
                value = float(fields[2])
                if math.isfinite(value):
                    slack[(fields[0], fields[1])] = value
except (OSError, ValueError) as error:
    fail(f"cannot read {slack_path}: {error}")

for check in ("setup", "hold"):
    missing = [corner for corner in corners if (check, corner) not in slack]
    if missing:
        fail(f"no {check} slack for {' '.join(missing)} in {slack_path}")
        continue
    worst = min(slack[(check, corner)] for corner in corners)
    print(f"{check}_slack_ns = {worst:.4f}")

# Detailed-route violations, with the DRC report as a cross-check
try:
    with open(route_path) as metrics:
        count = json.load(metrics)["detailedroute__route__drc_errors"]
    with open(drc_path) as report:
        listed = sum(1 for line in report if line.startswith("violation type:"))
    if not isinstance(count, int) or count < 0:
        fail(f"unreadable violation count {count!r} in {route_path}")
    elif listed != count:
        fail(f"{route_path} gives {count} violations but {drc_path} lists {listed}")
    else:
        print(f"route_violations = {count}")
except (OSError, ValueError, KeyError) as error:
    fail(f"cannot read the violation count: {error}")

sys.exit(1 if failed else 0)
PYTHON
