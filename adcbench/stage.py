"""Stage bench: one amplify period of residue_stage at each input and digit, chains of periods as in a
conversion, and the fitted transfer."""

import sys

import numpy as np

from . import conversion
from .convert import bias_current, pwl
from .spice import (ANALYSIS_TIME, BenchError, Environment, RESIDUE_MAX_STEP, RESIDUE_OPTIONS, command,
                    read_wrdata, run)

ZERO_CODE = conversion.TRIM_ZERO_CODE
TRIM_HIGH, TRIM_LOW = 31, 0
INPUT_STEPS = 8
RESIDUE_MARGIN = 0.05
# The trim runs repeat only the first points, whose residues sit at VCM and half a Vref either
# side of it. The step per code moves by a few hundredths of an LSB with the residue, so it is
# averaged over the middle of the swing, where code 0 keeps OUT clear of the sink's headroom.
TRIM_RESIDUES = (0, -0.5, 0.5)
TRIM_POINTS = len(TRIM_RESIDUES)
WARM_UP_PERIODS = 2
TRACK_PERIODS = 1
SOURCE_OHMS = 500
EDGE = 100e-12
LAG = 0.5e-9
SETTLE_READ = 1e-9
# OUT sags by up to 0.6 mV over the last few ns of a period while the sink's tail current dies
# away. The next bank samples that too, so the drift limit only catches a fine phase that has
# not ended (the fine ramp moves OUT by about 14 mV in 2 ns).
SETTLE_CHECK = 2e-9
DRIFT_LIMIT = 2e-3
PRESET_TIME = 5e-9
COARSE_RISE = 10e-3
# VX rests on VTHR while the stage tracks, so each tracking period dumps VX's parasitic charge
# onto VTHR, and it moves by up to 0.8 mV over the run with the drawn stage. Each residue is
# taken back to the run's mean VTHR through the VX-to-OUT gain. A ladder that had not settled
# after the operating point would move it by tens of millivolts.
VTHR_DRIFT_LIMIT = 2e-3
# Chains of amplify periods after the points, as in a conversion: each bank samples OUT while
# the other amplifies, so the other bank's C1 bottom plate leaves its reference for OUT just after
# the sample is held. The digits are set in advance, so the residues' errors double each period
# and a chain stops after four. With these inputs and first banks, each bank samples both low and
# high inputs after the other bank used VREFP and after it used VREFN, so that the fit can tell
# the reference's share from a change of gain.
CHAINS = ((0.275, 0), (0.85, 0), (0.85, 1), (1.125, 1))
CHAIN_PERIODS = 4
LEVELS = ("circuits/residue_stage.spice",)
COLUMNS = ("time", "v(out)", "v(vx)", "v(vthr)")


class Point:
    def __init__(self, vin, digit, bank):
        self.vin = vin
        self.digit = digit
        self.bank = bank

    def ideal(self, vrefp, vrefn, vcm):
        vref = (vrefp - vrefn) / 2
        return 2 * (self.vin - vcm) - self.digit * vref + vcm

    def __repr__(self):
        return f"Point({self.vin:.4f}, {self.digit:+d}, {'AB'[self.bank]})"


def reference(digit, vrefp, vrefn, vcm):
    return vrefp if digit > 0 else vrefn if digit < 0 else vcm


class Chain:
    """One tracked input, then amplify periods with the digits of an ideal conversion, banks in turn."""

    def __init__(self, vin, bank, vrefp, vrefn, vcm, periods=CHAIN_PERIODS):
        self.vin = vin
        self.banks = [(bank + period) % 2 for period in range(periods)]
        vref = (vrefp - vrefn) / 2
        residue, self.digits = vin, []
        for _ in range(periods):
            digit = 1 if residue > vcm + vref / 4 else -1 if residue < vcm - vref / 4 else 0
            self.digits.append(digit)
            residue = 2 * (residue - vcm) + vcm - digit * vref


def chains(vrefp, vrefn, vcm):
    return [Chain(vin, bank, vrefp, vrefn, vcm) for vin, bank in CHAINS]


