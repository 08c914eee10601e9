#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import os
import re
import sys
import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = os.path.join(ROOT, "signoff", "jonto.toml")
CORNERS = ("typical", "slow_hot", "fast_cold", "slow_cold")
COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green", "slow_cold": "tab:purple"}
LINES = {"typical": "-", "slow_hot": "-", "fast_cold": "-", "slow_cold": "--"}
SHAPE_CHARGES = (5, 10, 20, 50, 100)
SEEDS = range(1, 31)
SIZE = (6.4, 4.0)
DPI = 100


class MissingData(Exception):
    pass


def say(text):
    print(f"datasheet_plots: {text}", flush=True)


def need(path):
    if not os.path.isfile(path):
        raise MissingData(f"missing {path}")
    return path


def limit(name, key):
    """One bound of a spec row, from the configuration and the file it includes."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    if "include" in config:
        with open(os.path.join(ROOT, config["include"]), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise MissingData(f"no {key} for spec row {name} in {CONFIG}")


def netlist_label(cells_path):
    with open(need(cells_path)) as handle:
        extracted = any("preamp_pair, extracted" in line for line in handle)
    return "transistors, extracted pair" if extracted else "transistors, schematic"


# Model records

def model_corners(records):
    """Corners whose record row is complete, so a failed corner's old sweep is never drawn."""
    path = need(os.path.join(records, "records.csv"))
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {row["corner"] for row in rows if "failed" not in row.values()}


def read_sweep(records, corner, good_corners):
    path = os.path.join(records, corner, "sweep.csv")
    if corner not in good_corners:
        raise MissingData(f"no complete record for {corner} in {os.path.join(records, 'records.csv')}")
    data = np.genfromtxt(need(path), delimiter=",", names=True)
    if data.size == 0:
        raise MissingData(f"empty {path}")
    return data


def read_shapes(records, corner, good_corners):
    path = os.path.join(records, corner, "shapes.dat")
    if corner not in good_corners:
        raise MissingData(f"no complete record for {corner} in {os.path.join(records, 'records.csv')}")
    data = np.loadtxt(need(path), ndmin=2)
    shapes = {}
    for charge in SHAPE_CHARGES:
        rows = data[data[:, 0] == charge]
        if len(rows) == 0:
            raise MissingData(f"no {charge} fC pulse in {path}")
        shapes[charge] = (rows[:, 1], rows[:, 2])
    return shapes


# Sign-off run

def read_wrdata(signoff, bench, corner):
    folder = os.path.join(signoff, "spec", bench, corner)
    path = need(os.path.join(folder, f"{bench}.dat"))
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0:
        raise MissingData(f"empty {path}")
    return data, netlist_label(os.path.join(folder, "cells.spice"))


def read_offsets(signoff, corner):
    folder = os.path.join(signoff, "spec", "calibration", f"{corner}_sample_1")
    pattern = re.compile(r"^pretrim_signed_mv = (\S+)")
    offsets = []
    for seed in SEEDS:
        path = need(os.path.join(folder, f"offset_seed_{seed}", "run.log"))
        with open(path) as handle:
            values = [float(match.group(1)) for match in map(pattern.match, handle) if match]
        if not values:
            raise MissingData(f"no pretrim_signed_mv in {path}")
        offsets.append(values[-1])
    return np.array(offsets), netlist_label(os.path.join(folder, "cells.spice"))


def read_trims(signoff, corner):
    """Trimmed seed and threshold error of samples 1 and 2."""
    values = need(os.path.join(signoff, "spec", "values.csv"))
    with open(values, newline="") as handle:
        errors = {row["where"]: float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "threshold_error"}
    trims = []
    for sample in (1, 2):
        where = f"{corner} sample {sample}"
        if where not in errors:
            raise MissingData(f"no threshold_error for {where} in {values}")
        log = need(os.path.join(signoff, "spec", "calibration", f"{corner}_sample_{sample}", "command.log"))
        with open(log) as handle:
            seeds = [int(match.group(1)) for match in map(re.compile(r"^seed = (\d+)").match, handle) if match]
        if not seeds:
            raise MissingData(f"no trimmed seed in {log}")
        trims.append((sample, seeds[-1], errors[where]))
    return trims


def per_corner(what, reader, allow_missing):
    """Read every corner, failing on a missing one unless missing corners are allowed."""
    found, problems = {}, []
    for corner in CORNERS:
        try:
            found[corner] = reader(corner)
        except MissingData as error:
            problems.append((corner, str(error)))
    if problems and not allow_missing:
        raise MissingData(*(text for _, text in problems))
    if not found:
        raise MissingData(f"{what}: no corner has data", *(text for _, text in problems))
    if problems:
        say(f"{what}: missing corners {', '.join(corner for corner, _ in problems)}")
        for _, text in problems:
            say(f"  {text}")
    return found


