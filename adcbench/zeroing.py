"""Zeroing bench: settling of the comparator's offset-cancelling loop, and its phase margin."""

import re
import sys

import numpy as np

from . import conversion
from .convert import pwl
from .spice import BenchError, Environment, SPICE_OPTIONS, command, read_wrdata, results, run

COMPARATOR = "comparator"
OPEN_LOOP = "comparator_open_loop"
INVERTER = "xtn"
GATE = "gt"
TEST_NODE = "LOOP_TEST"
RETURN_PORT = "GT"
REPLICA_DRAIN = "T_REPLICA"
REPLICA_SUFFIX = "_REPLICA"
LEVELS = ("circuits/sampling_network.spice",)

EDGE = 100e-12
# The supplies are steady, so the operating point already holds VTHR on its tap. At tt, a start at
# 2 us gave the same settling time within 0.001 ns and trip points within 0.002 mV.
START = 0.2e-6
SOURCE_OHMS = 500
HOLD_BELOW = 0.1
RAMP_SPAN = 0.02

# The break is closed at DC and open at every frequency swept: 1e9 H is 6 GOhm at 1 Hz, far
# above any impedance at GT, and 1 F puts the source straight onto the test node.
BREAK_HENRIES = 1e9
INJECT_FARADS = 1.0
SWEEP = "dec 50 1 100g"
LOOP_FILE = "zeroing_loop.txt"
LOOP_COLUMNS = ("frequency", "v(loop_return)", "v(loop_return)", "v(loop_test)", "v(loop_test)")
# The sweep must start where the loop gain is flat and positive, else its first point is no
# DC loop gain.
DC_PHASE_LIMIT = 10.0
LOOP_BIAS_LIMIT = 1e-3

TRANSIENT_RESULTS = ("t_start", "stored_final", "settled", "initial_error", "t_trip_up", "t_trip_down",
                     "vx_up", "vx_down", "vthr_level", "settle_ns", "initial_error_mv", "trip_up_mv",
                     "trip_down_mv")
BIAS_RESULTS = ("gt", "loop_test", "t", "t_replica", "az")


# netlist rewiring

