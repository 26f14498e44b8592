"""Noise bench: .noise results and operating points of the blocks, then the periodic-filtering
model. Every figure it prints is an estimate, because ngspice's devices are silent in
transient and it has no periodic noise analysis."""

import sys

import numpy as np

from . import conversion
from . import noise_model as model
from .spice import BenchError, Environment, SPICE_OPTIONS, command, inner_node, results, run

LOW_FREQUENCY = 1.0
FRAME_RATE_DIVIDER = 20
WHITE_BAND = (1e7, 1e8)
SWEEP = "dec 20 1 1e11"
CLAMP_OVERDRIVE = 0.05
STORAGE_FREQUENCY = 1e6
TRIP_SPAN = 0.005
TRIP_RAMP_SECONDS = 200e-9
SINK_LOAD_OHMS = 1e3
MIM_UNIT = "sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
BANK_UNITS = 8


def read_table(path, columns):
    """Rows of a wrdata file as arrays; complex columns come as real and imaginary pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] < columns or data.shape[0] < 10:
        raise BenchError(f"{path} holds {data.shape} values, too few")
    return data


def trim_sources(env):
    """TRIM pins held at the zero-shift code."""
    return "\n".join(f"vtrim{bit} trim{bit} 0 {env.vdd * level}"
                     for bit, level in conversion.trim_bits(conversion.TRIM_ZERO_CODE))


def comparator_bias(env, zeroing=False):
    """Supplies, and charging_sources idle so that it biases the comparator."""
    return f"""{env.includes()}
{SPICE_OPTIONS}
vsupply vdd 0 {env.vdd}
ibias vdd ibias 10u
vamp amp 0 0
vpreset preset 0 0
vy_dummy yload 0 0
xbias out_hold yload amp preset ibias vbp vdd 0 charging_sources
vout out_hold 0 0.7
vthr vthr 0 {env.vcm}
vaz az 0 {env.vdd if zeroing else 0}"""


def held(stored):
    """The inverter's gate held at its zeroed level through 1 G, which is open above 1 Hz.
    Left floating, leakage would pull it towards VSS."""
    return f"""vhold_gt hold_gt 0 {stored["stored_gt"]}
rhold_gt hold_gt xcmp.gt 1g noisy=0"""


def zeroed_deck(env):
    return f"""* comparator zeroing at VX = VTHR
{comparator_bias(env, zeroing=True)}
vx vx 0 {env.vcm}
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
.control
op
let stored_gt = v(xcmp.gt)
echo "RESULT stored_gt $&stored_gt"
rusage all
.endc
.end
"""


def held_deck(env):
    """The zeroing state, VX on VTHR and AZ high: the noise across CC that the switch holds when
    it opens."""
    return f"""* noise across the comparator's storage capacitor while zeroing
{comparator_bias(env, zeroing=True)}
vx vx 0 DC {env.vcm} AC 1
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
.control
noise v(xcmp.o, xcmp.gt) vx {SWEEP}
setplot noise1
wrdata held_noise.txt onoise_spectrum
rusage all
.endc
.end
"""


def preamplifier_deck(env, stored):
    return f"""* preamplifier of the comparator around its threshold
{comparator_bias(env)}
vx vx 0 DC {env.vcm} AC 1
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
{held(stored)}
.control
ac dec 40 1k 100G
let gain = abs(v(xcmp.o))
meas ac a0 find gain at=1k
let corner_gain = a0 / sqrt(2)
meas ac f3db when gain=$&corner_gain fall=1
echo "RESULT a0 $&a0"
echo "RESULT f3db $&f3db"
noise v(xcmp.o) vx {SWEEP}
setplot noise1
wrdata preamp_noise.txt inoise_spectrum
rusage all
.endc
.end
"""


def storage_deck(env, stored):
    """Capacitance of the inverter's stored gate, from 1 A of AC current into it, and the
    preamplifier's gain to O."""
    return f"""* offset storage node of the comparator
{comparator_bias(env)}
vx vx 0 DC {env.vcm} AC 0
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
{held(stored)}
iinject 0 xcmp.gt DC 0 AC 1
.control
ac lin 1 {STORAGE_FREQUENCY} {STORAGE_FREQUENCY}
let gt_capacitance = 1 / (2 * pi * {STORAGE_FREQUENCY} * abs(v(xcmp.gt)))
echo "RESULT gt_capacitance $&gt_capacitance"
alter iinject acmag=0
alter vx acmag=1
ac lin 1 {STORAGE_FREQUENCY} {STORAGE_FREQUENCY}
let vx_to_o = abs(v(xcmp.o))
echo "RESULT vx_to_o $&vx_to_o"
rusage all
.endc
.end
"""


