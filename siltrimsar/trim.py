"""Band and trim-code searches on the decision core."""

import math

from siltrimsar.measure import crossings, value_at

TARGET = 0.25
RESOLUTION = 0.005
SPAN = 64.0
MOST_READS = 4
NEAR = 2
JUMPS = 2
DEFAULT_TAU = 0.7
TAU_RANGE = (0.2, 3.0)
DEFAULT_APERTURE = 0.1


class SearchError(ValueError):
    pass


def digit(tcp_high, tcn_high):
    """Stage digit from the time-comparator outputs: 10 is +1, 01 is -1, 00 and 11 are 0."""
    if tcp_high and not tcn_high:
        return 1
    if tcn_high and not tcp_high:
        return -1
    return 0


def settle(reads):
    """Digit of one input level from its decisions in the order read, or None while more are needed.

    A level counts when its last two decisions agree. One that still disagrees
    after MOST_READS decisions sits on a band edge within the simulator's
    repeatability and counts as 0.
    """
    for value in reads:
        if value not in (-1, 0, 1):
            raise SearchError(f"digit {value!r} is not -1, 0 or +1")
    if len(reads) < 2:
        return None
    if reads[-1] == reads[-2]:
        return reads[-1]
    if len(reads) >= MOST_READS:
        return 0
    return None


class Band:
    """Brackets of both edges of the 00 band, each as (last level outside, first level inside)."""

    def __init__(self, lower, upper):
        self.lower = lower
        self.upper = upper

    @property
    def lower_edge(self):
        return sum(self.lower) / 2

    @property
    def upper_edge(self):
        return sum(self.upper) / 2

    @property
    def half_width(self):
        return max(0.0, (self.upper_edge - self.lower_edge) / 2)

    @property
    def centre(self):
        return (self.lower_edge + self.upper_edge) / 2

    @property
    def resolution(self):
        return max(abs(self.lower[1] - self.lower[0]), abs(self.upper[1] - self.upper[0]))


