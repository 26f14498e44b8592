import re

import numpy as np
import pytest

from adcbench import stage, spice

VREFP, VREFN, VCM = 1.2, 0.2, 0.7
LSB = (VREFP - VREFN) / 256


class FakeEnvironment:
    corner = "tt"
    vdd = 1.8
    vrefp, vrefn, vcm = VREFP, VREFN, VCM
    fclk = 20e6

    def includes(self, *levels):
        return "* includes"


def pwl_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    values = [float(token) for token in re.search(r"PWL\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def amplify_period(schedule, index, residue, overshoot, vthr=VCM, trip_share=0.6):
    """Time, OUT, VX and VTHR of one idealised CBSC period: preset, coarse ramp, fine ramp, hold."""
    start = schedule.amplify_edge(index)
    period = schedule.period
    time = start + np.linspace(0, period, 2001)[:-1]
    trip = start + trip_share * period
    preset_end, coarse_end = start + 4e-9, start + 0.3 * period
    peak = residue + overshoot + 0.1
    out = np.interp(time, [start, preset_end, coarse_end, trip, trip + 3e-9],
                    [residue, 0.0, peak, residue + overshoot, residue])
    vx = vthr + 0.47 * (out - (residue + overshoot))
    return time, out, vx, np.full_like(time, vthr)


def waves_of(schedule, residues, overshoot=0.02):
    parts = [amplify_period(schedule, index, residue, overshoot) for index, residue in enumerate(residues)]
    waves = [np.concatenate(column) for column in zip(*parts)]
    ends = [schedule.stop(len(residues)), waves[1][-1], waves[2][-1], VCM]
    return [np.append(column, end) for column, end in zip(waves, ends)]


def test_plan_covers_the_range_with_every_digit_on_both_banks():
    points = stage.plan(VREFP, VREFN, VCM)
    assert len(points) == 15
    for point in points:
        assert VREFN - 0.05 <= point.ideal(VREFP, VREFN, VCM) <= VREFP + 0.05
    for bank in (0, 1):
        assert {point.digit for point in points if point.bank == bank} == {-1, 0, 1}
    assert min(point.vin for point in points) == pytest.approx(VREFN)
    assert max(point.vin for point in points) == pytest.approx(VREFP)
    trimmed = [point.ideal(VREFP, VREFN, VCM) for point in points[:stage.TRIM_POINTS]]
    assert trimmed == pytest.approx([0.70, 0.45, 0.95])
    assert {point.bank for point in points[:stage.TRIM_POINTS]} == {0, 1}


def test_ideal_residue_signs():
    assert stage.Point(0.95, 1, 0).ideal(VREFP, VREFN, VCM) == pytest.approx(0.70)
    assert stage.Point(0.95, 0, 0).ideal(VREFP, VREFN, VCM) == pytest.approx(1.20)
    assert stage.Point(0.45, -1, 0).ideal(VREFP, VREFN, VCM) == pytest.approx(0.70)


@pytest.mark.parametrize("track_periods", [1, 3])
def test_sources_hold_input_digit_and_bank_over_each_amplify_edge(track_periods):
    schedule = stage.Schedule(20e6, track_periods)
    points = stage.plan(VREFP, VREFN, VCM)
    chains = stage.chains(VREFP, VREFN, VCM)
    deck = stage.deck(FakeEnvironment(), schedule, points, chains)
    vin, track, amp = pwl_points(deck, "vin"), pwl_points(deck, "vtrack"), pwl_points(deck, "vamp")
    bank, high, low = pwl_points(deck, "vbank"), pwl_points(deck, "vd_hi"), pwl_points(deck, "vd_lo")
    for index, point in enumerate(points):
        edge = schedule.amplify_edge(index)
        assert level_at(vin, schedule.track_edge(index)) == pytest.approx(point.vin)
        assert level_at(track, schedule.track_edge(index) + 1e-9) == pytest.approx(1.8)
        assert level_at(vin, edge) == pytest.approx(point.vin)
        assert level_at(track, edge - 1e-9) == pytest.approx(1.8)
        assert level_at(amp, edge - 1e-9) == pytest.approx(0.0)
        assert level_at(track, edge + 2e-9) == pytest.approx(0.0)
        assert level_at(amp, edge + 2e-9) == pytest.approx(1.8)
        assert level_at(bank, edge + 2e-9) == pytest.approx(1.8 * point.bank)
        for time in (edge - 1e-9, edge + 3e-9):
            assert level_at(high, time) + level_at(low, time) == pytest.approx(1.8 * (point.digit + 1))
            assert level_at(high, time) <= level_at(low, time)
    count = len(points)
    for index, chain in enumerate(chains):
        tracked = schedule.chain_track_edge(count, index)
        assert level_at(vin, tracked) == pytest.approx(chain.vin)
        assert level_at(track, tracked + 2e-9) == pytest.approx(1.8)
        assert level_at(amp, tracked + 2e-9) == pytest.approx(0.0)
        for period, (digit, which) in enumerate(zip(chain.digits, chain.banks)):
            edge = schedule.chain_edge(count, index, period)
            assert level_at(track, edge + 2e-9) == pytest.approx(0.0)
            assert level_at(amp, edge + 2e-9) == pytest.approx(1.8)
            assert level_at(bank, edge + 2e-9) == pytest.approx(1.8 * which)
            assert level_at(vin, edge + 2e-9) == pytest.approx(chain.vin)
            for time in (edge - 1e-9, edge + 3e-9):
                assert level_at(high, time) + level_at(low, time) == pytest.approx(1.8 * (digit + 1))
    assert f"{schedule.chain_stop(count, len(chains)):.6e}" in deck


def test_chains_are_ideal_conversions_in_range_with_banks_in_turn():
    for chain in stage.chains(VREFP, VREFN, VCM):
        residue = chain.vin
        for period, digit in enumerate(chain.digits):
            residue = stage.Point(residue, digit, 0).ideal(VREFP, VREFN, VCM)
            assert 0.3 <= residue <= 1.1
            assert chain.banks[period] != chain.banks[period - 1] or period == 0


def test_trim_pins_follow_the_trim_parameter_msb_first():
    deck = stage.deck(FakeEnvironment(), stage.Schedule(20e6), stage.plan(VREFP, VREFN, VCM),
                      stage.chains(VREFP, VREFN, VCM))
    for bit in range(5):
        line = next(line for line in deck.splitlines() if line.startswith(f"vtrim{bit} "))
        expression = re.search(r"\{(.*)\}", line).group(1)
        for trim in (0, 8, 21, 31):
            level = eval(expression, {"floor": np.floor, "trim": trim})
            assert level == pytest.approx(1.8 * ((trim >> bit) & 1))
    assert "alterparam trim = 31" in deck and "alterparam trim = 0" in deck


def test_residues_read_the_held_levels():
    schedule = stage.Schedule(20e6)
    levels = [0.2, 0.7, 1.2]
    settled, thresholds, held = stage.residues(waves_of(schedule, levels), schedule, 3)
    assert settled == pytest.approx(levels, abs=1e-6)
    assert thresholds == pytest.approx([VCM] * 3)
    assert held == pytest.approx([VCM - 0.47 * 0.02] * 3, abs=1e-6)


def test_slow_sag_passes_and_a_running_ramp_fails():
    schedule = stage.Schedule(20e6)
    time, out, vx, vthr = waves_of(schedule, [0.5])
    late = np.clip((time - (schedule.settled_time(0) - 4e-9)) / 4e-9, 0, None)
    sagging = out - 0.6e-3 * late
    assert stage.residues([time, sagging, vx, vthr], schedule, 1)[0][0] == pytest.approx(0.5 - 0.6e-3, abs=1e-5)
    ramping = out - 7e-3 * late
    with pytest.raises(spice.BenchError, match="still moves"):
        stage.residues([time, ramping, vx, vthr], schedule, 1)


def test_period_without_a_coarse_phase_fails():
    schedule = stage.Schedule(20e6)
    time, out, vx, vthr = waves_of(schedule, [0.5])
    with pytest.raises(spice.BenchError, match="no coarse phase"):
        stage.residues([time, np.full_like(out, 0.5), vx, vthr], schedule, 1)


def test_fit_recovers_each_bank_line():
    points = stage.plan(VREFP, VREFN, VCM)
    gains, steps, offsets = (1.98, 2.03), (0.497, 0.502), (-0.012, 0.004)
    settled = [VCM + gains[p.bank] * (p.vin - VCM) - p.digit * steps[p.bank] + offsets[p.bank] for p in points]
    lines = stage.fit(points, settled, VCM)
    assert [line.gain for line in lines] == pytest.approx(gains, abs=1e-9)
    assert [line.step for line in lines] == pytest.approx(steps, abs=1e-9)
    assert [line.offset for line in lines] == pytest.approx(offsets, abs=1e-9)
    assert [line.deviation for line in lines] == pytest.approx([0, 0], abs=1e-9)
    settled[4] += 3e-3
    deviations = [line.deviation for line in stage.fit(points, settled, VCM)]
    assert 1.5e-3 < deviations[points[4].bank] <= 3e-3


def test_fit_of_the_ideal_stage():
    points = stage.plan(VREFP, VREFN, VCM)
    settled = [p.ideal(VREFP, VREFN, VCM) for p in points]
    for line in stage.fit(points, settled, VCM):
        assert (line.gain, line.step, line.offset) == pytest.approx((2, 0.5, 0), abs=1e-9)
    swapped = [stage.Point(p.vin, -p.digit, p.bank) for p in points]
    for line in stage.fit(swapped, settled, VCM):
        assert line.step == pytest.approx(-0.5, abs=1e-9)


def test_fit_needs_both_banks():
    points = [stage.Point(p.vin, p.digit, 0) for p in stage.plan(VREFP, VREFN, VCM)]
    with pytest.raises(spice.BenchError):
        stage.fit(points, [p.ideal(VREFP, VREFN, VCM) for p in points], VCM)


def chain_residues(chains, lines, couplings, gains, offsets):
    """OUT at each chain edge and each settled residue of a stage with these lines and crossing terms."""
    inputs, settled = [], []
    for chain in chains:
        level, reference = chain.vin, None
        for period, (digit, bank) in enumerate(zip(chain.digits, chain.banks)):
            inputs.append(level)
            line = lines[bank]
            residue = VCM + line.gain * (level - VCM) - digit * line.step + line.offset
            if period:
                residue += couplings[bank] * (reference - VCM) + gains[bank] * (level - VCM) + offsets[bank]
            reference = stage.reference(digit, VREFP, VREFN, VCM)
            settled.append(residue)
            level = residue
    return inputs, settled


def test_crossing_fit_recovers_each_bank_term():
    chains = stage.chains(VREFP, VREFN, VCM)
    lines = [stage.Line(1.98, 0.497, -0.012, 0), stage.Line(2.01, 0.502, 0.004, 0)]
    inputs, settled = chain_residues(chains, lines, (0.0084, -0.003), (-0.02, 0.01), (0.4e-3, -1.1e-3))
    crossings = stage.fit_crossings(lines, chains, inputs, settled, VREFP, VREFN, VCM)
    assert [crossing.coupling for crossing in crossings] == pytest.approx([0.0084, -0.003], abs=1e-9)
    assert [crossing.gain for crossing in crossings] == pytest.approx([-0.02, 0.01], abs=1e-9)
    assert [crossing.offset for crossing in crossings] == pytest.approx([0.4e-3, -1.1e-3], abs=1e-9)
    assert [crossing.deviation for crossing in crossings] == pytest.approx([0, 0], abs=1e-9)
    inputs, settled = chain_residues(chains, lines, (0, 0), (0, 0), (0, 0))
    crossings = stage.fit_crossings(lines, chains, inputs, settled, VREFP, VREFN, VCM)
    assert [crossing.coupling for crossing in crossings] == pytest.approx([0, 0], abs=1e-9)


def test_crossing_fit_needs_steps_of_both_signs():
    chains = [stage.Chain(VCM, 0, VREFP, VREFN, VCM) for _ in range(4)]
    lines = [stage.Line(2, 0.5, 0, 0), stage.Line(2, 0.5, 0, 0)]
    inputs, settled = chain_residues(chains, lines, (0, 0), (0, 0), (0, 0))
    with pytest.raises(spice.BenchError, match="do not determine"):
        stage.fit_crossings(lines, chains, inputs, settled, VREFP, VREFN, VCM)


def test_trim_step_is_the_residue_shift_per_code_in_lsb():
    codes = stage.TRIM_HIGH - stage.TRIM_LOW
    low = np.array([0.690, 0.688])
    high = low + codes * 0.5 * LSB
    vthr_low = np.array([0.6939, 0.6939])
    vthr_high = vthr_low + (high - low) / 2.6
    step, gain = stage.trim_figures(high, low, vthr_high, vthr_low, VREFP - VREFN)
    assert step == pytest.approx(0.5)
    assert gain == pytest.approx(2.6)
    with pytest.raises(spice.BenchError):
        stage.trim_figures(high, low, vthr_low, vthr_high, VREFP - VREFN)


def write_waves(path, rows, header="time v(out) v(vx) v(vthr)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_wave_file_must_be_whole(tmp_path):
    rows = [(step * 1e-8, 0.5, 0.7, 0.7) for step in range(20)]
    good = tmp_path / "good.txt"
    write_waves(good, rows)
    assert stage.read_waves(good, 1.9e-7)[0][-1] == pytest.approx(1.9e-7)
    with pytest.raises(spice.BenchError):
        stage.read_waves(good, 3e-7)
    with pytest.raises(spice.BenchError):
        stage.read_waves(tmp_path / "missing.txt", 1e-7)
    swapped = tmp_path / "swapped.txt"
    write_waves(swapped, rows, "time v(vx) v(out) v(vthr)")
    with pytest.raises(spice.BenchError):
        stage.read_waves(swapped, 1e-7)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("5.000000000e-01", "5.0.0", 1))
    with pytest.raises(spice.BenchError):
        stage.read_waves(garbled, 1e-7)


def test_every_run_reports_its_time():
    log = "".join(f"Total analysis time (seconds) = {seconds}\n" for seconds in (40.5, 6, 6.5))
    assert stage.analysis_seconds(log, 3) == pytest.approx(53)
    with pytest.raises(spice.BenchError):
        stage.analysis_seconds(log, 4)


def test_residues_are_taken_to_the_mean_threshold():
    settled = [1.0, 1.0, 1.0]
    thresholds = [0.7010, 0.7000, 0.6990]
    corrected = stage.at_mean_threshold(settled, thresholds, 2.2)
    assert corrected == pytest.approx([1.0 - 2.2e-3, 1.0, 1.0 + 2.2e-3])
    assert stage.at_mean_threshold(settled, thresholds[::-1], 2.2) == pytest.approx(corrected[::-1])
