"""Sequencer bench: the Icarus reset test, and the testbench around the real-number model."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .spice import ROOT, BenchError, command

RESET_SOURCES = ("rtl/adc_sequencer.sv", "tests/sv/tb_sequencer_reset.sv")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)
SUMMARY = re.compile(r"^(\d+) samples of 15 outputs, (\d+) codes presented$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def logged(argv, log, directory):
    completed = subprocess.run([str(word) for word in argv], cwd=directory, capture_output=True, text=True)
    text = completed.stdout + completed.stderr
    log.write_text(text)
    return completed.returncode, text


def one_count(pattern, text, what):
    counts = pattern.findall(text)
    if len(counts) != 1:
        raise BenchError(f"{what} gave {len(counts)} counts instead of one")
    return counts[0]


def reset_count(text, status, log):
    """Unknown output bits that the reset test counted, checked against its exit status."""
    if UNKNOWN.search(text) is None or SUMMARY.search(text) is None:
        raise BenchError(f"the reset test ended without its count (vvp exited with {status}); see {log}")
    unknown = int(one_count(UNKNOWN, text, "the reset test"))
    summary = SUMMARY.search(text)
    # The test stops on $fatal exactly when it saw an unknown output, so any other status is a broken run.
    if status != (1 if unknown else 0):
        raise BenchError(f"vvp exited with {status} after counting {unknown} unknown outputs; see {log}")
    if int(summary.group(2)) == 0:
        raise BenchError("the reset test presented no code, so its frames never ran")
    return unknown, summary.group(0)


def failure_count(text, status, log):
    """Failed checks that the model testbench counted, checked against make's exit status."""
    if FAILURES.search(text) is None:
        raise BenchError(f"the model testbench ended without its failure count (make exited with {status}); "
                         f"see {log}")
    failures = int(one_count(FAILURES, text, "the model testbench"))
    # make fails exactly when the testbench counted failures, so any other status is a broken run
    if status != (2 if failures else 0):
        raise BenchError(f"make exited with {status} after the testbench counted {failures} failures; see {log}")
    return failures


def reset_test(directory):
    """Count of unknown output bits over the reset test's samples."""
    image = directory / "tb_sequencer_reset.vvp"
    sources = [ROOT / source for source in RESET_SOURCES]
    status, _ = logged([tool("iverilog"), "-g2012", "-o", image, *sources], directory / "reset_compile.log", directory)
    if status != 0:
        raise BenchError(f"iverilog exited with {status}; see {directory / 'reset_compile.log'}")

    status, text = logged([tool("vvp"), "-n", image], directory / "reset_test.log", directory)
    unknown, summary = reset_count(text, status, directory / "reset_test.log")
    print(f"reset test: {summary}")
    return unknown


def model_failures(directory):
    """Failed checks of the self-checking Verilator testbench around the real-number model."""
    build = directory / "model_testbench"
    status, text = logged([tool("make"), "-s", "-C", ROOT, "sequencer-tb", f"SEQUENCER_TB_DIR={build}"],
                          directory / "model_testbench.log", directory)
    return failure_count(text, status, directory / "model_testbench.log")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: missing SIGNOFF_DIR")
    directory = Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)

    print(f"unknown_outputs = {reset_test(directory)}")

    print(f"failures = {model_failures(directory)}")
    return 0


if __name__ == "__main__":
    sys.exit(command("sequencer", main))
