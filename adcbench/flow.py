"""Flow bench: the sequencer through the stock OpenROAD flow, read back from the flow's own reports."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .spice import ROOT, BenchError, command

DESIGN = Path("sky130hd") / "adc_sequencer" / "base"
CORNERS = ("slow", "fast")
CONTROL_OUTPUTS = ("track", "amp", "bank", "latch_en", "final_bit")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations")
LISTED_VIOLATION = re.compile(r"^violation type:", re.MULTILINE)


def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def values(path, names):
    """The `name = number` lines of a log; each name asked for must be there exactly once."""
    found = {}
    for name, text in VALUE.findall(read(path)):
        if name in names:
            if name in found:
                raise BenchError(f"{path} gives {name} twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise BenchError(f"{path}: unparsed {name} = {text}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path} gives no " + ", ".join(missing))
    for name, value in found.items():
        # OpenSTA gives an unconstrained path an infinite slack
        if not math.isfinite(value) or abs(value) > 1e3:
            raise BenchError(f"{path}: {name} = {value:g}, so a path is unconstrained")
    return found


def route_violations(work):
    """Detailed router's violations after its last iteration, checked against its DRC report."""
    log = work / "logs" / DESIGN / "5_2_route.log"
    counts = ROUTE_VIOLATIONS.findall(read(log))
    if not counts:
        raise BenchError(f"{log} gives no count of violations")
    count = int(counts[-1])
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    listed = len(LISTED_VIOLATION.findall(read(report))) if report.exists() else 0
    if listed != count:
        raise BenchError(f"the router counts {count} violations, and {report} lists {listed}")
    return count


def antenna_nets(work):
    log = work / "logs" / DESIGN / "7_antennas.log"
    text = read(log)
    counts = ANTENNA_NETS.findall(text)
    if len(counts) != 1:
        raise BenchError(f"{log} does not give the antenna check's count exactly once")
    count = int(counts[0])
    if values(log, ["antenna_nets"])["antenna_nets"] != count:
        raise BenchError(f"{log}: check_antennas returned another count than it printed")
    return count


def corner_timing(work, corner):
    names = ["setup_slack_ns", "hold_slack_ns"] + [f"clk_to_{port}_ns" for port in CONTROL_OUTPUTS]
    return values(work / "logs" / DESIGN / f"7_timing_{corner}.log", names)


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    began = time.monotonic()
    with open(log, "w") as stream:
        completed = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "flow", f"FLOW_WORK={work}"],
                                   stdout=stream, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - began) / 60
    if completed.returncode != 0:
        raise BenchError(f"make flow exited with {completed.returncode} after {minutes:.1f} minutes; see {log}")
    return minutes


def summary(timing):
    """Worst slack of each corner, and the latest control output at the slow corner."""
    worst = {corner: min(timing[corner]["setup_slack_ns"], timing[corner]["hold_slack_ns"]) for corner in CORNERS}
    delays = {port: timing["slow"][f"clk_to_{port}_ns"] for port in CONTROL_OUTPUTS}
    latest = max(delays, key=delays.get)
    return worst, latest, delays[latest]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: missing SIGNOFF_DIR")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    minutes = run_flow(work)

    routing = route_violations(work)
    antennas = antenna_nets(work)
    timing = {corner: corner_timing(work, corner) for corner in CORNERS}
    worst, latest, delay = summary(timing)

    print(f"flow took {minutes:.1f} minutes of wall time")
    print(f"routing {routing} violations, antennas {antennas} nets")
    for corner in CORNERS:
        print(f"{corner}: setup slack {timing[corner]['setup_slack_ns']:.3f} ns, "
              f"hold slack {timing[corner]['hold_slack_ns']:.3f} ns")
    print(f"latest control output at the slow corner: {latest}")
    print(f"violations = {routing + antennas}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst[corner]:.4f}")
    print(f"clk_to_output_ns = {delay:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(command("flow", main))
