#!/usr/bin/env python3
"""Tuning curves of the eight bands from a ring bench run."""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW = (0.7, 1.7)


def main():
    source, target = sys.argv[1], sys.argv[2]
    print(f"reading {source}")
    found = {}
    for band, end, value in re.findall(r"^freq_b(\d)_(lo|hi) = (\S+)", open(source).read(), re.M):
        found[(int(band), end)] = float(value)
    if len(found) != 16 or min(found.values()) <= 0:
        raise SystemExit(f"{source}: expected 16 band-end frequencies, found {len(found)}")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band in range(8):
        axis.plot(WINDOW, [found[(band, "lo")], found[(band, "hi")]], marker="o", label=f"band {band}")
    axis.axhspan(0.95, 1.3, color="0.9", zorder=0, label="0.95 to 1.3 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Band tuning at the ends of the control window, typical corner")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
