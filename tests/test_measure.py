import math

import pytest

from siltrimsar import measure


def ramp(n=101, t_end=100.0, v_end=1.0):
    times = [t_end * i / (n - 1) for i in range(n)]
    return times, [v_end * t / t_end for t in times]


def test_crossing_of_a_ramp_is_at_the_known_time():
    times, values = ramp()
    assert measure.crossings(times, values, 0.25) == pytest.approx([25.0])
    assert measure.crossings(times, values, 0.25, rising=False) == []


def test_falling_edges_are_kept_apart_from_rising_ones():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(times, values, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(times, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_crossings_reject_garbled_records():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5)


def test_value_at_interpolates_and_refuses_outside():
    times, values = ramp()
    assert measure.value_at(times, values, 42.5) == pytest.approx(0.425)
    with pytest.raises(ValueError):
        measure.value_at(times, values, 101.0)


def test_word_reads_msb_first_and_refuses_mid_levels():
    assert measure.word([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 513
    assert measure.word([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 1
    with pytest.raises(ValueError):
        measure.word([0.6] + [0] * 9, 1.2)


def ideal_codes(inputs, shift):
    # transitions moved up by shift LSB
    return [math.floor(x - shift) + 512 for x in inputs]


def test_offset_of_a_shifted_ideal_converter():
    inputs = [-0.5 + (i + 0.5) / 8 for i in range(8)]
    for shift in (0.0, 0.3, -0.3, 2.3, -4.6):
        assert measure.offset(inputs, ideal_codes(inputs, shift)) == pytest.approx(shift, abs=1 / 16)


def test_offset_sign_follows_the_transitions():
    inputs = [-0.5 + (i + 0.5) / 8 for i in range(8)]
    assert measure.offset(inputs, ideal_codes(inputs, 0.5)) > 0.4
    assert measure.offset(inputs, ideal_codes(inputs, -0.5)) < -0.4


def test_offset_refuses_uneven_or_partial_inputs():
    with pytest.raises(ValueError):
        measure.offset([0.0, 0.1, 0.3], [512, 512, 512])
    with pytest.raises(ValueError):
        measure.offset([0.0, 0.125, 0.25], [512, 512, 512])
    with pytest.raises(ValueError):
        measure.offset([0.0, 0.5], [512])


def test_code_error_is_zero_at_a_code_centre_and_signed():
    assert measure.code_error(100.5, 612, 0.0) == pytest.approx(0.0)
    assert measure.code_error(100.5, 613, 0.0) == pytest.approx(1.0)
    assert measure.code_error(100.5, 611, 0.0) == pytest.approx(-1.0)
    assert measure.code_error(100.5, 612, 1.0) == pytest.approx(1.0)


def test_worst_error_is_found_in_both_orders():
    inputs = [10.5, -20.5]
    codes = [522 + 2, 491 - 1]
    assert measure.worst_error(inputs, codes, 0.0) == pytest.approx(2.0)
    assert measure.worst_error(inputs[::-1], codes[::-1], 0.0) == pytest.approx(2.0)
    codes = [522 + 1, 491 - 2]
    assert measure.worst_error(inputs, codes, 0.0) == pytest.approx(-2.0)
    assert measure.worst_error(inputs[::-1], codes[::-1], 0.0) == pytest.approx(-2.0)


def test_worst_error_refuses_missing_codes():
    with pytest.raises(ValueError):
        measure.worst_error([1.5, 2.5], [513], 0.0)


def test_end_margin_counts_to_the_rising_edge():
    assert measure.end_margin(250.0, 1000.0, [600.0]) == pytest.approx(400.0)
    # an end after the rising edge belongs to no conversion
    assert measure.end_margin(250.0, 1000.0, [1010.0]) == pytest.approx(-750.0)
    assert measure.end_margin(250.0, 1000.0, []) == pytest.approx(-750.0)
    with pytest.raises(ValueError):
        measure.end_margin(1000.0, 250.0, [600.0])


def test_flag_fraction_and_its_garbled_input():
    assert measure.flag_fraction([1, 0, 0, 0]) == pytest.approx(0.25)
    assert measure.flag_fraction([1, 1, 1, 0]) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        measure.flag_fraction([])
    with pytest.raises(ValueError):
        measure.flag_fraction([1, 2])
