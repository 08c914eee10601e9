#!/usr/bin/env python3
"""Linearity, hit order and walk from the linearity deck"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import jonto_measure as measure  # noqa: E402

# Longest time after a charge that belongs to it
WINDOW_S = 450e-9
# Time before each charge used as the baseline of the differential output
BASELINE_S = 20e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"linearity_post: reading {folder}/linearity.dat", file=sys.stderr)
    columns = measure.read_wrdata(os.path.join(folder, "linearity.dat"), required=("vdiff", "tot", "iin"))
    time = columns["time"]

    charges = measure.injected_charges(time, columns["iin"], 1e-8)
    if len(charges) != 6:
        raise measure.MeasureError(f"expected 6 input pulses, found {len(charges)}")

    # Peak of each charge above its own baseline
    starts = [start for _, start in charges] + [float("inf")]
    windows = [(start, min(start + WINDOW_S, following)) for start, following in zip(starts, starts[1:])]
    charges_fc, peaks_mv = [], []
    for (charge, start), (_, stop) in zip(charges, windows):
        baseline = measure.value_at(time, columns["vdiff"], start - BASELINE_S)
        height, _ = measure.peak(time, columns["vdiff"], start, stop, baseline)
        charges_fc.append(charge * 1e15)
        peaks_mv.append(height * 1e3)
        print(f"linearity_post: {charge * 1e15:6.1f} fC peak {height * 1e3:8.2f} mV", file=sys.stderr)

    tot_pulses = measure.pulses(time, columns["tot"], vdd / 2)
    hits = measure.ordered_hits(windows, tot_pulses)

    # Walk of the discriminator between the smallest and largest charge
    walk = []
    for (charge, start), window in zip((charges[0], charges[-1]), (windows[0], windows[-1])):
        rises = [pulse[0] for pulse in tot_pulses if window[0] <= pulse[0] < window[1]]
        if not rises:
            raise measure.MeasureError(f"the {charge * 1e15:.0f} fC pulse gives no time-over-threshold pulse")
        walk.append(rises[0] - start)

    # Third lobe of the 100 fC pulse, after its negative lobe
    last_start, last_stop = windows[-1]
    lobe = measure.third_lobe_pct(time, columns["vdiff"], last_start, last_stop,
                                  measure.value_at(time, columns["vdiff"], last_start - BASELINE_S))
    print(f"linearity_post: third lobe {lobe:.4f} % of the {charges_fc[-1]:.0f} fC peak", file=sys.stderr)

    print(f"max_dev_pct = {measure.max_deviation_pct(charges_fc, peaks_mv):.4g}")
    print(f"ordered_hits = {hits}")
    print(f"walk_ns = {(walk[0] - walk[1]) * 1e9:.4g}")
    print(f"third_lobe_pct = {lobe:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
