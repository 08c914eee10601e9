#!/usr/bin/env python3
"""Start-up time, hits and idle current from the channel deck"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import jonto_measure as measure  # noqa: E402

# Time after each charge in which its pulse must come and end
WINDOW_S = 600e-9
# Idle current window before the first charge
IDLE_S = 200e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"channel_post: reading {folder}/channel.dat", file=sys.stderr)
    columns = measure.read_wrdata(os.path.join(folder, "channel.dat"), required=("rst_n", "done", "tot", "iin", "idd"))
    time = columns["time"]

    release, done_time = measure.release_and_done(time, columns["rst_n"], columns["done"], vdd / 2)

    charges = measure.injected_charges(time, columns["iin"], 1e-8)
    if not charges or charges[0][1] < done_time + IDLE_S:
        raise measure.MeasureError("the first charge must come at least the idle window after done")

    # Count charges that give exactly one complete pulse before the next charge
    tot_pulses = measure.pulses(time, columns["tot"], vdd / 2)
    starts = [start for _, start in charges] + [float("inf")]
    windows = [(start, min(start + WINDOW_S, following)) for start, following in zip(starts, starts[1:])]
    hits = 0
    for (charge, _), (start, stop) in zip(charges, windows):
        inside = [pulse for pulse in tot_pulses if start <= pulse[0] < stop]
        complete = len(inside) == 1 and inside[0][1] is not None and inside[0][1] < stop
        hits += int(complete)
        print(f"channel_post: {charge * 1e15:6.1f} fC gives {len(inside)} pulse(s)", file=sys.stderr)
    stray = [pulse for pulse in tot_pulses if pulse[0] >= done_time and not any(start <= pulse[0] < stop for start, stop in windows)]
    if stray:
        print(f"channel_post: {len(stray)} pulse(s) after done with no charge", file=sys.stderr)
        hits -= len(stray)

    # Average the idle supply current over the window before the first charge
    idle_end = charges[0][1] - 20e-9
    idle_start = idle_end - IDLE_S
    idle = abs(measure.time_average(time, columns["idd"], idle_start, idle_end))

    print(f"done_us = {(done_time - release) * 1e6:.4g}")
    print(f"hits = {hits}")
    print(f"idd_ma = {idle * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
