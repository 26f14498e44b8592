import pytest

from adcbench import spice


def test_results_read_every_name():
    log = "noise\nRESULT code0_1 1.79\nRESULT valid_1 1.8e+00\n"
    assert spice.results(log, ["code0_1", "valid_1"]) == {"code0_1": 1.79, "valid_1": 1.8}


def test_missing_result_fails():
    with pytest.raises(spice.BenchError):
        spice.results("RESULT a 1\n", ["a", "b"])


def test_garbled_result_fails():
    with pytest.raises(spice.BenchError):
        spice.results("RESULT a 1.2.3\n", ["a"])
    with pytest.raises(spice.BenchError):
        spice.results("RESULT a nan\n", ["a"])


def test_environment_outside_signoff_fails():
    with pytest.raises(spice.BenchError):
        spice.Environment({})


def test_command_turns_a_bench_error_into_status_one(capsys):
    def failing():
        raise spice.BenchError("no result for code0_1")

    assert spice.command("convert", failing) == 1
    assert "convert: no result for code0_1" in capsys.readouterr().err
    assert spice.command("convert", lambda: 0) == 0


def test_analysis_time_takes_the_last_report():
    log = ("Total analysis time (seconds) = 1.5\nTransient timepoints = 10\n"
           "Total analysis time (seconds) = 291.878 \n")
    assert spice.analysis_seconds(log) == pytest.approx(291.878)


def test_missing_or_garbled_analysis_time_fails():
    with pytest.raises(spice.BenchError):
        spice.analysis_seconds("Total elapsed time (seconds) = 290.0\n")
    with pytest.raises(spice.BenchError):
        spice.analysis_seconds("Total analysis time (seconds) = 2.9.1\n")


def environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    return spice.Environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "tt",
                              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_includes_leave_out_a_level_that_the_netlist_defines(tmp_path):
    levels = ("circuits/residue_stage.spice", "circuits/adc_core.spice")
    drawn = environment(tmp_path, "* extracted\n.SUBCKT residue_stage VIN OUT\n.ends\n").includes(*levels)
    assert "residue_stage.spice" not in drawn
    assert "adc_core.spice" in drawn
    schematic = environment(tmp_path, ".subckt comparator VX VTHR\n.ends\n").includes(*levels)
    assert "residue_stage.spice" in schematic and "adc_core.spice" in schematic
    assert schematic.splitlines()[:2] == [f".include {tmp_path / 'header.spice'}",
                                          f".include {tmp_path / 'cells.spice'}"]


def test_inner_node_follows_the_extracted_names():
    schematic = ".subckt residue_stage VIN OUT\nxcomparator VX VTHR Y VBP AZ VDD VSS comparator\n.ends\n"
    extracted = "* residue_stage, extracted by Magic\n.subckt residue_stage VIN OUT\n.ends\n"
    node = "xcore.xresidue.xcomparator.t"
    assert spice.inner_node(node, schematic) == node
    assert spice.inner_node(node, extracted) == "xcore.xresidue.xcomparator_t"
    assert spice.inner_node("xcore.xresidue.y", extracted) == "xcore.xresidue.y"
    with pytest.raises(spice.BenchError):
        spice.inner_node("xcore.vthr", extracted)
