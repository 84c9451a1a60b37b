#!/usr/bin/env python3
"""Phase spacing figure from the sixteen buffered phases at 1.25 GHz."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import measure  # noqa: E402

TARGET_HZ = 1.25e9
LEVEL = 0.6
SETTLE_S = 8e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(folder / "phases.txt")
    keep = data["time"] > SETTLE_S
    edges = [measure.crossings(data["time"][keep], data[f"v(ph{k})"][keep], LEVEL)
             for k in range(measure.PHASES)]
    period = float(np.mean(measure.periods(edges[0])))
    index, worst = measure.spacing_worst(edges, period)
    print(f"freq_ghz = {1 / period / 1e9:.4f}")
    print(f"worst_pair = {index}")
    print(f"err_ps = {abs(worst) * 1e12:.3f}")
    if abs(period * TARGET_HZ - 1) > 0.002:
        raise SystemExit(f"spacing measured at {1 / period / 1e9:.4f} GHz, not at 1.25 GHz")


if __name__ == "__main__":
    main()
