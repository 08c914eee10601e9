"""Tests of the channel model in Icarus"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from jonto_spice import SimulationError  # noqa: E402

PARAMETERS = {
    "preamp_kohm": 25.0, "preamp_zero_ns": 27.0, "rise_ns": 3.0, "tail_tau_ns": 28.0, "tail_q": 0.6,
    "stage1_gain": 2.4, "stage1_zero_ns": 20.0, "stage1_tau_ns": 9.0, "stage1_q": 0.7,
    "stage2_gain": 2.5, "stage2_tau_ns": 9.0, "stage2_q": 0.6,
    "cubic_per_mv2": 0.0,
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("compiling the model and its pulse testbench")
    return model.compile_model(ROOT, str(tmp_path_factory.mktemp("model")))


def write(path, parameters):
    path.write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))
    return str(path)


def reference_peak(charge_fc):
    """Peak of the same chain from its transfer function, by inverse FFT of the input pulse."""
    step = 0.01
    time = numpy.arange(0, 4096, step)
    current = numpy.interp(time, [0, 1, 5, 6], [0, 2 * charge_fc / 5, 0, 0])
    s = 2j * math.pi * numpy.fft.rfftfreq(time.size, step)
    p = PARAMETERS
    tail = 1 + s * p["tail_tau_ns"] / p["tail_q"] + (s * p["tail_tau_ns"]) ** 2
    preamp = p["preamp_kohm"] * (1 + s * p["preamp_zero_ns"]) / ((1 + s * p["rise_ns"]) * tail)
    stage1 = p["stage1_gain"] * (1 + s * p["stage1_zero_ns"]) / (1 + s * p["stage1_tau_ns"] / p["stage1_q"] + (s * p["stage1_tau_ns"]) ** 2)
    stage2 = p["stage2_gain"] * (s * p["stage2_tau_ns"] / p["stage2_q"]) / (1 + s * p["stage2_tau_ns"] / p["stage2_q"] + (s * p["stage2_tau_ns"]) ** 2)
    output = numpy.fft.irfft(numpy.fft.rfft(current) * preamp * stage1 * stage2, time.size)
    return float(output.max())


def test_peak_against_the_transfer_function(binary, tmp_path):
    path = write(tmp_path / "params.txt", PARAMETERS)
    peak = model.run_model(binary, path, [20.0])[20.0]["peak_mv"]
    expected = reference_peak(20.0)
    print(f"model peak {peak:.3f} mV, transfer function {expected:.3f} mV")
    assert peak == pytest.approx(expected, rel=5e-3)


def test_linear_without_the_cubic_term(binary, tmp_path):
    path = write(tmp_path / "params.txt", PARAMETERS)
    pulses = model.run_model(binary, path, [20.0, 40.0])
    assert pulses[40.0]["peak_mv"] == pytest.approx(2 * pulses[20.0]["peak_mv"], rel=1e-5)


def test_cubic_term_compresses(binary, tmp_path):
    path = write(tmp_path / "params.txt", {**PARAMETERS, "cubic_per_mv2": 1e-7})
    linear = model.run_model(binary, write(tmp_path / "linear.txt", PARAMETERS), [100.0])[100.0]["peak_mv"]
    compressed = model.run_model(binary, path, [100.0])[100.0]["peak_mv"]
    assert compressed == pytest.approx(linear * (1 - 1e-7 * linear ** 2), rel=1e-3)


def test_tot_rises_earlier_for_larger_charge(binary, tmp_path):
    path = write(tmp_path / "params.txt", PARAMETERS)
    pulses = model.run_model(binary, path, [10.0, 90.0], threshold_mv=20.0)
    assert 0 < pulses[90.0]["rise_ns"] < pulses[10.0]["rise_ns"]


def test_unknown_parameter_fails(binary, tmp_path):
    path = write(tmp_path / "params.txt", {**PARAMETERS, "stage3_gain": 1.0})
    with pytest.raises(SimulationError):
        model.run_model(binary, path, [20.0])


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(SimulationError):
        model.run_model(binary, str(tmp_path / "absent.txt"), [20.0])
