import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))
from siltrimsar import logic  # noqa: E402
import vectors  # noqa: E402


def test_nominal_thresholds_in_lsb():
    print("group thresholds at 1/8, 1/8 and 1/4")
    assert vectors.thresholds() == pytest.approx((8.0, 1.0, 0.25))


def test_full_scale_ends_read_the_end_codes():
    print("converting both ends of full scale")
    assert logic.convert(vectors.comparator(511.9)).word == 1023
    assert logic.convert(vectors.comparator(-512.0)).word == 0
    assert logic.convert(vectors.comparator(300.3)).word == 812


def test_the_comparator_follows_the_residue_and_its_group_threshold():
    print("deciding single stages")
    decide = vectors.comparator(0.9)
    assert decide(1, {}) == (0, 0)
    assert decide(5, {1: 0}) == (0, 0)
    assert decide(8, {1: 0, 5: 0}) == (1, 0)
    assert decide(9, {1: 0, 5: 0, 8: 1}) == (0, 1)
    assert vectors.comparator(0.1, metastable={5})(5, {1: 0}) == (1, 1)


def test_dac_words_follow_the_digits_so_far():
    print("DAC words of the 2.1 LSB input")
    digits = logic.convert(vectors.comparator(2.1)).digits
    assert vectors.dac_words(digits, 9) == (16, 224)
    assert vectors.dac_words(digits, 5) == (0, 0)


def test_the_vector_file_lists_each_comparison(tmp_path):
    print("writing two cases")
    path = tmp_path / "vectors.txt"
    vectors.write(path, [vectors.case("near", 0.1), vectors.case("top", 511.9, kind="stop", period=72.0, hold=10)])
    lines = path.read_text().splitlines()
    assert lines[0] == "cases 2"
    assert lines[1] == "case near normal 25.000 0 3 512 1 0 0"
    assert lines[2:5] == ["1 0 0 0 0 0", "5 0 0 1 0 0", "8 0 0 2 0 0"]
    assert lines[5] == "case top stop 72.000 10 10 1023 0 511 0"
    assert len(lines) == 16


def test_a_late_digit_gives_two_conversions_within_reach(tmp_path):
    print("a late tcn at stage 9 of the 5.75 LSB input")
    late = vectors.late_case("late", 5.75, 9, vectors.LATE_PS)
    stages = [row[0] for row in late["rows"]]
    assert late["hold"] == stages.index(9)
    assert late["rows"][late["hold"]][1:3] == (0, 1)
    assert (late["word"], late["tflag"]) == (517, 0)
    missed = late["alternate"]
    assert (missed["word"], missed["tflag"]) == (518, 1)
    assert [row[0] for row in missed["rows"]] == stages[:late["hold"] + 1]
    assert missed["rows"][-1][1:3] == (0, 0)

    path = tmp_path / "vectors.txt"
    vectors.write(path, [late])
    lines = path.read_text().splitlines()
    assert lines[1] == f"case late late 25.000 {late['hold']} 7 517 0 {late['dacp']} {late['dacn']}"
    assert lines[9] == f"late 3 5.750000 6 518 1 {missed['dacp']} {missed['dacn']}"
    assert len(lines) == 16


def test_a_late_digit_must_be_a_decided_one():
    print("refusing an undecided late stage")
    with pytest.raises(ValueError):
        vectors.late_case("undecided", 0.1, 5, 0)
