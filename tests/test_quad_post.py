"""Tests of the four-channel post-processor"""

import os

import pytest
from helpers import run_post, triangle

STEP_S = 2e-9
END_S = 9.5e-6
RELEASE_S = 0.511e-6
DONE_S = 3.411e-6
# Charges of the deck: (channel, charge, start), with 100 fC and then 5 fC on all four at one instant
CHARGES = [(1, 100e-15, 3.9e-6), (3, 100e-15, 4.9e-6), (0, 5e-15, 4.9e-6), (2, 20e-15, 5.7e-6)] \
    + [(channel, 100e-15, 6.5e-6) for channel in range(4)] + [(channel, 5e-15, 7.5e-6) for channel in range(4)] \
    + [(1, 2e-12, 8.3e-6)]
# One SLVS pulse for each charge, starting 20 ns after it
PULSES = {channel: [(start + 20e-9, start + 20e-9 + width) for c, charge, start in CHARGES if c == channel
                    for width in [100e-9 if charge < 1e-12 else 400e-9]] for channel in range(4)}


def write_wave(folder, pulses=None, bumps=None, aggressor_tail=False, drop=None, idd_a=17e-3, idd_o=8.8e-3):
    """A macro waveform; bumps maps a victim channel to its crosstalk height in V."""
    pulses = pulses or PULSES
    bumps = bumps or {}
    names = ["time", "rst_n", "done"] + [f"vod{c}" for c in range(4)] + [f"vd{c}" for c in range(4)] \
        + [f"iin{c}" for c in range(4)] + ["idd_a", "idd_o"]
    names = [name for name in names if name != drop]
    lines = [" ".join(names)]
    for index in range(int(END_S / STEP_S) + 1):
        time = index * STEP_S
        row = {"time": time, "rst_n": 1.2 if time >= RELEASE_S else 0.0, "done": 1.2 if time >= DONE_S else 0.0}
        for channel in range(4):
            high = any(start <= time < end for start, end in pulses[channel])
            row[f"vod{channel}"] = 0.2 if high else -0.2
            # Shaper output: a 100 mV bipolar-free triangle on the aggressor, bumps on the victims
            level = 0.01 * channel
            if channel == 1:
                level += triangle(time, 3.9e-6, 20e-9, 60e-9, 0.1)
                if aggressor_tail and time > 4.0e-6:
                    level += 0.005
            level += triangle(time, 3.91e-6, 30e-9, 60e-9, bumps.get(channel, 0.0))
            row[f"vd{channel}"] = level
            current = 0.0
            for c, charge, start in CHARGES:
                if c == channel and start <= time < start + 5e-9:
                    current = charge / 5e-9
            row[f"iin{channel}"] = current
        row["idd_a"] = -idd_a
        row["idd_o"] = -idd_o
        lines.append(" ".join(f"{row[name]:.6e}" for name in names))
    with open(os.path.join(folder, "quad.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder):
    return run_post("quad_post.py", folder)


def test_four_hits_and_known_figures(tmp_path):
    write_wave(tmp_path, bumps={2: 0.5e-3})
    code, figures = run(tmp_path)
    assert code == 0, figures
    assert figures["hits"] == 4
    assert figures["done_us"] == pytest.approx(2.9, abs=0.01)
    assert figures["crosstalk_pct"] == pytest.approx(0.5, rel=0.02)
    assert figures["overload_false_pulses"] == 0
    assert figures["idd_a_ma"] == pytest.approx(17.0, rel=0.001)
    assert figures["idd_o_ma"] == pytest.approx(8.8, rel=0.001)


@pytest.mark.parametrize("bumps", [{0: 0.3e-3, 3: 0.8e-3}, {0: 0.8e-3, 3: 0.3e-3}])
def test_worst_victim_in_either_order(tmp_path, bumps):
    write_wave(tmp_path, bumps=bumps)
    code, figures = run(tmp_path)
    assert code == 0, figures
    assert figures["crosstalk_pct"] == pytest.approx(0.8, rel=0.02)


@pytest.mark.parametrize("channel, edited", [
    (0, PULSES[0] + [(3.95e-6, 4.0e-6)]),
    (2, []),
    (0, [pulse for pulse in PULSES[0] if not 6.5e-6 <= pulse[0] < 7.5e-6]),
    (2, PULSES[2] + [(7.8e-6, 7.85e-6)]),
], ids=["stray_pulse", "missing_pulses", "missing_in_simultaneous_100fc", "second_in_simultaneous_5fc"])
def test_wrong_pulses_on_one_channel_cost_a_hit(tmp_path, channel, edited):
    pulses = dict(PULSES)
    pulses[channel] = edited
    write_wave(tmp_path, pulses=pulses)
    code, figures = run(tmp_path)
    assert code == 0, figures
    assert figures["hits"] == 3


def test_overload_aftermath_on_the_aggressor_is_not_a_false_pulse(tmp_path):
    pulses = dict(PULSES)
    pulses[1] = PULSES[1] + [(8.9e-6, 9.0e-6)]
    pulses[3] = PULSES[3] + [(8.5e-6, 8.6e-6)]
    write_wave(tmp_path, pulses=pulses)
    code, figures = run(tmp_path)
    assert code == 0, figures
    assert figures["overload_false_pulses"] == 1
    assert figures["hits"] == 4


def test_baseline_that_never_returns_fails(tmp_path):
    write_wave(tmp_path, aggressor_tail=True)
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path, drop="vd3")
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(tmp_path, "quad.dat"), "w") as handle:
        handle.write("time rst_n done\n0 0 x\n1e-9 0 0\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, _ = run(tmp_path)
    assert code != 0
