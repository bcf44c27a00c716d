import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))
from siltrimsar import logic  # noqa: E402
import vectors  # noqa: E402

UP, DOWN, ZERO, BOTH = (1, 0), (0, 1), (0, 0), (1, 1)


def scripted(outcomes):
    """Comparator that answers each stage from a table and refuses any other stage."""
    def decide(stage, digits):
        return outcomes[stage]
    return decide


def stages(result):
    return [stage for stage, _, _ in result.outcomes]


def test_inputs_near_zero_skip_stage_10_and_raise_the_flag():
    print("converting the inputs 0.1 and 2.1 LSB")
    near = logic.convert(vectors.comparator(0.1))
    assert (near.word, near.tflag, stages(near)) == (512, 1, [1, 5, 8])
    above = logic.convert(vectors.comparator(2.1))
    assert (above.word, above.tflag, stages(above)) == (514, 1, [1, 5, 6, 7, 8, 9])
    below = logic.convert(vectors.comparator(-2.1))
    assert (below.word, below.tflag) == (510, 1)


def test_both_time_comparators_high_read_as_zero():
    print("reading 11 against 00 at stage 1")
    assert logic.digit(1, 1) == 0
    zero = logic.convert(vectors.comparator(0.1))
    both = logic.convert(scripted({1: BOTH, 5: ZERO, 8: BOTH}))
    assert (both.word, both.tflag, both.digits) == (zero.word, zero.tflag, zero.digits)


def test_a_zero_skips_the_rest_of_its_group():
    print("skipping in G1, G2 and G3")
    result = logic.convert(scripted({1: UP, 2: ZERO, 5: DOWN, 6: ZERO, 8: UP, 9: ZERO}))
    assert stages(result) == [1, 2, 5, 6, 8, 9]
    assert result.word == 512 + 256 - 16 + 2
    assert result.tflag == 1


def test_a_g3_zero_leaves_the_word_on_the_upper_code():
    print("converting 2.9 and 3.1 LSB, either side of the transition at 3 LSB")
    assert logic.convert(vectors.comparator(2.9)).word == 515
    assert logic.convert(vectors.comparator(3.1)).word == 515
    decided = {stage: UP for stage in range(1, 10)}
    top = logic.convert(scripted({**decided, 10: ZERO}))
    assert (top.word, top.tflag) == (1023, 1)
    early = logic.convert(scripted({1: DOWN, 2: DOWN, 3: DOWN, 4: DOWN, 5: DOWN, 6: DOWN, 7: DOWN, 8: ZERO}))
    assert (early.word, early.tflag) == (512 - 256 - 128 - 64 - 32 - 16 - 8 - 4, 1)


def test_a_last_digit_of_minus_one_takes_the_lower_code():
    print("converting 2.5 and 3.5 LSB")
    lower = logic.convert(vectors.comparator(2.5))
    upper = logic.convert(vectors.comparator(3.5))
    assert (lower.digits[10], lower.word, lower.tflag) == (-1, 514, 0)
    assert (upper.digits[10], upper.word, upper.tflag) == (1, 515, 0)
    decided = {stage: DOWN for stage in range(1, 11)}
    assert logic.convert(scripted(decided)).word == 0


@pytest.mark.parametrize("outcome", [(2, 0), (0, -1), (None, 0), (1, 0.5)])
def test_an_invalid_time_comparator_value_fails(outcome):
    print(f"refusing the outcome {outcome}")
    with pytest.raises(ValueError):
        logic.convert(scripted({1: outcome}))
