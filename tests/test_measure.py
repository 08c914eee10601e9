"""Tests of the waveform measurements"""

import os
import sys

import pytest
from helpers import triangle

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import jonto_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# Line fit and linearity

def test_line_fit_recovers_slope_and_intercept():
    slope, intercept = measure.line_fit([1, 2, 3, 4], [5, 7, 9, 11])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(3.0)


def test_deviation_of_a_straight_line_is_zero():
    charges = [5, 10, 20, 40, 70, 100]
    peaks = [4.0 * q for q in charges]
    assert measure.max_deviation_pct(charges, peaks) == pytest.approx(0.0, abs=1e-9)


def test_deviation_of_a_bent_peak_is_its_share_of_full_scale():
    charges = [0, 1, 2, 3, 4]
    peaks = [0.0, 1.0, 2.0, 3.0, 4.0]
    peaks[2] += 0.4
    slope, intercept = measure.line_fit(charges, peaks)
    expected = max(abs(y - (slope * x + intercept)) for x, y in zip(charges, peaks)) / peaks[4] * 100
    assert measure.max_deviation_pct(charges, peaks) == pytest.approx(expected)
    assert 5.0 < expected < 8.0


def test_deviation_uses_the_largest_charge_as_full_scale_in_any_order():
    charges = [100, 5, 40]
    peaks = [400.0, 20.0, 170.0]
    forward = measure.max_deviation_pct(charges, peaks)
    backward = measure.max_deviation_pct(charges[::-1], peaks[::-1])
    assert forward == pytest.approx(backward)
    slope, intercept = measure.line_fit(charges, peaks)
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(charges, peaks))
    assert forward == pytest.approx(100 * worst / 400.0)


def test_line_fit_refuses_one_point():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1], [2])


# Crossings and pulses

def test_rising_and_falling_crossings_are_interpolated():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert measure.crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, values, 0.25, "fall") == pytest.approx([2.75])


def test_pulse_edges_are_not_swapped():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.2, 1.2, 0.0, 0.0, 1.2]
    found = measure.pulses(time, values, 0.6)
    assert found[0] == pytest.approx((0.5, 2.5))
    assert found[1][1] is None


def test_peak_returns_height_above_baseline_and_time():
    time = [i * 1e-9 for i in range(100)]
    values = [triangle(t, 10e-9, 5e-9, 20e-9, 0.08) + 0.01 for t in time]
    height, moment = measure.peak(time, values, 0, 1e-7, baseline=0.01)
    assert height == pytest.approx(0.08)
    assert moment == pytest.approx(15e-9)


def bipolar(time, lobe):
    return [triangle(t, 10, 10, 20, 4.0) + triangle(t, 40, 10, 20, -2.0) + triangle(t, 70, 20, 40, lobe) + 0.5 for t in time]


def test_third_lobe_is_its_share_of_the_peak():
    time = [0.5 * index for index in range(400)]
    assert measure.third_lobe_pct(time, bipolar(time, 0.02), 5, 199, 0.5) == pytest.approx(0.5)
    assert measure.third_lobe_pct(time, bipolar(time, 0.08), 5, 199, 0.5) == pytest.approx(2.0)


def test_third_lobe_below_the_baseline_is_negative():
    time = [0.5 * index for index in range(400)]
    values = [value - (0.04 if t >= 60 else 0.0) for t, value in zip(time, bipolar(time, 0.0))]
    assert measure.third_lobe_pct(time, values, 5, 199, 0.5) == pytest.approx(-1.0)


def test_third_lobe_of_a_unipolar_pulse_fails():
    time = [0.5 * index for index in range(400)]
    values = [triangle(t, 10, 10, 20, 4.0) for t in time]
    with pytest.raises(measure.MeasureError):
        measure.third_lobe_pct(time, values, 5, 199, 0.0)


def test_unknown_direction_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# Input charge

