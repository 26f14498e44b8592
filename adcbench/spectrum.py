"""Spectrum and code-histogram figures of a converter's output codes."""

import math

import numpy as np

CODES = 256
HARMONICS = 9


def _codes(codes, least):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"expected a list of at least {least} codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("codes must be whole numbers")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"codes must lie within 0 to {CODES - 1}")
    return values


def coherent_frequency(cycles, samples, sample_rate):
    """Input frequency that puts exactly `cycles` periods into `samples` samples."""
    if samples < 4 or not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record below Nyquist")
    return cycles * sample_rate / samples


def power_spectrum(codes, cycles):
    """Power in each bin from 0 to N/2 of a coherent record, with the signal's bin checked."""
    values = _codes(codes, 16)
    samples = values.size
    if not 0 < cycles < samples / 2:
        raise ValueError(f"signal bin {cycles} is outside 1 to {samples // 2 - 1}")
    spectrum = np.abs(np.fft.fft(values - values.mean())) ** 2
    power = spectrum[: samples // 2 + 1].copy()
    power[1:(samples + 1) // 2] *= 2
    if np.argmax(power) != cycles:
        raise ValueError(f"the largest bin is {np.argmax(power)}, not the signal's bin {cycles}")
    return power


def harmonic_bins(cycles, samples, count=HARMONICS):
    """Bins of harmonics 2 to count + 1, folded into 0 to N/2."""
    bins = []
    for order in range(2, count + 2):
        position = (order * cycles) % samples
        bins.append(min(position, samples - position))
    return bins


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent sine record, everything but DC counted."""
    power = power_spectrum(codes, cycles)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion at all")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def spectrum_figures(codes, cycles):
    """SNDR, SFDR and THD (dB) of a coherent sine record."""
    power = power_spectrum(codes, cycles)
    signal = power[cycles]
    others = power.copy()
    others[0] = 0
    others[cycles] = 0
    harmonics = [power[position] for position in harmonic_bins(cycles, len(codes)) if position not in (0, cycles)]
    return {
        "sndr_db": sndr_db(codes, cycles),
        "sfdr_db": 10 * math.log10(signal / others.max()),
        "thd_db": 10 * math.log10(sum(harmonics) / signal),
    }


def linearity(codes, first=1, last=CODES - 2):
    """DNL and INL (LSB) of codes first to last from a ramp that covers them evenly.

    The end codes collect everything beyond the span, so they are left out. INL is taken at the
    lower edge of each code, end point to end point, which the mean of the hits sets.
    """
    values = _codes(codes, 16).astype(int)
    if not 0 <= first < last <= CODES - 1:
        raise ValueError(f"code range {first} to {last} is not within 0 to {CODES - 1}")
    hits = np.bincount(values, minlength=CODES)[first:last + 1]
    mean = hits.mean()
    if mean < 1:
        raise ValueError(f"only {hits.sum()} hits on {hits.size} codes; the record is too short")
    dnl = hits / mean - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    return dnl, inl, hits
