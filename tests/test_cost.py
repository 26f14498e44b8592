import shutil
from pathlib import Path

import pytest

from adcbench import cost
from adcbench.spice import BenchError

CASES = Path(__file__).parent / "cases" / "cost"


def converter_log(iterations, equations, seconds):
    return (f"\nCircuit: * convert run at tt\n\nTotal iterations = {iterations}\n"
            f"Circuit Equations = {equations}\nTotal analysis time (seconds) = {seconds}\n")


def signoff_folder(root):
    """A run folder as signoff lays it out: spec/BENCH/RUN/NAME.log, with logs of other tools too."""
    convert = root / "spec" / "convert" / "tt"
    convert.mkdir(parents=True)
    (convert / "trim.log").write_text(converter_log(55000, 4276, 300.0))
    (convert / "points.log").write_text(converter_log(140000, 4276, 700.0))
    (convert / "command.log").write_text("trim inputs read 53 and 182, trim word 16\ncode_error_lsb = 1\n")
    seeded = root / "spec" / "convert" / "tt_seed1"
    seeded.mkdir(parents=True)
    (seeded / "trim.log").write_text(converter_log(70000, 4276, 400.0))
    (seeded / "points.log").write_text(converter_log(90000, 4276, 500.0))
    stage = root / "spec" / "stage" / "tt"
    stage.mkdir(parents=True)
    shutil.copy(CASES / "ngspice_two_runs.log", stage / "stage.log")
    cells = root / "cells" / "residue_stage"
    cells.mkdir(parents=True)
    (cells / "netgen.log").write_text("Circuits match uniquely.\n")
    return root


def test_every_ngspice_run_is_summed_and_other_logs_are_left_out(tmp_path):
    runs = cost.collect(signoff_folder(tmp_path))
    assert len(runs) == 5
    assert sum(run.iterations for run in runs) == 55000 + 140000 + 70000 + 90000 + 40705 + 10975
    stage, = [run for run in runs if run.bench == "stage"]
    assert stage.iterations == 51680
    assert stage.seconds == pytest.approx(188.922 + 45.5172)


def test_the_whole_converter_run_is_the_nominal_trim_and_points(tmp_path):
    runs = cost.collect(signoff_folder(tmp_path))
    assert cost.converter_run(runs) == (195000, 4276)
    assert cost.converter_run(runs, "tt_seed1") == (160000, 4276)


def test_report_lists_the_dearest_bench_first(tmp_path):
    text = cost.report(cost.collect(signoff_folder(tmp_path)))
    rows = [line for line in text.splitlines() if line.startswith("| ") and "bench" not in line]
    assert rows[0].startswith("| convert | 4 | 355,000 |")
    assert rows[1].startswith("| stage | 1 | 51,680 |")
    assert "total: 406,680 Newton iterations in 5 ngspice runs" in text


def test_a_missing_converter_run_fails(tmp_path):
    root = signoff_folder(tmp_path)
    (root / "spec" / "convert" / "tt" / "points.log").unlink()
    with pytest.raises(BenchError, match="points"):
        cost.converter_run(cost.collect(root))


def test_an_ngspice_log_without_rusage_fails(tmp_path):
    root = signoff_folder(tmp_path)
    shutil.copy(CASES / "ngspice_no_rusage.log", root / "spec" / "stage" / "tt" / "preamp.log")
    with pytest.raises(BenchError, match="without a rusage report"):
        cost.collect(root)


def test_a_garbled_count_fails(tmp_path):
    root = signoff_folder(tmp_path)
    shutil.copy(CASES / "ngspice_garbled.log", root / "spec" / "stage" / "tt" / "bad.log")
    with pytest.raises(BenchError, match="unparsed"):
        cost.collect(root)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        cost.collect(tmp_path / "absent")
    with pytest.raises(BenchError, match="no ngspice log"):
        cost.collect(tmp_path)
    assert cost.main([str(tmp_path)]) == 1
