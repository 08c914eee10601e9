#!/usr/bin/env python3
"""Pulse count after overload, and the dummy's excursion"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import jonto_measure as measure  # noqa: E402

# Charges above this count as overload
LARGE_C = 100e-15
# Window before the first charge that sets the rest levels
REST_S = 100e-9
# Time before each charge that sets the baseline of the discriminator input
BASELINE_S = 20e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"overload_post: reading {folder}/overload.dat", file=sys.stderr)
    columns = measure.read_wrdata(os.path.join(folder, "overload.dat"), required=("tot", "iin", "out_sig", "out_dum", "vd"))
    time = columns["time"]

    charges = measure.injected_charges(time, columns["iin"], 1e-8)
    large = [charge for charge, _ in charges if charge >= LARGE_C]
    small = [charge for charge, _ in charges if charge < LARGE_C]
    if not large or not small:
        raise measure.MeasureError("the waveform needs both large and small charges")
    if charges[0][1] < REST_S:
        raise measure.MeasureError("the first charge comes before the rest window ends")

    # Each charge owns the time up to the next charge, and must give one complete pulse there
    tot_pulses = measure.pulses(time, columns["tot"], vdd / 2)
    starts = [start for _, start in charges] + [time[-1]]
    large_single = 0
    small_hits = 0
    after_rise = []
    for (charge, start), stop in zip(charges, starts[1:]):
        inside = [pulse for pulse in tot_pulses if start <= pulse[0] < stop]
        single = len(inside) == 1 and inside[0][1] is not None and inside[0][1] < stop
        width = f"{(inside[0][1] - inside[0][0]) * 1e9:.0f} ns wide" if single else "not single"
        print(f"overload_post: {charge * 1e15:7.1f} fC gives {len(inside)} pulse(s), {width}", file=sys.stderr)
        if charge >= LARGE_C:
            large_single += int(single)
            # Rise of the discriminator input after the first pulse has ended, which a second pulse needs
            if inside and inside[0][1] is not None:
                baseline = measure.value_at(time, columns["vd"], start - BASELINE_S)
                rise, moment = measure.peak(time, columns["vd"], inside[0][1], stop, baseline)
                after_rise.append(rise)
                print(f"overload_post: {charge * 1e15:7.1f} fC, then the input rises {rise * 1e3:.2f} mV "
                      f"{(moment - start) * 1e9:.0f} ns after the charge", file=sys.stderr)
        else:
            small_hits += int(single)
    stray = [pulse for pulse in tot_pulses if pulse[0] < charges[0][1]]
    if stray:
        raise measure.MeasureError(f"{len(stray)} pulse(s) before the first charge")

    # Largest excursion of each output from its rest level
    excursions = {}
    for name in ("out_sig", "out_dum"):
        rest_samples = [value for moment, value in zip(time, columns[name]) if moment < REST_S]
        if len(rest_samples) < 2:
            raise measure.MeasureError("too few samples in the rest window")
        rest = sum(rest_samples) / len(rest_samples)
        excursions[name] = max(abs(value - rest) for value in columns[name])

    if not after_rise:
        raise measure.MeasureError("no large charge gives a pulse that ends")

    # Dip of the signal preamplifier below its rest level after the large charges
    rest_samples = [value for moment, value in zip(time, columns["out_sig"]) if moment < REST_S]
    rest = sum(rest_samples) / len(rest_samples)
    large_starts = [start for charge, start in charges if charge >= LARGE_C]
    dip = max(rest - value for moment, value in zip(time, columns["out_sig"]) if moment >= large_starts[0])

    print(f"large_single = {large_single}")
    print(f"large_charges = {len(large)}")
    print(f"small_hits = {small_hits}")
    print(f"small_charges = {len(small)}")
    print(f"dummy_excursion_mv = {excursions['out_dum'] * 1e3:.4g}")
    print(f"signal_excursion_mv = {excursions['out_sig'] * 1e3:.4g}")
    print(f"after_rise_mv = {max(after_rise) * 1e3:.4g}")
    print(f"signal_dip_mv = {dip * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"overload_post: {error}", file=sys.stderr)
        sys.exit(1)
