import pytest

from siltrimsar import trim


def ramp(lower, upper, step=0.01, span=1.0):
    samples = []
    x = -span
    while x <= span:
        digit = -1 if x < lower else (1 if x > upper else 0)
        samples.append((x, digit))
        x += step
    return samples


def test_half_width_of_a_known_band():
    assert trim.half_width(ramp(-0.25, 0.25)) == pytest.approx(0.25, abs=0.01)
    assert trim.half_width(ramp(-0.5, 0.5)) == pytest.approx(0.5, abs=0.01)


def test_offset_band_keeps_its_width_and_centre():
    lower, upper = trim.band(ramp(-0.1, 0.4))
    assert (upper - lower) / 2 == pytest.approx(0.25, abs=0.01)
    assert (upper + lower) / 2 == pytest.approx(0.15, abs=0.01)


def test_ramp_order_does_not_matter():
    samples = ramp(-0.3, 0.3)
    assert trim.half_width(samples[::-1]) == pytest.approx(trim.half_width(samples))


def test_swapped_sign_is_refused():
    flipped = [(x, -d) for x, d in ramp(-0.25, 0.25)]
    with pytest.raises(ValueError):
        trim.half_width(flipped)


def test_garbled_decisions_are_refused():
    with pytest.raises(ValueError):
        trim.half_width([(0.0, 0), (0.1, 0), (0.2, 0)])
    with pytest.raises(ValueError):
        trim.half_width([(0.0, -1), (0.1, 2), (0.2, 1)])
    with pytest.raises(ValueError):
        trim.half_width([(0.0, -1), (0.1, 1)])


def test_bisection_lands_within_one_step():
    # threshold rising by 0.02 per code, 0.25 reached at code 12.5
    law = lambda code: 0.0 + 0.02 * code
    code, tried = trim.choose_code(law)
    assert code in (12, 13)
    assert len(tried) <= 7


def test_bisection_picks_the_nearer_neighbour():
    law = lambda code: 0.1 + 0.01 * code  # 0.25 at code 15
    assert trim.choose_code(law)[0] == 15
    law = lambda code: 0.107 + 0.01 * code  # 0.247 at 14, 0.257 at 15
    assert trim.choose_code(law)[0] == 14


def test_bisection_stops_at_the_ends():
    assert trim.choose_code(lambda code: 1.0)[0] == 0
    assert trim.choose_code(lambda code: 0.0)[0] == 31


def test_interpolation_and_its_range():
    assert trim.interpolate([(0, 0), (1, 2)], 0.25) == pytest.approx(0.5)
    assert trim.interpolate([(1, 2), (0, 0)], 0.75) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        trim.interpolate([(0, 0), (1, 2)], 1.5)
