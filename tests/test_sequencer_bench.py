"""Sequencer bench: its counts read from logs, and its reset test run for real."""

import shutil
from pathlib import Path

import pytest

from adcbench import sequencer
from adcbench.spice import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"
LOG = Path("run.log")


def text(name):
    return (CASES / name).read_text()


def test_clean_reset_log():
    unknown, summary = sequencer.reset_count(text("reset_clean.log"), 0, LOG)
    assert unknown == 0
    assert summary == "3120 samples of 15 outputs, 64 codes presented"


def test_unknown_outputs_are_counted():
    unknown, _ = sequencer.reset_count(text("reset_unknown.log"), 1, LOG)
    assert unknown == 7


@pytest.mark.parametrize("name, status", [("reset_clean.log", 1), ("reset_unknown.log", 0)])
def test_reset_status_that_disagrees_with_the_count_fails(name, status):
    with pytest.raises(BenchError, match="vvp exited"):
        sequencer.reset_count(text(name), status, LOG)


@pytest.mark.parametrize("first, second", [(0, 7), (7, 0)])
def test_two_reset_counts_in_either_order_fail(first, second):
    log = text("reset_clean.log").replace("unknown_outputs = 0", f"unknown_outputs = {first}")
    log += f"unknown_outputs = {second}\n"
    with pytest.raises(BenchError, match="2 counts"):
        sequencer.reset_count(log, 1, LOG)


def test_reset_log_without_count_fails():
    garbled = text("reset_clean.log").replace("unknown_outputs = 0", "unknown_outputs = none")
    with pytest.raises(BenchError, match="without its count"):
        sequencer.reset_count(garbled, 0, LOG)


def test_reset_test_without_codes_fails():
    log = text("reset_clean.log").replace("64 codes", "0 codes")
    with pytest.raises(BenchError, match="no code"):
        sequencer.reset_count(log, 0, LOG)


def test_model_failures_are_counted():
    assert sequencer.failure_count(text("model_failed.log"), 2, LOG) == 12
    assert sequencer.failure_count("failures = 0\n", 0, LOG) == 0


@pytest.mark.parametrize("log, status", [("failures = 0\n", 2), ("failures = 12\n", 0)])
def test_model_status_that_disagrees_with_the_count_fails(log, status):
    with pytest.raises(BenchError, match="make exited"):
        sequencer.failure_count(log, status, LOG)


@pytest.mark.parametrize("first, second", [(0, 12), (12, 0)])
def test_two_failure_counts_in_either_order_fail(first, second):
    with pytest.raises(BenchError, match="2 counts"):
        sequencer.failure_count(f"failures = {first}\nfailures = {second}\n", 2, LOG)


def test_model_log_without_count_fails():
    with pytest.raises(BenchError, match="without its failure count"):
        sequencer.failure_count("%Error: tb_adc_model.sv:12: syntax error\n", 2, LOG)


def test_reset_test_runs_in_icarus(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is needed for the sequencer bench")
    assert sequencer.reset_test(tmp_path) == 0


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on the PATH"):
        sequencer.reset_test(tmp_path)