def logical_lines(text):
    """Lines with their '+' continuations joined and inline '$' comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def find_instance(body, name):
    found = [line.split() for line in body if line.split() and line.split()[0].lower() == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} instances named {name.upper()} in {COMPARATOR}, expected one")
    if len(found[0]) < 6:
        raise BenchError(f"{name.upper()} is not a four-terminal device: {' '.join(found[0])}")
    return found[0]


def open_loop(text):
    """The comparator's subcircuit as OPEN_LOOP, with XTN's gate on its own port LOOP_TEST.

    GT becomes a port too and keeps XSC, XCC and XSCD, and gets a replica of XTN as XTN's gate
    load. The replica's drain comes out on T_REPLICA, where the bench holds it on T's level.
    """
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines)
             if re.match(rf"^\s*\.subckt\s+{COMPARATOR}(\s|$)", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise BenchError(f"{len(heads)} subcircuits named {COMPARATOR} in the netlist, expected one")
    start = heads[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE)]
    if not ends:
        raise BenchError(f"subcircuit {COMPARATOR} has no .ends")
    body = [line for line in lines[start + 1:ends[0]] if line.strip() and not line.lstrip().startswith("*")]
    ports = lines[start].split()[2:]

    nets = {token.lower() for line in body for token in line.split()[1:]} | {port.lower() for port in ports}
    for name in (TEST_NODE, REPLICA_DRAIN):
        if name.lower() in nets:
            raise BenchError(f"{COMPARATOR} already has a net named {name}")
    if GATE in (port.lower() for port in ports):
        raise BenchError(f"{GATE.upper()} is a port of {COMPARATOR}, so the loop cannot be broken inside it")

    inverter = find_instance(body, INVERTER)
    gate = inverter[2]
    if gate.lower() != GATE:
        raise BenchError(f"XTN's gate is on {gate}, not {GATE.upper()}")
    others = [line for line in body if line.split()[0].lower() != INVERTER]
    if not any(GATE in (token.lower() for token in line.split()[1:]) for line in others):
        raise BenchError(f"nothing but XTN is on {GATE.upper()}, so there is no loop to break")

    rewired = []
    for line in body:
        tokens = line.split()
        if tokens[0].lower() == INVERTER:
            tokens[2] = TEST_NODE
        rewired.append(" ".join(tokens))
    replica = [inverter[0] + REPLICA_SUFFIX, REPLICA_DRAIN, *inverter[2:]]
    return "\n".join([
        f"* {COMPARATOR} with the zeroing loop broken at XTN's gate",
        f".subckt {OPEN_LOOP} {' '.join(ports)} {TEST_NODE} {RETURN_PORT} {REPLICA_DRAIN}",
        *rewired,
        "* gate load on the return node",
        " ".join(replica),
        f".ends {OPEN_LOOP}",
        "",
    ])


# loop gain

class Margin:
    def __init__(self, dc_gain, unity_hz, phase_margin_deg):
        self.dc_gain = dc_gain
        self.unity_hz = unity_hz
        self.phase_margin_deg = phase_margin_deg


def phase_margin(frequency, loop):
    """DC gain, and the unity-gain frequency and phase margin of the worst unity crossing.

    The phase is unwrapped from the first point, which must be flat and positive, and taken
    linear in log frequency between points; the magnitude is interpolated in log-log.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 10:
        raise BenchError(f"loop gain needs at least 10 points, got {frequency.shape} and {loop.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise BenchError("loop gain holds non-numbers")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("loop gain frequencies must be positive and rising")

    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise BenchError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    dc_gain = magnitude[0]
    if not dc_gain > 1:
        raise BenchError(f"DC loop gain is {dc_gain:.4g}, not above 1")
    if abs(phase[0]) > DC_PHASE_LIMIT:
        raise BenchError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                         "so the loop is not negative feedback there or the sweep starts too high")

    level = np.log10(magnitude)
    crossings = []
    for index in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)):
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        at = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((180 + at, 10 ** log_f))
    if not crossings:
        raise BenchError(f"loop gain never crosses 1 up to {frequency[-1]:.3g} Hz (it ends at {magnitude[-1]:.3g})")
    margin, unity = min(crossings)
    return Margin(dc_gain, unity, margin)


def read_loop(path):
    """Frequency and loop gain -v(return)/v(test) from the AC run's wrdata file."""
    header, data = read_wrdata(path)
    if tuple(column.lower() for column in header) != LOOP_COLUMNS:
        raise BenchError(f"{path} has columns {' '.join(header)}, not {' '.join(LOOP_COLUMNS)}")
    if data.shape[1] != len(LOOP_COLUMNS):
        raise BenchError(f"{path} has {data.shape[1]} columns, not {len(LOOP_COLUMNS)}")
    returned = data[:, 1] + 1j * data[:, 2]
    test = data[:, 3] + 1j * data[:, 4]
    if np.any(test == 0):
        raise BenchError(f"{path}: the test node does not move at some frequency")
    return data[:, 0], -returned / test


# decks

def fixture(env, home, away, test, zeroing):
    """The comparator in the zeroing bench's surroundings, with its phase and VX sources given."""
    return [
        "* supplies and bias",
        f"vsupply vdd 0 {env.vdd}",
        "ibias vdd ibias 10u",
        "",
        f"* VTHR from the ladder at its zero-shift code, {conversion.TRIM_ZERO_CODE}",
        f"vrefp vrefp_source 0 {env.vrefp}",
        "rrefp vrefp_source vrefp 50",
        f"vrefn vrefn_source 0 {env.vrefn}",
        "rrefn vrefn_source vrefn 50",
        *[f"vtrim{bit} trim{bit} 0 {env.vdd * level}"
          for bit, level in conversion.trim_bits(conversion.TRIM_ZERO_CODE)],
        "xladder vrefp vrefn trim4 trim3 trim2 trim1 trim0 vthr vtl vmid vth vdd 0 trim_ladder",
        "",
        "* VX returns to VTHR through its own switch, or follows a test source through another",
        f"vtest test_source 0 {test}",
        f"rtest test_source test {SOURCE_OHMS}",
        f"vhome home 0 {home[0]}",
        f"vhome_n home_n 0 {home[1]}",
        f"vaway away 0 {away[0]}",
        f"vaway_n away_n 0 {away[1]}",
        "xhome vx vthr home home_n vdd 0 sampling_network_top",
        "xaway vx test away away_n vdd 0 sampling_network_top",
        "cbank vx 0 100f",
        "",
        "* zeroing phase",
        f"vaz az_source 0 {zeroing}",
        "raz az_source az 1k",
        "",
        "* bias from the idle charging sources",
        "xbias out y 0 0 ibias vbp vdd 0 charging_sources",
        f"vout out 0 {env.vcm}",
        "cy y 0 20f",
    ]


