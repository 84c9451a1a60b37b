#!/usr/bin/env python3
"""Ring bench figures from the band-end frequencies, the harmonic start and the band walk."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import measure  # noqa: E402

BANDS = 8
LEVEL = 0.6


def band_table(log):
    """Frequencies by band and end of the control window, in GHz, from the deck's output."""
    found = {}
    for band, end, value in re.findall(r"^freq_b(\d)_(lo|hi) = (\S+)", log, re.M):
        found[(int(band), end)] = float(value)
    missing = [(b, e) for b in range(BANDS) for e in ("lo", "hi") if (b, e) not in found]
    if missing:
        raise ValueError(f"no frequency for band and end {missing}")
    bad = {key: value for key, value in found.items() if not value > 0}
    if bad:
        raise ValueError(f"failed frequency measurement for {sorted(bad)}")
    return found


def overlap_pct(table):
    """Least overlap of adjacent bands: top of the slower less bottom of the faster, over the latter."""
    return min(100 * (table[(b + 1, "hi")] - table[(b, "lo")]) / table[(b, "lo")]
               for b in range(BANDS - 1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    table = band_table(log)
    print(f"fmin_ghz = {min(table[(b, 'lo')] for b in range(BANDS)):.4f}")
    print(f"fmax_ghz = {max(table[(b, 'hi')] for b in range(BANDS)):.4f}")
    print(f"overlap_pct = {overlap_pct(table):.2f}")

    # the harmonic start must end at the fundamental of the same band and control voltage
    start = measure.read_wrdata(folder / "start.txt")
    edges = measure.crossings(start["time"], start["v(xck.r0p)"] - start["v(xck.r0n)"], 0.0)
    late = edges[edges > start["time"][-1] - 10e-9]
    frequency = 1 / np.mean(measure.periods(late)) / 1e9
    print(f"start_ratio = {frequency / table[(0, 'hi')]:.4f}")

    # the shortest pulse at any phase while band and control voltage move
    walk = measure.read_wrdata(folder / "walk.txt")
    keep = walk["time"] > 2e-9
    shortest = min(measure.pulse_min(walk["time"][keep], walk[f"v(ph{k})"][keep], LEVEL)
                   for k in range(measure.PHASES))
    print(f"min_pulse_ps = {shortest * 1e12:.1f}")


if __name__ == "__main__":
    main()
