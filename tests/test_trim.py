import math

import pytest

from siltrimsar import trim


HALF = trim.RESOLUTION / 2 + 1e-9


def band_of(lower, upper):
    def decide(level):
        if level < lower:
            return -1
        if level > upper:
            return 1
        return 0
    return decide


def counted(decide):
    calls = []

    def wrapped(*args):
        calls.append(args)
        return decide(*args)
    return wrapped, calls


def core(offset, law):
    """Synthetic core whose half-width follows law(code) around a fixed offset."""
    def decide(code, level):
        return band_of(offset - law(code), offset + law(code))(level)
    return decide


def test_digits_of_the_time_comparators():
    assert trim.digit(True, False) == 1
    assert trim.digit(False, True) == -1
    assert trim.digit(False, False) == 0
    assert trim.digit(True, True) == 0


def test_two_agreeing_reads_settle_a_level():
    assert trim.settle([1]) is None
    assert trim.settle([1, 1]) == 1
    assert trim.settle([-1, -1]) == -1
    assert trim.settle([0, 0]) == 0


def test_a_disagreeing_first_read_is_read_again():
    assert trim.settle([0, 1]) is None
    assert trim.settle([0, 1, 1]) == 1
    assert trim.settle([1, 0, 0]) == 0


def test_a_level_that_never_agrees_counts_as_inside():
    assert trim.settle([1, 0, 1]) is None
    assert trim.settle([1, 0, 1, 0]) == 0
    assert trim.settle([-1, 0, -1, 0]) == 0


def test_garbled_reads_are_refused():
    with pytest.raises(trim.SearchError):
        trim.settle([1, 2])
    with pytest.raises(trim.SearchError):
        trim.settle([None, 1])


def test_band_off_centre_is_recovered_to_the_resolution():
    decide, calls = counted(band_of(3.7 - 0.2345, 3.7 + 0.2345))
    band = trim.BandSearch(decide).run(0.0, 0.15, 0.02)
    assert band.resolution <= trim.RESOLUTION
    assert band.half_width == pytest.approx(0.2345, abs=HALF)
    assert band.centre == pytest.approx(3.7, abs=HALF)
    assert band.lower[0] < 3.7 - 0.2345 < band.lower[1]
    assert band.upper[1] < 3.7 + 0.2345 < band.upper[0]
    print(f"band recovered with {len(calls)} levels")


def test_band_below_zero_and_uneven_edges():
    band = trim.BandSearch(band_of(-5.3, -4.9)).run(0.0, 0.25)
    assert band.half_width == pytest.approx(0.2, abs=HALF)
    assert band.lower_edge == pytest.approx(-5.3, abs=HALF)
    assert band.upper_edge == pytest.approx(-4.9, abs=HALF)


def test_a_good_hint_costs_few_levels():
    decide, calls = counted(band_of(-0.251, 0.2502))
    band = trim.BandSearch(decide).run(0.0, 0.25)
    assert band.half_width == pytest.approx(0.25055, abs=HALF)
    assert len(calls) <= 7


def test_band_narrower_than_the_resolution_has_zero_half_width():
    band = trim.BandSearch(band_of(0.8001, 0.8002)).run(0.0, 0.2, 0.02)
    assert band.half_width == 0
    assert band.resolution <= trim.RESOLUTION
    assert band.lower[0] < 0.8001 and band.upper[0] > 0.8002


def test_swapped_sign_is_refused():
    upright = band_of(-0.25, 0.25)
    with pytest.raises(trim.SearchError, match="rise"):
        trim.BandSearch(lambda level: -upright(level)).run(0.0, 0.25)


def test_a_function_that_never_decides_low_is_refused():
    with pytest.raises(trim.SearchError, match="leaves the"):
        trim.BandSearch(lambda level: 1).run(0.0, 0.25)


def test_a_band_without_end_is_refused():
    with pytest.raises(trim.SearchError, match="reaches past"):
        trim.BandSearch(lambda level: 0).run(0.0, 0.25)
    with pytest.raises(trim.SearchError, match="reaches past"):
        trim.BandSearch(lambda level: 1 if level > 0.3 else 0).run(0.0, 0.25)