def plan(vrefp, vrefn, vcm):
    """Inputs on an eighth of the span, with every digit whose residue stays in range.

    The points for the trim runs come first. Banks alternate from point to point, so each bank
    sees every digit.
    """
    inputs = [vrefn + step * (vrefp - vrefn) / INPUT_STEPS for step in range(INPUT_STEPS + 1)]
    pairs = [(vin, digit) for digit in (1, 0, -1) for vin in inputs
             if vrefn - RESIDUE_MARGIN <= Point(vin, digit, 0).ideal(vrefp, vrefn, vcm) <= vrefp + RESIDUE_MARGIN]

    vref = (vrefp - vrefn) / 2
    first = []
    for share in TRIM_RESIDUES:
        target = vcm + share * vref
        first.append(min((pair for pair in pairs if pair not in first),
                         key=lambda pair: abs(Point(*pair, 0).ideal(vrefp, vrefn, vcm) - target)))
    ordered = first + [pair for pair in pairs if pair not in first]
    return [Point(vin, digit, index % 2) for index, (vin, digit) in enumerate(ordered)]


class Schedule:
    """Edge k rises at (k + 1/4) periods; each point tracks, then amplifies for one period."""

    def __init__(self, fclk, track_periods=TRACK_PERIODS):
        self.period = 1 / fclk
        self.track_periods = track_periods

    def edge(self, index):
        return (index + 0.25) * self.period

    def first_edge(self, point):
        return WARM_UP_PERIODS + (self.track_periods + 1) * point

    def track_edge(self, point):
        return self.edge(self.first_edge(point))

    def amplify_edge(self, point):
        return self.edge(self.first_edge(point) + self.track_periods)

    def settled_time(self, point):
        return self.edge(self.first_edge(point + 1)) - SETTLE_READ

    def stop(self, points):
        return self.edge(self.first_edge(points))

    # the chains follow the points, each tracking its input and then amplifying period after period
    def chain_track_edge(self, points, chain):
        return self.edge(self.first_edge(points) + chain * (self.track_periods + CHAIN_PERIODS))

    def chain_edge(self, points, chain, period):
        return self.chain_track_edge(points, chain) + (self.track_periods + period) * self.period

    def chain_settled_time(self, points, chain, period):
        return self.chain_edge(points, chain, period + 1) - SETTLE_READ

    def chain_stop(self, points, chains):
        return self.chain_track_edge(points, chains)


def step_source(initial, changes):
    """PWL that starts at `initial` and moves to each (time, level) with a 100 ps edge."""
    points = [(0, initial)]
    level = initial
    for time, new_level in changes:
        if new_level != level:
            points += [(time, level), (time + EDGE, new_level)]
            level = new_level
    return pwl(points)


def sources(env, schedule, points, chains):
    """Input, digit and phase waveforms. VIN moves while the previous point amplifies, with S_in open."""
    vdd = env.vdd
    vin_changes, track, amp, bank, high, low = [], [], [], [], [], []
    slew = 0.2 * schedule.period
    for index, point in enumerate(points):
        start = schedule.track_edge(index) + LAG
        middle = schedule.amplify_edge(index) - schedule.period / 2
        if index:
            moved = schedule.amplify_edge(index - 1) + 0.2 * schedule.period
            vin_changes += [(moved, points[index - 1].vin), (moved + slew, point.vin)]
        track.append((start, vdd))
        amp.append((start, 0))
        high.append((middle, vdd if point.digit > 0 else 0))
        low.append((middle, vdd if point.digit >= 0 else 0))
        amplify = schedule.amplify_edge(index) + LAG
        track.append((amplify, 0))
        amp.append((amplify, vdd))
        bank.append((amplify, vdd * point.bank))

    # chains
    count, previous = len(points), points[-1].vin
    for index, chain in enumerate(chains):
        moved = schedule.chain_track_edge(count, index) - schedule.period + 0.2 * schedule.period
        vin_changes += [(moved, previous), (moved + slew, chain.vin)]
        previous = chain.vin
        start = schedule.chain_track_edge(count, index) + LAG
        track.append((start, vdd))
        amp.append((start, 0))
        for period, (digit, which) in enumerate(zip(chain.digits, chain.banks)):
            edge = schedule.chain_edge(count, index, period)
            high.append((edge - schedule.period / 2, vdd if digit > 0 else 0))
            low.append((edge - schedule.period / 2, vdd if digit >= 0 else 0))
            track.append((edge + LAG, 0))
            amp.append((edge + LAG, vdd))
            bank.append((edge + LAG, vdd * which))
    return {
        "vin": pwl([(0, points[0].vin)] + vin_changes),
        "track": step_source(vdd, track),
        "amp": step_source(0, amp),
        "bank": step_source(0, bank),
        "d_hi": step_source(0, high),
        "d_lo": step_source(0, low),
    }


