#!/usr/bin/env python3
"""Trim of the worst seeds at one corner"""

import fcntl
import hashlib
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import jonto_measure as measure  # noqa: E402
from jonto_spice import SimulationError, deck_body, environment, header_for_seed, simulate  # noqa: E402

SEEDS = range(1, 31)
SOLUTION = "solution.ic"
NODESET = "nodeset.spice"
IC_CARD = re.compile(r"^\.ic (v\([^)\s]+\)) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def before_end(body, lines):
    """A deck body with lines added just ahead of its .end card."""
    end = body.rfind("\n.end")
    if end < 0 or body[end + 1:].strip() != ".end":
        raise SimulationError("the offset deck does not close with .end")
    return body[:end + 1] + lines + body[end + 1:]


def writing_body(body):
    """The offset deck that also writes the solution at the start of its sweep as initial conditions."""
    return before_end(body, f".control\nalter iinj dc = -$&half\nop\nwrnodev {SOLUTION}\n.endc\n")


def nodeset_body(body):
    """The offset deck that starts from a nodeset with Newton's method instead of gmin stepping."""
    if body.count("option noopiter\n") != 1:
        raise SimulationError("the offset deck does not skip direct Newton exactly once")
    return before_end(body.replace("option noopiter\n", ""), f".include {NODESET}\n")


def nodeset_from(path):
    """.nodeset cards from the initial conditions that wrnodev writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    cards = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_CARD.match(line)
        if not match:
            raise SimulationError(f"{path}: unreadable line {line.strip()}")
        # Leave out nodes at 0 V, the resistors' thermal nodes for the most part, because Newton
        # starts there anyway and each card costs parse time
        if float(match.group(2)) != 0.0:
            cards.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not cards:
        raise SimulationError(f"{path} holds no node voltage other than 0")
    return "\n".join(cards) + "\n"


def offset_of_seed(seed, folder, header, cells, body, root, nodeset=None):
    """Signed pre-trim offset in mV and injection gain in kohm of one seed."""
    seed_folder = os.path.join(folder, f"offset_seed_{seed}")
    if nodeset is not None:
        os.makedirs(seed_folder, exist_ok=True)
        with open(os.path.join(seed_folder, NODESET), "w") as handle:
            handle.write(nodeset)
    figures = simulate(seed_folder, "JONTO pre-trim offset", header_for_seed(header, seed), cells, body, root)
    for name in ("pretrim_signed_mv", "injection_kohm"):
        if name not in figures:
            raise SimulationError(f"the offset deck printed no {name} for seed {seed}")
    return figures["pretrim_signed_mv"], figures["injection_kohm"]


def offset_scan(folder, header, cells, offset_body, root):
    """Pre-trim offset and injection gain of every seed, one ngspice at a time."""
    print(f"calibration: offset deck for seeds {SEEDS[0]} to {SEEDS[-1]} at {os.environ.get('SIGNOFF_CORNER')}", file=sys.stderr)
    # The first seed's solution at the start of the sweep is the nodeset of the others, so their
    # operating points take Newton's method from a near solution instead of gmin stepping on the
    # whole channel. A solution at the end of the sweep, where the comparator has flipped, sent
    # half the seeds at the cold corners back to gmin stepping.
    results = {}
    nodeset = None
    for seed in SEEDS:
        if nodeset is None:
            results[seed] = offset_of_seed(seed, folder, header, cells, writing_body(offset_body), root)
            nodeset = nodeset_from(os.path.join(folder, f"offset_seed_{seed}", SOLUTION))
            later_body = nodeset_body(offset_body)
        else:
            results[seed] = offset_of_seed(seed, folder, header, cells, later_body, root, nodeset)
        print(f"calibration: seed {seed} {results[seed][0]:+.3f} mV", file=sys.stderr)
    return results


def scan_key(header, cells, offset_body):
    """Digest of everything that the scan simulates, the same for both samples of a corner."""
    lines = header_for_seed(header, 0).splitlines()
    corner = "\n".join(line for line in lines if not line.startswith("*"))
    return hashlib.sha256("\0".join((corner, cells, offset_body)).encode()).hexdigest()[:16]


def shared_scan(folder, header, cells, offset_body, scan):
    """Offsets of every seed, scanned by the first sample of a corner and read by the second.

    Both samples of a corner draw the same 30 seeds, so the scan runs once. The store sits beside
    the run folders and is named by a digest of the corner, netlist and deck, and a lock makes the
    second sample wait for the first one's scan. signoff clears its spec folder before each run,
    so a store never outlives the run that wrote it.
    """
    store = os.path.join(os.path.dirname(os.path.abspath(folder)), f"offset_scan_{scan_key(header, cells, offset_body)}.json")
    with open(store + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(store):
            with open(store) as handle:
                saved = json.load(handle)
            results = {int(seed): (float(offset), float(gain)) for seed, (offset, gain) in saved.items()}
            if sorted(results) != list(SEEDS):
                raise SimulationError(f"{store} does not hold seeds {SEEDS[0]} to {SEEDS[-1]}")
            print(f"calibration: offsets of seeds {SEEDS[0]} to {SEEDS[-1]} read from {store}", file=sys.stderr)
            return results
        results = scan()
        partial = store + ".part"
        with open(partial, "w") as handle:
            json.dump({str(seed): list(result) for seed, result in results.items()}, handle)
        os.replace(partial, store)
        return results


def single_window(time, flag, name):
    starts = measure.crossings(time, flag, 0.5, "rise")
    ends = measure.crossings(time, flag, 0.5, "fall")
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise measure.MeasureError(f"expected one {name} window")
    return starts[0], ends[0]


def measure_trim(folder, vdd):
    """Pre-trim offset, threshold error (both in mV) and done time (us) from the trim waveform."""
    columns = measure.read_wrdata(os.path.join(folder, "trim.dat"), required=("vd", "dac", "tot", "done", "rst_n", "sweep", "ramp"))
    time = columns["time"]

    release, done_time = measure.release_and_done(time, columns["rst_n"], columns["done"], vdd / 2)

    # Flip points of the triangle during reset, one from each side
    sweep_start, sweep_end = single_window(time, columns["sweep"], "offset sweep")
    if sweep_end > release:
        raise measure.MeasureError("the offset sweep must end before the reset release")
    flips = sorted(moment for direction in ("rise", "fall")
                   for moment in measure.crossings(time, columns["tot"], vdd / 2, direction)
                   if sweep_start <= moment <= sweep_end)
    if len(flips) != 2:
        raise measure.MeasureError(f"expected two flips of tot in the offset sweep, found {len(flips)}")
    rest = measure.value_at(time, columns["vd"], sweep_start - 10e-9)
    flip = 0.5 * (measure.value_at(time, columns["vd"], flips[0]) + measure.value_at(time, columns["vd"], flips[1]))
    pretrim = (rest - flip) * 1e3

    # First rise of tot on the threshold ramp after done
    ramp_start, ramp_end = single_window(time, columns["ramp"], "threshold ramp")
    if ramp_start < done_time:
        raise measure.MeasureError("the threshold ramp starts before done")
    rises = [moment for moment in measure.crossings(time, columns["tot"], vdd / 2, "rise") if ramp_start <= moment <= ramp_end]
    if not rises:
        raise measure.MeasureError("tot never rises during the threshold ramp")
    before = measure.value_at(time, columns["vd"], ramp_start - 10e-9)
    crossing = measure.value_at(time, columns["vd"], rises[0])
    dac_with_threshold = measure.value_at(time, columns["dac"], ramp_start - 10e-9)
    dac_trim = measure.value_at(time, columns["dac"], time[-1])
    error = (crossing - before) - (dac_with_threshold - dac_trim)
    return {"pretrim_signed_mv": pretrim, "threshold_error_mv": error * 1e3, "done_us": (done_time - release) * 1e6}


def main():
    root = os.getcwd()
    folder = environment("SIGNOFF_DIR")
    sample = int(environment("SIGNOFF_SEED"))
    vdd = float(environment("SIGNOFF_VDD"))
    with open(environment("SIGNOFF_HEADER")) as handle:
        header = handle.read()
    with open(environment("SIGNOFF_NETLIST")) as handle:
        cells = handle.read()
    if sample not in (1, 2):
        raise SimulationError(f"sample {sample} is not 1 (worst seed) or 2 (second worst)")

    # Pre-trim offset of every seed at this corner
    offset_body = deck_body(os.path.join(root, "benches", "offset.sp"), root)
    results = shared_scan(folder, header, cells, offset_body,
                          lambda: offset_scan(folder, header, cells, offset_body, root))
    offsets = {seed: result[0] for seed, result in results.items()}
    ranked = measure.rank_worst(offsets)
    seed = ranked[sample - 1]
    print(f"calibration: worst seeds {ranked[:2]}, sample {sample} trims seed {seed} ({offsets[seed]:+.3f} mV)", file=sys.stderr)

    # Trim of that seed on the same channel netlist
    trim_body = deck_body(os.path.join(root, "benches", "trim.sp"), root, {"INJECTION_KOHM": results[seed][1]})
    trim_folder = os.path.join(folder, f"trim_seed_{seed}")
    simulate(trim_folder, "JONTO trim", header_for_seed(header, seed), cells, trim_body, root)
    trim = measure_trim(trim_folder, vdd)

    print(f"seed = {seed}")
    print(f"pretrim_mv = {abs(offsets[seed]):.4g}")
    print(f"trim_pretrim_mv = {abs(trim['pretrim_signed_mv']):.4g}")
    print(f"pretrim_difference_mv = {trim['pretrim_signed_mv'] - offsets[seed]:.4g}")
    print(f"threshold_error_mv = {abs(trim['threshold_error_mv']):.4g}")
    print(f"done_us = {trim['done_us']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