def test_non_monotonic_decisions_are_refused():
    # decided low again above the band
    with pytest.raises(trim.SearchError, match="rise"):
        trim.BandSearch(lambda level: -1 if abs(level) > 0.3 else 0).run(0.0, 0.25)
    # a pocket decided low inside the band
    pocket = band_of(-0.3, 0.3)
    with pytest.raises(trim.SearchError, match="rise"):
        trim.BandSearch(lambda level: -1 if 0.22 < level < 0.27 else pocket(level)).run(0.0, 0.25)


def test_garbled_digit_is_refused():
    with pytest.raises(trim.SearchError):
        trim.BandSearch(lambda level: 2).run(0.0, 0.25)


def test_reaches_from_two_levels():
    assert trim.BandSearch(band_of(-0.3, 0.3)).reaches(0.0) is True
    assert trim.BandSearch(band_of(-0.2, 0.2)).reaches(0.0) is False
    assert trim.BandSearch(band_of(-0.1, 0.4)).reaches(0.0) is None
    assert trim.BandSearch(band_of(1.7, 2.3)).reaches(2.0) is True


def test_lowest_reaching_code():
    law = lambda code: 0.1 + 0.01 * code  # reaches 0.25 at code 15
    decide, calls = counted(lambda code: law(code) >= 0.25)
    assert trim.lowest_reaching(decide) == 15
    assert len(calls) <= 6


def test_lowest_reaching_at_both_ends():
    assert trim.lowest_reaching(lambda code: True) == 0
    assert trim.lowest_reaching(lambda code: False) == 32
    assert trim.lowest_reaching(lambda code: code >= 31) == 31
    assert trim.lowest_reaching(lambda code: code >= 1) == 1


def test_nearest_in_both_orders():
    assert trim.nearest({14: 0.247, 15: 0.257}) == 14
    assert trim.nearest({15: 0.257, 14: 0.247}) == 14
    assert trim.nearest({14: 0.243, 15: 0.252}) == 15
    assert trim.nearest({15: 0.252, 14: 0.243}) == 15
    assert trim.nearest({15: 0.26, 14: 0.24}) == 14
    with pytest.raises(trim.SearchError):
        trim.nearest({})


def test_half_width_hint():
    assert trim.half_width_hint(5, {}) == trim.TARGET
    assert trim.half_width_hint(5, {4: 0.2}) == 0.2
    assert trim.half_width_hint(6, {4: 0.2, 5: 0.22}) == pytest.approx(0.24)
    assert trim.half_width_hint(6, {5: 0.22, 4: 0.2}) == pytest.approx(0.24)
    assert trim.half_width_hint(5, {0: 0.1, 4: 0.2, 6: 0.24}) == pytest.approx(0.22)


def test_trim_lands_on_the_known_code_off_centre():
    law = lambda code: 0.082 + 0.01 * code  # 0.242, 0.252 and 0.262 at codes 16 to 18
    decide, calls = counted(core(-4.3, law))
    procedure = trim.Trim(decide)
    untrimmed = procedure.measure(0, 0.15, 0.02)
    assert untrimmed.half_width == pytest.approx(0.082, abs=HALF)
    assert procedure.choose() == 17
    assert sorted(procedure.bands) == [0, 16, 17, 18]
    for code in (16, 17, 18):
        assert procedure.bands[code].half_width == pytest.approx(law(code), abs=HALF)
    print(f"code 17 chosen with {len(calls)} levels")


def test_trim_takes_the_nearer_of_the_two_candidates():
    # first code at or above the target is 17 in both cases
    upper_nearer = lambda code: 0.236 * 1.09 ** (code - 16)  # 0.236 and 0.257
    procedure = trim.Trim(core(0.6, upper_nearer))
    procedure.measure(0)
    assert procedure.choose() == 17
    lower_nearer = lambda code: 0.2455 * 1.09 ** (code - 16)  # 0.2455 and 0.268
    procedure = trim.Trim(core(0.6, lower_nearer))
    procedure.measure(0)
    assert procedure.choose() == 16


