"""JONTO waveform measurements"""

import math


class MeasureError(Exception):
    """A waveform or report that cannot be measured."""


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        for name, value in zip(names, values):
            if math.isnan(value):
                raise MeasureError(f"{path} line {number}: {name} is not a number")
        time = columns[names[0]]
        if time and values[0] < time[-1]:
            raise MeasureError(f"{path} line {number}: time goes back")
        # Keep the last of two rows at one time, which the logic's event steps can write
        if time and values[0] == time[-1]:
            for name in names:
                columns[name].pop()
        for name, value in zip(names, values):
            columns[name].append(value)

    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path} holds no waveform")
    for name in required:
        if name not in columns:
            raise MeasureError(f"{path} has no column {name}")
    return columns


def crossings(time, values, level, direction):
    """Interpolated times where values cross level; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction}")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before > level >= after
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pulses(time, values, level):
    """Pulses above level as (start, end) pairs; a pulse still high at the end has end None."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    found = []
    for start in rises:
        end = next((fall for fall in falls if fall > start), None)
        found.append((start, end))
    return found


def peak(time, values, start, stop, baseline=0.0):
    """Largest value above baseline in [start, stop) and its time."""
    best_value, best_time = None, None
    for moment, value in zip(time, values):
        if start <= moment < stop and (best_value is None or value > best_value):
            best_value, best_time = value, moment
    if best_value is None:
        raise MeasureError(f"no samples between {start} and {stop}")
    return best_value - baseline, best_time


def third_lobe_pct(time, values, start, stop, baseline):
    """Largest rise above baseline after the negative lobe of a bipolar pulse, in % of its peak."""
    height, peak_time = peak(time, values, start, stop, baseline)
    if height <= 0:
        raise MeasureError(f"no positive peak between {start} and {stop}")
    depth, trough_time = peak(time, [-value for value in values], peak_time, stop, -baseline)
    if depth <= 0:
        raise MeasureError(f"no negative lobe after the peak at {peak_time}")
    lobe, _ = peak(time, values, trough_time, stop, baseline)
    return lobe / height * 100


def value_at(time, values, moment):
    """Linear interpolation of values at moment."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment} lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def line_fit(xs, ys):
    """Least-squares straight line; returns (slope, intercept)."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line fit needs two or more points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line fit needs distinct x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def max_deviation_pct(charges, peaks):
    """Largest deviation of peaks from their straight-line fit, in % of the largest charge's peak."""
    slope, intercept = line_fit(charges, peaks)
    full_scale = peaks[charges.index(max(charges))]
    if full_scale <= 0:
        raise MeasureError("the largest charge gives no positive peak")
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(charges, peaks))
    return 100.0 * worst / full_scale


def injected_charges(time, current, threshold):
    """Charge and start time of each input current pulse (current above threshold)."""
    found = []
    inside = False
    charge = 0.0
    start = None
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        average = 0.5 * (current[index] + current[index - 1])
        active = max(abs(current[index]), abs(current[index - 1])) > threshold
        if active and not inside:
            inside, charge, start = True, 0.0, time[index - 1]
        if inside:
            charge += average * step
            if not active:
                found.append((abs(charge), start))
                inside = False
    if inside:
        raise MeasureError("an input pulse runs past the end of the waveform")
    return found


def ordered_hits(windows, tot_pulses):
    """Count windows holding exactly one complete pulse, each wider than the one before."""
    hits = 0
    previous_width = 0.0
    for start, stop in windows:
        inside = [pulse for pulse in tot_pulses if start <= pulse[0] < stop]
        if len(inside) != 1 or inside[0][1] is None or inside[0][1] > stop:
            previous_width = math.inf
            continue
        width = inside[0][1] - inside[0][0]
        if width > previous_width:
            hits += 1
        previous_width = width
    return hits


def rank_worst(offsets):
    """Seeds ordered from the largest offset magnitude down; offsets maps seed to value."""
    if not offsets:
        raise MeasureError("no offsets to rank")
    return sorted(offsets, key=lambda seed: (-abs(offsets[seed]), seed))


def release_and_done(time, rst_n, done, level):
    """Times of the one reset release and the one rise of done after it."""
    releases = crossings(time, rst_n, level, "rise")
    if len(releases) != 1:
        raise MeasureError(f"expected one reset release, found {len(releases)}")
    dones = crossings(time, done, level, "rise")
    if len(dones) != 1:
        raise MeasureError(f"expected one rise of done, found {len(dones)}")
    if dones[0] < releases[0]:
        raise MeasureError("done rose before the reset release")
    return releases[0], dones[0]


def time_average(time, values, start, stop):
    """Trapezoidal mean of values over [start, stop]."""
    samples = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(samples) < 2:
        raise MeasureError("too few samples in an averaging window")
    area = sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(samples, samples[1:]))
    return area / (samples[-1][0] - samples[0][0])
