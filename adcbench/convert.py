"""Convert bench: one-shot trim at the corner, then eight DC inputs on the trimmed converter."""

import sys

from . import conversion
from .spice import (BenchError, Environment, RESIDUE_MAX_STEP, RESIDUE_OPTIONS, analysis_seconds, command,
                    cosim_model, results, run)

FRAME = 20
# Every run starts on a powered, settled converter (the DC operating point), as the tester meets it
# after the datasheet's power-up time, which the power_up bench checks. The clock runs through the
# stage during the reset, and the first frame's own tracking periods zero the comparator, so the
# first START follows the reset by one edge. Against a start at edge 8 the trim run's residues
# moved by less than 0.01 mV in the first amplify period at tt.
RESET_EDGES = 2
SETTLED_START_EDGES = 3
BIAS_BY_CLOCK = {20e6: 10e-6, 40e6: 25e-6}
SOURCE_OHMS = 500
LEVELS = ("circuits/residue_stage.spice", "circuits/adc_core.spice", "sim/adc.spice")


class Schedule:
    """CLK edges and frame timing; edge k rises at (k + 1/4) periods."""

    def __init__(self, fclk, frames):
        self.period = 1 / fclk
        self.frames = frames
        self.first_frame_edge = SETTLED_START_EDGES

    def edge(self, index):
        return (index + 0.25) * self.period

    def frame_edge(self, frame, period=0):
        return self.edge(self.first_frame_edge + FRAME * frame + period)

    def stop(self):
        return self.frame_edge(self.frames, 1)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def vin_source(schedule, voltages):
    slew = 20e-9
    points = [(0, voltages[0])]
    for frame in range(1, len(voltages)):
        start = schedule.frame_edge(frame - 1, 13)
        points += [(start, voltages[frame - 1]), (start + slew, voltages[frame])]
    return pwl(points)


def start_source(schedule, vdd):
    """START is high for one period around each frame's first edge, so frames run back to back."""
    half = schedule.period / 2
    edge = 100e-12
    points = [(0, 0)]
    for frame in range(schedule.frames):
        centre = schedule.frame_edge(frame)
        points += [(centre - half, 0), (centre - half + edge, vdd),
                   (centre + half, vdd), (centre + half + edge, 0)]
    return pwl(points)


def bias_current(fclk):
    for clock, current in BIAS_BY_CLOCK.items():
        if abs(fclk - clock) < 1e-3 * clock:
            return current
    raise BenchError(f"no bias current is set for a {fclk:g} Hz clock")


def reset_source(schedule, vdd, resets):
    """RST_N low from power-up, and again over each (start, stop) window."""
    edge = 100e-12
    release = schedule.edge(RESET_EDGES) - schedule.period / 2
    points = [(0, 0), (release, 0), (release + edge, vdd)]
    for start, stop in resets:
        points += [(start, vdd), (start + edge, 0), (stop, 0), (stop + edge, vdd)]
    return pwl(points)


