"""Model bench: block characterisation at the corner, the real-number model, and a near-Nyquist sine
on it."""

import math
import resource
import subprocess
import sys

import numpy as np

from . import conversion, convert, noise, spectrum, stage
from .spice import ROOT, BenchError, Environment, TRANSIENT_OPTIONS, command, read_wrdata, results, run

MODEL_BINARY = ROOT / "build" / "model" / "adc_model_run"
MODEL_SOURCES = ("rtl/adc_sequencer.sv", "model/adc_model.sv", "model/adc_model_run.sv")
FRAME = 20
EDGE = 100e-12
NOISE_SEED = 1

# near-Nyquist sine: a prime number of cycles in a power-of-two record, just inside the span
SINE_SAMPLES = 2048
SINE_CYCLES = 1021
SINE_SPAN_SHARE = 0.99
# The model takes VIN as constant between updates, so they come every half nanosecond.
SINE_STEP_NS = 0.5

# sub-ADC thresholds: OUT ramps by one step a period across each tap
THRESHOLD_RANGE = 0.024
THRESHOLD_STEP = 3e-3
RAMP_OHMS = 10e6
OUT_FARADS = 0.72e-12
LATCH_SETTLE = 10e-9
# Each latch sees its taps through the Thevenin stand-in of the sub-ADC block bench, so that the
# three latches do not kick each other; the tap levels themselves come from the ladder.
TAP_OHMS = 20e3
TAP_FARADS = 0.8e-12

# tracking: a small step on VIN at each level, read at OUT
TRACK_LEVELS = 11
TRACK_STEP = 0.01
TRACK_WINDOW = 80e-9
TRACK_START_EDGES = 4
TRACK_SETTLED = 0.1
SOURCE_OHMS = convert.SOURCE_OHMS


def ladder_lines(env):
    """The trim ladder at the zero-shift code, with adc_core's wire loads on its taps."""
    lines = []
    for bit, level in conversion.trim_bits(conversion.TRIM_ZERO_CODE):
        lines.append(f"vtrim{bit} trim{bit}_source 0 {env.vdd * level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return lines + [
        "xladder vrefp vrefn trim4 trim3 trim2 trim1 trim0 vthr vtl vmid vth vdd 0 trim_ladder",
        "cwire_vthr vthr 0 10f",
        "cwire_vtl vtl 0 8f",
        "cwire_vth vth 0 8f",
        "cwire_vmid vmid 0 8f",
    ]


def clock_line(env):
    period = 1 / env.fclk
    return (f"vclk clk_source 0 PULSE(0 {env.vdd} {period / 4 - EDGE / 2:.6e} {EDGE} {EDGE} "
            f"{period / 2 - EDGE:.6e} {period:.6e})")


class Latch:
    """One sub-ADC instance of the threshold deck: which tap it ramps across and which output trips."""

    def __init__(self, name, tap, output, final):
        self.name = name
        self.tap = tap
        self.output = output
        self.final = final


LATCHES = (Latch("high", "vth", "d_hi", False), Latch("low", "vtl", "d_lo", False),
           Latch("mid", "vmid", "d_lo", True))


class ThresholdSchedule:
    def __init__(self, fclk):
        self.period = 1 / fclk
        self.steps = round(2 * THRESHOLD_RANGE / THRESHOLD_STEP) + 1
        self.first = 2

    def edge(self, index):
        return (index + 0.25) * self.period

    def edges(self):
        return np.array([self.edge(self.first + step) for step in range(self.steps)])

    def stop(self):
        return self.edge(self.first + self.steps)


def taps_deck(env):
    return "\n".join([
        f"* ladder taps at {env.corner}",
        env.includes(),
        ".options reltol=1e-4",
        *stage.supply_lines(env),
        *ladder_lines(env),
        ".control",
        "op",
        "rusage all",
        *[f'echo "RESULT {tap} $&v({tap})"' for tap in ("vtl", "vmid", "vth")],
        ".endc",
        ".end",
        "",
    ])