def trim_sources(env):
    """TRIM pins from the deck parameter `trim`, which alterparam changes between runs."""
    lines = []
    for bit, _ in conversion.trim_bits(0):
        level = f"floor(trim / {2 ** bit}) - 2 * floor(trim / {2 ** (bit + 1)})"
        lines.append(f"vtrim{bit} trim{bit}_source 0 {{{env.vdd} * ({level})}}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return lines


def wave_file(code):
    return f"stage_trim{code}.txt"


def supply_lines(env):
    return [
        f"vsupply vdd 0 {env.vdd}",
        f"vrefp vrefp_source 0 {env.vrefp}",
        "rrefp vrefp_source vrefp 50",
        f"vrefn vrefn_source 0 {env.vrefn}",
        "rrefn vrefn_source vrefn 50",
        f"vcm vcm_source 0 {env.vcm}",
        "rcm vcm_source vcm 50",
        f"ibias vdd ibias {bias_current(env.fclk):.6g}",
    ]


def fixture_lines(env):
    """residue_stage with its digit-latch loads, VX held on VTHR through the operating point, and
    the sub-ADC as its next stage."""
    return [
        "xstage vin out vx ta tb vcm vthr vcm vrefp vrefn clk track amp bank d_hi d_lo",
        "+ qa_hi qa_lo qb_hi qb_lo ibias vdd 0 residue_stage",
        "cqa_hi qa_hi 0 20f",
        "cqa_lo qa_lo 0 20f",
        "cqb_hi qb_hi 0 20f",
        "cqb_lo qb_lo 0 20f",
        "",
        # The operating point leaves VX wherever the open switches put it (0.9 V in one seed),
        # and the first tracking period would dump that onto VTHR, which then takes about 1 us
        # to recover through the ladder. This switch holds VX on VTHR through the operating
        # point and opens before the first edge.
        "* VX starts on VTHR, as after the idle periods that follow power-up",
        "vrest rest 0 PWL(0 1 1n 1 1.1n 0)",
        "srest vx vthr rest 0 rest",
        ".model rest sw vt=0.5 ron=1k roff=1e12",
        "",
        # The configuration latches are bistable, and the operating point can leave one half-way
        # (bank B's at 0.87 V on both outputs at tt), which turns on both of that bank's top
        # switches and ties VTHR to VCM until the first edge; the ladder then needs about 1 us.
        # They start as the idle periods leave them: tracking, no bank amplifying. A name that
        # the extracted netlist lacks is only warned of by ngspice, and then this bench's VTHR
        # drift check is what catches a latch left half-way.
        "* configuration latches as after the idle periods",
        f".ic v(xstage.xsampling_t_q)={env.vdd} v(xstage.xsampling_t_qn)=0",
        f"+ v(xstage.xsampling_a_q)=0 v(xstage.xsampling_a_qn)={env.vdd}",
        f"+ v(xstage.xsampling_amp_a)=0 v(xstage.xsampling_amp_a_n)={env.vdd}",
        f"+ v(xstage.xsampling_amp_b)=0 v(xstage.xsampling_amp_b_n)={env.vdd}",
        "",
        "* next stage: the sub-ADC strobing every edge, with its decisions on their own nodes",
        f"vlatch_en latch_en 0 {env.vdd}",
        "xsubadc out vtl vmid vth clk latch_en 0 sub_hi sub_lo vdd 0 sub_adc",
        "csub_hi sub_hi 0 20f",
        "csub_lo sub_lo 0 20f",
    ]


def deck(env, schedule, points, chains):
    period = schedule.period
    waves = sources(env, schedule, points, chains)
    full, short = schedule.chain_stop(len(points), len(chains)), schedule.stop(TRIM_POINTS)
    lines = [
        f"* stage run at {env.corner}",
        env.includes(*LEVELS),
        RESIDUE_OPTIONS,
        f".param trim = {ZERO_CODE}",
        "",
        "* supplies and references",
        *supply_lines(env),
        "",
        "* input through the rail-sense source impedance",
        f"vin vin_source 0 {waves['vin']}",
        f"rin vin_source vin {SOURCE_OHMS}",
        "",
        "* clock, edge k at (k + 1/4) periods",
        f"vclk clk_source 0 PULSE(0 {env.vdd} {period / 4 - EDGE / 2:.6e} {EDGE} {EDGE} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        "rclk clk_source clk 50",
        "",
        "* phases and digit, as the sequencer and the sub-ADC would set them",
    ]
    for name in ("track", "amp", "bank", "d_hi", "d_lo"):
        lines.append(f"v{name} {name}_source 0 {waves[name]}")
        lines.append(f"r{name} {name}_source {name} 1k")
    lines += [
        "",
        "* trim word",
        *trim_sources(env),
        "",
        "* stage under test",
        *fixture_lines(env),
        "",
        "* threshold ladder",
        "xladder vrefp vrefn trim4 trim3 trim2 trim1 trim0 vthr vtl vmid vth vdd 0 trim_ladder",
        "",
        "* wire load estimates of adc_core",
        "cwire_out_subadc out 0 15f",
        "cwire_vthr vthr 0 10f",
        "cwire_vtl vtl 0 8f",
        "cwire_vth vth 0 8f",
        "cwire_vmid vmid 0 8f",
        "",
        ".save v(out) v(vx) v(vthr)",
        f".tran 0.1n {full:.6e} 0 {RESIDUE_MAX_STEP:.3g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        f"wrdata {wave_file(ZERO_CODE)} v(out) v(vx) v(vthr)",
    ]
    # The trim runs stop after the first points. Each new operating point puts VTHR on its tap.
    for code in (TRIM_HIGH, TRIM_LOW):
        lines += [
            f"alterparam trim = {code}",
            "reset",
            f"tran 0.1n {short:.6e} 0 {RESIDUE_MAX_STEP:.3g}",
            "rusage all",
            f"wrdata {wave_file(code)} v(out) v(vx) v(vthr)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_waves(path, stop):
    """Time, OUT, VX and VTHR columns of one wrdata file, which must reach `stop`."""
    header, data = read_wrdata(path)
    if tuple(header) != COLUMNS:
        raise BenchError(f"{path} has columns {' '.join(header)}, not {' '.join(COLUMNS)}")
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {data.shape} values or non-numbers")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {data[-1, 0]:.4g} s, before {stop:.4g} s, or runs backwards")
    return data.T


def residues(waves, schedule, count, chains=0):
    """Settled OUT, VTHR and VX of each amplify period, the points' and then the chains'; raises
    where a period did not finish.

    VX is read rather than the time that it crosses VTHR, because with mismatch the comparator
    can trip with VX still above VTHR, and then there is no crossing at all.
    """
    time, out, vx, vthr = waves
    periods = [(f"point {index}", schedule.amplify_edge(index), schedule.settled_time(index)) for index in range(count)]
    periods += [(f"chain {chain} period {period}", schedule.chain_edge(count, chain, period),
                 schedule.chain_settled_time(count, chain, period))
                for chain in range(chains) for period in range(CHAIN_PERIODS)]
    settled, thresholds, held = [], [], []
    for name, start, read in periods:
        final = np.interp(read, time, out)
        ramp = (time > start + PRESET_TIME) & (time < read)
        if not np.any(ramp) or np.max(out[ramp]) < final + COARSE_RISE:
            raise BenchError(f"{name}: OUT never rose above its residue, so there was no coarse phase")
        drift = final - np.interp(read - SETTLE_CHECK, time, out)
        if abs(drift) > DRIFT_LIMIT:
            raise BenchError(f"{name}: OUT still moves by {drift * 1e3:.2f} mV at the end of its period")
        settled.append(final)
        thresholds.append(np.interp(read, time, vthr))
        held.append(np.interp(read, time, vx))
    thresholds = np.array(thresholds)
    if np.ptp(thresholds) > VTHR_DRIFT_LIMIT:
        raise BenchError(f"VTHR moves by {np.ptp(thresholds) * 1e3:.2f} mV over the run; it has not settled")
    return np.array(settled), thresholds, np.array(held)


class Line:
    """Fitted transfer of one bank, all at OUT: r - VCM = gain (x - VCM) - d step + offset."""

    def __init__(self, gain, step, offset, deviation):
        self.gain = gain
        self.step = step
        self.offset = offset
        self.deviation = deviation


def fit(points, settled, vcm):
    """One line for each bank, by least squares.

    Each bank has its own capacitor ratio and its own switch charge, so gain, reference step and
    offset are all fitted for each. The reference step is not tied to C1/C2, because the
    bottom-plate switches inject a different charge at VREFP, VCM and VREFN.
    """
    lines = []
    for bank in (0, 1):
        chosen = [index for index, point in enumerate(points) if point.bank == bank]
        held = np.array([points[index].vin for index in chosen]) - vcm
        digit = np.array([points[index].digit for index in chosen], dtype=float)
        matrix = np.column_stack([held, -digit, np.ones(len(chosen))])
        if len(chosen) <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise BenchError(f"the points of bank {'AB'[bank]} do not determine its gain, reference step and offset")
        target = np.asarray(settled)[chosen] - vcm
        coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        deviation = np.max(np.abs(target - matrix @ coefficients))
        lines.append(Line(*coefficients, deviation))
    return lines


class Crossing:
    """Shift at OUT of a bank's residue when its input came from the other bank's amplify period,
    against the bank's own line: coupling (previous reference - VCM) + gain (input - VCM) + offset."""

    def __init__(self, coupling, gain, offset, deviation):
        self.coupling = coupling
        self.gain = gain
        self.offset = offset
        self.deviation = deviation


def fit_crossings(lines, chains, inputs, settled, vrefp, vrefn, vcm):
    """Each bank's crossing terms, by least squares over the chain periods that follow the other bank.

    `inputs` and `settled` hold OUT at each chain period's edge and its settled residue, chain by
    chain. A chain's first period takes its input from VIN, like the points, so it has no term.
    """
    crossings = []
    inputs, settled = np.reshape(inputs, (len(chains), -1)), np.reshape(settled, (len(chains), -1))
    for bank, line in enumerate(lines):
        step, shift = [], []
        for index, chain in enumerate(chains):
            for period in range(1, len(chain.digits)):
                if chain.banks[period] != bank:
                    continue
                held = inputs[index][period]
                expected = vcm + line.gain * (held - vcm) - chain.digits[period] * line.step + line.offset
                step.append([reference(chain.digits[period - 1], vrefp, vrefn, vcm) - vcm, held - vcm, 1.0])
                shift.append(settled[index][period] - expected)
        matrix, shift = np.array(step), np.array(shift)
        if len(shift) <= matrix.shape[1] or np.linalg.cond(matrix) > 100:
            raise BenchError(f"the chains do not determine bank {'AB'[bank]}'s crossing term")
        coefficients, *_ = np.linalg.lstsq(matrix, shift, rcond=None)
        crossings.append(Crossing(*coefficients, np.max(np.abs(shift - matrix @ coefficients))))
    return crossings


def at_mean_threshold(settled, thresholds, vx_gain):
    """Residues as they would settle with VTHR at its mean over the run."""
    thresholds = np.asarray(thresholds)
    return np.asarray(settled) - vx_gain * (thresholds - np.mean(thresholds))


def trim_figures(high, low, vthr_high, vthr_low, span):
    """Trim step in LSB a code, referred to the input as the residue shift itself, and the VX-to-OUT gain."""
    shift = np.mean(np.asarray(high) - np.asarray(low))
    threshold = np.mean(np.asarray(vthr_high) - np.asarray(vthr_low))
    if not threshold > 0:
        raise BenchError(f"VTHR does not rise from code {TRIM_LOW} to code {TRIM_HIGH}")
    step = shift / (TRIM_HIGH - TRIM_LOW) / (span / conversion.CODES)
    return step, shift / threshold


def analysis_seconds(log, runs):
    """CPU seconds of all runs, from their `rusage all` reports, one for each run."""
    times = [match.group(1) for match in map(ANALYSIS_TIME.match, log.splitlines()) if match]
    if len(times) != runs:
        raise BenchError(f"{len(times)} analysis times in the log for {runs} runs")
    try:
        return sum(float(time) for time in times)
    except ValueError:
        raise BenchError(f"unparsed analysis time among {', '.join(times)}") from None


class Characterisation:
    """What one stage run found: the settled residues and the fitted transfer of each bank."""

    def __init__(self, points, settled, thresholds, held, lines, crossings, trim_step_lsb, vx_gain, seconds):
        self.points = points
        self.settled = settled
        self.thresholds = thresholds
        self.held = held
        self.lines = lines
        self.crossings = crossings
        self.trim_step_lsb = trim_step_lsb
        self.vx_gain = vx_gain
        self.seconds = seconds

    def overshoots(self):
        """How far the fine phase carries OUT past the level where VX equals VTHR, for each bank."""
        past = (self.thresholds - self.held) * self.vx_gain
        banks = np.array([point.bank for point in self.points])
        return [float(np.mean(past[banks == bank])) for bank in (0, 1)]


def characterise(env):
    """Stage runs at the zero-shift trim code and at codes 31 and 0, and the fit of each bank."""
    schedule = Schedule(env.fclk)
    points = plan(env.vrefp, env.vrefn, env.vcm)
    chained = chains(env.vrefp, env.vrefn, env.vcm)
    codes = (ZERO_CODE, TRIM_HIGH, TRIM_LOW)
    for code in codes:
        (env.directory / wave_file(code)).unlink(missing_ok=True)
    log = run(deck(env, schedule, points, chained), "stage", env.directory)
    seconds = analysis_seconds(log, len(codes))

    count = len(points)
    waves = read_waves(env.directory / wave_file(ZERO_CODE), schedule.chain_stop(count, len(chained)))
    settled, thresholds, held = residues(waves, schedule, count, len(chained))
    edges = [schedule.chain_edge(count, chain, period) for chain in range(len(chained)) for period in range(CHAIN_PERIODS)]
    inputs = np.interp(edges, waves[0], waves[1])
    measured = {}
    for code in (TRIM_HIGH, TRIM_LOW):
        measured[code] = residues(read_waves(env.directory / wave_file(code), schedule.stop(TRIM_POINTS)),
                                  schedule, TRIM_POINTS)
    step, vx_gain = trim_figures(measured[TRIM_HIGH][0], measured[TRIM_LOW][0],
                                 measured[TRIM_HIGH][1], measured[TRIM_LOW][1], env.vrefp - env.vrefn)
    settled = at_mean_threshold(settled, thresholds, vx_gain)
    lines = fit(points, settled[:count], env.vcm)
    crossings = fit_crossings(lines, chained, inputs, settled[count:], env.vrefp, env.vrefn, env.vcm)
    return Characterisation(points, settled[:count], thresholds[:count], held[:count], lines, crossings, step,
                            vx_gain, seconds)


def report(env, stage):
    """The stage's residues and figures, as lines of the bench's output."""
    lines = stage.lines
    worst_gain = max((line.gain for line in lines), key=lambda gain: abs(gain - 2))
    offset = np.mean([line.offset for line in lines])
    out = [f"vin {point.vin:.4f} V, digit {point.digit:+d}, bank {'AB'[point.bank]}: residue {residue:.5f} V, "
           f"ideal {point.ideal(env.vrefp, env.vrefn, env.vcm):.5f} V"
           for point, residue in zip(stage.points, stage.settled)]
    out += [
        f"stage cpu {stage.seconds:.1f} s over the three runs (ngspice rusage)",
        f"gain_error = {(worst_gain - 2) / 2:.6f}",
        # offset_mv is the mean of the banks' offsets, referred to VX by the VX-to-OUT gain
        f"offset_mv = {offset / stage.vx_gain * 1e3:.4f}",
        f"offset_out_mv = {offset * 1e3:.4f}",
        f"deviation_mv = {max(line.deviation for line in lines) * 1e3:.4f}",
    ]
    for bank, line in zip("ab", lines):
        out += [f"gain_{bank} = {line.gain:.6f}",
                f"reference_step_{bank}_v = {line.step:.6f}",
                f"offset_out_{bank}_mv = {line.offset * 1e3:.4f}"]
    for bank, crossing in zip("ab", stage.crossings):
        out += [f"cross_coupling_{bank} = {crossing.coupling:.6f}",
                f"follow_gain_{bank} = {crossing.gain:.6f}",
                f"follow_offset_{bank}_mv = {crossing.offset * 1e3:.4f}"]
    out += [
        f"cross_coupling = {max(abs(crossing.coupling) for crossing in stage.crossings):.6f}",
        f"cross_deviation_mv = {max(crossing.deviation for crossing in stage.crossings) * 1e3:.4f}",
        # how far the fine phase carries OUT past the level where VX equals VTHR
        f"fine_overshoot_mv = {np.mean(stage.thresholds - stage.held) * stage.vx_gain * 1e3:.4f}",
        f"trim_step_lsb = {stage.trim_step_lsb:.5f}",
        f"vx_to_out_gain = {stage.vx_gain:.5f}",
        f"vthr_mv = {np.mean(stage.thresholds) * 1e3:.4f}",
    ]
    return out


def main():
    env = Environment()
    print("\n".join(report(env, characterise(env))))
    return 0


if __name__ == "__main__":
    sys.exit(command("stage", main))
