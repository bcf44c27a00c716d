import pytest

from siltrimsar import trim


HALF = trim.RESOLUTION / 2 + 1e-9


class Synthetic:
    """A core with a 00 band between lower and upper, read in conversion runs.

    With hold set, a level inside the band reads the previous period's digit,
    as a time comparator that resolves after ck_int does.
    """

    def __init__(self, lower, upper, hold=False):
        self.lower = lower
        self.upper = upper
        self.hold = hold
        self.runs = 0
        self.reads = 0

    def digit(self, level, last):
        if level < self.lower:
            return -1
        if level > self.upper:
            return 1
        return last if self.hold else 0

    def run(self, level_of, take):
        self.runs += 1
        last = 0
        for period in range(2, trim.PERIODS + 1):
            level = level_of(period)
            value = self.digit(level, last)
            if period in trim.G3_PERIODS:
                self.reads += 1
                take(period, level, value)
            last = value


def test_digits_of_the_time_comparators():
    assert trim.digit(True, False) == 1
    assert trim.digit(False, True) == -1
    assert trim.digit(False, False) == 0
    assert trim.digit(True, True) == 0


def test_sides_alternate_and_the_first_g3_period_takes_the_first_side():
    sides = [trim.side_of(period, -1) for period in range(2, 12)]
    assert sides[trim.G3_PERIODS[0] - 2] == -1
    assert all(a == -b for a, b in zip(sides, sides[1:]))
    assert trim.side_of(8, 1) == -1


def test_band_off_centre_is_recovered_to_the_resolution():
    core = Synthetic(3.7 - 0.2345, 3.7 + 0.2345)
    band = trim.search(core.run, 3.6, 0.15)
    assert band.bracket <= trim.RESOLUTION * (1 + 1e-6)
    assert band.half_width == pytest.approx(0.2345, abs=HALF)
    assert band.centre == pytest.approx(3.7, abs=HALF)
    assert band.edges[-1].inner > 3.7 - 0.2345 > band.edges[-1].outer
    assert band.edges[1].inner < 3.7 + 0.2345 < band.edges[1].outer
    print(f"band recovered with {core.reads} reads in {core.runs} runs")


def test_band_below_zero_with_uneven_edges():
    core = Synthetic(-0.61, -0.15)
    band = trim.search(core.run, -0.35, 0.25)
    assert band.lower_edge == pytest.approx(-0.61, abs=HALF)
    assert band.upper_edge == pytest.approx(-0.15, abs=HALF)


def test_a_good_guess_costs_few_runs():
    core = Synthetic(-0.2512, 0.2488)
    trim.search(core.run, 0.0, 0.25)
    assert core.runs <= 4


def test_band_narrower_than_the_resolution_has_zero_half_width():
    core = Synthetic(0.1002, 0.1010)
    band = trim.search(core.run, 0.05, 0.15)
    assert band.half_width == pytest.approx(0.0, abs=trim.RESOLUTION)
    assert band.centre == pytest.approx(0.1006, abs=trim.RESOLUTION)


def test_a_direct_change_from_minus_to_plus_gives_no_band():
    core = Synthetic(0.3, 0.2)
    band = trim.search(core.run, 0.0, 0.1)
    assert band.half_width <= trim.RESOLUTION / 2
    assert band.centre == pytest.approx(0.3, abs=trim.RESOLUTION)


def test_a_held_digit_on_alternating_sides_reads_as_inside():
    held = Synthetic(-0.27, 0.23, hold=True)
    band = trim.search(held.run, 0.0, 0.2)
    assert band.lower_edge == pytest.approx(-0.27, abs=HALF)
    assert band.upper_edge == pytest.approx(0.23, abs=HALF)


def test_digits_that_fall_as_the_level_rises_are_refused():
    edge = trim.Edge(1, 0.25)
    edge.record(0.25, True)
    with pytest.raises(trim.SearchError):
        edge.record(0.30, False)


def test_an_inversion_within_the_tolerance_is_kept_as_the_bracket():
    edge = trim.Edge(1, 0.25)
    edge.record(0.25, True)
    edge.record(0.254, False)
    assert edge.edge == pytest.approx(0.252)
    assert edge.width == pytest.approx(0.004)


def test_an_edge_beyond_the_span_is_refused():
    core = Synthetic(-10.0, 10.0)
    with pytest.raises(trim.SearchError):
        trim.search(core.run, 0.0, 0.25)


def test_a_band_not_bracketed_in_the_runs_allowed_is_refused():
    core = Synthetic(-0.5, 0.5)
    with pytest.raises(trim.SearchError):
        trim.search(core.run, 0.0, 0.1, most_runs=1)


def test_garbled_digit_is_refused():
    band = trim.Band(0.0, 0.25)
    with pytest.raises(trim.SearchError):
        band.record(1, 0.3, 2)


def test_a_read_outside_the_g3_periods_is_refused():
    def run(level_of, take):
        take(5, level_of(5), 0)
    with pytest.raises(trim.SearchError):
        trim.search(run, 0.0, 0.25)


def test_aperture_midway_between_the_bounding_reads():
    assert trim.aperture([-0.05, 0.02], [0.06, 0.3]) == pytest.approx(0.04)
    with pytest.raises(trim.SearchError):
        trim.aperture([0.01], [])