class BandSearch:
    """Bisection of the 00 band of one decision function.

    decide(level) returns the settled digit at a DC level, in the unit of the
    levels (fractions of FS in the bench). Every level asked is kept, and the
    digits must rise monotonically with the level.
    """

    def __init__(self, decide, resolution=RESOLUTION, span=SPAN, predict=None):
        self.decide = decide
        self.resolution = resolution
        self.span = span
        self.predict = predict
        self.tolerance = 2 * resolution
        self.closed = resolution * (1 + 1e-6)
        self.centre = 0.0
        self.mirror = False
        self.points = {}

    def probe(self, level):
        level = round(level, 9)
        if level not in self.points:
            value = self.decide(level)
            if value not in (-1, 0, 1):
                raise SearchError(f"digit {value!r} at {level} is not -1, 0 or +1")
            self.points[level] = value
            self.check()
        return self.points[level]

    def check(self):
        """Refuse digits that fall as the level rises, beyond the tolerance.

        An inversion within two resolution steps is kept: the strobe of a
        simulated core moves by several ps from period to period, which is
        about 0.003 of FS at a threshold of 1/4.
        """
        ordered = sorted(self.points.items())
        for index, (low, below) in enumerate(ordered):
            for high, above in ordered[index + 1:]:
                if above < below and high - low > self.tolerance:
                    raise SearchError(
                        f"decisions do not rise with the input: {below:+d} at {low:.4f}, {above:+d} at {high:.4f}")

    def find_inside(self, guess, step=1.0):
        """A level inside the band, or None when the band is narrower than the resolution."""
        first = self.probe(guess)
        if first == 0:
            return guess
        direction = -first
        last, offset = guess, step
        while True:
            if offset > self.span:
                raise SearchError(f"no level within {self.span} of {guess} leaves the {first:+d} side")
            level = guess + direction * offset
            value = self.probe(level)
            if value == 0:
                return level
            if value != first:
                break
            last, offset = level, 2 * offset
        low, high = sorted((last, level))
        while high - low > self.resolution:
            middle = (low + high) / 2
            value = self.probe(middle)
            if value == 0:
                return middle
            if value < 0:
                low = middle
            else:
                high = middle
        return None

    def bracket(self, side):
        """Innermost level outside on one side and outermost level inside, from the levels asked."""
        inside = [level for level, value in self.points.items() if value == 0]
        outside = [level for level, value in self.points.items() if value == side]
        if side > 0:
            return (min(outside) if outside else None), (max(inside) if inside else None)
        return (max(outside) if outside else None), (min(inside) if inside else None)

    def edge(self, side, hint=None, step=None, limit=None):
        """Bracket one edge to the resolution.

        side is -1 for the lower edge and +1 for the upper. The first level is
        the predicted edge, else the hint, else the known level nearest it.
        From there the step doubles while the levels keep landing on one side,
        and the bracket that this leaves is bisected. A new prediction that
        moves by more than the resolution restarts the steps there, at most
        JUMPS times.
        """
        step = step or self.resolution
        outer, inner = self.bounds(side, limit)
        if inner is None:
            raise SearchError("no level inside the band to search an edge from")
        level = self.predicted(side, limit)
        if level is not None:
            step = self.resolution
        else:
            if hint is None or (hint - inner) * side <= 0:
                level = inner + side * step
            elif outer is not None and (outer - hint) * side <= 0:
                level = outer - side * step
            else:
                level = hint
        galloping, jumps = True, 0
        while True:
            outer, inner = self.bounds(side, limit)
            if outer is not None and (outer - inner) * side <= self.closed:
                if self.bracket(side)[1] is not None:
                    return outer, inner
                level = inner
            if level is None:
                level = (outer + inner) / 2
            if abs(level - inner) > self.span:
                raise SearchError(f"the band reaches past {self.span} from {inner} on the {side:+d} side")
            value = self.probe(level)
            last, level = level, None
            outer, inner = self.bounds(side, limit)
            width = None if outer is None else (outer - inner) * side
            if jumps < JUMPS and (width is None or width > 2 * self.resolution):
                guess = self.predicted(side, limit)
                if guess is not None and abs(guess - last) > self.resolution:
                    level, step, galloping, jumps = guess, self.resolution, True, jumps + 1
                    continue
            if width is None:
                level = inner + side * step
                step *= 2
            elif galloping and width > 2 * step:
                level = inner + side * step if value == 0 else outer - side * step
                step *= 2
            else:
                galloping = False

    def bounds(self, side, limit=None):
        """The bracket, with limit standing in for the inside level until one is found."""
        outer, inner = self.bracket(side)
        if inner is None:
            inner = limit
        return outer, inner

    def predicted(self, side, limit=None):
        """Predicted edge if it lies strictly inside the open bracket and is new.

        Once the other edge is bracketed about a centre known from another
        code, its mirror is the prediction; before that, the predict
        function's.
        """
        other = self.bracket(-side)
        if self.mirror and other[0] is not None and other[1] is not None and abs(other[0] - other[1]) <= self.closed:
            guess = 2 * self.centre - (other[0] + other[1]) / 2
        elif self.predict is not None:
            guess = self.predict(side, self.centre)
        else:
            return None
        if guess is None:
            return None
        outer, inner = self.bounds(side, limit)
        if inner is None or (guess - inner) * side <= 0 or (outer is not None and (outer - guess) * side <= 0):
            return None
        if round(guess, 9) in self.points:
            return None
        return guess

    def run(self, centre=0.0, half_width=TARGET, step=None, known=False):
        """Both edges of the band, expected at centre +- half_width.

        With known set, centre is taken to lie inside the band, as the centre
        of a neighbouring code's band does, and is probed only if no other
        level inside turns up. Otherwise the search starts at centre and
        moves away from the side decided there.
        """
        limit = centre if known else None
        if not known and not any(value == 0 for value in self.points.values()):
            inside = self.find_inside(centre)
            if inside is None:
                low, high = self.crossing()
                return Band((low, high), (high, low))
            if inside != centre and not abs(inside - centre) < half_width:
                centre = inside
        self.centre = centre
        self.mirror = known
        lower = self.edge(-1, centre - half_width, step, limit)
        upper = self.edge(1, centre + half_width, step, limit)
        return Band(lower, upper)

    def crossing(self):
        """Bracket of a direct -1 to +1 change, for a band narrower than the resolution."""
        below = max(level for level, value in self.points.items() if value < 0)
        above = min(level for level, value in self.points.items() if value > 0)
        return below, above

    def reaches(self, centre, target=TARGET):
        """Whether the half-width is at least target, from the two levels centre +- target.

        Returns None when one level is inside and the other outside, so the
        centre has moved and only a full search can tell.
        """
        upper = self.probe(centre + target)
        lower = self.probe(centre - target)
        if upper == 0 and lower == 0:
            return True
        if upper == 1 and lower == -1:
            return False
        return None


