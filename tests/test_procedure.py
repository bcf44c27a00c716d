import math
import random

import pytest

from siltrimsar import model, procedure

COUNT = 4000


def exact(law):
    """Flag streams whose fraction at each code is exactly law(code), to 1/COUNT."""
    def read(code):
        ones = round(min(max(law(code), 0.0), 1.0) * COUNT)
        return [1] * ones + [0] * (COUNT - ones)
    return read


def noisy(law, seed=11):
    """Flag streams drawn at random with the fraction law(code)."""
    source = random.Random(seed)

    def read(code):
        chance = min(max(law(code), 0.0), 1.0)
        return [int(source.random() < chance) for _ in range(COUNT)]
    return read


def crossing_at(known, slope=0.03):
    """Fraction that passes one half at the code known, which may lie between codes."""
    return lambda code: 0.5 + slope * (code - known)


def counted(read):
    codes = []

    def wrapped(code):
        codes.append(code)
        return read(code)
    return wrapped, codes


@pytest.mark.parametrize("known", [0, 0.3, 1, 6.5, 15, 16.7, 29.6, 30.4, 31])
def test_chosen_code_lies_within_one_step_of_the_known_one(known):
    read, codes = counted(exact(crossing_at(known)))
    chosen = procedure.choose(read)
    print(f"crossing at {known}: code {chosen} after reading codes {codes}")
    assert abs(chosen - known) <= 1
    assert max(codes) <= math.ceil(known) + 1


@pytest.mark.parametrize("known", [0.2, 4.4, 12.8, 23.5, 30.4])
def test_random_streams_of_known_fraction_land_within_one_step(known):
    chosen = procedure.choose(noisy(crossing_at(known, slope=0.04)))
    print(f"crossing at {known}: code {chosen}")
    assert abs(chosen - known) <= 1


def test_flags_that_collapse_at_the_top_codes_keep_the_first_crossing():
    # G1 strobes before the integration floor from code 27 up, and the flag
    # fraction falls away there.
    def law(code):
        return 0.2 + 0.03 * code if code < 27 else 0.1
    assert procedure.choose(exact(law)) == 10


def test_a_steep_step_is_taken_at_its_nearer_side():
    law = {code: (0.1 if code < 20 else 0.55) for code in range(32)}
    assert procedure.choose(exact(law.get)) == 20
    law = {code: (0.45 if code < 20 else 0.9) for code in range(32)}
    assert procedure.choose(exact(law.get)) == 19


@pytest.mark.parametrize("law, where", [(lambda code: 0.2 + 0.005 * code, "below"),
                                        (lambda code: 0.51 + 0.01 * code, "above"),
                                        (lambda code: 0.0, "below"),
                                        (lambda code: 1.0, "above")])
def test_a_fraction_that_never_crosses_one_half_is_an_error(law, where):
    with pytest.raises(procedure.TrimError, match="never crosses one half"):
        procedure.choose(exact(law))


def test_score_adds_one_for_each_flag_and_takes_one_for_each_other():
    assert procedure.score([1, 1, 0, 1]) == (2, 4)
    assert procedure.score([0, 0, 0]) == (-3, 3)
    assert procedure.score([True, False, True]) == (1, 3)


@pytest.mark.parametrize("flags", [[], [1, 2, 0], [1, None], ["1", 0], [0.5, 1]])
def test_missing_or_garbled_flags_are_an_error(flags):
    with pytest.raises(procedure.TrimError):
        procedure.score(flags)
    with pytest.raises(procedure.TrimError):
        procedure.choose(lambda code: flags)


def test_fractions_are_kept_for_the_report():
    search = procedure.Trim(exact(crossing_at(10.2, slope=0.02)))
    code = search.choose()
    assert code == 10
    assert search.fractions[0] == pytest.approx(0.5 - 0.02 * 10.2, abs=1 / COUNT)
    assert search.fractions[11] == pytest.approx(0.5 + 0.02 * 0.8, abs=1 / COUNT)
    assert sorted(search.fractions) == list(range(12))


def test_procedure_trims_the_model_to_a_quarter():
    # G3 threshold h(code) = 0.25 exp((code - 12) / 10), so the fraction 2h
    # crosses one half at code 12.
    decision = model.DecisionTime(floor=5.0, tau=0.5, knee=0.1)
    lsb = 2.4 / 1024
    codes = tuple(range(32))
    tap3 = tuple(decision.floor + decision.tau * math.log(decision.knee / (0.25 * math.exp((c - 12) / 10) * lsb))
                 for c in codes)
    corner = model.Corner(vref=1.2, temp=27.0, units=model.binary_units(), parasitic=0.0, noise=0.0, offset=0.0,
                          decision=decision,
                          taps=model.Taps(codes=codes, tap1=tuple(t - 1 for t in tap3), tap3=tap3))
    converter = model.Converter(corner, mismatch=False)
    search = procedure.Trim(lambda code: converter.flags(code, 2048))
    chosen = search.choose()
    print(f"model: code {chosen}, threshold {converter.threshold(chosen):.4f}, fractions {search.fractions}")
    assert abs(chosen - 12) <= 1
    assert converter.threshold(chosen) == pytest.approx(0.25, rel=0.12)
