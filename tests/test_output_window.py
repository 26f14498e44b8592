"""Output window bench: its reading of one period, its per-period errors and its windows."""

import numpy as np
import pytest

from adcbench import output_window as window_bench
from adcbench.spice import BenchError

NS = 1e-9


def period_waves(delay=3 * NS, level=0.9, fine=7e-3 / NS):
    """One idealised amplify period of 50 ns: preset, coarse ramp past `level`, then the fine
    ramp, which stops `delay` after VX falls back through VTHR."""
    time = np.arange(0, 50 * NS, 0.05 * NS)
    coarse_end = 16 * NS
    peak = 0.069 / NS * (coarse_end - 2 * NS)
    down = coarse_end + (peak - level) / fine
    out = np.interp(time, [0, 1 * NS, 2 * NS, coarse_end, down + delay, 50 * NS],
                    [level, level, 0.0, peak, level - fine * delay, level - fine * delay])
    vthr = np.full_like(time, 0.7)
    vx = vthr + 0.47 * (out - level)
    zeros = np.zeros_like(time)
    return {"time": time, "out": out, "vx": vx, "vthr": vthr,
            **{name: zeros for name in window_bench.COLUMNS[3:]}}


@pytest.mark.parametrize("delay", [2 * NS, 4 * NS])
def test_fine_delay_of_a_known_period(delay):
    measured = window_bench.fine_delay(period_waves(delay), 0, 50 * NS)
    assert measured == pytest.approx(delay, rel=0.02)


def test_fine_delay_without_a_trip_is_none():
    waves = period_waves()
    waves["vx"] = waves["vthr"] - 0.1
    assert window_bench.fine_delay(waves, 0, 50 * NS) is None


def test_period_errors_take_out_the_doubling():
    reference = np.array([0.60, 0.50, 0.90, 0.61, 0.51, 0.91])
    # period 2 of the first frame adds +0.3 mV, which then doubles; the second frame is unchanged
    moved = reference + np.array([0.0, 0.3e-3, 0.6e-3, 0.0, 0.0, 0.0])
    errors = window_bench.period_errors(reference, moved, 3)
    assert errors == pytest.approx([0.0, 0.3e-3, 0.0, 0.0, 0.0, 0.0], abs=1e-12)
    errors = window_bench.period_errors(reference, 2 * reference - moved, 3)
    assert errors[1] == pytest.approx(-0.3e-3)


class FakeReading:
    def __init__(self, residues, delays, decisions=((1, 1),), latches=((1, 1, 0, 0),), margins=(0.05,)):
        self.residues = np.array(residues)
        self.delays = list(delays)
        self.decisions = list(decisions)
        self.latches = list(latches)
        self.margins = list(margins)


def test_differences_judge_each_tolerance():
    reference = FakeReading([0.6, 0.5, 0.9], [3 * NS] * 3)
    assert window_bench.differences(reference, FakeReading([0.6001, 0.5002, 0.9004], [3.01 * NS] * 3)) == []
    found = window_bench.differences(reference, FakeReading([0.6, 0.5003, 0.9006], [3 * NS] * 3))
    assert found == [("residue", "amplify period 2 added 0.300 mV")]
    assert window_bench.functional(found) == []
    found = window_bench.differences(reference, FakeReading([0.6, 0.5, 0.9], [3 * NS, 3.1 * NS, None]))
    assert found == [("function", "fine delay 2 moved +0.100 ns"), ("function", "amplify period 3 lost a trip")]
    assert window_bench.functional(found) == ["fine delay 2 moved +0.100 ns", "amplify period 3 lost a trip"]
    found = window_bench.differences(reference, FakeReading([0.6, 0.5, 0.9], [3 * NS] * 3, decisions=((0, 1),)))
    assert found == [("function", "a sub-ADC decision changed")]
    found = window_bench.differences(reference, FakeReading([0.6, 0.5, 0.9], [3 * NS] * 3,
                                                            latches=((1, 1, 1, 0),)))
    assert found == [("function", "a digit latch did not load its decision")]


def test_reference_must_be_clear():
    window_bench.check_reference(FakeReading([0.6], [3 * NS]))
    with pytest.raises(BenchError, match="without a coarse"):
        window_bench.check_reference(FakeReading([0.6], [None]))
    with pytest.raises(BenchError, match="between logic levels"):
        window_bench.check_reference(FakeReading([0.6], [3 * NS], decisions=((None, 1),)))
    with pytest.raises(BenchError, match="from its sub-ADC threshold"):
        window_bench.check_reference(FakeReading([0.6], [3 * NS], margins=(0.004,)))


