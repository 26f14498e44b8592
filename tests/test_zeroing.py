import math
from pathlib import Path

import numpy as np
import pytest

from adcbench import zeroing
from adcbench.spice import BenchError

CASE = Path(__file__).resolve().parent / "cases" / "zeroing_comparator.spice"
FREQUENCY = np.logspace(0, 11, 551)


def one_pole(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# phase margin

def test_one_pole_margin_and_unity_frequency():
    margin = zeroing.phase_margin(FREQUENCY, one_pole(100, 1e6))
    unity = 1e6 * math.sqrt(100 ** 2 - 1)
    assert margin.dc_gain == pytest.approx(100, rel=1e-6)
    assert margin.unity_hz == pytest.approx(unity, rel=2e-3)
    assert margin.phase_margin_deg == pytest.approx(180 - math.degrees(math.atan(unity / 1e6)), abs=0.05)


def test_two_pole_margin_worked_by_hand():
    # With the second pole on the unity frequency, |L| = A / (sqrt(1 + x^2) sqrt(2)) = 1 there,
    # where x = 1000 is that frequency over the first pole, and the phase is -atan(x) - 45 deg.
    gain = math.sqrt(2 * (1 + 1000 ** 2))
    margin = zeroing.phase_margin(FREQUENCY, two_pole(gain, 1e3, 1e6))
    assert margin.unity_hz == pytest.approx(1e6, rel=5e-3)
    assert margin.phase_margin_deg == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.05)


def three_crossings(phase_degrees):
    """Magnitude through 1 at 1e5 (down), 1e6 (up) and 1e8 Hz (down), with the phase given."""
    level = np.interp(np.log10(FREQUENCY), [0, 5, 5.5, 6, 7, 8, 11], [1, 0, -0.3, 0, 0.3, 0, -2])
    return 10 ** level * np.exp(1j * np.radians(phase_degrees(np.log10(FREQUENCY))))


def test_worst_crossing_is_taken_late():
    loop = three_crossings(lambda decade: np.interp(decade, [0, 5, 6, 8, 11], [0, -60, -90, -150, -200]))
    margin = zeroing.phase_margin(FREQUENCY, loop)
    assert margin.phase_margin_deg == pytest.approx(30, abs=0.5)
    assert margin.unity_hz == pytest.approx(1e8, rel=0.02)


def test_worst_crossing_is_taken_early():
    loop = three_crossings(lambda decade: np.interp(decade, [0, 5, 6, 8, 11], [0, -150, -90, -60, -200]))
    margin = zeroing.phase_margin(FREQUENCY, loop)
    assert margin.phase_margin_deg == pytest.approx(30, abs=0.5)
    assert margin.unity_hz == pytest.approx(1e5, rel=0.02)


def test_phase_is_unwrapped_past_minus_180():
    # three poles at 1 MHz: the phase passes -180 deg before |L| reaches 1
    margin = zeroing.phase_margin(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 1e6) ** 3)
    unity = 1e6 * math.sqrt(1000 ** (2 / 3) - 1)
    assert margin.phase_margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e6)), abs=0.1)
    assert margin.phase_margin_deg < 0


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(BenchError, match="never crosses"):
        zeroing.phase_margin(FREQUENCY[:300], one_pole(1e3, 1e3, FREQUENCY[:300]))


def test_dc_loop_gain_below_one_fails():
    with pytest.raises(BenchError, match="DC loop gain"):
        zeroing.phase_margin(FREQUENCY, one_pole(0.5, 1e6))


def test_positive_feedback_fails():
    with pytest.raises(BenchError, match="not negative feedback"):
        zeroing.phase_margin(FREQUENCY, -one_pole(100, 1e6))


def test_garbled_loop_gain_fails():
    loop = one_pole(100, 1e6)
    broken = loop.copy()
    broken[100] = np.nan
    with pytest.raises(BenchError):
        zeroing.phase_margin(FREQUENCY, broken)
    with pytest.raises(BenchError):
        zeroing.phase_margin(FREQUENCY[::-1], loop)
    with pytest.raises(BenchError):
        zeroing.phase_margin(FREQUENCY[:5], loop[:5])
    with pytest.raises(BenchError):
        zeroing.phase_margin(FREQUENCY, loop[:-1])


# AC data

def write_loop(path, frequency, returned, test, header=zeroing.LOOP_COLUMNS):
    rows = [" ".join(header)]
    rows += [f"{f:.8e} {r.real:.8e} {r.imag:.8e} {t.real:.8e} {t.imag:.8e}"
             for f, r, t in zip(frequency, returned, test)]
    path.write_text("\n".join(rows) + "\n")


def test_read_loop_takes_minus_return_over_test(tmp_path):
    frequency = FREQUENCY[:20]
    path = tmp_path / "loop.txt"
    write_loop(path, frequency, np.full(20, -6 + 2j), np.full(20, 2 + 0j))
    read_frequency, loop = zeroing.read_loop(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(loop, 3 - 1j)


def test_missing_or_garbled_loop_file_fails(tmp_path):
    with pytest.raises(BenchError):
        zeroing.read_loop(tmp_path / "absent.txt")
    frequency = FREQUENCY[:20]
    wrong_header = tmp_path / "header.txt"
    write_loop(wrong_header, frequency, np.ones(20), np.ones(20),
               header=("frequency", "v(gt)", "v(gt)", "v(loop_test)", "v(loop_test)"))
    with pytest.raises(BenchError):
        zeroing.read_loop(wrong_header)
    garbled = tmp_path / "garbled.txt"
    write_loop(garbled, frequency, np.ones(20), np.ones(20))
    garbled.write_text(garbled.read_text().replace("1.00000000e+00", "1.0.0", 1))
    with pytest.raises(BenchError):
        zeroing.read_loop(garbled)
    still = tmp_path / "still.txt"
    write_loop(still, frequency, np.ones(20), np.zeros(20))
    with pytest.raises(BenchError):
        zeroing.read_loop(still)
    short = tmp_path / "short.txt"
    short.write_text(" ".join(zeroing.LOOP_COLUMNS) + "\n1 2 3\n4 5 6\n")
    with pytest.raises(BenchError):
        zeroing.read_loop(short)


# netlist rewiring

def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0].lower() == name)


