#!/usr/bin/env python3
"""Lock transient plot from the loop bench's phase errors."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    source, target = sys.argv[1], sys.argv[2]
    print(f"reading {source}")
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"{source}: too few reference edges")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, marker=".", linewidth=1)
    axis.axhspan(-100, 100, color="0.9", zorder=0, label="lock limit, 100 ps")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error at the detector (ps)")
    axis.set_title("Closed loop on transistors, mode 1, typical corner")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
