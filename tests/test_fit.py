"""Tests of the model parameter fits"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import jonto_fit as fit  # noqa: E402
import model  # noqa: E402
from jonto_spice import SimulationError  # noqa: E402

FREQUENCY = numpy.logspace(4, 8.3, 44)
S = 2j * math.pi * FREQUENCY


def preamp_response(rise, tail, quality, zero=27e-9):
    return 25e3 * (1 + S * zero) / ((1 + S * rise) * (1 + S * tail / quality + (S * tail) ** 2))


def test_preamp_known_answer():
    print("fitting 25 kohm with a zero at 27 ns, a rise pole at 3 ns and a pair at 28 ns, Q 0.6")
    values, error = fit.preamp_parameters(FREQUENCY, preamp_response(3e-9, 28e-9, 0.6))
    assert values["preamp_kohm"] == pytest.approx(25.0, rel=1e-4)
    assert values["preamp_zero_ns"] == pytest.approx(27.0, rel=1e-4)
    assert values["rise_ns"] == pytest.approx(3.0, rel=1e-4)
    assert values["tail_tau_ns"] == pytest.approx(28.0, rel=1e-4)
    assert values["tail_q"] == pytest.approx(0.6, rel=1e-4)
    assert error < 0.01


def test_preamp_with_three_real_poles_takes_the_fastest_as_rise():
    print("a pair of real poles at 20 and 10 ns (Q 0.47) and a rise pole at 3 ns")
    response = 25e3 * (1 + S * 27e-9) / ((1 + S * 3e-9) * (1 + S * 20e-9) * (1 + S * 10e-9))
    values, _ = fit.preamp_parameters(FREQUENCY, response)
    assert values["rise_ns"] == pytest.approx(3.0, rel=1e-4)
    assert values["tail_tau_ns"] == pytest.approx(math.sqrt(200.0), rel=1e-4)
    assert values["tail_q"] == pytest.approx(math.sqrt(200.0) / 30.0, rel=1e-4)


def test_stage1_known_answer_and_sign():
    print("fitting an inverting stage with gain 2.4, zero at 25 ns, T 9 ns and Q 0.7")
    tau, quality = 9e-9, 0.7
    response = -2.4 * (1 + S * 25e-9) / (1 + S * tau / quality + (S * tau) ** 2)
    values, sign, error = fit.stage1_parameters(FREQUENCY, response)
    assert sign == -1.0
    assert values["stage1_gain"] == pytest.approx(2.4, rel=1e-4)
    assert values["stage1_zero_ns"] == pytest.approx(25.0, rel=1e-4)
    assert values["stage1_tau_ns"] == pytest.approx(9.0, rel=1e-4)
    assert values["stage1_q"] == pytest.approx(0.7, rel=1e-4)


def test_stage2_known_answer():
    print("fitting a bandpass with centre gain 2.5, T 9 ns and Q 0.6")
    tau, quality = 9e-9, 0.6
    response = 2.5 * (S * tau / quality) / (1 + S * tau / quality + (S * tau) ** 2)
    values, sign, _ = fit.stage2_parameters(FREQUENCY, response)
    assert sign == 1.0
    assert values["stage2_gain"] == pytest.approx(2.5, rel=1e-4)
    assert values["stage2_tau_ns"] == pytest.approx(9.0, rel=1e-4)
    assert values["stage2_q"] == pytest.approx(0.6, rel=1e-4)


def test_unstable_preamp_fails():
    response = 25e3 * (1 + S * 27e-9) / ((1 - S * 3e-9) * (1 + S * 28e-9 / 0.6 + (S * 28e-9) ** 2))
    with pytest.raises(fit.FitError):
        fit.preamp_parameters(FREQUENCY, response)


def test_garbled_response_fails():
    response = preamp_response(3e-9, 28e-9, 0.6)
    response[7] = complex("nan")
    with pytest.raises(fit.FitError):
        fit.preamp_parameters(FREQUENCY, response)


def test_too_few_points_fail():
    with pytest.raises(fit.FitError):
        fit.preamp_parameters(FREQUENCY[:3], numpy.ones(3, dtype=complex))


def test_delay_known_answer_in_both_orders():
    delays = [3.0 + 15.0 / overdrive for overdrive in (2.0, 6.0, 20.0)]
    values = fit.delay_parameters([2.0, 6.0, 20.0], delays)
    assert values["delay_ns"] == pytest.approx(3.0)
    assert values["overdrive_mv_ns"] == pytest.approx(15.0)
    reversed_values = fit.delay_parameters([20.0, 6.0, 2.0], delays[::-1])
    assert reversed_values["overdrive_mv_ns"] == pytest.approx(15.0)


def test_delay_that_grows_with_overdrive_fails():
    with pytest.raises(fit.FitError):
        fit.delay_parameters([2.0, 20.0], [3.0, 10.0])


def test_cubic_term_known_answer():
    print("a 1 % compression at 300 mV against 60 mV")
    k = 1e-7
    small, large = 60.0, 300.0
    transistor_small = small * (1 - k * small ** 2)
    transistor_large = large * (1 - k * large ** 2)
    assert fit.cubic_term(small, large, transistor_small, transistor_large) == pytest.approx(k, rel=1e-6)


def test_cubic_term_ignores_a_small_signal_gain_error():
    assert fit.cubic_term(60.0, 300.0, 66.0, 330.0) == pytest.approx(0.0, abs=1e-15)


def test_cubic_term_with_swapped_pulses_fails():
    with pytest.raises(fit.FitError):
        fit.cubic_term(300.0, 60.0, 297.0, 60.0)


def test_transfer_table_known_answer(tmp_path):
    path = tmp_path / "transfer.dat"
    rows = ["frequency preamp_re preamp_im stage1_re stage1_im shaper_re shaper_im"]
    rows += [f"{f:.6e} 1 2 3 4 5 6" for f in FREQUENCY]
    path.write_text("\n".join(rows) + "\n")
    frequency, preamp, stage1, shaper = model.read_transfer(str(path))
    assert len(frequency) == len(FREQUENCY)
    assert preamp[0] == 1 + 2j and stage1[0] == 3 + 4j and shaper[0] == 5 + 6j


def test_garbled_transfer_table_fails(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text("frequency preamp_re\n1e4 x\n")
    with pytest.raises(SimulationError):
        model.read_transfer(str(path))


def test_missing_transfer_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        model.read_transfer(str(tmp_path / "absent.dat"))
