#!/usr/bin/env python3
"""Linearity and walk records of the channel model"""

import argparse
import csv
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import jonto_measure as measure  # noqa: E402
import model as model_bench  # noqa: E402
from jonto_spice import SimulationError  # noqa: E402

CORNERS = ("typical", "slow_hot", "fast_cold", "slow_cold")
CHARGES = [float(charge) for charge in range(5, 101)]
WALK_THRESHOLD_FC = 2.0
WAVE_CHARGES = [5.0, 10.0, 20.0, 50.0, 100.0]


def fit_at(corner, folder):
    """Run the model bench at one corner and return its figures and parameter file."""
    print(f"records: model bench at {corner}", flush=True)
    command = ["signoff", "sim", "signoff/jonto.toml", "model", "--corner", corner, "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "signoff.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"signoff sim model failed at {corner}, see {folder}/signoff.log")
    parameters = os.path.join(folder, "spec", "model", corner, "jonto_params.txt")
    if not os.path.exists(parameters):
        raise SimulationError(f"the model bench left no parameter file at {parameters}")
    return parameters


def record(corner, parameters, folder):
    binary = model_bench.compile_model(os.getcwd(), folder)

    # Sweep 5 to 100 fC in 1 fC steps
    print(f"records: linearity sweep at {corner}", flush=True)
    sweep = model_bench.run_model(binary, parameters, CHARGES)
    peaks = [sweep[charge]["peak_mv"] for charge in CHARGES]
    linearity = measure.max_deviation_pct(CHARGES, peaks)
    sensitivity = sweep[20.0]["peak_mv"] / 20.0

    # Walk at 2 fC-equivalent
    print(f"records: walk at {corner}", flush=True)
    threshold = WALK_THRESHOLD_FC * sensitivity
    walk_run = model_bench.run_model(binary, parameters, CHARGES, threshold_mv=threshold)
    rises = [walk_run[charge]["rise_ns"] for charge in CHARGES]
    if min(rises) < 0:
        missed = [charge for charge, rise in zip(CHARGES, rises) if rise < 0]
        raise SimulationError(f"tot did not rise at {missed} fC at {corner}")
    walk = max(rises) - min(rises)

    # Keep pulse shapes for the datasheet
    result = subprocess.run(["vvp", "-n", binary, f"+jonto_params={parameters}", f"+wave={os.path.join(folder, 'shapes.dat')}",
                             "+first_fc=5", "+last_fc=100", "+step_fc=5"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"the pulse-shape run failed at {corner}: {result.stderr.strip()}")

    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["charge_fc", "peak_mv", "tot_rise_ns", "tot_fall_ns"])
        for charge in CHARGES:
            writer.writerow([charge, sweep[charge]["peak_mv"], walk_run[charge]["rise_ns"], walk_run[charge]["fall_ns"]])
    return {"corner": corner, "sensitivity_mv_fc": sensitivity, "linearity_pct": linearity,
            "walk_threshold_mv": threshold, "walk_ns": walk}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records", help="folder for the runs and records.csv")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeatable); default all four")
    arguments = parser.parse_args()

    results = []
    failures = []
    for corner in arguments.corner or CORNERS:
        folder = os.path.abspath(os.path.join(arguments.out, corner))
        os.makedirs(folder, exist_ok=True)
        try:
            parameters = fit_at(corner, folder)
            results.append(record(corner, parameters, folder))
        except (SimulationError, measure.MeasureError, OSError, ValueError) as error:
            print(f"records: {corner} failed: {error}", flush=True)
            failures.append(corner)
            results.append({"corner": corner, "sensitivity_mv_fc": "failed", "linearity_pct": "failed",
                            "walk_threshold_mv": "failed", "walk_ns": "failed"})

    with open(os.path.join(arguments.out, "records.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)
    for row in results:
        print("records: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in row.items()))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