def trip_deck(env):
    """Zeroing at VX = VTHR, then a slow fall of VX through the threshold as in a fine phase."""
    ramp_start = env.vcm + TRIP_SPAN
    ramp_stop = env.vcm - TRIP_SPAN
    return f"""* trip point of the zeroed comparator
{env.includes()}
{SPICE_OPTIONS}
vsupply vdd 0 {env.vdd}
ibias vdd ibias 10u
vamp amp 0 0
vpreset preset 0 0
vy_dummy yload 0 0
xbias out_hold yload amp preset ibias vbp vdd 0 charging_sources
vout out_hold 0 0.7
vthr vthr 0 {env.vcm}
vaz az 0 PWL(0 0 50n 0 50.1n {env.vdd} 70n {env.vdd} 70.1n 0)
vx vx 0 PWL(0 {env.vcm} 80n {env.vcm} 80.1n {ramp_start} 100n {ramp_start} {100e-9 + TRIP_RAMP_SECONDS:.6e} {ramp_stop})
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
.tran 50p {100e-9 + TRIP_RAMP_SECONDS:.6e}
.control
run
meas tran t_trip when v(y)={env.vdd / 2} fall=1 td=100n
meas tran vx_trip find v(vx) at=$&t_trip
let offset = vx_trip - {env.vcm}
echo "RESULT offset $&offset"
rusage all
.endc
.end
"""


def clamp_deck(env, stored):
    return f"""* preamplifier held in its clamp
{comparator_bias(env)}
vx vx 0 DC {env.vcm + CLAMP_OVERDRIVE} AC 1
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
{held(stored)}
.control
noise v(xcmp.o) vx {SWEEP}
setplot noise1
wrdata clamp_noise.txt onoise_spectrum
rusage all
.endc
.end
"""


def sink_deck(env):
    return f"""* fine sink in its running state
{env.includes()}
{SPICE_OPTIONS}
vsupply vdd 0 {env.vdd}
ibias vdd ibias 10u
vamp amp 0 {env.vdd}
vpreset preset 0 0
vy y 0 {env.vdd}
xsink out y amp preset ibias vbp vdd 0 charging_sources
rload out hold {SINK_LOAD_OHMS} noisy=0
vhold hold 0 DC 0.7 AC 1
* The arming latch keeps whatever state the operating point leaves it in, and ngspice drops a
* .nodeset once it falls back on gmin stepping (at ss, 1.62 V, 125 C the latch came out clear and
* the sink off). A source holds ARM set, as the preset leaves it in a running period.
varm xsink.arm 0 {env.vdd}
.nodeset v(xsink.phase)={env.vdd} v(xsink.qb)=0
.control
op
let sink = (0.7 - v(out)) / {SINK_LOAD_OHMS}
echo "RESULT sink_current $&sink"
noise v(out) vhold {SWEEP}
setplot noise1
wrdata sink_noise.txt onoise_spectrum
rusage all
.endc
.end
"""


def switches_deck(env):
    units_c1 = "\n".join(f"xc1_{index} ta bottom {MIM_UNIT}" for index in range(4))
    units_c2 = "\n".join(f"xc2_{index} ta out {MIM_UNIT}" for index in range(4))
    return f"""* amplifying bank on VX with its switches closed
{comparator_bias(env)}
xcmp vx vthr y vbp az vdd 0 comparator
cy y 0 5f
venable enable 0 {env.vdd}
vdisable disable 0 0
vref ref 0 DC {env.vrefp} AC 1
xjoin ta vx enable disable vdd 0 sampling_network_top
xref bottom ref enable disable vdd 0 sampling_network_tg
{units_c1}
{units_c2}
* DC paths for the floating nodes, noiseless
rkeep vx vthr 1g noisy=0
rkeep_out out vthr 1g noisy=0
cout out 0 0.3p
vtest test 0 DC 0 AC 1
xunit test 0 {MIM_UNIT}
.control
noise v(vx) vref {SWEEP}
setplot noise1
wrdata switch_noise.txt onoise_spectrum
ac lin 1 1meg 1meg
let unit = abs(i(vtest)) / (2 * pi * 1meg)
echo "RESULT unit_capacitance $&unit"
rusage all
.endc
.end
"""


