#!/usr/bin/env python3
"""Output phase noise by source, from a noise estimate's JSON."""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = [("ring", "ring"), ("bias", "V-to-I, replica, amplifier"),
           ("vsw", "vsw and tail reference"), ("pump", "pump and R1"),
           ("reference", "reference path")]


def ssb(psd):
    return 10 * np.log10(np.maximum(np.asarray(psd, dtype=float) / 2, 1e-300))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py NOISE_JSON PNG")
    source, target = map(Path, sys.argv[1:])
    print(f"reading {source}")
    data = json.loads(source.read_text())
    psd = data["psd"]
    figures = data["figures"]
    loop = data.get("loop")
    if not loop:
        raise SystemExit(f"{source}: no fitted loop; the estimate must come from model/noise.py "
                         "with --params")
    offsets = np.asarray(psd["offsets_hz"])
    if len(offsets) < 2 or any(len(psd[name]) != len(offsets) for name, _ in SOURCES):
        raise SystemExit(f"{source}: phase noise arrays of unequal length")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)

    # every source through the loop, then the total and the free ring
    for name, label in SOURCES:
        axis.semilogx(offsets, ssb(psd[name]),
                      label=f"{label}, {figures[f'rj_{name}_ps']:.2f} ps")
    axis.semilogx(offsets, ssb(psd["total"]), color="k", linewidth=2,
                  label=f"total, {figures['rj_ps']:.2f} ps rms")
    axis.semilogx(offsets, ssb(psd["free_ring"]), color="0.5", linestyle="--",
                  label="free-running ring")

    axis.set_xlabel("offset from 1.25 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Estimated output phase noise (model), {data['corner']}, band {data['band']}\n"
                   f"loop of {Path(loop['params']).name}: R1 {loop['r1'] / 1e3:.2f} kohm, "
                   f"C1 {loop['c1'] * 1e12:.1f} pF, pump gain {loop['pump_gain'] * 1e6:.0f} uA",
                   fontsize=8)
    axis.set_xlim(offsets[0], offsets[-1])
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