def test_window_is_the_last_pass_before_the_first_failure():
    results = {3 * NS: ["late"], 1 * NS: [], 2.5 * NS: ["late"], 2 * NS: []}
    assert window_bench.window(results) == (2 * NS, 2.5 * NS)
    # a pass above a failure does not extend the window
    results = {1 * NS: [], 2 * NS: ["late"], 3 * NS: []}
    assert window_bench.window(results) == (1 * NS, 2 * NS)
    assert window_bench.window({1 * NS: [], 8 * NS: []}) == (8 * NS, None)
    assert window_bench.window({1 * NS: ["late"]}) == (window_bench.REFERENCE_ARRIVAL, 1 * NS)


def test_a_residue_change_alone_shortens_only_the_residue_window():
    residue = [("residue", "amplify period 1 added 0.445 mV")]
    lost = [("function", "amplify period 3 lost a trip")]
    results = {1 * NS: residue, 2 * NS: residue, 3 * NS: residue, 4 * NS: residue + lost}
    assert window_bench.window(results) == (window_bench.REFERENCE_ARRIVAL, 1 * NS)
    assert window_bench.window(results, window_bench.functional) == (3 * NS, 4 * NS)


@pytest.mark.parametrize("order", [("amp", "track"), ("track", "amp")])
def test_overall_window_is_the_shortest_in_either_order(order):
    windows = {order[0]: (2 * NS, 3 * NS), order[1]: (4 * NS, 6 * NS), "latch_en": (8 * NS, None)}
    short = min(order, key=lambda name: windows[name][0])
    assert window_bench.overall(windows) == (short, windows[short][0])


def test_overall_without_windows_fails():
    with pytest.raises(BenchError):
        window_bench.overall({})


def test_sequencer_levels_follow_the_frame():
    levels = [window_bench.sequencer_levels(period) for period in range(window_bench.FRAME)]
    amplify = [period for period, level in enumerate(levels) if level["amp"]]
    assert amplify == list(range(window_bench.FIRST_AMP, window_bench.LAST_AMP + 1))
    # bank A amplifies first, as in the sequencer's odd periods
    assert [levels[period]["bank"] for period in amplify] == [False, True, False]
    assert [period for period, level in enumerate(levels) if level["final_bit"]] == [window_bench.LAST_AMP]
    assert levels[window_bench.LAST_TRACK]["track"] and levels[window_bench.LAST_TRACK]["latch_en"]
    assert not levels[window_bench.FIRST_AMP]["track"]


def test_output_source_moves_at_its_arrival():
    schedule = window_bench.Schedule(20e6, 1)
    source = window_bench.output_source(schedule, "amp", 2 * NS, 1.62)
    values = [float(token) for token in source[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    rise = schedule.frame_edge(0, window_bench.FIRST_AMP) + 2 * NS
    assert times[1] == pytest.approx(rise - window_bench.EDGE / 2)
    assert times[2] == pytest.approx(rise + window_bench.EDGE / 2)
    assert levels[:3] == [0, 0, 1.62]


def test_unknown_output_fails():
    with pytest.raises(BenchError, match="not a control output"):
        window_bench.arrivals_of({"valid": 2 * NS})
    chosen = window_bench.arrivals_of({window_bench.ALL: 3 * NS})
    assert all(chosen[name] == 3 * NS for name in window_bench.CONTROL_OUTPUTS)
    assert chosen["valid"] == window_bench.REFERENCE_ARRIVAL


def test_missing_or_short_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        window_bench.read_waves(tmp_path / "none.txt", 1e-6)
    path = tmp_path / "waves.txt"
    rows = np.column_stack([np.linspace(0, 0.5e-6, 20)] + [np.zeros(20)] * len(window_bench.COLUMNS))
    np.savetxt(path, rows)
    with pytest.raises(BenchError, match="before"):
        window_bench.read_waves(path, 1e-6)
    np.savetxt(path, rows[:, :-1])
    with pytest.raises(BenchError, match="values or non-numbers"):
        window_bench.read_waves(path, 0.5e-6)
    path.write_text("0 0.1 garbled\n")
    with pytest.raises(BenchError, match="cannot read"):
        window_bench.read_waves(path, 0.5e-6)
