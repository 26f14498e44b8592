import math

import pytest

from adcbench import conversion


def reading(offset, positions):
    """Codes of an ideal converter with a given offset in LSB."""
    return [math.floor(position + offset) for position in positions]


def test_test_points_resolve_an_eighth_of_an_lsb():
    for offset in (-1.25, -0.5, 0.0, 0.375, 1.125):
        codes = reading(offset, conversion.TEST_POINTS)
        assert conversion.offset_estimate(codes, conversion.TEST_POINTS) == pytest.approx(offset, abs=1 / 16)


def test_offset_of_one_point_two_lsb_is_not_read_as_one():
    codes = reading(-1.2, conversion.TEST_POINTS)
    assert conversion.offset_estimate(codes, conversion.TEST_POINTS) < -1.1


def test_trim_word_cancels_offset_in_both_directions():
    zero = conversion.TRIM_ZERO_CODE
    assert conversion.trim_word(-5.0) == zero + 10
    assert conversion.trim_word(0.9) == zero - 2
    assert conversion.trim_word(0.2) == zero
    assert conversion.trim_word(-0.3) == zero + 1


def test_trim_word_clips_to_the_ladder():
    assert conversion.trim_word(-40.0) == 31
    assert conversion.trim_word(40.0) == 0


def test_trim_from_quarter_points_leaves_at_most_half_an_lsb():
    for offset in (-7.4, -6.3, -4.0, -1.2, 0.7, 3.6, 7.3):
        codes = reading(offset, conversion.TRIM_POINTS)
        estimate = conversion.offset_estimate(codes, conversion.TRIM_POINTS)
        word = conversion.trim_word(estimate)
        residual = offset + (word - conversion.TRIM_ZERO_CODE) * conversion.TRIM_STEP_LSB
        assert abs(residual) <= 0.5 + 1e-9


def test_code_error_takes_the_largest_magnitude_in_either_order():
    positions = (10.5, 20.5, 30.5)
    assert conversion.code_error([12, 20, 29], positions) == 2
    assert conversion.code_error([11, 20, 28], positions) == 2
    assert conversion.code_error([9, 20, 30], positions) == 1
    assert conversion.code_errors([9, 22, 30], positions) == [-1, 2, 0]


def test_decode_msb_first():
    vdd = 1.8
    assert conversion.decode([vdd, 0, 0, 0, 0, 0, 0, 0], vdd) == 128
    assert conversion.decode([0, 0, 0, 0, 0, 0, 0, vdd], vdd) == 1
    assert conversion.decode([0, vdd, 0, 0, 0, 0, vdd, 0], vdd) == 66


def test_decode_refuses_garbled_or_missing_bits():
    with pytest.raises(ValueError):
        conversion.decode([0.9] + [0] * 7, 1.8)
    with pytest.raises(ValueError):
        conversion.decode([0] * 7, 1.8)
    with pytest.raises(ValueError):
        conversion.decode([float("nan")] + [0] * 7, 1.8)


def test_input_voltage_and_ideal_code():
    assert conversion.input_voltage(64.25, 1.2, 0.2) == pytest.approx(0.2 + 64.25 / 256)
    assert conversion.ideal_code(252.9375) == 252
    assert conversion.ideal_code(-3) == 0
    with pytest.raises(ValueError):
        conversion.lsb(0.2, 1.2)


def test_empty_or_unequal_inputs_fail():
    with pytest.raises(ValueError):
        conversion.offset_estimate([], [])
    with pytest.raises(ValueError):
        conversion.code_error([1, 2], [1.5])
    with pytest.raises(ValueError):
        conversion.trim_word(float("nan"))


def test_trim_bits_msb_first():
    assert conversion.trim_bits(0b10110) == [(4, 1), (3, 0), (2, 1), (1, 1), (0, 0)]
    assert conversion.trim_bits(conversion.TRIM_ZERO_CODE) == [(4, 1), (3, 0), (2, 0), (1, 0), (0, 0)]
