"""Datasheet plots, made from bench run folders (python3 -m adcbench.plots DECISION_DIR OUT_DIR)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def amplify_period(run_folder, picture):
    """OUT and VX through the first amplify period of the decision bench."""
    data = np.loadtxt(Path(run_folder) / "decision_waves.txt")
    time = data[:, 0] * 1e9
    out, vx, vthr = data[:, 1], data[:, 3], data[:, 5]
    window = (time > 210) & (time < 265)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(time[window], out[window])
    axes[0].set_ylabel("OUT (V)")
    axes[1].plot(time[window], vx[window], label="VX")
    axes[1].plot(time[window], vthr[window], "--", label="VTHR")
    axes[1].set_ylabel("VX (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="lower right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("One amplify period, trim code 31 (decision bench)")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m adcbench.plots DECISION_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    amplify_period(sys.argv[1], Path(sys.argv[2]) / "amplify_period.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
