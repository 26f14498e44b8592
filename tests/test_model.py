"""Model bench measurements and the model itself, run from parameter files written here."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from adcbench import conversion, model, spectrum
from adcbench.spice import ROOT, BenchError

VDD = 1.8
FCLK = 20e6


class FakeEnvironment:
    corner = "tt"
    vdd = VDD
    vrefp, vrefn, vcm = 1.2, 0.2, 0.7
    fclk = FCLK

    def __init__(self, directory):
        self.directory = directory


class Line:
    def __init__(self, gain, step, offset):
        self.gain, self.step, self.offset = gain, step, offset


class Crossing:
    def __init__(self, coupling, gain, offset):
        self.coupling, self.gain, self.offset = coupling, gain, offset


class Stage:
    def __init__(self, lines, trim_step_lsb=0.5, crossings=(Crossing(0.0, 0.0, 0.0), Crossing(0.0, 0.0, 0.0))):
        self.lines = lines
        self.trim_step_lsb = trim_step_lsb
        self.crossings = crossings


TAPS = {"vtl": 0.575, "vmid": 0.7, "vth": 0.825, "low": 0.0, "high": 0.0, "mid": 0.0}
TRACKING = [(0.2, 2e-9), (0.7, 1e-9), (1.2, 2e-9)]
QUIET = {"sampler": (0.0, None), "stage": (0.0, "white"), "ladder": (0.0, "slow")}


def ideal_values(env, gain=2.0, offset=0.0, trim_step_lsb=0.5, noise_terms=QUIET, taps=TAPS, coupling=0.0,
                 follow_gain=0.0):
    crossings = (Crossing(coupling, follow_gain, 0.0), Crossing(coupling, follow_gain, 0.0))
    stage = Stage([Line(gain, 0.5, offset), Line(gain, 0.5, offset)], trim_step_lsb, crossings)
    return model.model_parameters(env, stage, noise_terms, taps, TRACKING)


def written(tmp_path, values):
    path = tmp_path / "adc_model.par"
    model.write_parameters(path, values, "test parameters")
    return path


# model runs

def test_ideal_model_converts_the_trim_and_test_inputs_exactly(tmp_path):
    env = FakeEnvironment(tmp_path)
    test = model.model_production_test(env, written(tmp_path, ideal_values(env)))
    assert test.trim_codes == [64, 192]
    assert test.untrimmed == pytest.approx(0.0)
    assert test.word == conversion.TRIM_ZERO_CODE
    assert test.codes == [conversion.ideal_code(position) for position in conversion.TEST_POINTS]


def test_stage_offset_is_trimmed_out(tmp_path):
    env = FakeEnvironment(tmp_path)
    lsb = conversion.lsb(env.vrefp, env.vrefn)
    test = model.model_production_test(env, written(tmp_path, ideal_values(env, offset=-6 * lsb)))
    # a constant -6 LSB at OUT in every period refers to the input as -6 (1 - 1/128) LSB
    assert test.untrimmed == pytest.approx(-6.0, abs=0.25)
    assert test.word == conversion.TRIM_ZERO_CODE + 12
    assert conversion.code_error(test.codes, conversion.TEST_POINTS) == 0


def test_ideal_sine_reaches_eight_bits_and_a_gain_error_costs(tmp_path):
    env = FakeEnvironment(tmp_path)
    waveform = model.sine(env, 127, 256)
    ideal = model.run_model(env, "ideal", written(tmp_path, ideal_values(env)), conversion.TRIM_ZERO_CODE, frames=256, waveform=waveform)
    assert spectrum.sndr_db(ideal, 127) > 47.5
    poor = model.run_model(env, "poor", written(tmp_path, ideal_values(env, gain=1.9)), conversion.TRIM_ZERO_CODE, frames=256,
                           waveform=waveform)
    assert spectrum.sndr_db(poor, 127) < 40


def test_crossing_term_costs_on_the_sine(tmp_path):
    env = FakeEnvironment(tmp_path)
    waveform = model.sine(env, 127, 256)
    ideal = model.run_model(env, "ideal", written(tmp_path, ideal_values(env)), conversion.TRIM_ZERO_CODE,
                            frames=256, waveform=waveform)
    for name, values, low, high in (("coupled", ideal_values(env, coupling=0.05), 3, 10),
                                    ("following", ideal_values(env, follow_gain=-0.02), 1.5, 5)):
        codes = model.run_model(env, name, written(tmp_path, values), conversion.TRIM_ZERO_CODE, frames=256,
                                waveform=waveform)
        assert low < spectrum.sndr_db(ideal, 127) - spectrum.sndr_db(codes, 127) < high


def test_crossing_term_follows_the_previous_reference(tmp_path):
    env = FakeEnvironment(tmp_path)
    lsb = conversion.lsb(env.vrefp, env.vrefn)
    # Just above mid-scale every digit is 0, so every reference is VCM and even a large term moves
    # nothing; at a quarter of the span the first digit is -1 and the term moves the code.
    coupled = written(tmp_path, ideal_values(env, coupling=0.05))
    levels = [env.vcm + 0.5 * lsb, env.vrefn + 0.25 * (env.vrefp - env.vrefn) + 0.5 * lsb]
    codes = model.run_model(env, "coupled", coupled, conversion.TRIM_ZERO_CODE, levels=levels)
    assert codes[0] == 128
    assert codes[1] != 64


def test_noise_is_seeded_and_moves_codes(tmp_path):
    env = FakeEnvironment(tmp_path)
    lsb = conversion.lsb(env.vrefp, env.vrefn)
    noisy = {"sampler": ((0.5 * lsb) ** 2, None), "stage": ((0.5 * lsb) ** 2, "white"), "ladder": (0.0, "slow")}
    path = written(tmp_path, ideal_values(env, noise_terms=noisy))
    levels = [conversion.input_voltage(100.5, env.vrefp, env.vrefn)] * 64
    first = model.run_model(env, "first", path, conversion.TRIM_ZERO_CODE, levels=levels)
    again = model.run_model(env, "again", path, conversion.TRIM_ZERO_CODE, levels=levels)
    assert first == again
    assert len(set(first)) > 1


@pytest.mark.parametrize("change", ["drop", "unknown", "garble", "twice"])
def test_model_refuses_a_bad_parameter_file(tmp_path, change):
    env = FakeEnvironment(tmp_path)
    lines = ["# test parameters"] + [f"{name} {value:.9g}" for name, value in ideal_values(env)]
    if change == "drop":
        lines = [line for line in lines if not line.startswith("gain_b ")]
    elif change == "unknown":
        lines.append("gain_c 2")
    elif change == "garble":
        lines = [line + "x" if line.startswith("step_a ") else line for line in lines]
    else:
        lines.append(lines[-1])
    path = tmp_path / "bad.par"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="exited"):
        model.run_model(env, "bad", path, 2, levels=[0.7])


def test_model_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(BenchError, match="exited"):
        model.run_model(FakeEnvironment(tmp_path), "missing", tmp_path / "none.par", 2, levels=[0.7])


# parameters

def test_noise_levels_at_out():
    terms = {"sampler": (9e-8, None), "a": (3e-8, "white"), "b": (1e-8, "white"), "c": (4e-8, "slow")}
    sampler, period, frame = model.noise_levels(terms)
    assert sampler == pytest.approx(3e-4)
    assert period == pytest.approx(4e-4)
    assert frame == pytest.approx(4e-4)


def test_parameters_carry_each_bank_and_the_trim_step_in_volts(tmp_path):
    env = FakeEnvironment(tmp_path)
    stage = Stage([Line(1.98, 0.49, -0.04), Line(1.97, 0.48, -0.05)], trim_step_lsb=0.52,
                  crossings=(Crossing(0.008, -0.02, 1e-3), Crossing(0.009, -0.021, -2e-3)))
    values = dict(model.model_parameters(env, stage, QUIET, TAPS, TRACKING))
    assert (values["cross_a"], values["cross_b"]) == (0.008, 0.009)
    assert (values["follow_gain_a"], values["follow_gain_b"]) == (-0.02, -0.021)
    assert (values["follow_offset_a"], values["follow_offset_b"]) == (1e-3, -2e-3)
    assert (values["vrefp"], values["vrefn"]) == (1.2, 0.2)
    assert (values["gain_a"], values["gain_b"]) == (1.98, 1.97)
    assert (values["step_a"], values["step_b"]) == (0.49, 0.48)
    assert (values["offset_a"], values["offset_b"]) == (-0.04, -0.05)
    assert values["trim_step"] == pytest.approx(0.52 / 256)
    assert values["track_tau_1"] == 1e-9 and values["track_level_2"] == 1.2


# sub-ADC trip point

def ramp_waves(trip, first_high_delay=False):
    period = 1 / FCLK
    edges = np.array([(index + 0.25) * period for index in range(2, 19)])
    time = np.linspace(0, edges[-1] + period, 20001)
    out = 0.80 + 3e-3 * (time - edges[0] + period / 2) / period
    levels = np.interp(edges - 0.2e-9, time, out)
    output = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        output[time > edge + 1e-9] = VDD if level > trip else 0.0
    return time, out, output, edges, levels


def test_trip_level_lies_between_the_last_low_and_first_high_decision():
    time, out, output, edges, levels = ramp_waves(0.8245)
    trip = model.trip_level(time, out, output, edges, VDD)
    assert abs(trip - 0.8245) <= 1.5e-3
    below = levels[levels <= 0.8245].max()
    above = levels[levels > 0.8245].min()
    assert trip == pytest.approx((below + above) / 2)


def test_trip_level_fails_without_a_single_change():
    time, out, output, edges, _ = ramp_waves(0.9)
    with pytest.raises(BenchError, match="did not trip"):
        model.trip_level(time, out, output, edges, VDD)
    time, out, output, edges, _ = ramp_waves(0.8245)
    output[(time > edges[-3]) & (time < edges[-2])] = 0.0
    with pytest.raises(BenchError, match="3 times"):
        model.trip_level(time, out, output, edges, VDD)


# tracking time constant

def settling(tau, moved=model.TRACK_STEP):
    step_time, window_end = 100e-9, 140e-9
    time = np.linspace(60e-9, window_end, 40001)
    start = step_time + model.EDGE / 2
    out = 0.5 + np.where(time > start, moved * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, out, step_time, window_end


@pytest.mark.parametrize("tau", [0.8e-9, 1.6e-9, 3.2e-9])
def test_time_constant_of_an_exponential(tau):
    assert model.time_constant(*settling(tau)) == pytest.approx(tau, rel=0.01)


def test_time_constant_fails_on_a_wrong_or_unsettled_step():
    with pytest.raises(BenchError, match="moved"):
        model.time_constant(*settling(1e-9, moved=model.TRACK_STEP / 2))
    with pytest.raises(BenchError, match="settled"):
        model.time_constant(*settling(15e-9))


# codes and agreement

def test_read_codes_refuses_missing_short_or_garbled_files(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(BenchError):
        model.read_codes(path, 2)
    path.write_text("12\n")
    with pytest.raises(BenchError, match="holds 1 codes"):
        model.read_codes(path, 2)
    path.write_text("12\nx3\n")
    with pytest.raises(BenchError, match="not a code"):
        model.read_codes(path, 2)
    path.write_text("12\n256\n")
    with pytest.raises(BenchError, match="beyond"):
        model.read_codes(path, 2)
    path.write_text("12\n255\n")
    assert model.read_codes(path, 2) == [12, 255]


def test_agreement_is_the_largest_difference_in_either_direction():
    assert model.agreement([10, 20, 30], [10, 22, 29]) == 2
    assert model.agreement([10, 22, 29], [10, 20, 30]) == 2
    assert model.agreement([5], [5]) == 0
    with pytest.raises(BenchError):
        model.agreement([1, 2], [1])
    with pytest.raises(BenchError):
        model.agreement([], [])


def test_sine_is_coherent_and_inside_the_span(tmp_path):
    waveform = model.sine(FakeEnvironment(tmp_path), 1021, 2048)
    assert waveform["frequency"] == pytest.approx(1021 / 2048 * FCLK / 20)
    assert waveform["offset"] + waveform["amplitude"] < 1.2
    assert waveform["offset"] - waveform["amplitude"] > 0.2
    assert math.isclose(waveform["amplitude"], 0.495)


def test_model_runs_in_icarus_too(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    env = FakeEnvironment(tmp_path)
    image = tmp_path / "adc_model_run.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), *(str(ROOT / source) for source in model.MODEL_SOURCES)],
                   check=True, timeout=120)
    positions = (3.5, 64.25, 128.9, 252.1)
    (tmp_path / "levels.txt").write_text(
        "".join(f"{conversion.input_voltage(position, env.vrefp, env.vrefn)}\n" for position in positions))
    subprocess.run([vvp, "-n", str(image), f"+parameters={written(tmp_path, ideal_values(env))}",
                    "+levels=levels.txt", "+codes=codes.txt", f"+trim={conversion.TRIM_ZERO_CODE}"],
                   cwd=tmp_path, check=True, timeout=120, capture_output=True)
    assert model.read_codes(tmp_path / "codes.txt", 4) == [3, 64, 128, 252]
