#!/usr/bin/env python3
"""Phase spacing figure from the sixteen buffered phases at 1.25 GHz."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import measure  # noqa: E402

TARGET_HZ = 1.25e9
# The trim stops within 0.5 % of 1.25 GHz, read 6 to 10 ns after its step, and the record reads
# 0.25 % slower (ff, -40 C) to 0.05 % faster (ss) than the trim's last read. The guard allows 1 %;
# T/16 comes from the measured period.
LEVEL = 0.6
# phbuf's self-bias (50 kohm, about 110 fF) moves the spacing by 1.0 ps over 10 to 20 ns and by
# 0.05 ps over 20 to 30 ns after a start, so the record is read from 20 ns after the last step.
SETTLE_S = 20e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # read from the settle time after the deck's last step
    text = (folder / "record.txt").read_text().split()
    if len(text) != 1:
        raise SystemExit(f"record.txt holds {text!r}, not the time of the last step")
    start = float(text[0]) + SETTLE_S
    data = measure.read_wrdata(folder / "phases.txt")
    if data["time"][-1] < start + 10e-9:
        raise SystemExit(f"the record ends at {data['time'][-1] * 1e9:.1f} ns, before 10 ns of reading")
    keep = data["time"] > start
    time = data["time"][keep]
    print(f"reading {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns of {folder / 'phases.txt'}")

    # find the rising edges of every phase
    edges = [measure.crossings(time, data[f"v(ph{k})"][keep], LEVEL)
             for k in range(measure.PHASES)]
    period = float(np.mean(measure.periods(edges[0])))
    index, worst = measure.spacing_worst(edges, period)

    # compare the two halves of the record to show that nothing still drifts
    middle = 0.5 * (time[0] + time[-1])
    halves = [[e[e < middle] for e in edges], [e[e >= middle] for e in edges]]
    errors = [measure.spacing_errors(half, period) for half in halves]
    drift = float(np.max(np.abs(errors[1] - errors[0])))

    print(f"freq_ghz = {1 / period / 1e9:.4f}")
    print(f"worst_pair = {index}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"err_ps = {abs(worst) * 1e12:.3f}")
    if abs(period * TARGET_HZ - 1) > 0.01:
        raise SystemExit(f"spacing measured at {1 / period / 1e9:.4f} GHz, not at 1.25 GHz")


if __name__ == "__main__":
    main()
