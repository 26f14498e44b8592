"""Sequencer around the ideal stage, and its reset test, in Icarus Verilog."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "adc_sequencer.sv", ROOT / "tests" / "sv" / "tb_sequencer_ideal.sv"]
RESET_SOURCES = [ROOT / "rtl" / "adc_sequencer.sv", ROOT / "tests" / "sv" / "tb_sequencer_reset.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
CODES = re.compile(r"^\d+ samples of 15 outputs, (\d+) codes presented$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; Icarus Verilog is needed for the sequencer bench")
    return path


def icarus(tmp_path, name, sources):
    """Compile and run one testbench; its exit status and its whole output."""
    image = tmp_path / f"{name}.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
        check=True,
        timeout=120,
    )
    run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    return run.returncode, run.stdout + run.stderr


def test_sequencer_ideal(tmp_path):
    returncode, output = icarus(tmp_path, "tb_sequencer_ideal", SOURCES)
    summary = SUMMARY.search(output)
    assert summary is not None, f"no summary line from the bench:\n{output}"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, output
    assert passed > 3 * 256, output
    assert returncode == 0, output


def test_sequencer_reset(tmp_path):
    returncode, output = icarus(tmp_path, "tb_sequencer_reset", RESET_SOURCES)
    unknown = UNKNOWN.search(output)
    codes = CODES.search(output)
    assert unknown is not None and codes is not None, f"no count from the reset test:\n{output}"
    assert int(unknown.group(1)) == 0, output
    # one frame after each of the 60 resets in mid-frame, and more around them
    assert int(codes.group(1)) > 60, output
    assert returncode == 0, output
