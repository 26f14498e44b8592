"""Deck writing and ngspice runs for the command benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE_OPTIONS = ".options reltol=1e-3"
# KLU takes a quarter off the whole-converter runs. It breaks .noise and shifts the zeroing
# bench's AC result, so only transients use it
TRANSIENT_OPTIONS = ".options reltol=1e-3 klu"
# Decks that settle residues: the whole converter and the stage alone. ngspice lowers trtol to 1 in
# any deck with XSPICE devices, as the converter's decks have, and the stage bench needs it too:
# with trtol = 1 and a 1 ns cap its residues come within 0.06 mV of a run with a 0.1 ns cap, against
# 0.7 mV at the default trtol with a 0.2 ns cap. A cap of 5 ns lost a trimmed code at trtol = 2.
RESIDUE_OPTIONS = ".options reltol=1e-3 trtol=1 klu"
RESIDUE_MAX_STEP = 1e-9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
EXTRACTED = re.compile(r"^\*\s*residue_stage, extracted", re.IGNORECASE | re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
RESULT = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"(?i)^\s*(error\b|.*timestep too small|.*singular matrix|.*could not find|"
                   r".*no such file|.*simulation\(s\) aborted|.*not found)")


class BenchError(RuntimeError):
    pass


class Environment:
    """What signoff hands a command bench, read from SIGNOFF_* variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: missing " + ", ".join(missing))
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vrefp = float(environ.get("SIGNOFF_VREFP", "1.2"))
        self.vrefn = float(environ.get("SIGNOFF_VREFN", "0.2"))
        self.vcm = float(environ.get("SIGNOFF_VCM", "0.7"))
        self.fclk = float(environ.get("SIGNOFF_FCLK", "20e6"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def includes(self, *levels):
        """Header, netlist, then each level that the netlist does not already define. A drawn
        level (residue_stage) comes extracted in the netlist and must not be redefined."""
        defined = subcircuits(self.netlist.read_text())
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for level in levels:
            path = ROOT / level
            names = subcircuits(path.read_text())
            if not names:
                raise BenchError(f"{path} defines no subcircuit")
            if names <= defined:
                continue
            lines.append(f".include {path}")
        return "\n".join(lines)


def inner_node(path, netlist_text):
    """A node inside residue_stage as the netlist names it. The extracted stage is flat, so
    xcore.xresidue.xcomparator.t becomes xcore.xresidue.xcomparator_t there."""
    head, marker, tail = path.partition("xresidue.")
    if not marker:
        raise BenchError(f"{path} is not inside the residue stage")
    if EXTRACTED.search(netlist_text):
        tail = tail.replace(".", "_")
    return head + marker + tail


def subcircuits(text):
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def cosim_model(root=ROOT):
    vvp = Path(root) / "build" / "sim" / "adc_sequencer_cosim.vvp"
    if not vvp.is_file():
        raise BenchError(f"missing {vvp}: run `make sim` first")
    return f'.model adc_sequencer_cosim d_cosim simulation="ivlng" delay=300p sim_args=["{vvp}"]'


def run(deck, name, directory):
    """Run one deck in batch mode and return its output; raise on any error."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=directory,
                               capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (directory / f"{name}.log").write_text(log)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} on {path}")
    fatal = [line for line in log.splitlines() if FATAL.match(line)]
    if fatal:
        raise BenchError(f"ngspice reported on {path}: {fatal[0].strip()}")
    return log


def results(log, names=None):
    """Values of the `RESULT name value` lines; every name asked for must be there."""
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed result line: {line.strip()}") from None
            if math.isnan(value):
                raise BenchError(f"result {match.group(1)} is not a number")
            values[match.group(1)] = value
    missing = [name for name in (names or []) if name not in values]
    if missing:
        raise BenchError("no result for " + ", ".join(missing))
    return values


def read_wrdata(path):
    """Column names and rows of a file that ngspice's wrdata wrote with wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    return header, data


def analysis_seconds(log):
    """CPU seconds of the last analysis, from the `rusage all` report."""
    times = [match.group(1) for match in map(ANALYSIS_TIME.match, log.splitlines()) if match]
    if not times:
        raise BenchError("no analysis time in the log: the deck must end its run with `rusage all`")
    try:
        return float(times[-1])
    except ValueError:
        raise BenchError(f"unparsed analysis time: {times[-1]}") from None


def command(name, main):
    """Exit status of a command bench: a failed run reports why and returns 1."""
    try:
        return main()
    except (BenchError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