def threshold_deck(env, schedule, taps):
    period = schedule.period
    start_edge = schedule.edge(schedule.first)
    slope = THRESHOLD_STEP / period
    lag = slope * RAMP_OHMS * OUT_FARADS
    ramp_from = start_edge - period / 2
    ramp_to = schedule.stop()
    lines = [
        f"* sub-ADC thresholds at {env.corner}",
        env.includes(),
        TRANSIENT_OPTIONS,
        # The latches regenerate in tens of ps. With the default trtol ngspice steps over a
        # decision and settles it wrongly even at 24 mV of overdrive, also with a 0.1 ns step cap.
        # trtol = 1 alone is enough, and the trip levels with a 0.5 ns cap are those with 0.1 ns
        # within 3 uV at tt, for half the iterations.
        ".options trtol=1",
        "",
        f"vsupply vdd 0 {env.vdd}",
        clock_line(env),
        "rclk clk_source clk 50",
        f"vhigh high 0 {env.vdd}",
        "vlow low 0 0",
    ]
    for latch in LATCHES:
        centre = taps[latch.tap]
        begin = centre - THRESHOLD_RANGE
        end = begin + slope * (ramp_to - ramp_from)
        name = latch.name
        lines += ["", f"* {name}: OUT crosses {latch.tap} one step a period. It is fed through 10 Meg, so a kick stays",
                  "* on it as on the settled residue node, and the source leads by the RC lag."]
        for tap in ("vtl", "vmid", "vth"):
            lines += [f"v{tap}_{name} {tap}_{name}_source 0 {taps[tap]:.9g}",
                      f"r{tap}_{name} {tap}_{name}_source {tap}_{name} {TAP_OHMS:g}",
                      f"c{tap}_{name} {tap}_{name} 0 {TAP_FARADS:g}"]
        lines += [
            f"vout_{name} out_{name}_source 0 PWL(0 {begin:.6f} {ramp_from:.6e} {begin:.6f} "
            f"{ramp_from + 1e-12:.6e} {begin + lag:.6f} {ramp_to:.6e} {end + lag:.6f})",
            f"rout_{name} out_{name}_source out_{name} {RAMP_OHMS:g}",
            f"cout_{name} out_{name} 0 {OUT_FARADS:g}",
            f"x{name} out_{name} vtl_{name} vmid_{name} vth_{name} clk high {'high' if latch.final else 'low'} "
            f"d_hi_{name} d_lo_{name} vdd 0 sub_adc",
            f"cd_hi_{name} d_hi_{name} 0 20f",
            f"cd_lo_{name} d_lo_{name} 0 20f",
        ]
    columns = [f"v(out_{latch.name}) v({latch.output}_{latch.name})" for latch in LATCHES]
    lines += [
        "",
        ".save " + " ".join(columns),
        f".tran 20p {schedule.stop():.6e} 0 0.5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        "wrdata thresholds.txt " + " ".join(columns),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_columns(path, names, stop):
    """Named columns of a wrdata file with one time column, which must reach `stop`."""
    header, data = read_wrdata(path)
    expected = ["time", *names]
    if header != expected:
        raise BenchError(f"{path} has columns {' '.join(header)}, not {' '.join(expected)}")
    if data.shape[0] < 10 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape} values or non-numbers")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {data[-1, 0]:.4g} s, before {stop:.4g} s, or runs backwards")
    return {name: data[:, index] for index, name in enumerate(expected)}


def trip_level(time, out, output, edges, vdd):
    """OUT at the trip point: midway between the last edge that decided low and the first that
    decided high. The decisions must change exactly once."""
    levels = np.interp(edges - 0.2e-9, time, out)
    decided = np.interp(edges + LATCH_SETTLE, time, output) > vdd / 2
    changes = np.flatnonzero(np.diff(decided.astype(int)))
    if decided[0] or not decided[-1]:
        raise BenchError("the latch did not trip within its ramp")
    if len(changes) != 1:
        raise BenchError(f"the latch changed its decision {len(changes)} times along its ramp")
    first_high = changes[0] + 1
    return (levels[first_high - 1] + levels[first_high]) / 2


def thresholds(env):
    """Ladder taps at the zero-shift code and the offsets of the sub-ADC's latches against them (V)."""
    taps = results(run(taps_deck(env), "taps", env.directory), ["vtl", "vmid", "vth"])
    schedule = ThresholdSchedule(env.fclk)
    (env.directory / "thresholds.txt").unlink(missing_ok=True)
    run(threshold_deck(env, schedule, taps), "thresholds", env.directory)
    names = []
    for latch in LATCHES:
        names += [f"v(out_{latch.name})", f"v({latch.output}_{latch.name})"]
    waves = read_columns(env.directory / "thresholds.txt", names, schedule.stop())
    found = dict(taps)
    for latch in LATCHES:
        try:
            trip = trip_level(waves["time"], waves[f"v(out_{latch.name})"],
                              waves[f"v({latch.output}_{latch.name})"], schedule.edges(), env.vdd)
        except BenchError as error:
            raise BenchError(f"{latch.name} latch: {error}") from None
        found[latch.name] = trip - taps[latch.tap]
    return found


