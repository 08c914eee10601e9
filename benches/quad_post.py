#!/usr/bin/env python3
"""Hits, crosstalk and overload pulses from the four-channel deck"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import jonto_measure as measure  # noqa: E402

CHANNELS = 4
# Time after each charge in which its pulse must come and end
WINDOW_S = 600e-9
# Idle current window before the first charge
IDLE_S = 200e-9
# Charges at least this large are overloads
OVERLOAD_C = 1e-12
# Share of the aggressor's peak within which its baseline counts as back
SETTLED_SHARE = 0.01


def settled_from(time, deviation, start, stop, limit):
    """First moment after start from which deviation stays within limit until stop."""
    moment = None
    for t, value in zip(time, deviation):
        if t < start or t > stop:
            continue
        if abs(value) > limit:
            moment = None
        elif moment is None:
            moment = t
    return moment


def largest_excursion(time, values, start, stop, baseline):
    inside = [abs(v - baseline) for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise measure.MeasureError("no samples in the crosstalk window")
    return max(inside)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"quad_post: reading {folder}/quad.dat", file=sys.stderr)
    names = ["rst_n", "done", "idd_a", "idd_o"]
    for channel in range(CHANNELS):
        names += [f"vod{channel}", f"vd{channel}", f"iin{channel}"]
    columns = measure.read_wrdata(os.path.join(folder, "quad.dat"), required=names)
    time = columns["time"]

    # Find the reset release and done
    release, done_time = measure.release_and_done(time, columns["rst_n"], columns["done"], vdd / 2)

    # Collect every channel's charges and SLVS pulses
    charges = {channel: measure.injected_charges(time, columns[f"iin{channel}"], 1e-8) for channel in range(CHANNELS)}
    pulses = {channel: [p for p in measure.pulses(time, columns[f"vod{channel}"], 0.0) if p[0] >= done_time]
              for channel in range(CHANNELS)}
    events = sorted({start for found in charges.values() for _, start in found})
    if not events or events[0] < done_time + IDLE_S:
        raise measure.MeasureError("the first charge must come at least the idle window after done")
    overloads = [(channel, start) for channel, found in charges.items() for charge, start in found if charge >= OVERLOAD_C]
    if len(overloads) != 1:
        raise measure.MeasureError(f"expected one overload charge, found {len(overloads)}")
    overload_channel, overload_time = overloads[0]

    def next_event(moment):
        return next((event for event in events if event > moment), float("inf"))

    # Count channels whose own charges each give one complete pulse before the overload, and no other
    hits = 0
    for channel in range(CHANNELS):
        own = [(charge, start) for charge, start in charges[channel] if start < overload_time]
        windows = [(start, min(start + WINDOW_S, next_event(start))) for _, start in own]
        good = bool(own)
        for (charge, _), (start, stop) in zip(own, windows):
            inside = [p for p in pulses[channel] if start <= p[0] < stop]
            complete = len(inside) == 1 and inside[0][1] is not None and inside[0][1] < stop
            good = good and complete
            print(f"quad_post: channel {channel}, {charge * 1e15:6.1f} fC gives {len(inside)} pulse(s)", file=sys.stderr)
        stray = [p for p in pulses[channel] if p[0] < overload_time and not any(start <= p[0] < stop for start, stop in windows)]
        if stray:
            print(f"quad_post: channel {channel} gives {len(stray)} pulse(s) with no charge of its own", file=sys.stderr)
        hits += int(good and not stray)

    # Measure crosstalk of the first hit until the aggressor's pulse has ended and its baseline is back
    first = events[0]
    aggressors = [channel for channel in range(CHANNELS) if any(start == first for _, start in charges[channel])]
    if len(aggressors) != 1:
        raise measure.MeasureError("the first charge must come on one channel alone")
    aggressor = aggressors[0]
    horizon = next_event(first)
    if horizon == float("inf"):
        raise measure.MeasureError("the first hit needs a later charge that bounds its window")
    baselines = {channel: measure.value_at(time, columns[f"vd{channel}"], first - 10e-9) for channel in range(CHANNELS)}
    aggressor_top = largest_excursion(time, columns[f"vd{aggressor}"], first, horizon, baselines[aggressor])
    ended = [p[1] for p in pulses[aggressor] if first <= p[0] < horizon and p[1] is not None and p[1] < horizon]
    if len(ended) != 1:
        raise measure.MeasureError("the aggressor's pulse does not end before the next charge")
    deviation = [v - baselines[aggressor] for v in columns[f"vd{aggressor}"]]
    back = settled_from(time, deviation, ended[0], horizon - 10e-9, SETTLED_SHARE * aggressor_top)
    if back is None:
        raise measure.MeasureError("the aggressor's baseline is not back before the next charge")
    victims = [channel for channel in range(CHANNELS) if channel != aggressor]
    excursions = {channel: largest_excursion(time, columns[f"vd{channel}"], first, back, baselines[channel]) for channel in victims}
    worst = max(victims, key=lambda channel: (excursions[channel], -channel))
    print(f"quad_post: aggressor channel {aggressor} peaks at {aggressor_top * 1e3:.2f} mV, baseline back "
          f"{(back - first) * 1e9:.0f} ns after the hit; worst victim channel {worst} "
          f"{excursions[worst] * 1e3:.3f} mV", file=sys.stderr)

    # Count pulses on the other channels after the overload
    false_pulses = sum(len([p for p in pulses[channel] if p[0] >= overload_time]) for channel in range(CHANNELS) if channel != overload_channel)

    # Average the supply currents before the first charge
    idle_end = first - 20e-9
    idd_a = abs(measure.time_average(time, columns["idd_a"], idle_end - IDLE_S, idle_end))
    idd_o = abs(measure.time_average(time, columns["idd_o"], idle_end - IDLE_S, idle_end))

    print(f"done_us = {(done_time - release) * 1e6:.4g}")
    print(f"hits = {hits}")
    print(f"crosstalk_pct = {100 * excursions[worst] / aggressor_top:.4g}")
    print(f"overload_false_pulses = {false_pulses}")
    print(f"idd_a_ma = {idd_a * 1e3:.4g}")
    print(f"idd_o_ma = {idd_o * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"quad_post: {error}", file=sys.stderr)
        sys.exit(1)