def transient_deck(env):
    vdd, vcm, t0 = env.vdd, env.vcm, START

    def toggle(first, times):
        levels = [first]
        for _ in times:
            levels.append(vdd - levels[-1])
        wave = [(0, first)]
        for time, before, after in zip(times, levels, levels[1:]):
            wave += [(time, before), (time + EDGE, after)]
        return pwl(wave)

    # VX held 0.1 V low, more than an amplify period leaves, then a slow ramp through the threshold
    test = pwl([(0, vcm - HOLD_BELOW), (t0 + 230e-9, vcm - HOLD_BELOW), (t0 + 231e-9, vcm - RAMP_SPAN),
                (t0 + 310e-9, vcm + RAMP_SPAN), (t0 + 390e-9, vcm - RAMP_SPAN)])
    home_times = (t0 + 100e-9, t0 + 140e-9, t0 + 230e-9)
    away_times = (t0 + 100e-9, t0 + 140e-9, t0 + 231e-9)
    home = (toggle(vdd, home_times), toggle(0, home_times))
    away = (toggle(0, away_times), toggle(vdd, away_times))
    # zeroing from 2 ns after VX is home until the window closes
    zeroing = toggle(0, (t0 + 142e-9, t0 + 220e-9))

    zeroing_on, zeroing_end = t0 + 142e-9, t0 + 219e-9
    ramp_up, ramp_down = t0 + 232e-9, t0 + 310e-9
    half = vdd / 2
    return "\n".join([
        f"* zeroing settling at {env.corner}",
        env.includes(*LEVELS),
        "",
        *fixture(env, home, away, test, zeroing),
        "",
        "xdut vx vthr y vbp az vdd 0 comparator",
        "",
        ".save v(xdut.gt) v(xdut.o) v(vx) v(vthr) v(y) v(az)",
        f".tran 20p {t0 + 390e-9:.6e} 0 0.1n",
        "",
        ".control",
        "run",
        f"meas tran t_start when v(az)={half} rise=1 td={t0:.6e}",
        "",
        # The loop's memory is the voltage across CC, so settling is judged on it and not on GT,
        # which also follows VTHR as it recovers from the switch's kick. The preamplifier's gain
        # at balance is 5 to 10 over the corners, so 0.5 mV across CC is at most 0.1 mV at VX.
        "* settling of the stored level",
        "let stored = v(xdut.gt) - v(xdut.o)",
        f"meas tran stored_final find stored at={zeroing_end:.6e}",
        f"let window = time lt {zeroing_end:.6e}",
        "let error = abs(stored - stored_final) * window",
        "meas tran settled when error=0.5m fall=last",
        f"meas tran initial_error max error from={zeroing_on:.6e} to={zeroing_end:.6e}",
        "",
        "* trip points on slow ramps, up then down",
        f"meas tran t_trip_up when v(y)={half} rise=1 td={ramp_up:.6e}",
        f"meas tran t_trip_down when v(y)={half} fall=1 td={ramp_down:.6e}",
        "meas tran vx_up find v(vx) at=$&t_trip_up",
        "meas tran vx_down find v(vx) at=$&t_trip_down",
        f"meas tran vthr_level find v(vthr) at={ramp_down:.6e}",
        "",
        # echo keeps six digits, so differences are taken here and not from the times
        "let settle_ns = (settled - t_start) * 1e9",
        "let initial_error_mv = initial_error * 1e3",
        "let trip_up_mv = (vx_up - vthr_level) * 1e3",
        "let trip_down_mv = (vx_down - vthr_level) * 1e3",
        *[f'echo "RESULT {name} $&{name}"' for name in TRANSIENT_RESULTS],
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def loop_deck(env, open_loop_path):
    return "\n".join([
        f"* zeroing loop gain at {env.corner}, broken at XTN's gate",
        env.includes(*LEVELS),
        f".include {open_loop_path}",
        SPICE_OPTIONS,
        "",
        *fixture(env, (env.vdd, 0), (0, env.vdd), env.vcm - HOLD_BELOW, env.vdd),
        "",
        f"xdut vx vthr y vbp az vdd 0 loop_test loop_return t_replica {OPEN_LOOP}",
        "",
        "* loop break, closed for the operating point",
        f"lbreak loop_return loop_test {BREAK_HENRIES:g}",
        f"cinject inject loop_test {INJECT_FARADS:g}",
        "vinject inject 0 DC 0 AC 1",
        "",
        # The replica's drain is held at AC ground, so XTN's Cgd loads GT to ground rather than
        # to T. Its own source feeds its current, so the comparator's operating point is the
        # same whatever the replica's level.
        "* gate-load replica on T's level",
        f"vreplica t_replica 0 {env.vcm}",
        "",
        ".control",
        "op",
        "let t_level = v(xdut.t)",
        "alter vreplica dc = $&t_level",
        "op",
        "let gt = v(loop_return)",
        "let loop_test = v(loop_test)",
        "let t = v(xdut.t)",
        "let t_replica = v(t_replica)",
        "let az = v(az)",
        *[f'echo "RESULT {name} $&{name}"' for name in BIAS_RESULTS],
        f"ac {SWEEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {LOOP_FILE} v(loop_return) v(loop_test)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


# figures

def settling_figures(values):
    """The zeroing row's figures: settling time, the largest error across CC, and the trip points
    on the two ramps against VTHR, with their mean as the offset left after zeroing."""
    up, down = values["trip_up_mv"], values["trip_down_mv"]
    return {
        "settle_ns": values["settle_ns"],
        "initial_error_mv": values["initial_error_mv"],
        "trip_up_mv": up,
        "trip_down_mv": down,
        "residual_offset_mv": (up + down) / 2,
    }


def check_bias(values, vdd):
    """The AC run's operating point must be the zeroing state with the loop closed at DC."""
    if abs(values["az"] - vdd) > 0.01 * vdd:
        raise BenchError(f"AZ is at {values['az']:.3f} V, so the comparator is not zeroing")
    if abs(values["gt"] - values["loop_test"]) > LOOP_BIAS_LIMIT or abs(values["t"] - values["gt"]) > LOOP_BIAS_LIMIT:
        raise BenchError(f"the loop is not closed at DC: GT {values['gt']:.4f} V, test node "
                         f"{values['loop_test']:.4f} V, T {values['t']:.4f} V")
    if abs(values["t_replica"] - values["t"]) > LOOP_BIAS_LIMIT:
        raise BenchError(f"the gate-load replica's drain sits at {values['t_replica']:.4f} V against T at {values['t']:.4f} V")


def main():
    env = Environment()

    log = run(transient_deck(env), "zeroing_settling", env.directory)
    settling = settling_figures(results(log, TRANSIENT_RESULTS))

    broken = env.directory / "comparator_open_loop.spice"
    broken.write_text(open_loop(env.netlist.read_text()))
    (env.directory / LOOP_FILE).unlink(missing_ok=True)
    log = run(loop_deck(env, broken), "zeroing_loop", env.directory)
    bias = results(log, BIAS_RESULTS)
    check_bias(bias, env.vdd)
    margin = phase_margin(*read_loop(env.directory / LOOP_FILE))

    print(f"zeroing state: GT {bias['gt']:.4f} V, T {bias['t']:.4f} V, replica drain {bias['t_replica']:.4f} V")
    for name, value in settling.items():
        print(f"{name} = {value:.4f}")
    print(f"phase_margin_deg = {margin.phase_margin_deg:.3f}")
    print(f"unity_gain_mhz = {margin.unity_hz / 1e6:.4f}")
    print(f"dc_loop_gain = {margin.dc_gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(command("zeroing", main))
