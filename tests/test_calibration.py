"""Tests of the calibration command's measurements"""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import calibration  # noqa: E402
import jonto_measure as measure  # noqa: E402

VDD = 1.2
STEP_S = 2e-9
SWEEP_START_S = 0.2e-6
SWEEP_STOP_S = 0.8e-6
RELEASE_S = 1e-6
DONE_S = 3.9e-6
RAMP_START_S = 5e-6
RAMP_STOP_S = 7e-6
PROBE_S = 7.2e-6
END_S = 7.5e-6
DELAY_S = 20e-9


def triangle(time, rest_v, height_v):
    """Rest level, down by height, up by twice height, back to rest, at one slope."""
    quarter = (SWEEP_STOP_S - SWEEP_START_S) / 4
    phase = (time - SWEEP_START_S) / quarter
    if phase <= 0 or phase >= 4:
        return rest_v
    if phase < 1:
        return rest_v - height_v * phase
    if phase < 3:
        return rest_v - height_v + height_v * (phase - 1)
    return rest_v + height_v - height_v * (phase - 3)


def write_trim(folder, rest_v=0.005, pretrim_flip_v=-0.003, ramp_from_v=0.030, ramp_to_v=0.060,
               flip_v=0.0458, dac_threshold_v=0.050, dac_trim_v=0.010, tot_edge="rise", dones=1):
    """A trim waveform whose pre-trim offset and threshold error are known."""
    def vd_at(time):
        if RAMP_START_S <= time <= RAMP_STOP_S:
            share = (time - RAMP_START_S) / (RAMP_STOP_S - RAMP_START_S)
            return ramp_from_v + share * (ramp_to_v - ramp_from_v)
        return triangle(time, rest_v, 0.050)

    lines = ["time vd dac tot done rst_n sweep ramp"]
    for index in range(int(END_S / STEP_S) + 1):
        time = index * STEP_S
        vd = vd_at(time)
        # The comparator follows the input late by a fixed delay
        if time < RELEASE_S:
            tot = VDD if vd_at(max(0.0, time - DELAY_S)) > pretrim_flip_v else 0.0
        else:
            above = RAMP_START_S <= time <= RAMP_STOP_S and vd >= flip_v
            tot = VDD if above == (tot_edge == "rise") else 0.0
        sweep = 1.0 if SWEEP_START_S < time < SWEEP_STOP_S else 0.0
        ramp = 1.0 if RAMP_START_S < time < RAMP_STOP_S - 0.1e-6 else 0.0
        dac = dac_threshold_v if time < PROBE_S else dac_trim_v
        done = VDD if time >= DONE_S else 0.0
        if dones == 2 and 4.2e-6 <= time < 4.4e-6:
            done = 0.0
        rst_n = VDD if time >= RELEASE_S else 0.0
        lines.append(f"{time:.6e} {vd:.6e} {dac:.6e} {tot} {done} {rst_n} {sweep} {ramp}")
    with open(os.path.join(folder, "trim.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_pretrim_is_rest_less_flip_with_the_delay_cancelled(tmp_path):
    write_trim(tmp_path)
    figures = calibration.measure_trim(str(tmp_path), VDD)
    assert figures["pretrim_signed_mv"] == pytest.approx(8.0, abs=0.05)


def test_pretrim_sign_follows_the_flip_side(tmp_path):
    write_trim(tmp_path, rest_v=-0.004, pretrim_flip_v=0.006)
    figures = calibration.measure_trim(str(tmp_path), VDD)
    assert figures["pretrim_signed_mv"] == pytest.approx(-10.0, abs=0.05)


def test_flip_outside_the_sweep_fails(tmp_path):
    write_trim(tmp_path, pretrim_flip_v=-0.070)
    with pytest.raises(measure.MeasureError):
        calibration.measure_trim(str(tmp_path), VDD)


def test_known_threshold_error_and_done_time(tmp_path):
    write_trim(tmp_path)
    figures = calibration.measure_trim(str(tmp_path), VDD)
    # (45.8 - 5) mV crossed, 40 mV selected by thr
    assert figures["threshold_error_mv"] == pytest.approx(0.8, abs=0.05)
    assert figures["done_us"] == pytest.approx(2.9, abs=0.01)


def test_early_flip_gives_a_negative_error(tmp_path):
    write_trim(tmp_path, flip_v=0.0420)
    figures = calibration.measure_trim(str(tmp_path), VDD)
    assert figures["threshold_error_mv"] == pytest.approx(-3.0, abs=0.05)


def test_threshold_step_is_not_counted_twice(tmp_path):
    write_trim(tmp_path, dac_threshold_v=0.090, dac_trim_v=0.050)
    figures = calibration.measure_trim(str(tmp_path), VDD)
    assert figures["threshold_error_mv"] == pytest.approx(0.8, abs=0.05)


def test_a_falling_tot_is_not_a_crossing(tmp_path):
    write_trim(tmp_path, tot_edge="fall")
    with pytest.raises(measure.MeasureError):
        calibration.measure_trim(str(tmp_path), VDD)


def test_done_that_rises_twice_fails(tmp_path):
    write_trim(tmp_path, dones=2)
    with pytest.raises(measure.MeasureError):
        calibration.measure_trim(str(tmp_path), VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        calibration.measure_trim(str(tmp_path), VDD)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "trim.dat").write_text("time vd dac tot done rst_n sweep ramp\n0 0 0 0 0 0 0 0\n1e-9 x 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        calibration.measure_trim(str(tmp_path), VDD)


def test_seed_is_replaced_once():
    header = ".lib cornerMOSlv.lib mos_tt_mismatch\n.option seed=1 method=gear reltol=1e-4\n"
    changed = calibration.header_for_seed(header, 17)
    assert ".option seed=17 method=gear" in changed
    assert "seed=1 " not in changed


def test_header_without_seed_fails():
    with pytest.raises(calibration.SimulationError):
        calibration.header_for_seed(".option method=gear\n", 3)


def test_worst_and_second_worst_in_both_orders():
    offsets = {4: -7.5, 9: 3.0, 12: 8.25, 20: -0.5}
    assert measure.rank_worst(offsets)[:2] == [12, 4]
    reversed_offsets = {seed: -value for seed, value in offsets.items()}
    assert measure.rank_worst(reversed_offsets)[:2] == [12, 4]
    swapped = {4: 8.25, 9: 3.0, 12: -7.5, 20: -0.5}
    assert measure.rank_worst(swapped)[:2] == [4, 12]


OFFSET_BODY = "vsup vdd 0 {vdd}\n.control\noption noopiter\ndc iinj -300n 300n 4n\n.endc\n\n.end"


def test_first_seed_writes_its_solution_before_end():
    body = calibration.writing_body(OFFSET_BODY)
    assert body.endswith(f".control\nalter iinj dc = -$&half\nop\nwrnodev {calibration.SOLUTION}\n.endc\n.end")
    assert body.count("dc iinj") == 1


def test_later_seeds_read_the_nodeset_and_try_newton():
    body = calibration.nodeset_body(OFFSET_BODY)
    assert "noopiter" not in body
    assert body.endswith(f".include {calibration.NODESET}\n.end")


def test_deck_without_end_fails():
    with pytest.raises(calibration.SimulationError):
        calibration.writing_body(OFFSET_BODY.replace(".end", ""))


def test_deck_without_the_newton_skip_fails():
    with pytest.raises(calibration.SimulationError):
        calibration.nodeset_body(OFFSET_BODY.replace("option noopiter\n", ""))


def test_nodeset_from_initial_conditions(tmp_path):
    path = tmp_path / "solution.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: offset\n"
                    ".ic v(iref) = 0.470927\n.ic v(xchan.xbias.xr0.dt) = 0\n.ic v(xchan.shp) = -3.2e-05\n")
    cards = calibration.nodeset_from(str(path)).splitlines()
    assert cards == [".nodeset v(iref)=0.470927", ".nodeset v(xchan.shp)=-3.2e-05"]


def test_missing_solution_fails(tmp_path):
    with pytest.raises(calibration.SimulationError):
        calibration.nodeset_from(str(tmp_path / "solution.ic"))


def test_garbled_solution_fails(tmp_path):
    path = tmp_path / "solution.ic"
    path.write_text(".ic v(iref) = 0.47\n.ic v(xchan.shp) = nan\n")
    with pytest.raises(calibration.SimulationError):
        calibration.nodeset_from(str(path))


def test_solution_of_zeros_only_fails(tmp_path):
    path = tmp_path / "solution.ic"
    path.write_text("* Circuit: offset\n.ic v(iref) = 0\n")
    with pytest.raises(calibration.SimulationError):
        calibration.nodeset_from(str(path))


HEADER_ONE = "* typical sample 1\n.option seed=1 reltol=1e-4\n.temp 27\n"
HEADER_TWO = "* typical sample 2\n.option seed=2 reltol=1e-4\n.temp 27\n"
HEADER_HOT = "* slow_hot sample 1\n.option seed=1 reltol=1e-4\n.temp 85\n"


def counting_scan(calls):
    """A scan that records each call and gives seed n an offset of n mV."""
    def scan():
        calls.append(1)
        return {seed: (float(seed), 20.0) for seed in calibration.SEEDS}
    return scan


def test_second_sample_reads_the_first_samples_scan(tmp_path):
    calls = []
    first = calibration.shared_scan(str(tmp_path / "typical_sample_1"), HEADER_ONE, "cells", "deck", counting_scan(calls))
    second = calibration.shared_scan(str(tmp_path / "typical_sample_2"), HEADER_TWO, "cells", "deck", counting_scan(calls))
    assert len(calls) == 1
    assert first == second
    assert second[30] == (30.0, 20.0)


def test_other_corner_or_netlist_scans_again(tmp_path):
    calls = []
    calibration.shared_scan(str(tmp_path / "typical_sample_1"), HEADER_ONE, "cells", "deck", counting_scan(calls))
    calibration.shared_scan(str(tmp_path / "slow_hot_sample_1"), HEADER_HOT, "cells", "deck", counting_scan(calls))
    calibration.shared_scan(str(tmp_path / "typical_sample_2"), HEADER_TWO, "other cells", "deck", counting_scan(calls))
    assert len(calls) == 3


def test_store_without_every_seed_fails(tmp_path):
    key = calibration.scan_key(HEADER_ONE, "cells", "deck")
    (tmp_path / f"offset_scan_{key}.json").write_text('{"1": [1.0, 20.0]}')
    with pytest.raises(calibration.SimulationError):
        calibration.shared_scan(str(tmp_path / "typical_sample_2"), HEADER_TWO, "cells", "deck", counting_scan([]))


def test_garbled_store_fails(tmp_path):
    key = calibration.scan_key(HEADER_ONE, "cells", "deck")
    (tmp_path / f"offset_scan_{key}.json").write_text('{"1": [1.0')
    with pytest.raises(ValueError):
        calibration.shared_scan(str(tmp_path / "typical_sample_2"), HEADER_TWO, "cells", "deck", counting_scan([]))
