#!/usr/bin/env python3
"""Channel model fit and agreement at one corner"""

import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import jonto_fit as fit  # noqa: E402
from jonto_spice import SimulationError, deck_body, environment, simulate  # noqa: E402

DECKS = {
    "transfer": ("model_ac.sp", "JONTO block transfer functions"),
    "dac": ("model_dac.sp", "JONTO trim DAC step"),
    "discriminator": ("discriminator.sp", "JONTO discriminator"),
    "delay": ("model_delay.sp", "JONTO discriminator delay"),
    "pulse": ("model_pulse.sp", "JONTO small and large pulse"),
}
FIT_LIMIT_HZ = 1e8
# The follower's excess phase above about 50 MHz pulls a right-half-plane pole and zero far
# outside the band into the preamplifier's fit, so its fit stops there.
PREAMP_FIT_LIMIT_HZ = 5e7
FIT_ERROR_LIMIT_PCT = 20.0
SMALL_FC = 20.0
LARGE_FC = 100.0
PULSE = re.compile(r"^pulse charge_fc (\S+) peak_mv (\S+) peak_ns (\S+) tot_rise_ns (\S+) tot_fall_ns (\S+)$")


def require(figures, deck, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"the {deck} deck printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_transfer(path):
    """Frequency and the complex responses of the three blocks from the AC deck's table."""
    try:
        table = numpy.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 7 or table.shape[0] < 20:
        raise SimulationError(f"{path} does not hold the seven columns of the AC deck")
    frequency = table[:, 0]
    preamp = table[:, 1] + 1j * table[:, 2]
    stage1 = table[:, 3] + 1j * table[:, 4]
    shaper = table[:, 5] + 1j * table[:, 6]
    return frequency, preamp, stage1, shaper


def fit_parameters(runs, folder):
    """Model parameters from the block decks, and the fit errors in percent."""
    parameters = {}
    errors = {}

    # Preamplifier and shaper stages from the AC table
    frequency, preamp, stage1, shaper = read_transfer(os.path.join(folder, "transfer", "transfer.dat"))
    band = frequency <= FIT_LIMIT_HZ
    preamp_band = frequency <= PREAMP_FIT_LIMIT_HZ
    values, errors["preamp"] = fit.preamp_parameters(frequency[preamp_band], preamp[preamp_band])
    parameters.update(values)
    values, sign1, errors["stage1"] = fit.stage1_parameters(frequency[band], stage1[band] / preamp[band])
    parameters.update(values)
    values, sign2, errors["stage2"] = fit.stage2_parameters(frequency[band], shaper[band] / stage1[band])
    parameters.update(values)
    for block, error in errors.items():
        if error > FIT_ERROR_LIMIT_PCT:
            raise fit.FitError(f"the {block} fit misses its response by {error:.3g} % of its peak")
    if sign1 * sign2 < 0:
        raise fit.FitError("the two shaper stages invert the pulse")
    hold_level, run_level = require(runs["transfer"], "transfer", ("hold_level_mv", "run_level_mv"))
    parameters["hold_level_mv"] = sign1 * hold_level
    parameters["run_level_mv"] = sign1 * run_level

    # DAC step and search shift
    step, shift = require(runs["dac"], "dac", ("step_mv", "search_shift_mv"))
    parameters["dac_step_mv"] = step / 2
    parameters["search_shift_mv"] = shift

    # Trip points about the hysteresis-0 centre
    names = [f"hysteresis{code}_mv" for code in range(4)] + [f"centre{code}_mv" for code in range(4)]
    values = require(runs["discriminator"], "discriminator", names)
    widths, centres = values[:4], values[4:]
    for code in range(4):
        shift = centres[code] - centres[0]
        parameters[f"trip_up{code}_mv"] = shift + widths[code] / 2
        parameters[f"trip_down{code}_mv"] = shift - widths[code] / 2

    # Delay against overdrive
    delays = require(runs["delay"], "delay", ("delay2_ns", "delay6_ns", "delay20_ns"))
    parameters.update(fit.delay_parameters([2.0, 6.0, 20.0], delays))
    return parameters, errors


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def compile_model(root, folder):
    binary = os.path.join(folder, "model_pulse.vvp")
    sources = [os.path.join(root, "tb", "jonto_model_pulse_tb.sv"), os.path.join(root, "model", "jonto_model.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, parameters_path, charges, threshold_mv=1e3):
    """Peak (mV), peaking time and tot rise (ns) of the model for each charge of an even list."""
    first, last = charges[0], charges[-1]
    step = charges[1] - charges[0] if len(charges) > 1 else 1.0
    command = ["vvp", "-n", binary, f"+jonto_params={parameters_path}", f"+first_fc={first}", f"+last_fc={last}",
               f"+step_fc={step}", f"+threshold_mv={threshold_mv}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise SimulationError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    pulses = {}
    for line in result.stdout.splitlines():
        match = PULSE.match(line.strip())
        if match:
            charge, peak, peaking, rise, fall = (float(value) for value in match.groups())
            pulses[round(charge, 6)] = {"peak_mv": peak, "peaking_ns": peaking, "rise_ns": rise, "fall_ns": fall}
    if sorted(pulses) != sorted(round(charge, 6) for charge in charges):
        raise SimulationError(f"the model printed pulses for {sorted(pulses)}, not for {list(charges)}")
    return pulses


def main():
    root = os.getcwd()
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    with open(environment("SIGNOFF_HEADER")) as handle:
        header = handle.read()
    with open(environment("SIGNOFF_NETLIST")) as handle:
        cells = handle.read()

    # Run the block decks and the transistor pulses
    print(f"model: block decks at {corner}", file=sys.stderr)
    # Run one ngspice at a time, because signoff already fills every core with benches
    runs = {}
    for name, (deck, title) in DECKS.items():
        print(f"model: {name} deck", file=sys.stderr)
        runs[name] = simulate(os.path.join(folder, name), title, header, cells,
                              deck_body(os.path.join(root, "benches", deck), root), root)

    # Fit the model
    parameters, errors = fit_parameters(runs, folder)
    parameters["cubic_per_mv2"] = 0.0
    parameters_path = os.path.join(folder, "jonto_params.txt")
    write_parameters(parameters_path, parameters)
    binary = compile_model(root, folder)

    # Fit the large-signal term to the transistors' large-to-small ratio
    print("model: large-signal term", file=sys.stderr)
    transistor_small, transistor_large, transistor_peaking = require(runs["pulse"], "pulse", ("small_peak_mv", "large_peak_mv", "peaking_ns"))
    linear = run_model(binary, parameters_path, [SMALL_FC, LARGE_FC])
    parameters["cubic_per_mv2"] = fit.cubic_term(linear[SMALL_FC]["peak_mv"], linear[LARGE_FC]["peak_mv"],
                                                 transistor_small, transistor_large)
    write_parameters(parameters_path, parameters)

    # Compare the model with the transistors at 20 fC
    print("model: 20 fC pulse", file=sys.stderr)
    model = run_model(binary, parameters_path, [SMALL_FC])[SMALL_FC]
    model_sensitivity = model["peak_mv"] / SMALL_FC
    transistor_sensitivity = transistor_small / SMALL_FC
    error = 100 * abs(model_sensitivity / transistor_sensitivity - 1)

    for name, value in parameters.items():
        print(f"model: {name} {value:.6g}", file=sys.stderr)
    print(f"sensitivity_error_pct = {error:.4g}")
    print(f"model_sensitivity_mv_fc = {model_sensitivity:.5g}")
    print(f"transistor_sensitivity_mv_fc = {transistor_sensitivity:.5g}")
    print(f"model_peaking_ns = {model['peaking_ns']:.4g}")
    print(f"transistor_peaking_ns = {transistor_peaking:.4g}")
    print(f"preamp_fit_error_pct = {errors['preamp']:.3g}")
    print(f"stage1_fit_error_pct = {errors['stage1']:.3g}")
    print(f"stage2_fit_error_pct = {errors['stage2']:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.FitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