def one_label(found, what):
    labels = {label for _, label in found.values()}
    if len(labels) != 1:
        raise MissingData(f"{what}: corners simulated on different netlists ({', '.join(sorted(labels))})")
    return labels.pop()


# Plots

def new_figure(columns=1, widths=None):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, gridspec_kw={"width_ratios": widths} if widths else None)
    return figure, axes


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    say(f"wrote {path}")


def plot_pulse_shapes(shapes, out):
    figure, axes = new_figure()
    settled = 0.0
    for charge, (time, output) in shapes.items():
        axes.plot(time, output, label=f"{charge} fC")
        moving = time[np.abs(output) > 0.01 * np.abs(output).max()]
        settled = max(settled, moving[-1])
    axes.set_xlim(0, 50 * np.ceil(settled / 50 + 0.5))
    axes.set_xlabel("time from charge start (ns)")
    axes.set_ylabel("differential shaper output (mV)")
    axes.set_title("Pulse shapes (model, fitted at typical)")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3)
    save(figure, out, "pulse_shapes.png")


def plot_peak_tot(sweep, out):
    figure, axes = new_figure()
    width = sweep["tot_fall_ns"] - sweep["tot_rise_ns"]
    peak_line = axes.plot(sweep["charge_fc"], sweep["peak_mv"], color="tab:blue", label="peak")
    axes.set_xlabel("input charge (fC)")
    axes.set_ylabel("shaper peak (mV)")
    tot_axes = axes.twinx()
    tot_line = tot_axes.plot(sweep["charge_fc"], width, color="tab:orange", label="ToT width")
    tot_axes.set_ylabel("ToT width, 2 fC threshold (ns)")
    axes.legend(handles=peak_line + tot_line, loc="lower right", fontsize="small")
    axes.set_title("Peak and ToT width (model, fitted at typical)")
    axes.grid(alpha=0.3)
    save(figure, out, "peak_tot.png")


def plot_walk(sweeps, out):
    figure, axes = new_figure()
    for corner, sweep in sweeps.items():
        axes.plot(sweep["charge_fc"], sweep["tot_rise_ns"], LINES[corner], color=COLOURS[corner], label=corner)
    axes.set_xlabel("input charge (fC)")
    axes.set_ylabel("ToT rise from charge start (ns)")
    fitted = "each corner" if len(sweeps) == len(CORNERS) else ", ".join(sweeps)
    axes.set_title(f"Time walk, 2 fC threshold (model, fitted at {fitted})")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3)
    save(figure, out, "walk.png")


def plot_supply(curves, label, bound, out):
    figure, axes = new_figure()
    for corner, (data, _) in curves.items():
        axes.semilogx(data[:, 0] / 1e6, data[:, 1], LINES[corner], color=COLOURS[corner], label=corner)
    axes.hlines(bound, 1, 100, colors="black", linestyles="dashed", label=f"limit {bound:g} dB, 1 to 100 MHz")
    axes.set_ylim(top=max(0, bound + 6))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain from vdd (dB)")
    axes.set_title(f"Supply gain to the discriminator input ({label})")
    axes.legend(fontsize="small", loc="lower center")
    axes.grid(alpha=0.3, which="both")
    save(figure, out, "supply_rejection.png")


def plot_dac(curves, label, out):
    figure, axes = new_figure()
    for corner, (data, _) in curves.items():
        axes.plot(data[:, 0], data[:, 1], LINES[corner], marker=".", markersize=3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("dacp - dacn (mV)")
    axes.set_title(f"Trim DAC transfer, search low ({label})")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3)
    save(figure, out, "dac_transfer.png")


def plot_offsets(offsets, trims, label, bound, out):
    figure, (seed_axes, error_axes) = new_figure(2, [2, 1])
    seeds = np.array(SEEDS)
    for corner, (values, _) in offsets.items():
        seed_axes.plot(seeds, values, "o", markersize=3, color=COLOURS[corner], label=corner)
    seed_axes.axhline(0, color="black", linewidth=0.5)
    seed_axes.set_xlabel("offset seed")
    seed_axes.set_ylabel("offset before trim (mV)")
    seed_axes.set_title("every seed, mid-code", fontsize="small")
    seed_axes.legend(fontsize="x-small", ncol=2)
    seed_axes.grid(alpha=0.3)

    names = list(trims)
    for position, corner in enumerate(names):
        for sample, seed, error in trims[corner]:
            shift = -0.15 if sample == 1 else 0.15
            error_axes.plot(position + shift, error, "o", markersize=4, color=COLOURS[corner])
            error_axes.annotate(str(seed), (position + shift, error), textcoords="offset points", xytext=(4, 2), fontsize="x-small")
    error_axes.axhline(bound, color="black", linestyle="dashed", linewidth=1)
    error_axes.annotate(f"limit {bound:g} mV", (-0.5, bound), textcoords="offset points", xytext=(0, 3), fontsize="x-small")
    error_axes.set_title("worst two seeds, trimmed", fontsize="small")
    error_axes.set_xticks(range(len(names)), names, rotation=30, fontsize="small")
    error_axes.set_xlim(-0.6, len(names) - 0.4)
    worst = max(error for corner in names for _, _, error in trims[corner])
    error_axes.set_ylim(0, max(bound, worst) * 1.15)
    error_axes.set_ylabel("threshold error after trim (mV)")
    error_axes.grid(alpha=0.3, axis="y")

    figure.suptitle(f"Offsets of seeds 1 to 30 and of the trimmed worst seeds ({label})", fontsize="medium")
    save(figure, out, "offsets.png")