def deck(env, schedule, voltages, trim, measure_power, read_frames=None, resets=()):
    vdd = env.vdd
    period = schedule.period
    edge = 100e-12
    ibias = bias_current(env.fclk)
    read_frames = range(schedule.frames) if read_frames is None else read_frames
    lines = [
        f"* convert run at {env.corner}",
        env.includes(*LEVELS),
        cosim_model(),
        RESIDUE_OPTIONS,
        "",
        "* supplies and references",
        f"vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 0.5",
        f"vrefp vrefp_source 0 {env.vrefp}",
        "rrefp vrefp_source vrefp 50",
        f"vrefn vrefn_source 0 {env.vrefn}",
        "rrefn vrefn_source vrefn 50",
        f"vcm vcm_source 0 {env.vcm}",
        "rcm vcm_source vcm 50",
        f"ibias vdd ibias {ibias:.6g}",
        "",
        "* clock, reset, start and trim word",
        f"vclk clk_source 0 PULSE(0 {vdd} {period / 4 - edge / 2:.6e} {edge} {edge} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        "rclk clk_source clk 50",
        f"vrst rst_source 0 {reset_source(schedule, vdd, resets)}",
        "rrst rst_source rst_n 1k",
        f"vstart start_source 0 {start_source(schedule, vdd)}",
        "rstart start_source start 1k",
    ]
    for bit, level in conversion.trim_bits(trim):
        lines.append(f"vtrim{bit} trim{bit}_source 0 {vdd * level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    lines += [
        "",
        "* input through the rail-sense source impedance",
        f"vin vin_source 0 {vin_source(schedule, voltages)}",
        f"rin vin_source vin {SOURCE_OHMS}",
        "",
        "xadc vdd 0 vin vrefp vrefn vcm ibias clk rst_n start trim4 trim3 trim2 trim1 trim0",
        "+ code7 code6 code5 code4 code3 code2 code1 code0 valid busy adc",
        "",
        ".save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)",
        ".save i(vsupply) i(vrefp) i(vrefn) i(vcm) v(vdd)",
        f".tran 0.1n {schedule.stop():.6e} 0 {RESIDUE_MAX_STEP:.3g}",
        ".control",
        "run",
        "rusage all",
    ]
    for frame in read_frames:
        when = schedule.frame_edge(frame, FRAME - 1) + period / 2
        lines.append(f"meas tran valid_{frame} find v(valid) at={when:.6e}")
        lines.append(f'echo "RESULT valid_{frame} $&valid_{frame}"')
        for bit in range(8):
            name = f"code{bit}_{frame}"
            lines.append(f"meas tran {name} find v(code{bit}) at={when:.6e}")
            lines.append(f'echo "RESULT {name} $&{name}"')
    if measure_power:
        start, stop = schedule.frame_edge(0), schedule.frame_edge(schedule.frames)
        for source in ("vsupply", "vrefp", "vrefn", "vcm"):
            lines.append(f"meas tran i_{source} avg i({source}) from={start:.6e} to={stop:.6e}")
            lines.append(f'echo "RESULT i_{source} $&i_{source}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Cost:
    """CPU seconds and clock periods of the runs made so far."""

    def __init__(self):
        self.seconds = 0.0
        self.periods = 0

    def per_period(self):
        return self.seconds / self.periods


def convert(env, name, positions, trim, measure_power=False, read_frames=None, resets=(), cost=None):
    """Codes of the frames read, and mean power over all frames (W) when asked."""
    schedule = Schedule(env.fclk, len(positions))
    voltages = [conversion.input_voltage(position, env.vrefp, env.vrefn) for position in positions]
    read_frames = list(range(len(positions))) if read_frames is None else list(read_frames)
    text = deck(env, schedule, voltages, trim, measure_power, read_frames, resets)
    log = run(text, name, env.directory)
    if cost is not None:
        cost.seconds += analysis_seconds(log)
        cost.periods += round(schedule.stop() / schedule.period)
    names = [f"valid_{frame}" for frame in read_frames]
    names += [f"code{bit}_{frame}" for frame in read_frames for bit in range(8)]
    if measure_power:
        names += ["i_vsupply", "i_vrefp", "i_vrefn", "i_vcm"]
    values = results(log, names)
    codes = []
    for frame in read_frames:
        if values[f"valid_{frame}"] < 0.8 * env.vdd:
            raise BenchError(f"{name}: VALID is low where frame {frame} should present its code")
        levels = [values[f"code{bit}_{frame}"] for bit in range(7, -1, -1)]
        codes.append(conversion.decode(levels, env.vdd))
    power = None
    if measure_power:
        power = -(env.vdd * values["i_vsupply"] + env.vrefp * values["i_vrefp"]
                  + env.vrefn * values["i_vrefn"] + env.vcm * values["i_vcm"])
    return codes, power


class ProductionTest:
    """Codes of the two trim frames and of the eight test frames, the word, and the power."""

    def __init__(self, trim_codes, untrimmed, word, codes, power):
        self.trim_codes = trim_codes
        self.untrimmed = untrimmed
        self.word = word
        self.codes = codes
        self.power = power


def production_test(env, cost):
    zero = conversion.TRIM_ZERO_CODE
    trim_codes, _ = convert(env, "trim", conversion.TRIM_POINTS, zero, cost=cost)
    untrimmed = conversion.offset_estimate(trim_codes, conversion.TRIM_POINTS)
    word = conversion.trim_word(untrimmed)
    codes, power = convert(env, "points", conversion.TEST_POINTS, word, measure_power=True, cost=cost)
    return ProductionTest(trim_codes, untrimmed, word, codes, power)


def nominal_at_20mhz(env):
    return not env.seed and abs(env.fclk - 20e6) < 1e-3 * 20e6


def model_agreement(env, test):
    """Block runs at the corner (the stage's figures among them), the real-number model built from
    them, and the same production test on it; the largest difference from the transistors' codes."""
    # model imports this module, so it is imported here
    from . import model, stage

    values, characterised = model.characterise(env)
    print("\n".join(stage.report(env, characterised)))
    parameters = env.directory / "adc_model.par"
    model.write_parameters(parameters, values, f"adc_model parameters at {env.corner}, written by the convert bench")
    on_model = model.model_production_test(env, parameters)
    print(f"model trim inputs read {on_model.trim_codes[0]} and {on_model.trim_codes[1]}, "
          f"trim word {on_model.word}")
    print("model codes " + " ".join(str(code) for code in on_model.codes))
    return model.agreement(on_model.codes, test.codes)


def main():
    env = Environment()
    cost = Cost()
    test = production_test(env, cost)
    errors = conversion.code_errors(test.codes, conversion.TEST_POINTS)
    # The model's agreement row reads the nominal runs at 20 MHz only.
    agreement = model_agreement(env, test) if nominal_at_20mhz(env) else None

    print(f"trim inputs read {test.trim_codes[0]} and {test.trim_codes[1]}, trim word {test.word}")
    print("codes " + " ".join(str(code) for code in test.codes))
    print("errors " + " ".join(f"{error:+d}" for error in errors))
    print(f"cpu {cost.per_period():.2f} s a clock period over {cost.periods} periods "
          f"({cost.seconds / 60:.1f} minutes, ngspice rusage)")
    print(f"offset_untrimmed_lsb = {test.untrimmed:.4f}")
    print(f"trim_code = {test.word}")
    print(f"offset_lsb = {conversion.offset_estimate(test.codes, conversion.TEST_POINTS):.4f}")
    print(f"code_error_lsb = {conversion.code_error(test.codes, conversion.TEST_POINTS)}")
    print(f"power_mw = {test.power * 1e3:.4f}")
    if agreement is not None:
        print(f"model_agreement_lsb = {agreement}")
    return 0


if __name__ == "__main__":
    sys.exit(command("convert", main))
