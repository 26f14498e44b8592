"""Output window bench: how late each sequencer control output may arrive after CLK at the core."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .convert import pwl
from .spice import BenchError, Environment, analysis_seconds, command, run
from .stage import supply_lines

CONTROL_OUTPUTS = ("track", "amp", "bank", "latch_en", "final_bit")
OTHER_OUTPUTS = ("valid", "busy")
CORE_PINS = {"track": "track", "amp": "amp", "bank": "bank", "latch_en": "latch_en", "final_bit": "final",
             "valid": "valid", "busy": "busy"}
ALL = "all"

# arrivals after the CLK edge at the sequencer's clock pin, at the 50 % point of a 100 ps edge
REFERENCE_ARRIVAL = 0.5e-9
ARRIVALS = (1e-9, 2e-9, 3e-9, 4e-9, 6e-9, 8e-9)
# Between the last arrival that passes and the first that fails, the window is halved this many times.
REFINE_STEPS = 1
EDGE = 100e-12

# The frame is the sequencer's with two tracking periods instead of eleven and three amplify
# periods instead of seven, which is enough for both bank swaps, every digit and the last bit.
FRAME = 7
LAST_TRACK, FIRST_AMP, LAST_AMP, LAST = 1, 2, 4, 6
RESET_EDGES = 2
FIRST_FRAME_EDGE = 3
# digits +1, 0 and -1 on banks A, B and A, then a last bit of 1, each at least 40 mV from its
# threshold for an ideal stage
INPUTS = (0.908,)
TRIM = 31
SOURCE_OHMS = 500
MAX_STEP = 0.2e-9
# At reltol 1e-3 the time step alone moved a period's residue by up to 0.5 mV between runs, more
# than the tolerance; at 1e-4 it moves by 0.02 mV.
OPTIONS = ".options reltol=1e-4 klu"
WORKERS = 2

RESIDUE_TOLERANCE = 0.2e-3
FINE_TOLERANCE = 0.05e-9
# A reference decision closer than this to its threshold could flip on the time step alone.
DECISION_MARGIN = 10e-3
SETTLE_READ = 1e-9
PRESET_LEVEL = 0.1
RAMP_FIT = 1e-9
COLUMNS = ("out", "vx", "vthr", "d_hi", "d_lo", "qa_hi", "qa_lo", "qb_hi", "qb_lo")
NODES = ("xcore.out", "xcore.vx", "xcore.vthr", "d_hi", "d_lo", "qa_hi", "qa_lo", "qb_hi", "qb_lo")
LEVELS = ("circuits/residue_stage.spice", "circuits/adc_core.spice", "sim/adc.spice")


def sequencer_levels(period):
    """Outputs of the sequencer over one period of a running frame, as rtl/adc_sequencer.sv sets them."""
    amplify = FIRST_AMP <= period <= LAST_AMP
    return {
        "track": period <= LAST_TRACK,
        "amp": amplify,
        "bank": amplify and (period - FIRST_AMP) % 2 == 1,
        "latch_en": LAST_TRACK <= period <= LAST_AMP,
        "final_bit": period == LAST_AMP,
        "valid": period == LAST,
        "busy": True,
    }


class Schedule:
    """Edge k rises at (k + 1/4) periods; frames follow each other from FIRST_FRAME_EDGE."""

    def __init__(self, fclk, frames):
        self.period = 1 / fclk
        self.frames = frames

    def edge(self, index):
        return (index + 0.25) * self.period

    def frame_edge(self, frame, period=0):
        return self.edge(FIRST_FRAME_EDGE + FRAME * frame + period)

    def decision_edges(self, frame):
        """Edges whose strobe decides a digit: the sampling edge, six more, and the last bit."""
        return [self.frame_edge(frame, period + 1) for period in range(LAST_TRACK, LAST_AMP + 1)]

    def amplify_periods(self, frame):
        return [(self.frame_edge(frame, period), self.frame_edge(frame, period + 1))
                for period in range(FIRST_AMP, LAST_AMP + 1)]

    def stop(self):
        return self.decision_edges(self.frames - 1)[-1] + 0.75 * self.period


def output_source(schedule, name, arrival, vdd):
    """PWL of one sequencer output: low through reset and idle, then the frames' levels, each
    change centred `arrival` after its CLK edge."""
    points = [(0, 0)]
    level = 0
    for frame in range(schedule.frames):
        for period in range(FRAME):
            new_level = vdd if sequencer_levels(period)[name] else 0
            if new_level != level:
                centre = schedule.frame_edge(frame, period) + arrival
                points += [(centre - EDGE / 2, level), (centre + EDGE / 2, new_level)]
                level = new_level
    return pwl(points)


def chip_sources(schedule, vdd):
    """RST_N released after the reset edges, and START set up ahead of each frame's first edge."""
    half = schedule.period / 2
    release = schedule.edge(RESET_EDGES - 1) + half
    reset = pwl([(0, 0), (release, 0), (release + EDGE, vdd)])
    start = [(0, 0)]
    for frame in range(schedule.frames):
        first = schedule.frame_edge(frame)
        start += [(first - half, 0), (first - half + EDGE, vdd), (first + half, vdd), (first + half + EDGE, 0)]
    return reset, pwl(start)


