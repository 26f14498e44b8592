"""SNDR, spectrum and histogram figures of code records."""

import math

import numpy as np
import pytest

from adcbench import spectrum

SAMPLES = 2048
CYCLES = 1021


def sine_codes(amplitude, cycles=CYCLES, samples=SAMPLES, extra=None):
    index = np.arange(samples)
    wave = 127.5 + amplitude * np.sin(2 * np.pi * cycles * index / samples + 0.3)
    if extra is not None:
        wave = wave + extra(index)
    return np.floor(wave + 0.5).astype(int)


def test_quantized_sine_has_the_textbook_sndr():
    amplitude = 120
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12))
    assert spectrum.sndr_db(sine_codes(amplitude), CYCLES) == pytest.approx(expected, abs=0.3)


def test_a_tone_at_a_tenth_of_the_signal_gives_20_db():
    tone = lambda index: 10 * np.sin(2 * np.pi * 301 * index / SAMPLES)
    codes = sine_codes(100, extra=tone)
    assert spectrum.sndr_db(codes, CYCLES) == pytest.approx(20.0, abs=0.1)
    figures = spectrum.spectrum_figures(codes, CYCLES)
    assert figures["sfdr_db"] == pytest.approx(20.0, abs=0.1)


def test_third_harmonic_sets_thd():
    harmonic = lambda index: 4 * np.sin(2 * np.pi * 3 * 101 * index / SAMPLES)
    codes = sine_codes(100, cycles=101, extra=harmonic)
    assert spectrum.spectrum_figures(codes, 101)["thd_db"] == pytest.approx(20 * math.log10(4 / 100), abs=0.3)


def test_harmonics_fold_about_nyquist():
    assert spectrum.harmonic_bins(1021, 2048, 2) == [6, 1015]
    assert spectrum.harmonic_bins(1000, 2048, 1) == [48]


def test_wrong_signal_bin_fails():
    with pytest.raises(ValueError, match="largest bin"):
        spectrum.sndr_db(sine_codes(120), 1019)


@pytest.mark.parametrize("codes", [[], [1, 2, 3], [0.5] * 64, [300] * 64, [-1] * 64, [[1, 2]] * 32])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        spectrum.sndr_db(codes, 5)


def test_coherent_frequency():
    assert spectrum.coherent_frequency(1021, 2048, 1e6) == pytest.approx(498535.15625)
    for cycles, samples in ((1024, 2048), (1022, 2048), (0, 2048)):
        with pytest.raises(ValueError):
            spectrum.coherent_frequency(cycles, samples, 1e6)


def test_enob_of_an_ideal_8_bit_converter():
    assert spectrum.enob(6.02 * 8 + 1.76) == pytest.approx(8.0)


def ramp_codes(hits):
    return np.repeat(np.arange(len(hits)), hits)


def test_even_ramp_has_no_dnl_or_inl():
    dnl, inl, hits = spectrum.linearity(ramp_codes([7] + [16] * 254 + [9]))
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    assert hits.size == 254


def test_wide_and_narrow_codes_in_both_orders():
    wide_first = [16] * 256
    wide_first[100], wide_first[101] = 24, 8
    dnl, inl, _ = spectrum.linearity(ramp_codes(wide_first))
    assert dnl[100 - 1] == pytest.approx(0.5) and dnl[101 - 1] == pytest.approx(-0.5)
    assert inl[101 - 1] == pytest.approx(0.5) and inl[102 - 1] == pytest.approx(0.0)
    narrow_first = [16] * 256
    narrow_first[100], narrow_first[101] = 8, 24
    dnl, inl, _ = spectrum.linearity(ramp_codes(narrow_first))
    assert dnl[100 - 1] == pytest.approx(-0.5) and inl[101 - 1] == pytest.approx(-0.5)


def test_missing_code_reads_dnl_of_minus_one():
    hits = [16] * 256
    hits[77] = 0
    hits[78] = 32
    dnl, _, counted = spectrum.linearity(ramp_codes(hits))
    assert dnl[77 - 1] == pytest.approx(-1.0)
    assert np.count_nonzero(counted == 0) == 1


def test_too_short_a_ramp_fails():
    with pytest.raises(ValueError, match="too short"):
        spectrum.linearity(list(range(0, 256, 16)) + [0] * 4)
