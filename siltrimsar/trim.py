"""Band search on the decision core, read in a conversion's G3 periods."""

TARGET = 0.25
RESOLUTION = 0.005
# an edge that moves further than this from its first level is refused, in FS
SPAN = 4.0
# a level read outside that lies inside one read inside, by more than this
# many resolution steps, is refused
TOLERANCE = 2


# Ring periods of a conversion, as the logic counts them: period 1 starts
# the ring, stage k is decided in period k + 1, so G1 takes periods 2 to 5,
# G2 periods 6 to 8 and G3 periods 9 to 11 when no stage is skipped.
PERIODS = 11
G1_PERIODS = (2, 3, 4, 5)
G2_PERIODS = (6, 7, 8)
G3_PERIODS = (9, 10, 11)


class SearchError(ValueError):
    pass


def digit(tcp_high, tcn_high):
    """Stage digit from the time-comparator outputs: 10 is +1, 01 is -1, 00 and 11 are 0."""
    if tcp_high and not tcn_high:
        return 1
    if tcn_high and not tcp_high:
        return -1
    return 0


class Edge:
    """Bisection of one edge of the 00 band, side -1 for the lower and +1 for the upper.

    A level is outside when the core reads the side's own digit there, and
    inside otherwise. inner is the outermost level read inside and outer the
    innermost read outside, so the edge lies between them.
    """

    def __init__(self, side, guess, resolution=RESOLUTION, span=SPAN):
        if side not in (-1, 1):
            raise SearchError(f"side {side!r} is not -1 or +1")
        self.side = side
        self.guess = guess
        self.resolution = resolution
        self.span = span
        self.inner = None
        self.outer = None
        # first step away from a level whose side is known
        self.step = 2 * resolution
        self.levels = []

    @property
    def closed(self):
        return self.inner is not None and self.outer is not None and \
            abs(self.outer - self.inner) <= self.resolution * (1 + 1e-6)

    @property
    def edge(self):
        if self.inner is None or self.outer is None:
            raise SearchError(f"the {self.side:+d} edge is not bracketed")
        return (self.inner + self.outer) / 2

    @property
    def width(self):
        return abs(self.outer - self.inner)

    def next_level(self):
        """The level to read next: the guess, then steps doubling away from the known side, then halves."""
        if self.inner is None and self.outer is None:
            return self.guess
        if self.inner is None:
            return self.outer - self.side * self.step
        if self.outer is None:
            return self.inner + self.side * self.step
        return (self.inner + self.outer) / 2

    def record(self, level, outside):
        """Take one read; the step doubles while only one side is known."""
        self.levels.append((level, outside))
        if abs(level - self.guess) > self.span:
            raise SearchError(f"the {self.side:+d} edge lies more than {self.span} from {self.guess:+.4f}")
        bracketed = self.inner is not None and self.outer is not None
        if outside:
            if self.outer is None or (level - self.outer) * self.side < 0:
                self.outer = level
        elif self.inner is None or (level - self.inner) * self.side > 0:
            self.inner = level
        if self.inner is not None and self.outer is not None and (self.outer - self.inner) * self.side < 0:
            # a level read outside lies inside one read inside
            if abs(self.outer - self.inner) > TOLERANCE * self.resolution:
                raise SearchError(f"reads at the {self.side:+d} edge do not rise with the level: outside at "
                                  f"{self.outer:+.4f}, inside at {self.inner:+.4f}")
            # within the tolerance the bracket spans both levels
            self.inner, self.outer = self.outer, self.inner
        if not bracketed and (self.inner is None or self.outer is None):
            self.step *= 2


class Band:
    """Both edges of the 00 band of one code, searched side by side.

    The core is read in alternating sides, as in a conversion's G3 periods,
    so that a time comparator still holding the last decision shows the
    other side's digit and reads as inside. Each read goes to the edge of
    its side.
    """

    def __init__(self, centre, half_width, resolution=RESOLUTION, span=SPAN):
        self.edges = {side: Edge(side, centre + side * half_width, resolution, span) for side in (-1, 1)}
        self.resolution = resolution

    def level(self, side):
        return self.edges[side].next_level()

    def record(self, side, level, read_digit):
        if read_digit not in (-1, 0, 1):
            raise SearchError(f"digit {read_digit!r} is not -1, 0 or +1")
        self.edges[side].record(level, read_digit == side)

    @property
    def done(self):
        return all(edge.closed for edge in self.edges.values())

    @property
    def lower_edge(self):
        return self.edges[-1].edge

    @property
    def upper_edge(self):
        return self.edges[1].edge

    @property
    def half_width(self):
        """Half the width between the edges, zero where they cross."""
        return max(0.0, (self.upper_edge - self.lower_edge) / 2)

    @property
    def centre(self):
        return (self.lower_edge + self.upper_edge) / 2

    @property
    def bracket(self):
        """The wider of the two edge brackets."""
        return max(edge.width for edge in self.edges.values())

    @property
    def reads(self):
        return sum(len(edge.levels) for edge in self.edges.values())


def side_of(period, first_side):
    """Side read in a period: alternating, with first_side in the first G3 period."""
    return first_side * (-1) ** (period - G3_PERIODS[0])


def search(run, centre, half_width, first_side=-1, most_runs=16, resolution=RESOLUTION, span=SPAN):
    """Both band edges from conversion runs of alternating sides.

    run(level_of, take) runs the core through one conversion: level_of(period)
    gives each period's level and take(period, level, digit) gets each G3
    read. Sides alternate over every period of a run and from run to run.
    The periods before G3 take each side's present edge estimate, levels
    decided near the strobe as a conversion's residues are. A closed edge
    keeps being halved while the other one is still open.
    """
    band = Band(centre, half_width, resolution, span)
    for count in range(most_runs):
        first = first_side * (-1) ** (count * len(G3_PERIODS))

        def level_of(period, first=first):
            return band.level(side_of(period, first))

        def take(period, level, value, first=first):
            if period not in G3_PERIODS:
                raise SearchError(f"period {period} is not a G3 period")
            band.record(side_of(period, first), level, value)

        run(level_of, take)
        if band.done:
            return band
    raise SearchError(f"the band was not bracketed to {resolution} in {most_runs} runs")


def aperture(read_lags, missed_lags):
    """Time after the strobe until which a decision is still read, midway between the reads that bound it.

    read_lags and missed_lags are decision times less strobe times of reads
    that returned their side's digit and of reads that did not.
    """
    if not read_lags or not missed_lags:
        raise SearchError("an aperture needs reads on both sides of it")
    return (max(read_lags) + min(missed_lags)) / 2