def read_slvs_outputs(signoff):
    """Time and the SLVS outputs of channel 0 (5 fC) and channel 3 (100 fC) at typical."""
    folder = os.path.join(signoff, "spec", "quad", "typical")
    path = need(os.path.join(folder, "quad.dat"))
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    for name in ("vod0", "vod3", "iin0", "iin3"):
        if name not in names:
            raise MissingData(f"{path} has no column {name}")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    return columns, netlist_label(os.path.join(folder, "cells.spice"))


def plot_slvs_outputs(columns, label, out):
    time = columns["time"]
    hit = time[np.argmax(np.abs(columns["iin3"]) > 1e-8)]
    window = (time >= hit - 20e-9) & (time <= hit + 120e-9)
    figure, axes = new_figure()
    for name, text in (("vod0", "channel 0, 5 fC"), ("vod3", "channel 3, 100 fC")):
        axes.plot((time[window] - hit) * 1e9, columns[name][window] * 1e3, label=text)
    axes.set_xlabel("time after the charge (ns)")
    axes.set_ylabel("out_p - out_n (mV)")
    axes.set_title(f"SLVS outputs, typical ({label})")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, out, "slvs_outputs.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="build/records", help="folder of the model records")
    parser.add_argument("--signoff", default="build/signoff/jonto", help="folder of the last whole sign-off run")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNG files")
    parser.add_argument("--allow-missing-corners", action="store_true",
                        help="draw the corners that exist where a multi-corner plot lacks some")
    parser.add_argument("--slvs-only", action="store_true",
                        help="draw only the SLVS outputs of the four-channel bench, which need no model records")
    arguments = parser.parse_args()
    records, signoff, allow = arguments.records, arguments.signoff, arguments.allow_missing_corners

    # Draw the macro's outputs alone when asked
    if arguments.slvs_only:
        say(f"SLVS outputs from {signoff}")
        try:
            columns, label = read_slvs_outputs(signoff)
        except MissingData as error:
            say(str(error))
            say("no plot written")
            return 1
        os.makedirs(arguments.out, exist_ok=True)
        plot_slvs_outputs(columns, label, arguments.out)
        say("done")
        return 0

    # Read every source before drawing
    # A missing file stops the run before any PNG is written, so the figures always come from one set of runs.
    say(f"model records from {records}, sign-off run from {signoff}")
    data, problems = {}, []
    try:
        good = model_corners(records)
    except MissingData as error:
        good = None
        problems.extend(error.args)
    model_steps = {
        "shapes": lambda: read_shapes(records, "typical", good),
        "sweep": lambda: read_sweep(records, "typical", good),
        "walk": lambda: per_corner("walk", lambda corner: read_sweep(records, corner, good), allow),
    }
    signoff_steps = {
        "supply": lambda: per_corner("supply", lambda corner: read_wrdata(signoff, "supply", corner), allow),
        "dac": lambda: per_corner("dac", lambda corner: read_wrdata(signoff, "dac", corner), allow),
        "offsets": lambda: per_corner("offsets", lambda corner: read_offsets(signoff, corner), allow),
        "trims": lambda: per_corner("trims", lambda corner: read_trims(signoff, corner), allow),
        "supply_limit": lambda: limit("supply_rejection", "max"),
        "threshold_limit": lambda: limit("threshold_error", "max"),
    }
    sources = [("sign-off run", signoff_steps)]
    if good is not None:
        sources.insert(0, ("model records", model_steps))
    for source, steps in sources:
        say(f"reading {source}")
        for name, step in steps.items():
            try:
                data[name] = step()
            except MissingData as error:
                problems.extend(error.args)
    for name in ("supply", "dac", "offsets"):
        if name in data:
            try:
                data[f"{name}_label"] = one_label(data[name], name)
            except MissingData as error:
                problems.extend(error.args)
    if problems:
        for text in problems:
            say(text)
        say("no plot written")
        return 1

    # Draw
    out = arguments.out
    os.makedirs(out, exist_ok=True)
    plot_pulse_shapes(data["shapes"], out)
    plot_peak_tot(data["sweep"], out)
    plot_walk(data["walk"], out)
    plot_supply(data["supply"], data["supply_label"], data["supply_limit"], out)
    plot_dac(data["dac"], data["dac_label"], out)
    plot_offsets(data["offsets"], data["trims"], data["offsets_label"], data["threshold_limit"], out)
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
