"""Flow bench read back from a small fake flow work folder."""

import shutil
from pathlib import Path

import pytest

from adcbench import flow
from adcbench.spice import BenchError

CASE = Path(__file__).resolve().parent / "cases" / "flow_work"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "flow_work"
    shutil.copytree(CASE, copy)
    return copy


def log(work, name):
    return work / "logs" / flow.DESIGN / name


def test_counts_and_slacks_of_the_case():
    assert flow.route_violations(CASE) == 2
    assert flow.antenna_nets(CASE) == 1
    slow = flow.corner_timing(CASE, "slow")
    assert slow["setup_slack_ns"] == pytest.approx(-0.25)
    assert slow["hold_slack_ns"] == pytest.approx(0.31)
    assert slow["clk_to_amp_ns"] == pytest.approx(1.31)


def test_summary_takes_the_worse_check_of_each_corner():
    timing = {corner: flow.corner_timing(CASE, corner) for corner in flow.CORNERS}
    worst, latest, delay = flow.summary(timing)
    # setup is the worse at the slow corner, hold at the fast one
    assert worst["slow"] == pytest.approx(-0.25)
    assert worst["fast"] == pytest.approx(0.12)
    assert latest == "amp"
    assert delay == pytest.approx(1.31)


@pytest.mark.parametrize("late, early", [("track", "bank"), ("bank", "track")])
def test_latest_output_in_both_orders(late, early):
    timing = {corner: flow.corner_timing(CASE, corner) for corner in flow.CORNERS}
    timing["slow"][f"clk_to_{late}_ns"] = 2.0
    timing["slow"][f"clk_to_{early}_ns"] = 1.9
    _, latest, delay = flow.summary(timing)
    assert latest == late
    assert delay == pytest.approx(2.0)


@pytest.mark.parametrize("setup, hold", [(-0.4, 0.2), (0.2, -0.4)])
def test_worst_slack_in_both_orders(setup, hold):
    timing = {corner: flow.corner_timing(CASE, corner) for corner in flow.CORNERS}
    timing["fast"]["setup_slack_ns"] = setup
    timing["fast"]["hold_slack_ns"] = hold
    worst, _, _ = flow.summary(timing)
    assert worst["fast"] == pytest.approx(-0.4)


def test_missing_timing_log_fails(work):
    log(work, "7_timing_fast.log").unlink()
    with pytest.raises(BenchError, match="missing"):
        flow.corner_timing(work, "fast")


def test_missing_figure_fails(work):
    path = log(work, "7_timing_slow.log")
    path.write_text(path.read_text().replace("clk_to_bank_ns = 1.2700\n", ""))
    with pytest.raises(BenchError, match="clk_to_bank_ns"):
        flow.corner_timing(work, "slow")


def test_garbled_slack_fails(work):
    path = log(work, "7_timing_slow.log")
    path.write_text(path.read_text().replace("setup_slack_ns = -0.2500", "setup_slack_ns = -0.25ns"))
    with pytest.raises(BenchError, match="unparsed"):
        flow.corner_timing(work, "slow")


def test_repeated_figure_fails(work):
    path = log(work, "7_timing_fast.log")
    path.write_text(path.read_text() + "hold_slack_ns = 0.5000\n")
    with pytest.raises(BenchError, match="twice"):
        flow.corner_timing(work, "fast")


def test_unconstrained_path_fails(work):
    path = log(work, "7_timing_fast.log")
    path.write_text(path.read_text().replace("setup_slack_ns = 0.4600", "setup_slack_ns = 1e+30"))
    with pytest.raises(BenchError, match="unconstrained"):
        flow.corner_timing(work, "fast")


def test_router_count_against_its_report(work):
    report = work / "reports" / flow.DESIGN / "5_route_drc.rpt"
    report.write_text(report.read_text().split("violation type: Metal Spacing")[0])
    with pytest.raises(BenchError, match="lists 1"):
        flow.route_violations(work)


def test_route_log_without_count_fails(work):
    log(work, "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(BenchError, match="no count"):
        flow.route_violations(work)


def test_antenna_count_printed_twice_fails(work):
    path = log(work, "7_antennas.log")
    path.write_text(path.read_text() + "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(BenchError, match="exactly once"):
        flow.antenna_nets(work)


def test_antenna_counts_that_disagree_fail(work):
    path = log(work, "7_antennas.log")
    path.write_text(path.read_text().replace("antenna_nets = 1", "antenna_nets = 0"))
    with pytest.raises(BenchError, match="another count"):
        flow.antenna_nets(work)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.command("flow", flow.main) == 1