def test_open_loop_moves_xtn_gate_and_keeps_gt_load():
    broken = zeroing.open_loop(CASE.read_text())
    head = next(line for line in broken.splitlines() if line.startswith(".subckt"))
    assert head.split() == [".subckt", zeroing.OPEN_LOOP, "VX", "VTHR", "Y", "VBP", "AZ", "VDD", "VSS",
                            "LOOP_TEST", "GT", "T_REPLICA"]
    inverter = device(broken, "xtn")
    assert inverter[:5] == ["Xtn", "T", "LOOP_TEST", "VSS", "VSS"]
    assert "ps=12.58" in inverter and "$" not in inverter
    replica = device(broken, "xtn_replica")
    assert replica[1:] == ["T_REPLICA", "GT", "VSS", "VSS"] + inverter[5:]
    assert device(broken, "xcc")[1:3] == ["GT", "O"]
    assert device(broken, "xsc")[1:4] == ["GT", "AZ", "T"]
    assert "comparator_bias" not in broken
    assert broken.count(".subckt") == 1 and f".ends {zeroing.OPEN_LOOP}" in broken


def test_open_loop_without_xtn_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.lower().startswith(("xtn", "+ ad")))
    with pytest.raises(BenchError, match="XTN"):
        zeroing.open_loop(text)


def test_open_loop_with_xtn_off_gt_fails():
    text = CASE.read_text().replace("Xtn T GT VSS", "Xtn T GX VSS")
    with pytest.raises(BenchError, match="not GT"):
        zeroing.open_loop(text)


def test_open_loop_with_nothing_else_on_gt_fails():
    text = CASE.read_text().replace("XCC GT O", "XCC GA O").replace("XSC GT AZ", "XSC GA AZ")
    with pytest.raises(BenchError, match="no loop"):
        zeroing.open_loop(text)


def test_open_loop_without_the_comparator_fails():
    text = CASE.read_text().replace(".subckt comparator VX", ".subckt comparator2 VX")
    with pytest.raises(BenchError, match="comparator"):
        zeroing.open_loop(text)


# figures and operating point

def test_settling_figures_take_the_mean_trip_as_residual():
    values = {"settle_ns": 11.807, "initial_error_mv": 654.6, "trip_up_mv": 0.6, "trip_down_mv": -0.2}
    figures = zeroing.settling_figures(values)
    assert figures["residual_offset_mv"] == pytest.approx(0.2)
    assert figures["settle_ns"] == 11.807
    swapped = zeroing.settling_figures({**values, "trip_up_mv": -0.2, "trip_down_mv": 0.6})
    assert swapped["residual_offset_mv"] == pytest.approx(0.2)


def test_bias_check_wants_the_zeroing_state():
    good = {"az": 1.8, "gt": 0.731, "loop_test": 0.731, "t": 0.731, "t_replica": 0.731}
    zeroing.check_bias(good, 1.8)
    for change in ({"az": 0.0}, {"gt": 0.75}, {"t": 0.70}, {"t_replica": 0.70}):
        with pytest.raises(BenchError):
            zeroing.check_bias({**good, **change}, 1.8)


class FakeEnvironment:
    corner = "tt"
    vdd = 1.8
    vrefp, vrefn, vcm = 1.2, 0.2, 0.7

    def includes(self, *levels):
        return "* includes"


def test_loop_deck_drives_only_the_break():
    deck = zeroing.loop_deck(FakeEnvironment(), "open.spice")
    sources = [line for line in deck.splitlines() if " AC " in f" {line} "]
    assert sources == ["vinject inject 0 DC 0 AC 1"]
    assert "klu" not in deck.lower()
    assert "lbreak loop_return loop_test 1e+09" in deck


def test_transient_deck_keeps_the_zeroing_window():
    deck = zeroing.transient_deck(FakeEnvironment())
    az = next(line for line in deck.splitlines() if line.startswith("vaz "))
    start = zeroing.START
    assert f"{start + 142e-9:.6e} 0 " in az and f"{start + 142.1e-9:.6e} 1.8" in az
    assert f"{start + 220e-9:.6e} 1.8" in az and f"{start + 220.1e-9:.6e} 0" in az
    test = next(line for line in deck.splitlines() if line.startswith("vtest "))
    assert f"{start + 310e-9:.6e} 0.72" in test and f"{start + 390e-9:.6e} 0.68" in test


def test_open_loop_of_the_project_comparator():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "comparator.spice").read_text()
    broken = zeroing.open_loop(text)
    original = device(text, "xtn")
    assert device(broken, "xtn")[2] == "LOOP_TEST"
    assert device(broken, "xtn_replica")[5:] == original[5:original.index("$")]