def ladder_deck(env):
    sources = trim_sources(env)
    return f"""* trim ladder taps
{env.includes()}
{SPICE_OPTIONS}
vsupply vdd 0 {env.vdd}
vrefp vrefp 0 DC {env.vrefp} AC 1
vrefn vrefn 0 {env.vrefn}
{sources}
xladder vrefp vrefn trim4 trim3 trim2 trim1 trim0 vthr vtl vmid vth vdd 0 trim_ladder
.control
noise v(vthr) vrefp {SWEEP}
setplot noise1
wrdata vthr_noise.txt onoise_spectrum
rusage all
.endc
.end
"""


def period_deck(env, offset):
    period = 1 / env.fclk
    edge = 100e-12
    lag = 0.5e-9
    trims = trim_sources(env)

    def step(at, low_first=True):
        low, high = (0, env.vdd) if low_first else (env.vdd, 0)
        time = at * period + lag
        return f"PWL(0 {low} {time:.6e} {low} {time + edge:.6e} {high})"

    start = 4.25 * period
    stop = 5.25 * period
    vin = env.vcm + 0.11
    netlist = env.netlist.read_text()
    sink_node = inner_node("xcore.xresidue.xcharging.sink_on", netlist)
    return f"""* one amplify period at mid-range
{env.includes("circuits/residue_stage.spice", "circuits/adc_core.spice")}
{SPICE_OPTIONS}
vsupply vdd 0 {env.vdd}
vrefp vrefp 0 {env.vrefp}
vrefn vrefn 0 {env.vrefn}
vcm vcm 0 {env.vcm}
ibias vdd ibias 10u
vin vin_source 0 {vin}
rin vin_source vin 500
vclk clk_source 0 PULSE(0 {env.vdd} {period / 4 - edge / 2:.6e} {edge} {edge} {period / 2 - edge:.6e} {period:.6e})
rclk clk_source clk 50
vtrack track 0 {step(4.25, low_first=False)}
vamp amp 0 {step(4.25)}
vbank bank 0 0
vlatch latch_en 0 {step(3.25)}
vfinal final 0 0
* RST_N held low and BUSY low: the core's clock gate passes every edge
vrst rst_n 0 0
vstart start 0 0
vvalid valid 0 0
vbusy busy 0 0
{trims}
xcore vin vrefp vrefn vcm ibias clk start rst_n track amp bank latch_en final valid busy
+ trim4 trim3 trim2 trim1 trim0 qa_hi qa_lo qb_hi qb_lo d_hi d_lo vdd 0 adc_core
.tran 20p {stop:.6e} 0 0.2n
.control
run
let out_slope = deriv(v(xcore.out))
let vx_slope = deriv(v(xcore.vx))
let overdrive = v(xcore.vx) - v(xcore.vthr)
meas tran t_coarse when overdrive={offset} rise=1 td={start + 6e-9:.6e}
meas tran t_cross when overdrive={offset} fall=1 td=$&t_coarse
meas tran out_ramp find out_slope at=$&t_cross
meas tran vx_ramp find vx_slope at=$&t_cross
* The comparator has decided when Y falls. T is not used, because its zeroed level, and so how
* far it must fall, changes over the corners.
meas tran t_trip when v(xcore.xresidue.y)={env.vdd / 2} fall=1 td=$&t_cross
meas tran t_out when v({sink_node})={env.vdd / 2} fall=1 td=$&t_trip
let t_i = t_trip - t_cross
let t_c = t_out - t_trip
echo "RESULT out_ramp $&out_ramp"
echo "RESULT vx_ramp $&vx_ramp"
echo "RESULT t_i $&t_i"
echo "RESULT t_c $&t_c"
rusage all
.endc
.end
"""


