"""Measurements on converter waveforms and codes."""

import math

MID_CODE = 512


def crossings(times, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if any(math.isnan(v) for v in (a, b, times[i - 1], times[i])):
            raise ValueError(f"not a number at sample {i}")
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            frac = (level - a) / (b - a)
            found.append(times[i - 1] + frac * (times[i] - times[i - 1]))
    return found


def value_at(times, values, t):
    """Linear interpolation of a sampled waveform at time t."""
    if not times or t < times[0] or t > times[-1]:
        raise ValueError(f"time {t} outside the record")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    if times[hi] == times[lo]:
        return values[lo]
    frac = (t - times[lo]) / (times[hi] - times[lo])
    return values[lo] + frac * (values[hi] - values[lo])


def word(levels, vdd):
    """Output word from bit voltages, most significant first."""
    code = 0
    for v in levels:
        if 0.3 * vdd < v < 0.7 * vdd:
            raise ValueError(f"bit level {v:.3f} V is neither 0 nor 1")
        code = 2 * code + (1 if v >= 0.5 * vdd else 0)
    return code


def code_error(input_lsb, code, offset_lsb):
    """Distance from an input, less the offset, to the centre of its code."""
    return (code - MID_CODE + 0.5) - (input_lsb - offset_lsb)


def offset(inputs_lsb, codes):
    """Common offset from inputs that tile whole LSB periods evenly.

    A positive offset means the transitions lie above their ideal places.
    """
    if len(inputs_lsb) != len(codes) or len(inputs_lsb) < 2:
        raise ValueError("need two or more inputs, one code each")
    ordered = sorted(inputs_lsb)
    step = ordered[1] - ordered[0]
    if step <= 0:
        raise ValueError("inputs must differ")
    for a, b in zip(ordered, ordered[1:]):
        if abs((b - a) - step) > 1e-9:
            raise ValueError("inputs must be evenly spaced")
    span = step * len(ordered)
    if abs(span - round(span)) > 1e-9 or round(span) < 1:
        raise ValueError("inputs must tile whole LSB periods")
    return sum(x - (c - MID_CODE + 0.5) for x, c in zip(inputs_lsb, codes)) / len(codes)


def worst_error(inputs_lsb, codes, offset_lsb):
    """Largest code error in LSB, with its sign, over the inputs."""
    if len(inputs_lsb) != len(codes) or not codes:
        raise ValueError("need one code for each input")
    errors = [code_error(x, c, offset_lsb) for x, c in zip(inputs_lsb, codes)]
    return max(errors, key=abs)


def end_margin(sample_edge, next_rise, done_edges):
    """Time from the end of a conversion to the next rising CLK edge.

    A conversion with no end before that edge counts as minus its whole
    window, so that it can never pass.
    """
    if next_rise <= sample_edge:
        raise ValueError("the next rising edge must follow the sample edge")
    ends = [t for t in done_edges if sample_edge < t <= next_rise]
    if not ends:
        return -(next_rise - sample_edge)
    return next_rise - ends[0]


def flag_fraction(flags):
    """Fraction of conversions whose last-stage flag was set."""
    if not flags:
        raise ValueError("no flags")
    for f in flags:
        if f not in (0, 1):
            raise ValueError(f"flag {f!r} is not 0 or 1")
    return sum(flags) / len(flags)


def flag_threshold(fraction):
    """G3 threshold (LSB) from the flag fraction over a uniform input.

    Each transition flags the inputs within h of it, so the fraction is 2h
    until the bands of neighbouring transitions meet at h = 1/2, where it
    stays at 1.
    """
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 <= fraction < 1:
        raise ValueError(f"a flag fraction of {fraction!r} gives no threshold: "
                         "it must lie from 0 up to 1, where the threshold reaches 1/2 LSB")
    return fraction / 2


def offset_correction(untrimmed_fraction, trimmed_fraction):
    """h0 - h, which the offset taken at the untrimmed code needs to hold at the trimmed code.

    A G3 00 leaves the word on the upper code of its transition, so every
    transition reads h below the comparator's own, and the offset measured
    at a code is the true offset less h there.
    """
    return flag_threshold(untrimmed_fraction) - flag_threshold(trimmed_fraction)
