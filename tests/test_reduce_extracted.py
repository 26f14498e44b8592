import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "reduce_extracted", Path(__file__).resolve().parent.parent / "layout" / "reduce_extracted.py")
reduce_extracted = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_extracted)

NETLIST = """* residue_stage, extracted by Magic
.subckt residue_stage A B G TA TB VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.4 ps=2.0 w=4 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.0 as=0.8 ps=4.0 w=4 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.2 ps=1.0 w=4 l=1
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.2 ps=1.0 w=4 l=0.5
X4 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 A B 1.5e-15
C1 A B 4e-16
C2 A G 2e-16
C3 G VSS 3e-16
C4 TA B 2e-16
C5 G TB 1e-16
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet" in line]


def parameters(fields):
    return {key: float(value) for key, value in (field.split("=") for field in fields[6:])}


def test_parallel_fingers_become_one_device_with_their_count():
    text, before, after = reduce_extracted.merge(NETLIST)
    assert (before, after) == (4, 3)
    merged = devices(text)
    first = parameters(merged[0])
    assert merged[0][1:5] == ["A", "G", "B", "VSS"]
    assert first["m"] == 2 and first["w"] == 4 and first["l"] == 0.5
    # X1 is turned round: its source side (0.8) joins X0's drain side (0.2)
    assert first["ad"] == pytest.approx((0.2 + 0.8) / 2)
    assert first["as"] == pytest.approx((0.4 + 0.6) / 2)
    assert first["pd"] == pytest.approx((1.0 + 4.0) / 2)


def test_other_lengths_nets_and_lines_stay_apart():
    text, _, _ = reduce_extracted.merge(NETLIST)
    merged = devices(text)
    assert parameters(merged[1])["l"] == 1 and "m" not in parameters(merged[1])
    assert merged[2][1:5] == ["A", "G", "VSS", "VSS"]
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert "C0 A B 1.5e-15" in text and text.splitlines()[0].startswith("* residue_stage, extracted")


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.merge(NETLIST.replace("w=4 l=0.5\nX1", "w=4x l=0.5\nX1"))
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.merge("* nothing\nC0 A B 1f\n")
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.merge(NETLIST.replace("ad=0.2 pd=1.0 as=0.4 ps=2.0 w=4 l=0.5", "ad=0.2 l=0.5"))


def test_small_couplings_go_to_ground_on_both_nets():
    text, _, _ = reduce_extracted.merge(NETLIST)
    assert "C0 A B 1.5e-15" in text
    assert "C1 A B" not in text and "C2 A G" not in text and "C3 G VSS" not in text
    grounded = {fields[1]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
                if fields and fields[0].startswith("Cground")}
    assert grounded["A"] == pytest.approx(6e-16)
    assert grounded["B"] == pytest.approx(4e-16)
    assert grounded["G"] == pytest.approx(5e-16)
    lines = text.splitlines()
    assert lines.index(".ends") > max(index for index, line in enumerate(lines) if line.startswith("Cground"))


def test_small_couplings_on_the_top_plates_stay():
    text, _, _ = reduce_extracted.merge(NETLIST)
    assert "C4 TA B 2e-16" in text and "C5 G TB 1e-16" in text
    grounded = [line.split()[1] for line in text.splitlines() if line.startswith("Cground")]
    assert "TA" not in grounded and "TB" not in grounded
