#!/usr/bin/env python3
"""Rising-edge delay of one phase buffer."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import measure  # noqa: E402

CYCLES = 8
PERIOD_S = 0.8e-9
# The deck stops at 32.4 ns; a record short of it comes from a failed analysis.
STOP_S = 32.4e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDDL" not in os.environ:
        raise SystemExit("SIGNOFF_VDDL is not set, so the output level is unknown")
    half = float(os.environ["SIGNOFF_VDDL"]) / 2
    data = measure.read_wrdata(folder / "bufdelay.txt")
    time = data["time"]
    print(f"reading {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns of {folder / 'bufdelay.txt'}")
    if time[-1] < STOP_S * (1 - 1e-6):
        raise SystemExit(f"the record ends at {time[-1] * 1e9:.3f} ns, short of {STOP_S * 1e9:.1f} ns")

    # pair each input crossing with the next output crossing
    inputs = measure.crossings(time, data["v(inp)"] - data["v(inn)"], 0.0)
    outputs = measure.crossings(time, data["v(out)"], half)
    delays = []
    for start in inputs:
        later = outputs[outputs > start]
        if later.size:
            delays.append(later[0] - start)
    delays = np.array(delays)
    if len(delays) < CYCLES:
        raise SystemExit(f"{len(delays)} input edges with an output edge after them, {CYCLES} needed")
    if np.any(delays > PERIOD_S):
        raise SystemExit(f"a delay of {delays.max() * 1e12:.1f} ps is longer than a period: an edge is missing")
    if np.ptp(measure.periods(outputs)) > 0.05 * PERIOD_S:
        raise SystemExit("the output period is irregular: an edge is missing or extra")

    # compare the two halves of the record to show that nothing still drifts
    half_count = len(delays) // 2
    drift = delays[half_count:].mean() - delays[:half_count].mean()
    print(f"cycles = {len(delays)}")
    print(f"drift_ps = {drift * 1e12:.4f}")
    print(f"delay_ps = {delays.mean() * 1e12:.4f}")


if __name__ == "__main__":
    main()