def test_trim_at_both_ends_of_the_range():
    procedure = trim.Trim(core(1.0, lambda code: 0.3 + 0.01 * code))
    procedure.measure(0)
    assert procedure.choose() == 0
    assert sorted(procedure.bands) == [0, 1]
    procedure = trim.Trim(core(-1.0, lambda code: 0.1 + 0.001 * code))
    procedure.measure(0)
    assert procedure.choose() == 31
    assert sorted(procedure.bands) == [0, 30, 31]


def test_trim_refuses_a_code_out_of_range():
    procedure = trim.Trim(core(0.0, lambda code: 0.2))
    with pytest.raises(trim.SearchError):
        procedure.measure(32)


def test_inversion_within_the_tolerance_is_kept():
    upright = band_of(-0.25, 0.25)
    search = trim.BandSearch(lambda level: 0 if abs(level - 0.256) < 1e-6 else upright(level))
    assert [search.probe(level) for level in (0.0, 0.254, 0.256)] == [0, 1, 0]
    reopened = trim.BandSearch(lambda level: 0 if level > 0.27 else upright(level))
    assert reopened.probe(0.26) == 1
    with pytest.raises(trim.SearchError, match="rise"):
        reopened.probe(0.30)


def test_known_centre_is_not_probed():
    decide, calls = counted(band_of(0.1 - 0.24, 0.1 + 0.24))
    band = trim.BandSearch(decide).run(0.1, 0.25, known=True)
    assert band.half_width == pytest.approx(0.24, abs=HALF)
    assert (0.1,) not in calls


def test_band_resolution_is_the_wider_edge_bracket():
    assert trim.Band((-0.26, -0.257), (0.255, 0.25)).resolution == pytest.approx(0.005)
    assert trim.Band((-0.26, -0.255), (0.253, 0.25)).resolution == pytest.approx(0.005)
    band = trim.Band((-0.26, -0.255), (0.26, 0.255))
    assert band.half_width == pytest.approx(0.2575)
    assert band.centre == pytest.approx(0.0)
    shifted = trim.Band((-0.16, -0.155), (0.36, 0.355))
    assert shifted.half_width == pytest.approx(0.2575)
    assert shifted.centre == pytest.approx(0.1)


def test_mirror_of_the_first_edge_guides_the_second():
    decide, calls = counted(band_of(0.1 - 0.2237, 0.1 + 0.2237))
    search = trim.BandSearch(decide)
    band = search.run(0.1, 0.25, known=True)
    assert band.half_width == pytest.approx(0.2237, abs=HALF)
    upper = [level for (level,) in calls if level > 0.1]
    assert len(upper) <= 2
    print(f"upper edge from the mirror in {len(upper)} levels")


def test_predicted_edge_from_the_log_law():
    # t = 8 - 0.6 ln(distance), deadline 9.2 puts the edge at exp(-2) from the centre
    law = lambda distance: 8 - 0.6 * math.log(distance)
    points = [(0.5 + distance, law(distance)) for distance in (0.4, 0.9)]
    points += [(0.5 - 3.0, law(3.0))]
    edge = trim.predict_edge(points, 0.5, 1, 9.2)
    assert edge == pytest.approx(0.5 + math.exp(-2), rel=1e-6)
    edge = trim.predict_edge(points[::-1], 0.5, 1, 9.2)
    assert edge == pytest.approx(0.5 + math.exp(-2), rel=1e-6)
    # one point on the lower side, tau taken as the default
    lower = trim.predict_edge(points, 0.5, -1, law(3.0) + trim.DEFAULT_TAU * math.log(2))
    assert lower == pytest.approx(0.5 - 1.5, rel=1e-6)
    assert trim.predict_edge([(0.3, 9.0)], 0.5, 1, 9.2) is None
    assert trim.predict_edge([(0.9, None)], 0.5, 1, 9.2) is None


