"""Threshold search over the trim code."""

TARGET = 0.25


def decisions(samples):
    """Check a ramp's decisions: -1 below, 0 in the band, +1 above.

    samples are (input, digit) pairs in ramp order.
    """
    if len(samples) < 3:
        raise ValueError("too few decisions to find a band")
    ordered = sorted(samples)
    digits = [d for _, d in ordered]
    for d in digits:
        if d not in (-1, 0, 1):
            raise ValueError(f"digit {d!r} is not -1, 0 or +1")
    for a, b in zip(digits, digits[1:]):
        if b < a:
            raise ValueError("decisions do not rise monotonically with the input")
    if digits[0] != -1 or digits[-1] != 1:
        raise ValueError("the ramp does not reach both decided sides")
    return ordered


def band(samples):
    """Edges of the 00 band as midpoints between neighbouring decisions."""
    ordered = decisions(samples)
    last_low = max(i for i, (_, d) in enumerate(ordered) if d == -1)
    first_high = min(i for i, (_, d) in enumerate(ordered) if d == 1)
    lower = (ordered[last_low][0] + ordered[last_low + 1][0]) / 2
    upper = (ordered[first_high - 1][0] + ordered[first_high][0]) / 2
    return lower, upper


def half_width(samples):
    """Half-width of the 00 band, in the unit of the inputs."""
    lower, upper = band(samples)
    return (upper - lower) / 2


def choose_code(threshold_at, target=TARGET, low=0, high=31):
    """Bisect for the code whose threshold lies nearest the target.

    The threshold must rise with the code (a faster ring strobes earlier).
    threshold_at is called once per code tried.
    """
    tried = {}

    def value(code):
        if code not in tried:
            tried[code] = threshold_at(code)
        return tried[code]

    lo, hi = low, high
    while lo < hi:
        mid = (lo + hi) // 2
        if value(mid) < target:
            lo = mid + 1
        else:
            hi = mid
    best = lo
    if lo > low and abs(value(lo - 1) - target) < abs(value(lo) - target):
        best = lo - 1
    return best, tried


def interpolate(points, x):
    """Linear interpolation in (x, y) points sorted by x."""
    ordered = sorted(points)
    if len(ordered) < 2 or not ordered[0][0] <= x <= ordered[-1][0]:
        raise ValueError(f"{x} lies outside the points")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError("unreachable")
