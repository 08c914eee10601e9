"""JONTO model parameter fits"""

import math

import numpy


class FitError(Exception):
    """A response that the model's form cannot describe."""


def rational_fit(frequency, response, numerator_powers, order=2, iterations=30):
    """Fit N(s) / (1 + a1 s + ... + an s^n) to a complex response by Sanathanan-Koerner iteration.

    Returns the numerator coefficients (one per power, in s) and the list a1 ... an.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.size < 2 * (len(numerator_powers) + order) or frequency.size != response.size:
        raise FitError("too few points for the fit")
    if not numpy.all(numpy.isfinite(response)):
        raise FitError("the response holds a value that is not a number")
    s = 2j * math.pi * frequency

    # Scale s so that the columns stay comparable
    scale = 1.0 / numpy.max(numpy.abs(s))
    x = s * scale
    weight = numpy.ones_like(x)
    solution = None
    for _ in range(iterations):
        columns = [x ** power for power in numerator_powers] + [-response * x ** power for power in range(1, order + 1)]
        matrix = numpy.array(columns).T / weight[:, None]
        target = response / weight
        stacked = numpy.vstack([matrix.real, matrix.imag])
        rhs = numpy.concatenate([target.real, target.imag])
        solution, *_ = numpy.linalg.lstsq(stacked, rhs, rcond=None)
        weight = 1.0 + sum(value * x ** power for power, value in enumerate(solution[len(numerator_powers):], start=1))

    # Undo the scaling of s
    numerator = [value * scale ** power for value, power in zip(solution, numerator_powers)]
    denominator = [value * scale ** power for power, value in enumerate(solution[len(numerator_powers):], start=1)]
    return numerator, denominator


def response_at(frequency, numerator, numerator_powers, denominator):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    top = sum(value * s ** power for value, power in zip(numerator, numerator_powers))
    return top / (1 + sum(value * s ** power for power, value in enumerate(denominator, start=1)))


def fit_error_pct(frequency, response, numerator, numerator_powers, denominator):
    """Largest error of the fit, in percent of the largest response magnitude."""
    fitted = response_at(frequency, numerator, numerator_powers, denominator)
    response = numpy.asarray(response, dtype=complex)
    return 100 * float(numpy.max(numpy.abs(fitted - response)) / numpy.max(numpy.abs(response)))


def pole_pair(a1, a2):
    """Natural time constant T and quality Q of 1 + a1 s + a2 s^2."""
    if a2 <= 0 or a1 <= 0:
        raise FitError(f"the denominator 1 + {a1:.3g} s + {a2:.3g} s^2 is not stable")
    return math.sqrt(a2), math.sqrt(a2) / a1


def preamp_parameters(frequency, transimpedance):
    """Transimpedance (kohm), zero, rise pole and RF-CF pole pair of the preamplifier.

    The loop splits the RF-CF pole into a pole pair with a zero, so the fit takes one zero,
    the real rise pole and a pair.
    """
    (resistance, slope), denominator = rational_fit(frequency, transimpedance, [0, 1], order=3)
    if resistance <= 0:
        raise FitError("the preamplifier's transimpedance is not positive")
    roots = numpy.roots(list(reversed([1.0] + list(denominator))))
    if numpy.any(roots.real >= 0):
        raise FitError("the preamplifier's fit has a pole in the right half-plane")
    real_roots = [root for root in roots if abs(root.imag) <= 1e-9 * abs(root)]
    if not real_roots:
        raise FitError("the preamplifier's fit has no real rise pole")

    # Take the fastest real pole as the rise, the other two as the pair
    fastest = max(real_roots, key=abs)
    pair = list(roots)
    pair.pop(int(numpy.argmin(numpy.abs(roots - fastest))))
    rise = -1.0 / fastest.real
    a1 = float((-(1 / pair[0] + 1 / pair[1])).real)
    a2 = float((1 / (pair[0] * pair[1])).real)
    tau, quality = pole_pair(a1, a2)
    error = fit_error_pct(frequency, transimpedance, [resistance, slope], [0, 1], denominator)
    figures = {"preamp_kohm": resistance * 1e-3, "preamp_zero_ns": slope / resistance * 1e9, "rise_ns": rise * 1e9,
               "tail_tau_ns": tau * 1e9, "tail_q": quality}
    return figures, error


def stage1_parameters(frequency, gain):
    """Gain, zero, and pole pair of shaper stage 1, with the sign of its gain."""
    (g0, g1), (a1, a2) = rational_fit(frequency, gain, [0, 1])
    tau, quality = pole_pair(a1, a2)
    if g0 == 0 or g1 / g0 <= 0:
        raise FitError("shaper stage 1 has no left-half-plane zero")
    error = fit_error_pct(frequency, gain, [g0, g1], [0, 1], [a1, a2])
    figures = {"stage1_gain": abs(g0), "stage1_zero_ns": g1 / g0 * 1e9, "stage1_tau_ns": tau * 1e9, "stage1_q": quality}
    return figures, math.copysign(1.0, g0), error


def stage2_parameters(frequency, gain):
    """Centre gain and pole pair of the bipolar shaper stage 2, with the sign of its gain."""
    (g1,), (a1, a2) = rational_fit(frequency, gain, [1])
    tau, quality = pole_pair(a1, a2)
    error = fit_error_pct(frequency, gain, [g1], [1], [a1, a2])
    figures = {"stage2_gain": abs(g1 / a1), "stage2_tau_ns": tau * 1e9, "stage2_q": quality}
    return figures, math.copysign(1.0, g1), error


def delay_parameters(overdrives_mv, delays_ns):
    """Fixed delay (ns) and overdrive area (mV ns) from delay = fixed + area / overdrive."""
    if len(overdrives_mv) != len(delays_ns) or len(overdrives_mv) < 2:
        raise FitError("the delay fit needs two or more overdrives")
    if len(set(overdrives_mv)) < 2:
        raise FitError("the delay fit needs two different overdrives")
    matrix = numpy.array([[1.0, 1.0 / value] for value in overdrives_mv])
    (fixed, area), *_ = numpy.linalg.lstsq(matrix, numpy.asarray(delays_ns, dtype=float), rcond=None)
    if fixed < 0 or area <= 0:
        raise FitError(f"the delays do not follow fixed + area / overdrive (fixed {fixed:.3g} ns, area {area:.3g} mV ns)")
    return {"delay_ns": float(fixed), "overdrive_mv_ns": float(area)}


def cubic_term(model_small_mv, model_large_mv, transistor_small_mv, transistor_large_mv):
    """k of y = x (1 - k x^2) that gives the model the transistors' ratio of a large to a small peak.

    The model's peaks are its linear ones, so a small-signal gain error does not turn into a
    large-signal term.
    """
    peaks = (model_small_mv, model_large_mv, transistor_small_mv, transistor_large_mv)
    if min(peaks) <= 0:
        raise FitError("the peaks for the large-signal term must be positive")
    compression = (transistor_large_mv / transistor_small_mv) / (model_large_mv / model_small_mv)
    denominator = model_large_mv ** 2 - compression * model_small_mv ** 2
    if denominator <= 0:
        raise FitError("the large pulse must be larger than the small one")
    return (1 - compression) / denominator