def predict_edge(points, centre, side, deadline, tau=DEFAULT_TAU):
    """Level at which the decision time reaches the deadline, from the log law on one side of centre.

    points are (level, decision time) pairs. The three slowest on the side
    asked for set the law t = a - tau ln|level - centre|, with tau fitted when
    they span a range of levels and fall inside TAU_RANGE.
    """
    near = [(abs(level - centre), time) for level, time in points
            if time is not None and (level - centre) * side > 0]
    near = sorted(near, key=lambda point: -point[1])[:3]
    if not near:
        return None
    logs = [math.log(distance) for distance, _ in near]
    if len(near) >= 2 and max(logs) - min(logs) > 0.1:
        mean_log = sum(logs) / len(logs)
        mean_time = sum(time for _, time in near) / len(near)
        spread = sum((x - mean_log) ** 2 for x in logs)
        slope = sum((x - mean_log) * (time - mean_time) for x, (_, time) in zip(logs, near)) / spread
        if TAU_RANGE[0] <= -slope <= TAU_RANGE[1]:
            tau = -slope
    intercept = sum(time + tau * x for x, (_, time) in zip(logs, near)) / len(near)
    return centre + side * math.exp((intercept - deadline) / tau)


def half_width_from_strobes(measured, strobe, tau=DEFAULT_TAU):
    """Expected half-width at a code from its strobe delay and the bands of other codes.

    measured maps codes to (half-width, strobe delay). A band edge lies where
    the decision time meets the strobe, so ln(half-width) falls linearly with
    the strobe delay. The slope is fitted when two or more codes with
    different strobes are known and lands inside TAU_RANGE; the codes with
    the nearest strobes set the line.
    """
    known = sorted((value for value in measured.values() if value[0] > 0), key=lambda value: abs(value[1] - strobe))
    if not known:
        return None
    if len(known) >= 2 and abs(known[0][1] - known[1][1]) > 1e-3:
        (first, first_strobe), (second, second_strobe) = known[:2]
        slope = (math.log(second) - math.log(first)) / (second_strobe - first_strobe)
        if TAU_RANGE[0] <= -1 / slope <= TAU_RANGE[1]:
            tau = -1 / slope
    width, at = known[0]
    return width * math.exp((at - strobe) / tau)


def aperture(decided, undecided, default=DEFAULT_APERTURE, margin=0.02):
    """Decision time after the strobe beyond which a decision reads as 00.

    decided and undecided hold decision times less strobe times of reads
    that returned a digit and of reads that returned 00. The default is
    moved just inside the bounds that they set.
    """
    latest = max(decided) if decided else -math.inf
    earliest = min(undecided) if undecided else math.inf
    low, high = latest + margin, earliest - margin
    if low > high:
        return (latest + earliest) / 2
    return min(max(default, low), high)


def lowest_reaching(reaches, low=0, high=31):
    """Bisection for the lowest code whose threshold reaches the target; high + 1 if none does.

    The threshold must rise with the code (a faster ring strobes earlier).
    """
    bottom, top = low, high + 1
    while bottom < top:
        middle = (bottom + top) // 2
        if reaches(middle):
            top = middle
        else:
            bottom = middle + 1
    return bottom


def nearest(thresholds, target=TARGET):
    """Code whose threshold lies nearest the target; the lower code on a tie."""
    if not thresholds:
        raise SearchError("no thresholds to choose from")
    return min(sorted(thresholds), key=lambda code: abs(thresholds[code] - target))


def half_width_hint(code, measured, default=TARGET):
    """Expected half-width at a code, by straight lines through the two nearest measured codes."""
    known = sorted(measured, key=lambda other: (abs(other - code), other))
    if not known:
        return default
    if len(known) == 1:
        return measured[known[0]]
    first, second = known[0], known[1]
    slope = (measured[second] - measured[first]) / (second - first)
    return measured[first] + slope * (code - first)