class TrackSchedule:
    def __init__(self, fclk, vrefp, vrefn):
        self.period = 1 / fclk
        self.levels = [vrefn + index * (vrefp - vrefn) / (TRACK_LEVELS - 1) for index in range(TRACK_LEVELS)]
        self.start = (TRACK_START_EDGES + 0.5) * self.period

    def window(self, index):
        return self.start + index * TRACK_WINDOW

    def step_time(self, index):
        return self.window(index) + TRACK_WINDOW / 2

    def stop(self):
        return self.window(len(self.levels))


def tracking_deck(env, schedule):
    """residue_stage tracking VIN with its clock resting high, as the clock gate holds it while the
    converter tracks, and the sub-ADC and ladder on its nodes."""
    period = schedule.period
    vin = [(0, schedule.levels[0] - TRACK_STEP / 2)]
    for index, level in enumerate(schedule.levels):
        begin = schedule.window(index)
        if index:
            vin += [(begin, schedule.levels[index - 1] + TRACK_STEP / 2), (begin + 2e-9, level - TRACK_STEP / 2)]
        step = schedule.step_time(index)
        vin += [(step, level - TRACK_STEP / 2), (step + EDGE, level + TRACK_STEP / 2)]
    rest = (TRACK_START_EDGES - 1 + 0.25) * period
    clock = [(0, 0)]
    for index in range(TRACK_START_EDGES):
        rise = (index + 0.25) * period
        clock += [(rise - EDGE / 2, 0), (rise + EDGE / 2, env.vdd)]
        if index < TRACK_START_EDGES - 1:
            fall = rise + period / 2
            clock += [(fall - EDGE / 2, env.vdd), (fall + EDGE / 2, 0)]
    lines = [
        f"* tracking time constant at {env.corner}",
        env.includes(*stage.LEVELS),
        TRANSIENT_OPTIONS,
        "",
        *stage.supply_lines(env),
        "",
        "* input through the rail-sense source impedance",
        f"vin vin_source 0 {convert.pwl(vin)}",
        f"rin vin_source vin {SOURCE_OHMS}",
        "",
        f"* clock: the stage's latches take TRACK on the first edges, then it rests high from {rest * 1e9:.1f} ns",
        f"vclk clk_source 0 {convert.pwl(clock)}",
        "rclk clk_source clk 50",
        f"vtrack track_source 0 {env.vdd}",
        "rtrack track_source track 1k",
    ]
    for name in ("amp", "bank", "d_hi", "d_lo"):
        lines += [f"v{name} {name}_source 0 0", f"r{name} {name}_source {name} 1k"]
    lines += [
        "",
        *ladder_lines(env),
        "",
        *stage.fixture_lines(env),
        "cwire_out_subadc out 0 15f",
        "",
        ".save v(out)",
        f".tran 0.1n {schedule.stop():.6e} 0 0.2n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        "wrdata tracking.txt v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def time_constant(time, out, step_time, window_end):
    """1/e settling time of OUT after a small step on VIN at step_time (with a 100 ps edge)."""
    before = np.interp(step_time - 0.1e-9, time, out)
    after = np.interp(window_end - 0.1e-9, time, out)
    late = np.interp(window_end - 0.1e-9 - TRACK_WINDOW / 8, time, out)
    moved = after - before
    if not abs(moved - TRACK_STEP) < TRACK_SETTLED * TRACK_STEP:
        raise BenchError(f"OUT moved by {moved * 1e3:.2f} mV for a {TRACK_STEP * 1e3:.0f} mV step on VIN")
    if abs(after - late) > 0.01 * TRACK_STEP:
        raise BenchError("OUT has not settled by the end of its window")
    target = before + (1 - math.exp(-1)) * moved
    inside = (time > step_time) & (time < window_end)
    crossed = np.flatnonzero(inside & (out >= target))
    if not crossed.size:
        raise BenchError("OUT never reached 63 % of the step")
    index = crossed[0]
    crossing = np.interp(target, out[index - 1:index + 1], time[index - 1:index + 1])
    return crossing - step_time - EDGE / 2


def tracking(env):
    """(level, time constant) pairs of OUT following VIN through the input switch."""
    schedule = TrackSchedule(env.fclk, env.vrefp, env.vrefn)
    (env.directory / "tracking.txt").unlink(missing_ok=True)
    run(tracking_deck(env, schedule), "tracking", env.directory)
    waves = read_columns(env.directory / "tracking.txt", ["v(out)"], schedule.stop())
    pairs = []
    for index, level in enumerate(schedule.levels):
        try:
            tau = time_constant(waves["time"], waves["v(out)"], schedule.step_time(index), schedule.window(index + 1))
        except BenchError as error:
            raise BenchError(f"tracking at {level:.2f} V: {error}") from None
        if not 0 < tau < TRACK_WINDOW / 8:
            raise BenchError(f"tracking at {level:.2f} V: time constant {tau * 1e9:.3g} ns is implausible")
        pairs.append((level, tau))
    return pairs


def noise_levels(terms):
    """Gaussian levels of the model (V rms) from the noise estimate's input-referred terms: the
    sampler once, white terms fresh in every period at OUT, slow terms once a frame at OUT. The
    estimate refers stage terms to the stage's input, so at OUT they are twice as large."""
    white = sum(value for value, kind in terms.values() if kind == "white")
    slow = sum(value for value, kind in terms.values() if kind == "slow")
    sampler = sum(value for value, kind in terms.values() if kind is None)
    return math.sqrt(sampler), 2 * math.sqrt(white), 2 * math.sqrt(slow)


def model_parameters(env, characterised, noise_terms, found, pairs):
    lsb = conversion.lsb(env.vrefp, env.vrefn)
    bank_a, bank_b = characterised.lines
    cross_a, cross_b = characterised.crossings
    sampler, period, frame = noise_levels(noise_terms)
    values = [
        ("vcm", env.vcm),
        ("gain_a", bank_a.gain), ("gain_b", bank_b.gain),
        ("step_a", bank_a.step), ("step_b", bank_b.step),
        ("offset_a", bank_a.offset), ("offset_b", bank_b.offset),
        ("trim_step", characterised.trim_step_lsb * lsb), ("trim_zero", conversion.TRIM_ZERO_CODE),
        ("vrefp", env.vrefp), ("vrefn", env.vrefn),
        ("cross_a", cross_a.coupling), ("cross_b", cross_b.coupling),
        ("follow_gain_a", cross_a.gain), ("follow_gain_b", cross_b.gain),
        ("follow_offset_a", cross_a.offset), ("follow_offset_b", cross_b.offset),
        ("vtl", found["vtl"]), ("vth", found["vth"]), ("vmid", found["vmid"]),
        ("offset_low", found["low"]), ("offset_high", found["high"]), ("offset_mid", found["mid"]),
    ]
    for index, (level, tau) in enumerate(pairs):
        values += [(f"track_level_{index}", level), (f"track_tau_{index}", tau)]
    values += [
        ("noise_sampler", sampler), ("noise_period", period), ("noise_frame", frame),
        ("noise_seed", NOISE_SEED),
        ("clip_low", 0.0), ("clip_high", env.vdd),
    ]
    return values


def write_parameters(path, values, title):
    lines = [f"# {title}"] + [f"{name} {value:.9g}" for name, value in values]
    path.write_text("\n".join(lines) + "\n")


def characterise(env):
    """Every model parameter at the corner, from the block runs, and the stage's own findings."""
    characterised = stage.characterise(env)
    terms, _, _ = noise.estimate(env)
    found = thresholds(env)
    pairs = tracking(env)
    return model_parameters(env, characterised, terms, found, pairs), characterised


def model_binary():
    """The built model, which must be newer than its sources."""
    if not MODEL_BINARY.is_file():
        raise BenchError(f"missing {MODEL_BINARY}: run `make model` first")
    built = MODEL_BINARY.stat().st_mtime
    stale = [source for source in MODEL_SOURCES if (ROOT / source).stat().st_mtime > built]
    if stale:
        raise BenchError(f"{MODEL_BINARY} is older than {', '.join(stale)}: run `make model`")
    return MODEL_BINARY


def read_codes(path, count):
    try:
        words = path.read_text().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(words) != count:
        raise BenchError(f"{path} holds {len(words)} codes, not {count}")
    try:
        codes = [int(word) for word in words]
    except ValueError:
        raise BenchError(f"{path} holds something that is not a code") from None
    if min(codes) < 0 or max(codes) > spectrum.CODES - 1:
        raise BenchError(f"{path} holds a code beyond 0 to {spectrum.CODES - 1}")
    return codes


def run_model(env, name, parameters, trim, levels=None, frames=None, waveform=None):
    """Codes of one model run: DC levels, one a frame, or `frames` frames of a waveform given as
    offset, slope, amplitude, frequency, phase and update step (plusargs of adc_model_run)."""
    directory = env.directory
    codes_path = directory / f"{name}_codes.txt"
    codes_path.unlink(missing_ok=True)
    arguments = [str(model_binary()), f"+parameters={parameters}", f"+trim={trim}",
                 f"+period={1e9 / env.fclk:.9g}", f"+codes={codes_path.name}"]
    if levels is not None:
        levels_path = directory / f"{name}_levels.txt"
        levels_path.write_text("".join(f"{level:.12g}\n" for level in levels))
        arguments.append(f"+levels={levels_path.name}")
        count = len(levels)
    else:
        arguments.append(f"+frames={frames}")
        arguments += [f"+{key}={value:.12g}" for key, value in waveform.items()]
        count = frames
    completed = subprocess.run(arguments, cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(" ".join(arguments) + "\n" + completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise BenchError(f"the model run {name} exited with {completed.returncode}; see {name}.log")
    return read_codes(codes_path, count)


def model_production_test(env, parameters):
    """The production trim and the eight test inputs on the model, with the convert bench's arithmetic."""
    voltages = [conversion.input_voltage(position, env.vrefp, env.vrefn) for position in conversion.TRIM_POINTS]
    trim_codes = run_model(env, "model_trim", parameters, conversion.TRIM_ZERO_CODE, levels=voltages)
    untrimmed = conversion.offset_estimate(trim_codes, conversion.TRIM_POINTS)
    word = conversion.trim_word(untrimmed)
    voltages = [conversion.input_voltage(position, env.vrefp, env.vrefn) for position in conversion.TEST_POINTS]
    codes = run_model(env, "model_points", parameters, word, levels=voltages)
    return convert.ProductionTest(trim_codes, untrimmed, word, codes, None)


def sine(env, cycles, samples, step_ns=SINE_STEP_NS):
    """Waveform plusargs of a coherent sine just inside the span."""
    rate = env.fclk / FRAME
    return {
        "offset": (env.vrefp + env.vrefn) / 2,
        "amplitude": SINE_SPAN_SHARE * (env.vrefp - env.vrefn) / 2,
        "frequency": spectrum.coherent_frequency(cycles, samples, rate),
        "step": step_ns,
    }


def agreement(model_codes, transistor_codes):
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise BenchError("the model and the transistors must give the same, non-empty set of codes")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def main():
    env = Environment()
    values, characterised = characterise(env)
    parameters = env.directory / "adc_model.par"
    write_parameters(parameters, values, f"adc_model parameters at {env.corner}, written by the model bench")
    test = model_production_test(env, parameters)
    codes = run_model(env, "model_sine", parameters, test.word, frames=SINE_SAMPLES,
                      waveform=sine(env, SINE_CYCLES, SINE_SAMPLES))
    sndr = spectrum.sndr_db(codes, SINE_CYCLES)

    lsb = conversion.lsb(env.vrefp, env.vrefn)
    overshoot_a, overshoot_b = characterised.overshoots()
    print("model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in values))
    print(f"model trim inputs read {test.trim_codes[0]} and {test.trim_codes[1]}, trim word {test.word}")
    print("model codes " + " ".join(str(code) for code in test.codes))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu {(children.ru_utime + children.ru_stime) / 60:.1f} minutes in every simulation of this bench")
    print(f"overshoot_a_mv = {overshoot_a * 1e3:.4f}")
    print(f"overshoot_b_mv = {overshoot_b * 1e3:.4f}")
    print(f"model_offset_untrimmed_lsb = {test.untrimmed:.4f}")
    print(f"model_trim_code = {test.word}")
    print(f"model_code_error_lsb = {conversion.code_error(test.codes, conversion.TEST_POINTS)}")
    print(f"offset_out_a_lsb = {characterised.lines[0].offset / lsb:.4f}")
    print(f"offset_out_b_lsb = {characterised.lines[1].offset / lsb:.4f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(command("model", main))
