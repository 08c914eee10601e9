"""Tests of the overload post-processor"""

import os

from helpers import run_post

STEP_S = 1e-9
REST_V = 0.2


def write_wave(folder, charges, tot_pulses, dummy_dip=0.0, end_s=4.7e-6, bumps=(), signal_dip=0.0):
    lines = ["time tot iin out_sig out_dum vd"]
    for index in range(int(end_s / STEP_S)):
        time = index * STEP_S
        tot = 1.2 if any(start <= time < (end if end is not None else end_s + 1) for start, end in tot_pulses) else 0.0
        current = 0.0
        for charge, start in charges:
            if start <= time < start + 4e-9:
                current = charge / 4e-9
        busy = any(start <= time < start + 300e-9 for _, start in charges)
        out_sig = REST_V + (0.3 if busy else 0.0)
        out_dum = REST_V - (dummy_dip if busy else 0.0)
        vd = 0.3 if any(start <= time < start + 60e-9 for _, start in charges) else 0.0
        vd += sum(height for start, end, height in bumps if start <= time < end)
        if any(start + 300e-9 <= time < start + 500e-9 for charge, start in charges if charge > 0.1e-12):
            out_sig -= signal_dip
        lines.append(f"{time:.6e} {tot} {current:.6e} {out_sig:.6f} {out_dum:.6f} {vd:.6f}")
    with open(os.path.join(folder, "overload.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder):
    return run_post("overload_post.py", folder)


# Three large charges, each followed by a small one
CHARGES = [(0.5e-12, 0.2e-6), (5e-15, 1.2e-6), (1e-12, 1.7e-6), (5e-15, 2.7e-6), (2e-12, 3.2e-6), (5e-15, 4.2e-6)]


def one_pulse_each(charges):
    return [(start + 10e-9, start + 200e-9) for _, start in charges]


def test_one_pulse_per_charge(tmp_path):
    pulses = one_pulse_each(CHARGES)
    write_wave(tmp_path, CHARGES, pulses, dummy_dip=0.002)
    code, figures = run(tmp_path)
    assert code == 0, figures
    assert figures["large_single"] == 3
    assert figures["large_charges"] == 3
    assert figures["small_hits"] == 3
    assert figures["small_charges"] == 3
    assert abs(figures["dummy_excursion_mv"] - 2.0) < 0.01
    assert abs(figures["signal_excursion_mv"] - 300.0) < 0.01


def test_rise_after_the_pulse_and_dip_are_reported(tmp_path):
    pulses = one_pulse_each(CHARGES)
    bumps = [(0.2e-6 + 250e-9, 0.2e-6 + 300e-9, 0.003), (1.7e-6 + 250e-9, 1.7e-6 + 300e-9, 0.005), (1.2e-6 + 250e-9, 1.2e-6 + 300e-9, 0.009)]
    write_wave(tmp_path, CHARGES, pulses, bumps=bumps, signal_dip=0.004)
    code, figures = run(tmp_path)
    assert code == 0, figures
    # The 9 mV bump follows a small charge, so the largest after a large one is 5 mV
    assert abs(figures["after_rise_mv"] - 5.0) < 0.01
    assert abs(figures["signal_dip_mv"] - 4.0) < 0.01


def test_second_pulse_after_a_large_charge_is_counted(tmp_path):
    pulses = one_pulse_each(CHARGES)
    pulses.append((1.7e-6 + 400e-9, 1.7e-6 + 420e-9))
    write_wave(tmp_path, CHARGES, pulses)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["large_single"] == 2
    assert figures["small_hits"] == 3


def test_missed_small_hit_is_counted(tmp_path):
    pulses = one_pulse_each([charge for charge in CHARGES if charge[1] != 2.7e-6])
    write_wave(tmp_path, CHARGES, pulses)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["large_single"] == 3
    assert figures["small_hits"] == 2


def test_small_charges_first(tmp_path):
    charges = [(5e-15, 0.2e-6), (1e-12, 1.2e-6), (5e-15, 2.2e-6)]
    pulses = one_pulse_each(charges)
    write_wave(tmp_path, charges, pulses, end_s=3.0e-6)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["large_single"] == 1
    assert figures["small_hits"] == 2


def test_pulse_that_never_ends_is_not_single(tmp_path):
    pulses = one_pulse_each(CHARGES[:-1])
    pulses.append((4.2e-6 + 10e-9, None))
    write_wave(tmp_path, CHARGES, pulses)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["small_hits"] == 2


def test_pulse_before_the_first_charge_fails(tmp_path):
    pulses = [(0.05e-6, 0.06e-6)] + one_pulse_each(CHARGES)
    write_wave(tmp_path, CHARGES, pulses)
    code, _ = run(tmp_path)
    assert code != 0


def test_no_small_charge_fails(tmp_path):
    charges = [(1e-12, 0.2e-6)]
    write_wave(tmp_path, charges, [(0.21e-6, 0.4e-6)], end_s=1.0e-6)
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_line_fails(tmp_path):
    pulses = one_pulse_each(CHARGES)
    write_wave(tmp_path, CHARGES, pulses)
    with open(os.path.join(tmp_path, "overload.dat"), "a") as handle:
        handle.write("4.8e-06 1.2 0.0 nan 0.2\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_column_fails(tmp_path):
    with open(os.path.join(tmp_path, "overload.dat"), "w") as handle:
        handle.write("time tot iin out_sig\n0 0 0 0.2\n1e-9 0 0 0.2\n2e-9 0 0 0.2\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, _ = run(tmp_path)
    assert code != 0
