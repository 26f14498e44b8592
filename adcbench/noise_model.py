"""Periodic-filtering noise model of the CBSC residue stage (an estimate).

Follows Sepke, Holloway, Sodini and Lee, "Noise Analysis for Comparator-Based Circuits",
IEEE Trans. Circuits and Systems I, 2009, sections III-D, IV and V-B.
Every spectral density here is one-sided, in V^2/Hz or A^2/Hz.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
WHITE_CYCLIC = 4 / 3
SLOW_CYCLIC = 4.0


def response(frequency, t_i, tau_o):
    """|H_w,resp(f)|^2 of a one-pole preamplifier observed for t_i, unity at DC (eqs. 42, 43)."""
    frequency = np.asarray(frequency, dtype=float)
    if t_i <= 0 or tau_o <= 0:
        raise ValueError("t_i and tau_o must be positive")
    decay = math.exp(-t_i / tau_o)
    omega = 2 * math.pi * frequency
    window = (1 - 2 * decay * np.cos(omega * t_i) + decay ** 2) / (1 - decay) ** 2
    return window / (1 + (omega * tau_o) ** 2)


def noise_bandwidth(t_i, tau_o):
    """Effective noise bandwidth (Hz), from the energy of the windowed impulse response.

    By Parseval, the one-sided bandwidth is half the integral of h_w(t)^2 over 0 < t < t_i,
    with h_w normalised to unity DC gain. The two limits are 1/(4 tau_o) and 1/(2 t_i).
    """
    if t_i <= 0 or tau_o <= 0:
        raise ValueError("t_i and tau_o must be positive")
    times = np.linspace(0.0, min(t_i, 40 * tau_o), 20001)
    impulse = np.exp(-times / tau_o)
    gain = np.trapezoid(impulse, times)
    return 0.5 * np.trapezoid(impulse ** 2, times) / gain ** 2


def noise_gain(dc_gain, t_i, tau_o):
    """|A_N(t_i)| of eq. 17."""
    return dc_gain * (1 - math.exp(-t_i / tau_o))


def integrate(frequency, density, low=None, high=None):
    """Integral of a sampled density over [low, high], trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal-length arrays of two or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("frequency must rise and density must be finite")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(density[keep], frequency[keep]))


def split_flicker(frequency, density, band):
    """White level (mean over the band, low and high in Hz) and the excess density above it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise ValueError(f"no points between {low:g} and {high:g} Hz to set the white level")
    white = float(np.mean(density[inside]))
    return white, np.clip(density - white, 0.0, None)


def kt_over_c(temperature_c, capacitance):
    return BOLTZMANN * (temperature_c + KELVIN) / capacitance


def preamplifier(frequency, input_density, t_i, tau_o, frame_rate, low_frequency, white_band):
    """Thermal, fast flicker and slow flicker of the preamplifier at its input (V^2)."""
    white, flicker = split_flicker(frequency, input_density, white_band)
    thermal = white * noise_bandwidth(t_i, tau_o)
    weighted = flicker * response(frequency, t_i, tau_o)
    fast = integrate(frequency, weighted, low=frame_rate)
    slow = integrate(frequency, flicker, low=low_frequency, high=frame_rate)
    return thermal, fast, slow


def clamp_state(node_variance, dc_gain, t_i, tau_o):
    """Noise held on the band-limiting capacitance at the clamp release, at the input (eqs. 38, 39)."""
    return node_variance * math.exp(-2 * t_i / tau_o) / noise_gain(dc_gain, t_i, tau_o) ** 2


def charging_current(current_density, t_i, t_c, load_capacitance):
    """Fine-current noise at the stage output (V^2): the response-time random walk with its
    one-third correlated-jitter factor, plus the open-loop walk over the comparator delay
    (eqs. 55, 58)."""
    walk = current_density / (2 * load_capacitance ** 2)
    return walk * (t_i / 3 + t_c)


def zeroing_held(frequency, density, vx_to_o, low):
    """Noise that the threshold inverter's storage capacitor holds when zeroing ends, referred to
    VX (V^2). While AZ is high the preamplifier drives CC into the diode-connected inverter, so CC
    holds the voltage noise across it (density in V^2/Hz, from a .noise in the zeroing state) when
    the switch opens. What lies below low is still there at the frame's decisions and cancels. A
    step across CC moves the trip point at O by the same step, so it reaches VX over the
    preamplifier's gain."""
    if vx_to_o <= 0:
        raise ValueError("the preamplifier's gain must be positive")
    return integrate(frequency, density, low=low) / vx_to_o ** 2


def output_sampling(temperature_c, bank_capacitance, other_capacitance):
    """kT/C left on the sampling bank when its top plate opens, seen at the output (V^2)."""
    series = bank_capacitance * other_capacitance / (bank_capacitance + other_capacitance)
    return BOLTZMANN * (temperature_c + KELVIN) * series / bank_capacitance ** 2


def total(sampler, white_terms, slow_terms):
    """Input-referred total of a cyclic converter: the sampler once, white stage terms times
    4/3 for the sum of (1/2)^(2k), and slow terms times 4 because they repeat in every period."""
    return math.sqrt(sampler + WHITE_CYCLIC * sum(white_terms) + SLOW_CYCLIC * sum(slow_terms))
