import re

import pytest

from adcbench import convert, spice


class FakeEnvironment:
    directory = None
    corner = "tt"
    vdd = 1.8
    vrefp, vrefn, vcm = 1.2, 0.2, 0.7
    fclk = 20e6

    def includes(self, *levels):
        return "* includes"


@pytest.fixture(autouse=True)
def no_cosim(monkeypatch):
    monkeypatch.setattr(convert, "cosim_model", lambda: "* cosim")


def pwl_points(line):
    values = [float(token) for token in re.search(r"PWL\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def source_line(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(name + " "))


def test_trim_word_reaches_the_pins_msb_first():
    schedule = convert.Schedule(20e6, 1)
    deck = convert.deck(FakeEnvironment(), schedule, [0.7], 0b10110, False)
    levels = [float(source_line(deck, f"vtrim{bit}").split()[-1]) for bit in range(4, -1, -1)]
    assert levels == [1.8, 0.0, 1.8, 1.8, 0.0]


def test_start_is_high_at_each_frame_edge_and_low_between():
    schedule = convert.Schedule(20e6, 3)
    points = pwl_points(source_line(convert.deck(FakeEnvironment(), schedule, [0.5] * 3, 6, False), "vstart"))
    for frame in range(3):
        assert level_at(points, schedule.frame_edge(frame)) == pytest.approx(1.8)
        assert level_at(points, schedule.frame_edge(frame, 10)) == pytest.approx(0.0)


def test_each_frame_samples_its_own_input():
    schedule = convert.Schedule(20e6, 3)
    voltages = [0.3, 0.9, 0.5]
    points = pwl_points(source_line(convert.deck(FakeEnvironment(), schedule, voltages, 6, False), "vin"))
    for frame, voltage in enumerate(voltages):
        assert level_at(points, schedule.frame_edge(frame, 11)) == pytest.approx(voltage)


def test_codes_are_read_in_period_nineteen():
    schedule = convert.Schedule(20e6, 2)
    deck = convert.deck(FakeEnvironment(), schedule, [0.5, 0.6], 6, False)
    times = [float(value) for value in re.findall(r"meas tran valid_\d+ find v\(valid\) at=(\S+)", deck)]
    assert len(times) == 2
    for frame, time in enumerate(times):
        assert schedule.frame_edge(frame, 19) < time < schedule.frame_edge(frame, 20)


def test_unknown_clock_has_no_bias_current():
    assert convert.bias_current(20e6) == pytest.approx(10e-6)
    assert convert.bias_current(40e6) == pytest.approx(25e-6)
    with pytest.raises(spice.BenchError):
        convert.bias_current(30e6)


@pytest.mark.parametrize("fclk", [20e6, 40e6])
def test_a_run_starts_settled_and_waits_past_the_reset(fclk):
    schedule = convert.Schedule(fclk, 1)
    deck = convert.deck(FakeEnvironment(), schedule, [0.5], 6, False)
    assert source_line(deck, "vsupply").split()[-1] == "1.8"
    release = max(time for time, level in pwl_points(source_line(deck, "vrst")) if level == 0)
    assert schedule.edge(convert.RESET_EDGES - 1) < release < schedule.edge(convert.RESET_EDGES)
    assert schedule.frame_edge(0) - release > 1 / fclk
    points = pwl_points(source_line(deck, "vstart"))
    assert level_at(points, schedule.frame_edge(0) - schedule.period) == pytest.approx(0.0)
    assert level_at(points, schedule.frame_edge(0)) == pytest.approx(1.8)