def test_injected_charge_of_a_triangle():
    step = 0.1e-9
    time = [i * step for i in range(2000)]
    current = [triangle(t, 20e-9, 1e-9, 4e-9, 8e-6) + triangle(t, 120e-9, 1e-9, 4e-9, 40e-6) for t in time]
    found = measure.injected_charges(time, current, 1e-7)
    assert [charge for charge, _ in found] == pytest.approx([20e-15, 100e-15], rel=0.02)
    assert [start for _, start in found] == pytest.approx([20e-9, 120e-9], abs=0.2e-9)


# Hits and their order

def test_ordered_hits_counts_growing_widths():
    windows = [(0, 10), (10, 20), (20, 30)]
    assert measure.ordered_hits(windows, [(1, 3), (11, 15), (21, 27)]) == 3


def test_ordered_hits_rejects_a_narrower_pulse_and_a_double_pulse():
    windows = [(0, 10), (10, 20), (20, 30)]
    assert measure.ordered_hits(windows, [(1, 5), (11, 13), (21, 27)]) == 2
    assert measure.ordered_hits(windows, [(1, 3), (11, 12), (13, 15), (21, 27)]) == 1


def test_ordered_hits_rejects_a_pulse_that_never_ends():
    assert measure.ordered_hits([(0, 10)], [(1, None)]) == 0


# Worst seeds

def test_rank_worst_orders_by_magnitude_in_both_orders():
    offsets = {1: 3.0, 2: -9.0, 3: 5.0}
    assert measure.rank_worst(offsets)[:2] == [2, 3]
    reversed_offsets = dict(reversed(list(offsets.items())))
    assert measure.rank_worst(reversed_offsets)[:2] == [2, 3]


def test_rank_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.rank_worst({})


# Waveform files

def test_read_wrdata_reads_named_columns():
    columns = measure.read_wrdata(os.path.join(CASES, "wave_ok.dat"))
    assert columns["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert columns["vdiff"] == pytest.approx([0.0, 0.5, 1.0])


@pytest.mark.parametrize("name", ["wave_missing.dat", "wave_short_row.dat", "wave_text.dat", "wave_empty.dat", "wave_nan.dat",
                                  "wave_time_back.dat"])
def test_read_wrdata_fails_on_a_bad_file(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


def test_read_wrdata_keeps_the_last_row_of_a_repeated_time():
    columns = measure.read_wrdata(os.path.join(CASES, "wave_repeated_time.dat"))
    assert columns["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert columns["vdiff"] == pytest.approx([0.0, 0.7, 1.0])


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0, 1, 2], [0, 10, 20], 1.5) == pytest.approx(15)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1, 2], [0, 10, 20], 3)


def test_release_and_done_known_times():
    time = [index * 1e-9 for index in range(100)]
    rst_n = [1.2 if t >= 20e-9 else 0.0 for t in time]
    done = [1.2 if t >= 70e-9 else 0.0 for t in time]
    release, done_time = measure.release_and_done(time, rst_n, done, 0.6)
    assert release == pytest.approx(19.5e-9, abs=1e-12)
    assert done_time == pytest.approx(69.5e-9, abs=1e-12)


def test_release_and_done_rejects_done_before_release():
    time = [index * 1e-9 for index in range(100)]
    rst_n = [1.2 if t >= 70e-9 else 0.0 for t in time]
    done = [1.2 if t >= 20e-9 else 0.0 for t in time]
    with pytest.raises(measure.MeasureError):
        measure.release_and_done(time, rst_n, done, 0.6)


def test_release_and_done_rejects_second_release():
    time = [index * 1e-9 for index in range(100)]
    rst_n = [1.2 if 20e-9 <= t < 40e-9 or t >= 50e-9 else 0.0 for t in time]
    done = [1.2 if t >= 70e-9 else 0.0 for t in time]
    with pytest.raises(measure.MeasureError):
        measure.release_and_done(time, rst_n, done, 0.6)


def test_time_average_of_a_step_and_a_short_window():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 4.0, 4.0]
    assert measure.time_average(time, values, 0.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, values, 0.5, 0.9)