def test_aperture_between_decided_and_undecided_reads():
    assert trim.aperture([], []) == trim.DEFAULT_APERTURE
    assert trim.aperture([-1.2, 0.12], [0.21, 5.9]) == pytest.approx(0.14)
    assert trim.aperture([0.12, -1.2], [5.9, 0.21]) == pytest.approx(0.14)
    assert trim.aperture([-1.2], [0.05]) == pytest.approx(0.03)
    assert trim.aperture([0.2], [0.19]) == pytest.approx(0.195)


def test_half_width_from_strobes():
    # ln h falls by 1 per ns of strobe delay
    measured = {0: (0.1, 12.0), 7: (0.1 * math.e, 11.0)}
    assert trim.half_width_from_strobes(measured, 10.5) == pytest.approx(0.1 * math.e ** 1.5)
    swapped = {7: (0.1 * math.e, 11.0), 0: (0.1, 12.0)}
    assert trim.half_width_from_strobes(swapped, 10.5) == pytest.approx(0.1 * math.e ** 1.5)
    assert trim.half_width_from_strobes({0: (0.1, 12.0)}, 12.0 - trim.DEFAULT_TAU) == pytest.approx(0.1 * math.e)
    assert trim.half_width_from_strobes({}, 11.0) is None
    assert trim.half_width_from_strobes({0: (0.0, 12.0)}, 11.0) is None


def waveforms(up="outp", digit_lines=("tcp",), decided_at=2.5, edge=1.0, strobe=3.0, read=5.0):
    """Record from 0 to 6 ns: ckc high from edge to 4.5, ck_int rising at read."""
    time = [index * 0.01 for index in range(601)]

    def step(at, high=1.2):
        return [high if at is not None and t >= at else 0.0 for t in time]
    ckc = [1.2 if edge <= t < 4.5 else 0.0 for t in time]
    waves = {"ckc": ckc, "strobe": step(strobe), "ck_int": step(read)}
    for name in ("outp", "outn"):
        waves[name] = step(decided_at if name == up else None)
    for name in ("tcp", "tcn"):
        waves[name] = step((strobe or 3.0) + 0.2 if name in digit_lines else None)
    return time, waves


def test_decision_read_at_the_rising_ck_int():
    time, waves = waveforms()
    record = trim.decision(time, waves, 0.6)
    assert record.digit == 1
    assert record.start == pytest.approx(1.0, abs=0.01)
    assert record.read == pytest.approx(5.0, abs=0.01)
    assert record.strobe == pytest.approx(2.0, abs=0.01)
    assert record.decided == pytest.approx(1.5, abs=0.01)
    time, waves = waveforms(up="outn", digit_lines=("tcn",), decided_at=3.5)
    record = trim.decision(time, waves, 0.6)
    assert record.digit == -1
    assert record.decided == pytest.approx(2.5, abs=0.01)


def test_decision_of_00_and_11_and_an_unresolved_comparator():
    time, waves = waveforms(up=None, digit_lines=())
    record = trim.decision(time, waves, 0.6)
    assert record.digit == 0 and record.decided is None
    time, waves = waveforms(digit_lines=("tcp", "tcn"))
    assert trim.decision(time, waves, 0.6).digit == 0


def test_decision_after_ckc_falls_is_unresolved():
    time, waves = waveforms(decided_at=4.8)
    assert trim.decision(time, waves, 0.6).decided is None


def test_decision_needs_every_edge():
    time, waves = waveforms(read=None)
    with pytest.raises(trim.SearchError, match="ck_int"):
        trim.decision(time, waves, 0.6)
    time, waves = waveforms(strobe=None)
    with pytest.raises(trim.SearchError, match="strobe"):
        trim.decision(time, waves, 0.6)
    time, waves = waveforms(edge=5.5)
    with pytest.raises(trim.SearchError, match="ckc"):
        trim.decision(time, waves, 0.6)
    time, waves = waveforms()
    waves["tcp"] = waves["tcp"][:-1]
    with pytest.raises(ValueError):
        trim.decision(time, waves, 0.6)