def estimate(env):
    directory = env.directory
    frame_rate = env.fclk / FRAME_RATE_DIVIDER

    stored = results(run(zeroed_deck(env), "zeroed", directory), ["stored_gt"])
    pre = results(run(preamplifier_deck(env, stored), "preamp", directory), ["a0", "f3db"])
    tau_o = 1 / (2 * np.pi * pre["f3db"])
    preamp = read_table(directory / "preamp_noise.txt", 2)
    trip = results(run(trip_deck(env), "trip", directory), ["offset"])
    storage = results(run(storage_deck(env, stored), "storage", directory),
                      ["gt_capacitance", "vx_to_o"])
    run(held_deck(env), "held", directory)
    held_noise = read_table(directory / "held_noise.txt", 2)

    run(clamp_deck(env, stored), "clamp", directory)
    clamp = read_table(directory / "clamp_noise.txt", 2)

    sink = results(run(sink_deck(env), "sink", directory), ["sink_current"])
    sink_noise = read_table(directory / "sink_noise.txt", 2)

    unit = results(run(switches_deck(env), "switches", directory), ["unit_capacitance"])
    switch = read_table(directory / "switch_noise.txt", 2)

    run(ladder_deck(env), "ladder", directory)
    vthr = read_table(directory / "vthr_noise.txt", 2)

    loop = results(run(period_deck(env, trip["offset"]), "period", directory),
                   ["out_ramp", "vx_ramp", "t_i", "t_c"])

    current = sink["sink_current"]
    if current <= 0 or loop["out_ramp"] >= 0 or loop["t_i"] <= 0 or loop["t_c"] <= 0:
        raise BenchError(f"implausible operating point: sink {current:g} A, {loop}")
    load = current / -loop["out_ramp"]
    divider = loop["vx_ramp"] / loop["out_ramp"]
    to_input = 1 / (2 * divider)
    bank = BANK_UNITS * unit["unit_capacitance"]
    other = load - bank
    if other <= 0:
        raise BenchError(f"load capacitance {load:g} F is below one bank {bank:g} F")

    frequency = preamp[:, 0]
    thermal, flicker_fast, flicker_slow = model.preamplifier(
        frequency, preamp[:, 1] ** 2, loop["t_i"], tau_o, frame_rate, LOW_FREQUENCY, WHITE_BAND)
    clamp_variance = model.integrate(clamp[:, 0], clamp[:, 1] ** 2)
    clamp_input = model.clamp_state(clamp_variance, pre["a0"], loop["t_i"], tau_o)

    sink_density = sink_noise[:, 1] ** 2 / SINK_LOAD_OHMS ** 2
    sink_white, sink_flicker = model.split_flicker(sink_noise[:, 0], sink_density, WHITE_BAND)
    charging = model.charging_current(sink_white, loop["t_i"], loop["t_c"], load) / 4
    overshoot = current * (loop["t_i"] + loop["t_c"]) / load
    charging_slow = overshoot ** 2 * model.integrate(
        sink_noise[:, 0], sink_flicker, low=LOW_FREQUENCY, high=frame_rate) / current ** 2 / 4

    switch_filtered = model.integrate(
        switch[:, 0], switch[:, 1] ** 2 * model.response(switch[:, 0], loop["t_i"], tau_o))
    output_sample = model.output_sampling(env.temp, bank, other) / 4
    ladder = model.integrate(vthr[:, 0], vthr[:, 1] ** 2)
    sampler = model.kt_over_c(env.temp, bank)

    held_density = held_noise[:, 1] ** 2
    held_across = model.integrate(held_noise[:, 0], held_density, low=frame_rate)
    zeroing = model.zeroing_held(held_noise[:, 0], held_density, storage["vx_to_o"], frame_rate)

    gain = to_input ** 2
    terms = {
        "sampler": (sampler, None),
        "preamp_thermal": (thermal * gain, "white"),
        "preamp_flicker_fast": (flicker_fast * gain, "white"),
        "preamp_flicker_slow": (flicker_slow * gain, "slow"),
        "clamp": (clamp_input * gain, "white"),
        "charging_current": (charging, "white"),
        "charging_flicker_slow": (charging_slow, "slow"),
        "switch": (switch_filtered * gain, "white"),
        "output_sampling": (output_sample, "white"),
        "ladder": (ladder * gain, "slow"),
        "zeroing": (zeroing * gain, "slow"),
    }
    total = model.total(
        sampler,
        [value for value, kind in terms.values() if kind == "white"],
        [value for value, kind in terms.values() if kind == "slow"])
    context = {"t_i_ns": loop["t_i"] * 1e9, "t_c_ns": loop["t_c"] * 1e9, "tau_o_ns": tau_o * 1e9,
               "a0": pre["a0"], "load_ff": load * 1e15, "sink_ua": current * 1e6,
               "to_input": to_input, "trip_offset_mv": trip["offset"] * 1e3,
               "stored_ff": storage["gt_capacitance"] * 1e15, "vx_to_o": storage["vx_to_o"],
               "held_across_cc_mv": np.sqrt(held_across) * 1e3}
    return terms, total, context


def main():
    env = Environment()
    terms, total, context = estimate(env)
    lsb = conversion.lsb(env.vrefp, env.vrefn)
    print("Estimate from the periodic-filtering model on ngspice .noise results; "
          "input-referred, before the cyclic sum.")
    for name, value in context.items():
        print(f"{name} = {value:.4g}")
    for name, (value, _) in terms.items():
        print(f"{name}_uv = {np.sqrt(value) * 1e6:.2f}")
    print(f"total_uv = {total * 1e6:.2f}")
    print(f"total_lsb = {total / lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(command("noise", main))
