#!/usr/bin/env python3
"""Routed logic figures from the flow's reports"""

import json
import math
import sys

design, prefix, slack_path, route_path, drc_path = sys.argv[1:6]
corners = ("slow", "fast")
checks = ("setup", "hold")
failed = False


def fail(message):
    global failed
    print(f"flow: {message}", file=sys.stderr)
    failed = True


# Worst slack over both corners
slack = {}
try:
    with open(slack_path) as report:
        for number, line in enumerate(report, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 or fields[0] not in checks or fields[1] not in corners:
                fail(f"unreadable line {number} in {slack_path}: {line.strip()}")
                continue
            value = float(fields[2])
            key = (fields[0], fields[1])
            if not math.isfinite(value):
                fail(f"{fields[0]} slack {fields[2]} at {fields[1]} in {slack_path}")
            elif key in slack:
                fail(f"{fields[0]} slack at {fields[1]} given twice in {slack_path}")
            else:
                slack[key] = value
except (OSError, ValueError) as error:
    fail(f"cannot read {slack_path}: {error}")

for check in checks:
    missing = [corner for corner in corners if (check, corner) not in slack]
    if missing:
        fail(f"no {check} slack for {' '.join(missing)} in {slack_path}")
        continue
    for corner in corners:
        print(f"flow: {design} {check} slack at {corner} {slack[(check, corner)]:.4f} ns", file=sys.stderr)
    worst = min(slack[(check, corner)] for corner in corners)
    print(f"{prefix}{check}_slack_ns = {worst:.4f}")

# Detailed-route violations, with the DRC report as a cross-check
try:
    with open(route_path) as metrics:
        count = json.load(metrics)["detailedroute__route__drc_errors"]
    with open(drc_path) as report:
        listed = sum(1 for line in report if line.startswith("violation type:"))
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        fail(f"unreadable violation count {count!r} in {route_path}")
    elif listed != count:
        fail(f"{route_path} gives {count} violations but {drc_path} lists {listed}")
    else:
        print(f"{prefix}route_violations = {count}")
except (OSError, ValueError, KeyError) as error:
    fail(f"cannot read the violation count: {error}")

sys.exit(1 if failed else 0)
