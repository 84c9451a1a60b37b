#!/usr/bin/env python3
"""Harmonic start figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import measure  # noqa: E402

CYCLES = 4

# The kicks come 9.05 ns after the 20 ns rail ramp below 0 C, and 9.05 ns after time zero above
# it, where the rails start at the full supply.
RAMP = 20e-9
KICK_DELAY = 9.05e-9

# The clamped rings keep static offsets of up to about 60 mV that drift with the bias, so rest is
# judged by the swing over the 2 ns before the clamp lets go.
REST_BEFORE = (2.1e-9, 0.1e-9)
REST_V = 0.05


def kick_time(temp):
    """Time of the start kicks at a temperature in C."""
    return (RAMP if temp < 0 else 0.0) + KICK_DELAY


# stage 4 lags stage 0 by a quarter period in the fundamental and three quarters in the third
# harmonic
FUNDAMENTAL_LAG = 0.25
LAG_TOLERANCE = 0.1


def last_edges(time, diff, cycles=CYCLES):
    """The last cycles + 1 rising zero crossings of a differential trace."""
    edges = measure.crossings(time, diff, 0.0)
    if len(edges) < cycles + 1:
        raise ValueError(f"{len(edges)} rising crossings, {cycles + 1} needed")
    return edges[-cycles - 1:]


def frequency(edges):
    """Mean frequency in GHz over a run of rising edges."""
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9


def lag(first, later):
    """Delay of a later stage's last rising edge after the first stage's, in periods."""
    period = float(np.mean(measure.periods(first)))
    delay = later[-1] - first[first < later[-1]][-1]
    return delay / period


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        raise SystemExit("SIGNOFF_TEMP is not set, so the kick time is unknown")
    kick = kick_time(float(os.environ["SIGNOFF_TEMP"]))
    rest = (kick - REST_BEFORE[0], kick - REST_BEFORE[1])

    # read the last cycles of both rings
    print("reading start.txt", file=sys.stderr)
    data = measure.read_wrdata(folder / "start.txt")
    time = data["time"]
    edges = {}
    for ring in ("xf", "xh"):
        for stage in (0, 4):
            diff = data[f"v({ring}.r{stage}p)"] - data[f"v({ring}.r{stage}n)"]
            edges[(ring, stage)] = last_edges(time, diff)

            # check that the ring was at rest until its kick
            before = diff[(time > rest[0]) & (time < rest[1])]
            if not before.size or np.ptp(before) > REST_V:
                raise SystemExit(f"{ring} stage {stage} was not at rest before the kick")

    # log both rings' frequency after the kick, 2 ns a point
    for ring in ("xf", "xh"):
        edges_all = measure.crossings(time, data[f"v({ring}.r0p)"] - data[f"v({ring}.r0n)"], 0.0)
        edges_all = edges_all[edges_all > kick]
        points = []
        for stop in np.arange(kick + 2e-9, time[-1] + 1e-12, 2e-9):
            inside = edges_all[(edges_all > stop - 2e-9) & (edges_all <= stop)]
            if len(inside) > 1:
                points.append(f"{(stop - kick) * 1e9:.0f}:{frequency(inside):.3f}")
        print(f"{ring} GHz by ns after the kick: {' '.join(points)}", file=sys.stderr)

    # check that the reference runs in its fundamental
    reference_lag = lag(edges[("xf", 0)], edges[("xf", 4)])
    start_lag = lag(edges[("xh", 0)], edges[("xh", 4)])
    print(f"stage 4 lags stage 0 by {reference_lag:.3f} periods in the reference and "
          f"{start_lag:.3f} after the harmonic start", file=sys.stderr)
    if abs(reference_lag - FUNDAMENTAL_LAG) > LAG_TOLERANCE:
        raise SystemExit(f"the reference ring is not in its fundamental (lag {reference_lag:.3f})")

    # compare the harmonic start with the reference
    reference = frequency(edges[("xf", 0)])
    start = frequency(edges[("xh", 0)])
    print(f"reference_ghz = {reference:.4f}")
    print(f"start_ghz = {start:.4f}")
    print(f"start_ratio = {start / reference:.4f}")


if __name__ == "__main__":
    main()
