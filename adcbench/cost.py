"""Simulation cost of a sign-off run, summed from ngspice's own rusage reports in its logs."""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .spice import ANALYSIS_TIME, BenchError

CIRCUIT = re.compile(r"^Circuit:", re.MULTILINE)
REPORTS = {
    "iterations": re.compile(r"^\s*Total iterations\s*=\s*(\S+)\s*$", re.MULTILINE),
    "equations": re.compile(r"^\s*Circuit Equations\s*=\s*(\S+)\s*$", re.MULTILINE),
    "seconds": re.compile(ANALYSIS_TIME.pattern, re.MULTILINE),
}
# The whole-converter runs of the convert bench
CONVERTER_RUNS = ("trim", "points")


class Run:
    """One ngspice log: its bench, its run folder, and the sum of its rusage reports."""

    def __init__(self, path, bench, folder, iterations, equations, seconds):
        self.path = path
        self.bench = bench
        self.folder = folder
        self.iterations = iterations
        self.equations = equations
        self.seconds = seconds


def read_run(path, root):
    """The rusage figures of one ngspice log, or None for a log that ngspice did not write.

    Every report in the log counts, because a deck that runs again after `reset` reports each run
    on its own. An ngspice log without a report fails, so that no run goes uncounted.
    """
    text = path.read_text(errors="replace")
    if not CIRCUIT.search(text):
        return None
    found = {}
    for name, pattern in REPORTS.items():
        values = pattern.findall(text)
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise BenchError(f"{path}: unparsed {name} among {', '.join(values)}") from None
    if not found["iterations"]:
        raise BenchError(f"{path} is an ngspice log without a rusage report")
    if len(found["seconds"]) != len(found["iterations"]):
        raise BenchError(f"{path} has {len(found['iterations'])} iteration counts and "
                         f"{len(found['seconds'])} analysis times")
    parts = path.relative_to(root).parts
    bench, folder = (parts[-3], parts[-2]) if len(parts) >= 3 else ("", path.parent.name)
    return Run(path, bench, folder, int(sum(found["iterations"])), int(max(found["equations"], default=0)),
               sum(found["seconds"]))


def collect(root):
    root = Path(root)
    if not root.is_dir():
        raise BenchError(f"no run folder at {root}")
    runs = [run for run in (read_run(path, root) for path in sorted(root.rglob("*.log"))) if run]
    if not runs:
        raise BenchError(f"no ngspice log under {root}")
    return runs


def converter_run(runs, folder="tt"):
    """Iterations and equations of the convert bench's whole-converter runs in one run folder."""
    chosen = [run for run in runs if run.bench == "convert" and run.folder == folder
              and run.path.stem in CONVERTER_RUNS]
    names = sorted(run.path.stem for run in chosen)
    if names != sorted(CONVERTER_RUNS):
        raise BenchError(f"convert/{folder} holds the runs {', '.join(names) or 'none'}, "
                         f"not {', '.join(CONVERTER_RUNS)}")
    return sum(run.iterations for run in chosen), max(run.equations for run in chosen)


def report(runs):
    by_bench = defaultdict(lambda: [0, 0.0, 0])
    for run in runs:
        entry = by_bench[run.bench]
        entry[0] += run.iterations
        entry[1] += run.seconds
        entry[2] += 1
    lines = ["| bench | ngspice runs | Newton iterations | CPU minutes |", "|---|---|---|---|"]
    for bench, (iterations, seconds, count) in sorted(by_bench.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {bench} | {count} | {iterations:,} | {seconds / 60:.1f} |")
    total = sum(run.iterations for run in runs)
    seconds = sum(run.seconds for run in runs)
    lines.append(f"total: {total:,} Newton iterations in {len(runs)} ngspice runs, "
                 f"{seconds / 3600:.2f} CPU-hours of analysis")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m adcbench.cost SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = collect(arguments[0])
        print(report(runs))
        iterations, equations = converter_run(runs)
        print(f"whole converter at tt (convert, nominal devices, trim and points): {iterations:,} Newton "
              f"iterations on {equations:,} equations")
    except BenchError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
