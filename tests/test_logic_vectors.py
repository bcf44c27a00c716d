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