class Trim:
    """Code search on one decision core, and the full bands that the figures need.

    decide(code, level) returns the settled digit of the core at that trim
    code and DC level.
    """

    def __init__(self, decide, resolution=RESOLUTION, low=0, high=31, target=TARGET, span=SPAN, predict=None):
        self.decide = decide
        self.predict = predict
        self.resolution = resolution
        self.low = low
        self.high = high
        self.target = target
        self.span = span
        self.searches = {}
        self.bands = {}
        self.centre = 0.0

    def search(self, code):
        if not self.low <= code <= self.high:
            raise SearchError(f"code {code} lies outside {self.low} to {self.high}")
        if code not in self.searches:
            predict = None
            if self.predict is not None:
                predict = lambda side, centre: self.predict(code, side, centre)  # noqa: E731
            self.searches[code] = BandSearch(lambda level: self.decide(code, level), self.resolution, self.span,
                                             predict)
        return self.searches[code]

    def measure(self, code, half_width=None, step=None):
        """Full band at one code, searched around the latest centre."""
        if code not in self.bands:
            measured = {other: band.half_width for other, band in self.bands.items() if abs(other - code) <= NEAR}
            if half_width is None:
                half_width = half_width_hint(code, measured, self.target)
            band = self.search(code).run(self.centre, half_width, step, known=bool(self.bands))
            self.bands[code] = band
            self.centre = band.centre
        return self.bands[code]

    def reaches(self, code):
        answer = self.search(code).reaches(self.centre, self.target)
        if answer is None:
            answer = self.measure(code).half_width >= self.target
        return answer

    def choose(self):
        """Code nearest the target, after which it and both neighbours are measured."""
        first = lowest_reaching(self.reaches, self.low, self.high)
        candidates = [code for code in (first - 1, first) if self.low <= code <= self.high]
        for code in candidates:
            self.measure(code)
        chosen = nearest({code: self.bands[code].half_width for code in candidates}, self.target)
        for code in self.neighbours(chosen):
            self.measure(code)
        return chosen

    def neighbours(self, code):
        return [other for other in (code - 1, code + 1) if self.low <= other <= self.high]


class Decision:
    """One comparator decision: its digit, the times of its ckc edge and read, and delays after that edge."""

    def __init__(self, digit, start, read, strobe, decided):
        self.digit = digit
        self.start = start
        self.read = read
        self.strobe = strobe
        self.decided = decided


def decision(time, waves, half):
    """The decision read at the last rising ck_int edge of a record.

    waves holds ckc, strobe, ck_int, tcp, tcn, outp and outn. The decision
    time is the first rising comparator output after ckc rises and before it
    falls, and None when the comparator is still unresolved then.
    """
    for name in ("ckc", "strobe", "ck_int", "tcp", "tcn", "outp", "outn"):
        values = waves[name]
        if len(values) != len(time):
            raise SearchError(f"{name} has {len(values)} samples against {len(time)} times")
        if any(math.isnan(value) for value in values):
            raise SearchError(f"{name} holds a value that is not a number")
    reads = crossings(time, waves["ck_int"], half)
    if not reads:
        raise SearchError("no rising ck_int edge to read a decision at")
    read = reads[-1]
    starts = [t for t in crossings(time, waves["ckc"], half) if t < read]
    if not starts:
        raise SearchError(f"no rising ckc edge before the read at {read:.3f}")
    start = starts[-1]
    strobes = [t for t in crossings(time, waves["strobe"], half) if start < t < read]
    if not strobes:
        raise SearchError(f"no strobe between ckc at {start:.3f} and the read at {read:.3f}")
    falls = [t for t in crossings(time, waves["ckc"], half, rising=False) if start < t < read]
    end = falls[0] if falls else read
    outputs = [t for name in ("outp", "outn") for t in crossings(time, waves[name], half) if start < t < end]
    decided = min(outputs) - start if outputs else None
    value = digit(value_at(time, waves["tcp"], read) > half, value_at(time, waves["tcn"], read) > half)
    return Decision(value, start, read, strobes[0] - start, decided)
