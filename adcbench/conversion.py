"""Code arithmetic of the convert bench: test points, trim word and figures."""

import math

CODES = 256
TRIM_BITS = 5
TRIM_ZERO_CODE = 16
TRIM_STEP_LSB = 0.5

# trim inputs, a quarter and three quarters of an LSB above their code edges
TRIM_POINTS = (64.25, 192.75)

# test inputs, 1/16, 3/16 ... 15/16 LSB above the edges of the eight code centres
TEST_CENTRES = (3, 38, 74, 110, 145, 181, 217, 252)
TEST_POINTS = tuple(centre + (2 * index + 1) / 16 for index, centre in enumerate(TEST_CENTRES))


def lsb(vrefp, vrefn):
    if not vrefp > vrefn:
        raise ValueError(f"reference span must be positive (vrefp {vrefp}, vrefn {vrefn})")
    return (vrefp - vrefn) / CODES


def input_voltage(position, vrefp, vrefn):
    """Voltage that sits `position` LSB above VREFN."""
    return vrefn + position * lsb(vrefp, vrefn)


def ideal_code(position):
    return min(CODES - 1, max(0, math.floor(position)))


def decode(bit_levels, vdd):
    """Code from the voltages of CODE7..CODE0 (MSB first).

    A level between 20 % and 80 % of VDD is neither bit, so it raises rather than guess.
    """
    if len(bit_levels) != 8:
        raise ValueError(f"expected 8 code bits, got {len(bit_levels)}")
    code = 0
    for level in bit_levels:
        if level is None or math.isnan(level):
            raise ValueError("missing code bit")
        if level > 0.8 * vdd:
            bit = 1
        elif level < 0.2 * vdd:
            bit = 0
        else:
            raise ValueError(f"code bit at {level:.3f} V is neither 0 nor 1 (VDD {vdd} V)")
        code = 2 * code + bit
    return code


def offset_estimate(codes, positions):
    """Mean offset in LSB: a converter with offset e reads floor(x + e)."""
    if len(codes) != len(positions) or not codes:
        raise ValueError("codes and positions must be non-empty and of equal length")
    return sum(code + 0.5 - position for code, position in zip(codes, positions)) / len(codes)


def trim_bits(word):
    """(bit, level) pairs of a trim word, TRIM4 first."""
    return [(bit, (word >> bit) & 1) for bit in range(TRIM_BITS - 1, -1, -1)]


def trim_word(offset_lsb, zero_code=TRIM_ZERO_CODE, step_lsb=TRIM_STEP_LSB):
    """Trim word that cancels the measured offset, clipped to the ladder's range.

    A higher word raises the comparator threshold, which raises every residue.
    """
    if math.isnan(offset_lsb):
        raise ValueError("offset is not a number")
    word = zero_code + math.floor(-offset_lsb / step_lsb + 0.5)
    return min(2 ** TRIM_BITS - 1, max(0, word))


def code_error(codes, positions):
    """Largest |code - ideal code| in LSB."""
    return max(abs(error) for error in code_errors(codes, positions))


def code_errors(codes, positions):
    if len(codes) != len(positions) or not codes:
        raise ValueError("codes and positions must be non-empty and of equal length")
    return [code - ideal_code(position) for code, position in zip(codes, positions)]
