import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic_bench  # noqa: E402

CLEAN = """bench: 3 conversions from vectors.txt
case 1 skip_g3_plus_0p1: word 512, tflag 1, 3 comparisons, ring 25.000 ns
summary conversions 3
summary checks 212
summary reset_checks 4
summary failures 0
summary unknown_outputs 0
"""

MISSED = """FAIL random007: dout expected 612, received 613 at 7060.000 ns
FAIL random007: tflag expected 0, received 1 at 7060.000 ns
UNKNOWN power_up: dout[3] is x under power-up reset with CLK low at 10.001 ns
summary conversions 3
summary checks 212
summary reset_checks 4
summary failures 2
summary unknown_outputs 1
"""


def test_a_clean_log_reads_zero_misses():
    print("reading a clean log")
    figures = logic_bench.read_log(CLEAN, 3)
    assert figures == dict(conversions=3, checks=212, reset_checks=4, failures=0, unknown_outputs=0)


def test_failures_and_unknown_outputs_are_counted_apart():
    print("reading a log with two failures and one unknown output")
    figures = logic_bench.read_log(MISSED, 3)
    assert (figures["failures"], figures["unknown_outputs"]) == (2, 1)
    assert [line.split()[0] for line in logic_bench.misses(MISSED)] == ["FAIL", "FAIL", "UNKNOWN"]


@pytest.mark.parametrize("log", [
    "",
    CLEAN.replace("summary unknown_outputs 0\n", ""),
    CLEAN.replace("summary failures 0", "summary failures none"),
    CLEAN.replace("summary failures 0", "summary failures 0 1"),
    CLEAN.replace("summary failures 0", "summary failure 0"),
    CLEAN + "summary failures 0\n",
    CLEAN.split("summary")[0],
    CLEAN.replace("summary checks 212", "summary checks 0"),
    MISSED.replace("FAIL random007: tflag", "random007: tflag"),
    MISSED.replace("UNKNOWN", "unknown"),
])
def test_a_missing_or_garbled_log_fails(log):
    print("reading a damaged log")
    with pytest.raises(ValueError):
        logic_bench.read_log(log, 3)


def test_a_short_run_fails():
    print("reading a log that ran fewer conversions than the vectors hold")
    with pytest.raises(ValueError):
        logic_bench.read_log(CLEAN, 4)


def test_the_vector_count_is_read_and_checked():
    print("reading vector headers")
    text = "cases 2\ncase a normal 25.000 0 1 512 1 0 0\n1 0 0 0 0 0\ncase b normal 25.000 0 1 512 1 0 0\n1 0 0 0 0 0\n"
    assert logic_bench.vector_count(text) == 2
    for damaged in ("", text.replace("cases 2", "cases two"), text.replace("cases 2", "cases 3")):
        with pytest.raises(ValueError):
            logic_bench.vector_count(damaged)
