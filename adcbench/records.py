"""Long records on the model at one corner, outside CI: a code histogram for DNL and INL, and a long
spectrum (python3 -m adcbench.records histogram|spectrum, under signoff sim)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import conversion, model, spectrum  # noqa: E402
from .spice import BenchError, Environment, command  # noqa: E402

# a slow ramp from 2 LSB below the span to 2 LSB above it, about 64 frames a code
HISTOGRAM_FRAMES = 16384
HISTOGRAM_MARGIN_LSB = 2
HISTOGRAM_STEP_NS = 5.0
SPECTRUM_SAMPLES = 16384
SPECTRUM_CYCLES = 8191


def header(kind, env, word, untrimmed, values):
    lines = [f"# {kind} of the real-number model at {env.corner}, written by make {kind.split()[-1].lower()} "
             f"(adcbench/records.py) from block runs at that corner; regenerate, do not edit",
             f"trim inputs read an untrimmed offset of {untrimmed:.3f} LSB, trim word {word}",
             "model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in values)]
    return lines


def prepare(env):
    values, _ = model.characterise(env)
    parameters = env.directory / "adc_model.par"
    model.write_parameters(parameters, values, f"adc_model parameters at {env.corner}, written by the records bench")
    test = model.model_production_test(env, parameters)
    return values, parameters, test


def histogram(env):
    values, parameters, test = prepare(env)
    lsb = conversion.lsb(env.vrefp, env.vrefn)
    low = env.vrefn - HISTOGRAM_MARGIN_LSB * lsb
    high = env.vrefp + HISTOGRAM_MARGIN_LSB * lsb
    seconds = HISTOGRAM_FRAMES * model.FRAME / env.fclk
    waveform = {"offset": low, "slope": (high - low) / seconds, "amplitude": 0.0, "frequency": 0.0,
                "step": HISTOGRAM_STEP_NS}
    codes = model.run_model(env, "histogram", parameters, test.word, frames=HISTOGRAM_FRAMES, waveform=waveform)
    dnl, inl, hits = spectrum.linearity(codes)
    first = 1
    missing = int(np.count_nonzero(hits == 0))
    figures = {"dnl_max": dnl.max(), "dnl_min": dnl.min(), "inl_max": inl.max(), "inl_min": inl.min(),
               "missing_codes": missing}

    lines = header("Code histogram", env, test.word, test.untrimmed, values)
    lines.append(f"ramp from {low:.6f} to {high:.6f} V over {HISTOGRAM_FRAMES} frames; "
                 f"DNL and INL (end point) over codes {first} to {first + len(hits) - 1}")
    lines += [f"{name} = {value:.4f}" if name != "missing_codes" else f"{name} = {value}"
              for name, value in figures.items()]
    lines.append("code hits dnl_lsb inl_lsb")
    lines += [f"{first + index} {count} {d:.4f} {i:.4f}" for index, (count, d, i) in enumerate(zip(hits, dnl, inl))]
    (env.directory / f"histogram_{env.corner}.txt").write_text("\n".join(lines) + "\n")

    codes_axis = np.arange(first, first + len(hits))
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(codes_axis, dnl, drawstyle="steps-mid")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes_axis, inl)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Model at {env.corner}, ramp histogram of {HISTOGRAM_FRAMES} conversions")
    figure.tight_layout()
    figure.savefig(env.directory / f"model_histogram_{env.corner}.png", dpi=80)
    return figures


def long_spectrum(env):
    values, parameters, test = prepare(env)
    waveform = model.sine(env, SPECTRUM_CYCLES, SPECTRUM_SAMPLES)
    codes = model.run_model(env, "spectrum", parameters, test.word, frames=SPECTRUM_SAMPLES, waveform=waveform)
    figures = spectrum.spectrum_figures(codes, SPECTRUM_CYCLES)
    figures["enob"] = spectrum.enob(figures["sndr_db"])
    power = spectrum.power_spectrum(codes, SPECTRUM_CYCLES)
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[SPECTRUM_CYCLES])
    rate = env.fclk / model.FRAME
    frequency = np.arange(len(power)) * rate / SPECTRUM_SAMPLES

    lines = header("Spectrum", env, test.word, test.untrimmed, values)
    lines.append(f"sine of {waveform['amplitude']:.4f} V about {waveform['offset']:.4f} V at "
                 f"{waveform['frequency']:.3f} Hz, {SPECTRUM_CYCLES} cycles in {SPECTRUM_SAMPLES} conversions")
    lines += [f"{name} = {value:.3f}" for name, value in figures.items()]
    lines.append("harmonic bin dbc")
    for order, position in enumerate(spectrum.harmonic_bins(SPECTRUM_CYCLES, SPECTRUM_SAMPLES), start=2):
        lines.append(f"{order} {position} {relative[position]:.2f}")
    (env.directory / f"spectrum_{env.corner}.txt").write_text("\n".join(lines) + "\n")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:] / 1e3, relative[1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-130, 5)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Model at {env.corner}, {SPECTRUM_SAMPLES} conversions: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(env.directory / f"model_spectrum_{env.corner}.png", dpi=80)
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("histogram", "spectrum"):
        raise BenchError("usage: python3 -m adcbench.records histogram|spectrum")
    env = Environment()
    figures = histogram(env) if sys.argv[1] == "histogram" else long_spectrum(env)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(command("records", main))
