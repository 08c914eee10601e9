"""Tests of the linearity post-processor"""

import os

import pytest
from helpers import run_post, triangle


CHARGES_FC = [5, 10, 20, 40, 70, 100]
SPACING_S = 500e-9
FIRST_S = 100e-9
STEP_S = 0.25e-9


def write_wave(folder, gains_mv_fc, tot_delays_ns, tot_widths_ns, extra_tot=None, lobe_pct=0.0):
    lines = ["time vdiff tot iin"]
    count = int((FIRST_S + SPACING_S * len(CHARGES_FC)) / STEP_S)
    for index in range(count):
        time = index * STEP_S
        vdiff = 0.002
        tot = 0.0
        current = 0.0
        for number, charge in enumerate(CHARGES_FC):
            start = FIRST_S + number * SPACING_S
            # 20 ns rise and 40 ns fall of the shaped pulse
            height = gains_mv_fc[number] * charge * 1e-3
            vdiff += triangle(time, start, 20e-9, 40e-9, height)
            # Negative lobe, then a small third lobe
            vdiff += triangle(time, start + 60e-9, 30e-9, 60e-9, -0.5 * height)
            vdiff += triangle(time, start + 150e-9, 50e-9, 100e-9, lobe_pct / 100 * height)
            current += triangle(time, start, 1e-9, 4e-9, 2 * charge * 1e-15 / 5e-9)
            rise = start + tot_delays_ns[number] * 1e-9
            if rise <= time < rise + tot_widths_ns[number] * 1e-9:
                tot = 1.2
        if extra_tot and extra_tot[0] <= time < extra_tot[1]:
            tot = 1.2
        lines.append(f"{time:.6e} {vdiff:.9e} {tot:.3f} {current:.9e}")
    with open(os.path.join(folder, "linearity.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder):
    return run_post("linearity_post.py", folder)


def test_straight_line_with_growing_pulses(tmp_path):
    write_wave(tmp_path, [4.0] * 6, [12, 10, 8, 7, 6, 5], [20, 40, 60, 80, 100, 120])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["max_dev_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["ordered_hits"] == 6
    assert figures["walk_ns"] == pytest.approx(7.0, abs=0.3)


def test_bent_peak_and_swapped_widths(tmp_path):
    gains = [4.0] * 6
    # Drop the 70 fC peak by 10 %, 28 mV against 400 mV full scale before the fit
    gains[4] = 3.6
    write_wave(tmp_path, gains, [12, 10, 8, 7, 6, 5], [20, 40, 30, 80, 100, 120])
    code, figures = run(tmp_path)
    assert code == 0
    assert 4.0 < figures["max_dev_pct"] < 7.0
    assert figures["ordered_hits"] == 5


def test_walk_sign_follows_the_late_small_pulse(tmp_path):
    write_wave(tmp_path, [4.0] * 6, [5, 10, 8, 7, 6, 12], [20, 40, 60, 80, 100, 120])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["walk_ns"] == pytest.approx(-7.0, abs=0.3)


def test_double_pulse_is_not_a_hit(tmp_path):
    start = FIRST_S + 2 * SPACING_S + 200e-9
    write_wave(tmp_path, [4.0] * 6, [12, 10, 8, 7, 6, 5], [20, 40, 60, 80, 100, 120], extra_tot=(start, start + 10e-9))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["ordered_hits"] == 4


def test_third_lobe_of_the_largest_charge(tmp_path):
    write_wave(tmp_path, [4.0] * 6, [12, 10, 8, 7, 6, 5], [20, 40, 60, 80, 100, 120], lobe_pct=0.5)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["third_lobe_pct"] == pytest.approx(0.5, rel=0.02)
    assert figures["max_dev_pct"] == pytest.approx(0.0, abs=0.05)


def test_no_third_lobe_reads_zero(tmp_path):
    write_wave(tmp_path, [4.0] * 6, [12, 10, 8, 7, 6, 5], [20, 40, 60, 80, 100, 120])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["third_lobe_pct"] == pytest.approx(0.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(tmp_path, "linearity.dat"), "w") as handle:
        handle.write("time vdiff tot iin\n0 0 0\n1e-9 zero 0 0\n")
    code, _ = run(tmp_path)
    assert code != 0