def input_source(schedule):
    """Each frame's input, moved during the previous frame's amplify periods while S_in is open."""
    slew = 20e-9
    points = [(0, INPUTS[0])]
    for frame in range(1, len(INPUTS)):
        moved = schedule.frame_edge(frame - 1, FIRST_AMP + 1)
        points += [(moved, INPUTS[frame - 1]), (moved + slew, INPUTS[frame])]
    return pwl(points)


def arrivals_of(case):
    """Arrival of every sequencer output in a case, given as {output: arrival}."""
    chosen = {name: REFERENCE_ARRIVAL for name in CONTROL_OUTPUTS + OTHER_OUTPUTS}
    for name, arrival in case.items():
        if name == ALL:
            chosen.update({output: arrival for output in CONTROL_OUTPUTS})
        elif name in CONTROL_OUTPUTS:
            chosen[name] = arrival
        else:
            raise BenchError(f"{name} is not a control output of the sequencer")
    return chosen


def wave_file(name):
    return f"{name}_waves.txt"


def deck(env, schedule, name, case):
    vdd = env.vdd
    period = schedule.period
    arrivals = arrivals_of(case)
    reset, start = chip_sources(schedule, vdd)
    lines = [
        f"* output window run at {env.corner}: {name}",
        env.includes(*LEVELS),
        OPTIONS,
        "",
        "* supplies and references",
        *supply_lines(env),
        "",
        "* input through the rail-sense source impedance",
        f"vin vin_source 0 {input_source(schedule)}",
        f"rin vin_source vin {SOURCE_OHMS}",
        "",
        "* clock at the sequencer's clock pin, edge k at (k + 1/4) periods",
        f"vclk clk_source 0 PULSE(0 {vdd} {period / 4 - EDGE / 2:.6e} {EDGE} {EDGE} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        "rclk clk_source clk 50",
        "",
        "* chip inputs through their buffers, as in sim/adc.spice",
        f"vrst rst_source 0 {reset}",
        "xrst rst_source rst_core vdd 0 adc_buffer",
        f"vstart start_source 0 {start}",
        "xstart start_source start_core vdd 0 adc_buffer",
        "",
        "* highest threshold",
        *[f"rtrim{bit} trim{bit} vdd 1k" for bit in range(5)],
        "",
        "* sequencer outputs at the bridges, each through its control buffer",
    ]
    for output in CONTROL_OUTPUTS + OTHER_OUTPUTS:
        lines.append(f"* {output} at {arrivals[output] * 1e9:.3g} ns")
        lines.append(f"v{output} {output}_bridge 0 {output_source(schedule, output, arrivals[output], vdd)}")
        lines.append(f"x{output} {output}_bridge {CORE_PINS[output]} vdd 0 adc_buffer")
    lines += [
        "",
        "xcore vin vrefp vrefn vcm ibias clk start_core rst_core track amp bank latch_en final valid busy",
        "+ trim4 trim3 trim2 trim1 trim0 qa_hi qa_lo qb_hi qb_lo d_hi d_lo vdd 0 adc_core",
        "",
        "* digit outputs into the sequencer",
        *[f"c{pin} {pin} 0 20f" for pin in ("qa_hi", "qa_lo", "qb_hi", "qb_lo", "d_lo")],
        "",
        ".save " + " ".join(f"v({node})" for node in NODES),
        f".tran 0.1n {schedule.stop():.6e} 0 {MAX_STEP:.3g}",
        "",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage all",
        f"wrdata {wave_file(name)} " + " ".join(f"v({node})" for node in NODES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_waves(path, stop):
    """Time and the saved nodes of one run, which must reach `stop`."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS) + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape} values or non-numbers")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {data[-1, 0]:.4g} s, before {stop:.4g} s, or runs backwards")
    return {"time": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(COLUMNS)}}


def crossing(time, wave, level, start, stop, rising):
    """First time in (start, stop) where `wave` crosses `level` in the given direction, or None."""
    inside = np.nonzero((time > start) & (time < stop))[0]
    if len(inside) < 2:
        return None
    first, last = inside[0], inside[-1]
    above = wave[first:last + 1] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for change in changes:
        if above[change + 1] == rising:
            index = first + change
            t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def fine_delay(waves, start, stop):
    """Fine decision delay of one amplify period: the fine overshoot over the fine ramp, counted
    from VX falling through VTHR. None where a trip is missing.

    The decision bench takes the sink's stop from OUT's slope, which on this bench's 0.2 ns steps
    moves by half a nanosecond from run to run, so the ramp is fitted over the last nanosecond
    before the trip instead.
    """
    time, out = waves["time"], waves["out"]
    difference = waves["vx"] - waves["vthr"]
    preset = crossing(time, out, PRESET_LEVEL, start, stop, rising=False)
    if preset is None:
        return None
    up = crossing(time, difference, 0.0, preset, stop, rising=True)
    if up is None:
        return None
    down = crossing(time, difference, 0.0, up, stop, rising=False)
    if down is None:
        return None
    before = (time > down - RAMP_FIT) & (time < down)
    if np.count_nonzero(before) < 3:
        return None
    ramp = np.polyfit(time[before], out[before], 1)[0]
    if not ramp < 0:
        return None
    overshoot = np.interp(down, time, out) - np.interp(stop - SETTLE_READ, time, out)
    return overshoot / -ramp


class Reading:
    """What one run shows: residues, fine delays, the sub-ADC's decisions and the digit latches."""

    def __init__(self, residues, delays, decisions, latches, margins):
        self.residues = residues
        self.delays = delays
        self.decisions = decisions
        self.latches = latches
        self.margins = margins


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def read(waves, schedule, vdd, thresholds):
    time = waves["time"]
    residues, delays, decisions, latches, margins = [], [], [], [], []
    for frame in range(schedule.frames):
        edges = schedule.decision_edges(frame)
        levels = [np.interp(edge - SETTLE_READ, time, waves["out"]) for edge in edges]
        for index, (edge, level) in enumerate(zip(edges, levels)):
            read_time = edge + schedule.period / 2
            decisions.append(tuple(logic_level(np.interp(read_time, time, waves[name]), vdd)
                                   for name in ("d_hi", "d_lo")))
            references = thresholds[:1] if index == len(edges) - 1 else thresholds[1:]
            margins.append(min(abs(level - reference) for reference in references))
        for start, stop in schedule.amplify_periods(frame):
            residues.append(np.interp(stop - SETTLE_READ, time, waves["out"]))
            delays.append(fine_delay(waves, start, stop))
            latches.append(tuple(logic_level(np.interp(stop - SETTLE_READ, time, waves[name]), vdd)
                                 for name in ("qa_hi", "qa_lo", "qb_hi", "qb_lo")))
    return Reading(np.array(residues), delays, decisions, latches, margins)


def check_reference(reading):
    """The reference run must show every event and clear decisions, else no case can be judged."""
    if any(delay is None for delay in reading.delays):
        raise BenchError("the reference run has an amplify period without a coarse and a fine trip")
    if any(None in levels for levels in reading.decisions + reading.latches):
        raise BenchError("the reference run has a decision or a digit latch between logic levels")
    closest = min(reading.margins)
    if closest < DECISION_MARGIN:
        raise BenchError(f"a reference residue sits {closest * 1e3:.1f} mV from its sub-ADC threshold")


def period_errors(reference, reading, periods):
    """Change of each residue that its own period added: the residue's change less twice the
    previous residue's, frame by frame, so that an error is not counted again as it doubles."""
    moved = (np.asarray(reading) - np.asarray(reference)).reshape(-1, periods)
    previous = np.hstack([np.zeros((moved.shape[0], 1)), moved[:, :-1]])
    return (moved - 2 * previous).ravel()


def differences(reference, reading):
    """Why a run differs from the reference, as (kind, reason) pairs, or an empty list where it
    does not. A "residue" change alone leaves every trip, decision and digit as they were; any
    other kind changes what the converter decides or how long its fine phase takes."""
    found = []
    errors = np.abs(period_errors(reference.residues, reading.residues, LAST_AMP - FIRST_AMP + 1))
    worst = int(np.argmax(errors))
    if errors[worst] > RESIDUE_TOLERANCE:
        found.append(("residue", f"amplify period {worst + 1} added {errors[worst] * 1e3:.3f} mV"))
    for index, (expected, delay) in enumerate(zip(reference.delays, reading.delays)):
        if delay is None:
            found.append(("function", f"amplify period {index + 1} lost a trip"))
        elif abs(delay - expected) > FINE_TOLERANCE:
            found.append(("function", f"fine delay {index + 1} moved {(delay - expected) * 1e9:+.3f} ns"))
    if reading.decisions != reference.decisions:
        found.append(("function", "a sub-ADC decision changed"))
    if reading.latches != reference.latches:
        found.append(("function", "a digit latch did not load its decision"))
    return found


def functional(reasons):
    return [reason for kind, reason in reasons if kind != "residue"]


def window(results, judge=lambda reasons: reasons):
    """Latest arrival that passes with every earlier one, and the first that fails (None if none)."""
    latest, failed = REFERENCE_ARRIVAL, None
    for arrival in sorted(results):
        if judge(results[arrival]):
            failed = arrival
            break
        latest = arrival
    return latest, failed


def overall(windows):
    """Shortest window over the outputs and the case with all of them late."""
    if not windows:
        raise BenchError("no window was measured")
    name = min(windows, key=lambda key: windows[key][0])
    return name, windows[name][0]


class Runner:
    def __init__(self, env):
        self.env = env
        self.schedule = Schedule(env.fclk, len(INPUTS))
        # sub-ADC thresholds: VMID for the last bit, then VTL and VTH
        span = env.vrefp - env.vrefn
        self.thresholds = (env.vcm, env.vcm - span / 8, env.vcm + span / 8)
        self.seconds = {}

    def reading(self, name, case):
        directory = self.env.directory / name
        (directory / wave_file(name)).unlink(missing_ok=True)
        log = run(deck(self.env, self.schedule, name, case), name, directory)
        self.seconds[name] = analysis_seconds(log)
        waves = read_waves(directory / wave_file(name), self.schedule.stop())
        return read(waves, self.schedule, self.env.vdd, self.thresholds)

    def search(self, output, reference):
        """Differences at each arrival tried, stepping up until the first change of function, then
        halving the gap before the first change of any kind and before the first change of function."""
        def measure(arrival):
            return differences(reference, self.reading(f"{output}_{arrival * 1e9:g}ns", {output: arrival}))

        results = {}
        for arrival in ARRIVALS:
            results[arrival] = measure(arrival)
            if functional(results[arrival]):
                break
        for judge in (lambda reasons: reasons, functional):
            for _ in range(REFINE_STEPS):
                latest, failed = window(results, judge)
                if failed is None:
                    break
                arrival = round((latest + failed) / 2, 12)
                if arrival not in results:
                    results[arrival] = measure(arrival)
        return results


def main():
    env = Environment()
    if env.seed:
        raise BenchError("the output window is judged on nominal devices only")
    runner = Runner(env)
    reference = runner.reading("reference", {})
    check_reference(reference)
    names = CONTROL_OUTPUTS + (ALL,)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(names, pool.map(lambda output: runner.search(output, reference), names)))

    print(f"reference: every output {REFERENCE_ARRIVAL * 1e9:g} ns after CLK, trim code {TRIM}, "
          f"inputs {', '.join(f'{value:g} V' for value in INPUTS)}")
    print("reference residues: " + ", ".join(f"{value:.4f}" for value in reference.residues) + " V")
    print("reference fine delays: " + ", ".join(f"{value * 1e9:.3f}" for value in reference.delays) + " ns")
    windows, residue_windows = {}, {}
    for output in names:
        for arrival, reasons in sorted(found[output].items()):
            text = "; ".join(reason for _, reason in reasons)
            print(f"{output} at {arrival * 1e9:g} ns: " + (text if reasons else "unchanged"))
        windows[output] = window(found[output], functional)
        residue_windows[output] = window(found[output])
    print(f"cpu {sum(runner.seconds.values()):.0f} s over {len(runner.seconds)} runs (ngspice rusage)")
    for output in names:
        for label, table, prefix in (("codes and fine delay", windows, "window"),
                                     ("residues within 0.2 mV", residue_windows, "residue_window")):
            latest, failed = table[output]
            bound = f"first change at {failed * 1e9:g} ns" if failed else "no change up to the last arrival tried"
            print(f"{output}, {label}: window {latest * 1e9:g} ns, {bound}")
            print(f"{prefix}_{output}_ns = {latest * 1e9:.4g}")
    name, shortest = overall(windows)
    print(f"shortest window for codes and fine delay: {name}")
    print(f"window_ns = {shortest * 1e9:.4g}")
    name, shortest = overall(residue_windows)
    print(f"shortest window for residues within 0.2 mV: {name}")
    print(f"residue_window_ns = {shortest * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(command("output_window", main))
