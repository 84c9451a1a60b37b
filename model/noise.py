#!/usr/bin/env python3
"""Random jitter estimate."""

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import measure, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
F_OUT = 1.25e9
F_REF = 125e6
F_LOW = 100e3
F_HIGH = 62.5e6
OFFSETS = np.geomspace(F_LOW, F_HIGH, 241)

# ring kicks
# Sixteen kicks give the ring's jitter within 0.07 ps of thirty at every corner.
KICKS = 16
KICK_GAP = 3
GOLDEN = 0.5 * (math.sqrt(5) - 1)
KICK_CHARGE = 1e-15
KICK_WIDTH = 8e-12
KICK_EDGE = 2e-12
KICK_START = 8e-9
MAX_STEP = "4p"

# quasi-static bias points of one stage over a cycle, and the ring's outputs alike
BIAS_POINTS = 24
NODES = 16

# device noise sweep, points a decade from 1 kHz to 4 GHz
NOISE_POINTS = 4
WHITE_HZ = 100e6
FLICKER_HZ = 10e3

# budget lines
SOURCES = ("ring", "bias", "vsw", "pump", "reference")

OP_FAILURE = r"timestep too small|op failed|operating point could not"
GMIN = ["1e-12", "1e-10", "3e-11"]


# phase noise arithmetic
def integrate(freq, s_phi, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided phase PSD (rad^2/Hz) over [f_low, f_high], in rad^2.

    The PSD is interpolated as a power law between grid points, so that a
    1/f^2 shape on a coarse grid still integrates exactly.
    """
    freq = np.asarray(freq, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if freq.ndim != 1 or freq.shape != s_phi.shape or len(freq) < 2:
        raise ValueError("frequency and PSD must be 1-D arrays of the same length, 2 or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s_phi))):
        raise ValueError("non-finite frequency or PSD")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(s_phi < 0):
        raise ValueError("negative PSD")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9) or f_low >= f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is outside the grid")

    # cut the grid to the band
    inside = (freq > f_low) & (freq < f_high)
    edges = np.concatenate([[f_low], freq[inside], [f_high]])
    values = np.exp(np.interp(np.log(edges), np.log(freq),
                              np.log(np.maximum(s_phi, 1e-300))))
    values[~(np.interp(edges, freq, s_phi) > 0)] = 0

    # exact integral of a power law on every segment
    total = 0.0
    for f0, f1, s0, s1 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_s(freq, s_phi, f_out=F_OUT):
    """RMS jitter in seconds of an output at f_out with this phase PSD."""
    return math.sqrt(integrate(freq, s_phi)) / (2 * math.pi * f_out)


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float) / 2, 1e-300))


def ring_psd(freq, white, flicker, nodes=1):
    """Free-running phase PSD from the ISF terms (Hajimiri and Lee, 1998).

    white: mean over the cycle of h(x)^2 S_white(x), in rad^2/s^2/Hz.
    flicker: (mean over the cycle of h(x) sqrt(K(x)))^2, where the flicker
    current density is K(x)/f, in rad^2/s^2.
    S_phi(f) = nodes (white + flicker / f) / (2 pi f)^2.
    """
    freq = np.asarray(freq, dtype=float)
    return nodes * (white + flicker / freq) / (2 * np.pi * freq) ** 2


def reference_psd(sigma_t, f_ref=F_REF):
    """One-sided phase PSD at the reference of a white edge jitter sampled every cycle."""
    return (2 * np.pi * f_ref) ** 2 * 2 * sigma_t ** 2 / f_ref


# impulse sensitivity from kicks
def shift_between(kicked, quiet, start, stop):
    """Mean time shift of the kicked copy's crossings against the quiet copy's in a window."""
    shifts = []
    for times_kicked, times_quiet in zip(kicked, quiet):
        times_quiet = np.asarray(times_quiet)
        for t in np.asarray(times_kicked):
            if start <= t < stop and len(times_quiet):
                nearest = times_quiet[np.argmin(np.abs(times_quiet - t))]
                shifts.append(t - nearest)
    if not shifts:
        raise ValueError(f"no crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(shifts))


def isf_from_kicks(kick_times, charge, period, reference, kicked, quiet, guard=0.1):
    """Phase of each kick and the phase step it made per coulomb.

    kick_times: centre of every kick, followed by one more time at which the
    last kick's shift is read. reference: rising crossings of the kicked
    copy's own phase reference, which set the phase of each kick. kicked and
    quiet: lists of crossing-time arrays of the same signals in both copies.
    A phase advance is positive, so a kick that makes the crossings earlier
    has a positive sensitivity. Returns (phase in rad, h in rad/C), sorted.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(kick_times) < 3:
        raise ValueError("fewer than 2 kicks")
    if not (charge != 0 and math.isfinite(charge) and period > 0 and math.isfinite(period)):
        raise ValueError(f"bad kick charge {charge} or period {period}")

    # shift read just before every kick and after the last
    shifts = [shift_between(kicked, quiet, t - 1.5 * period, t - guard * period)
              for t in kick_times]
    steps = -2 * np.pi / period * np.diff(shifts)

    # phase of every kick against the last rising reference crossing before it
    phases = []
    for t in kick_times[:-1]:
        before = reference[reference <= t]
        if len(before) == 0:
            raise ValueError(f"no reference crossing before the kick at {t * 1e9:.3f} ns")
        phases.append(2 * np.pi * (((t - before[-1]) / period) % 1.0))
    phases = np.array(phases)
    order = np.argsort(phases)
    phases = phases[order]
    widest = np.max(np.diff(np.concatenate([phases, [phases[0] + 2 * np.pi]])))
    if widest > 2 * np.pi / 4:
        raise ValueError(f"the kicks leave {np.degrees(widest):.0f} degrees of the cycle unsampled")
    return phases, steps[order] / charge


def isf_moments(phases, h):
    """RMS and mean over the cycle of h, from samples at uneven phases (periodic)."""
    phases = np.asarray(phases, dtype=float)
    h = np.asarray(h, dtype=float)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    curve = np.interp(grid, phases, h, period=2 * np.pi)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


# ngspice output
def read_table(path):
    """Columns of a wrdata file by lower-case name; repeated names keep the first column."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].lower().split()
    if not names or not re.match(r"[a-z]", names[0]):
        raise ValueError(f"{path}: first line is not a header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    table = np.array(rows)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns


def read_raw(path):
    """Vectors of an ASCII rawfile of one real plot, by lower-case name (first of a repeat)."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.lower().startswith("no. variables:"))
                    .split(":")[1])
        points = int(next(line for line in lines if line.lower().startswith("no. points:"))
                     .split(":")[1])
        start = next(i for i, line in enumerate(lines) if line.lower().startswith("variables:"))
        values = next(i for i, line in enumerate(lines) if line.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII rawfile") from None
    names = [lines[start + 1 + k].split()[1].lower() for k in range(count)]
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} values for {points} points of {count}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns


def contributions(columns):
    """Per-device noise densities squared (V^2/Hz), by device name, with their total.

    ngspice prints each device's density as its own column and splits it
    into parts (thermal, 1overf, ...). Only the device totals are kept.
    """
    total = columns.get("onoise_spectrum")
    if total is None or "inoise_spectrum" not in columns:
        raise ValueError("no noise spectrum in the table")
    parts = [name for name in columns if name.startswith("onoise_")
             and name not in ("onoise_spectrum",) and not name.startswith("onoise_total")]
    devices = {}
    for name in parts:
        if any(name.startswith(other + "_") for other in parts if other != name):
            continue
        devices[name[len("onoise_"):]] = columns[name] ** 2
    return devices, total ** 2


def run(deck, folder, name, options):
    """Run a deck, trying the next gmin when the operating point fails."""
    for index, gmin in enumerate(GMIN):
        try:
            return spice.run(deck.replace("{options}", options.format(gmin=gmin)), folder, name)
        except RuntimeError:
            log = (Path(folder) / f"{name}.log").read_text()
            if index == len(GMIN) - 1 or not re.search(OP_FAILURE, log, re.I):
                raise
            for suffix in ("sp", "log"):
                (Path(folder) / f"{name}.{suffix}").replace(
                    Path(folder) / f"{name}.gmin{gmin}.{suffix}")
            print(f"  {name} failed with gmin {gmin}; trying again, its log kept as "
                  f"{name}.gmin{gmin}.log", flush=True)


def band_sources(band, vdd):
    lines = []
    for bit in range(3):
        on = (band >> bit) & 1
        lines.append(f"Vb{bit} b{bit} 0 {vdd * on:.4g}")
        lines.append(f"Vb{bit}b b{bit}b 0 {vdd * (1 - on):.4g}")
    return "\n".join(lines)


def supplies(header):
    """vdd and vddl from a corner header's .param lines."""
    values = {}
    for name in ("vdd", "vddl"):
        match = re.search(rf"^\s*\.param\s+{name}\s*=\s*({spice.NUMBER})", header, re.M | re.I)
        if not match:
            raise ValueError(f"the header sets no {name}")
        values[name] = float(match.group(1))
    return values["vdd"], values["vddl"]


def temperature(header):
    match = re.search(rf"^\s*\.temp\s+({spice.NUMBER})", header, re.M | re.I)
    if not match:
        raise ValueError("the header sets no temperature")
    return float(match.group(1))


# ring transient with kicks
RING_COPY = """
.subckt isf_copy vctrl b0 b0b b1 b1b b2 b2b fast
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vbn vbp vdda vddl vss
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda vss bias
XB vctrl ib_ring vsw fast vbn vbp vdda vss ring_bias
XR b0 b0b b1 b1b b2 b2b vbn vbp
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vdda vss ring
{loads}
{start}
.ends isf_copy
"""

RING_TOP = """
* supplies, control voltage and band
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vc vctrl 0 {vctrl:.5f}
Vfast fast 0 0
{bands}

* kicked and quiet copies on the same time steps
XK vctrl b0 b0b b1 b1b b2 b2b fast {kicked} vbnk vbpk vdda vddl 0 isf_copy
XQ vctrl b0 b0b b1 b1b b2 b2b fast {quiet} vbnq vbpq vdda vddl 0 isf_copy

* kicks into stage 0 of the kicked copy
Ikick 0 k0p pwl({kicks})

{{options}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran 1p {stop:.6g} 0 {step}
wrdata ring.txt {saves}
.endc
"""


def ring_copy(load):
    return RING_COPY.format(loads=loads(load), start=start_kick())


def kick_schedule(period):
    """Kick centres, one more read time, and the PWL of the kick current.

    Successive kicks step by the golden fraction of a period, so that their
    phases cover the cycle evenly even when the ring's period differs from
    the one assumed here.
    """
    spacing = (KICK_GAP + GOLDEN) * period
    centres = KICK_START + spacing * np.arange(KICKS + 1)
    amplitude = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for centre in centres[:-1]:
        t0 = centre - KICK_WIDTH / 2
        points += [f"{t0:.6g} 0", f"{t0 + KICK_EDGE:.6g} {amplitude:.6g}",
                   f"{t0 + KICK_WIDTH - KICK_EDGE:.6g} {amplitude:.6g}",
                   f"{t0 + KICK_WIDTH:.6g} 0"]
    return centres, " ".join(points)


def ring_isf(header, cells, band, vctrl, load, folder, period=1 / F_OUT):
    """ISF of stage 0's outp node, the stage input at chosen phases, and the bias lines."""
    vdd, vddl = supplies(header)
    centres, pwl = kick_schedule(period)
    kicked = " ".join(f"k{k}{side}" for k in range(8) for side in "pn")
    quiet = " ".join(f"q{k}{side}" for k in range(8) for side in "pn")
    saves = " ".join([f"v({node})" for node in (kicked + " " + quiet).split()]
                     + ["v(vbnq)", "v(vbpq)"])
    stop = centres[-1] + 0.2 * period
    body = RING_TOP.format(vdd=vdd, vddl=vddl, vctrl=vctrl, bands=band_sources(band, vdd),
                           kicked=kicked, quiet=quiet, kicks=pwl, saves=saves, stop=stop,
                           step=MAX_STEP)
    deck = "\n".join(["* ring kicks", header, cells, spice.inline(ROOT / "ip" / "ring.spice"),
                      ring_copy(load), body, ".end"])
    # KLU finds no operating point of this deck at ff and -40 C, where source stepping does
    run(deck, folder, "ring", ".option rshunt=1e9 gmin={gmin}")
    data = read_table(Path(folder) / "ring.txt")
    t = data["time"]

    # differential crossings of every stage, both edges, in both copies
    def edges(prefix):
        found = []
        for k in range(8):
            diff = data[f"v({prefix}{k}p)"] - data[f"v({prefix}{k}n)"]
            found.append(measure.crossings(t, diff, 0.0, rising=True))
            found.append(measure.crossings(t, diff, 0.0, rising=False))
        return found

    kicked_edges, quiet_edges = edges("k"), edges("q")
    reference = kicked_edges[0]
    settled = quiet_edges[0][quiet_edges[0] > KICK_START / 2]
    measured = float(np.median(np.diff(settled)))
    if not 0.6 < measured / period < 1.6:
        raise RuntimeError(f"ring period {measured * 1e12:.1f} ps is too far from the "
                           f"{period * 1e12:.1f} ps that the kicks were spaced for")
    phases, h = isf_from_kicks(centres, KICK_CHARGE, measured, reference, kicked_edges,
                               quiet_edges)

    # stage 0 inputs (r7n on inp, r7p on inn) and outputs over the last quiet cycle before the
    # first kick
    rises = quiet_edges[0][quiet_edges[0] < KICK_START - KICK_WIDTH]
    cycle_start = rises[-2]
    points = cycle_start + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    inputs = [tuple(float(np.interp(p, t, data[f"v({node})"]))
                    for node in ("q7n", "q7p", "q0p", "q0n")) for p in points]
    window = (t >= cycle_start) & (t < cycle_start + measured)
    vbn = float(np.mean(data["v(vbnq)"][window]))
    vbp = float(np.mean(data["v(vbpq)"][window]))
    return dict(period=measured, phases=phases, h=h, bias_phases=2 * np.pi * np.arange(
        BIAS_POINTS) / BIAS_POINTS, inputs=inputs, vbn=vbn, vbp=vbp)


# device noise of one stage at its bias points
STAGE = """
* supplies, bias lines held ideal, band
Vdd vdda 0 {vdd}
Vbn vbn 0 {vbn:.6g}
Vbp vbp 0 {vbp:.6g}
{bands}

* stage 0 held at one point of the cycle
Vip inp 0 {vip:.6g}
Vin inn 0 {vin:.6g}
XS inp inn outp outn vbn vbp b0 b0b b1 b1b b2 b2b vdda 0 ring_stage

* outputs held through noiseless chokes, noise read as a current into outp
Vop holdp 0 {vop:.6g}
Lp holdp outp 1
Von holdn 0 {von:.6g}
Ln holdn outn 1
Iin 0 outp dc 0 ac 1

{{options}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
.endc
"""

NOISE_OPTIONS = ".option rshunt=1e9 gmin={gmin}"


def hold(state):
    """Control lines that move the held stage to one point of the cycle."""
    return [f"alter {source} dc={value:.6g}" for source, value in zip(("vip", "vin", "vop", "von"),
                                                                      state)]


# The kicked ISF and the held stage predict the ring's gain to vbp, which the sensitivity run
# measures on its own. Agreement checks the ISF's scale and the bias points.
CHECK = """
* supplies and bias lines, vbp moved
Vdd vdda 0 {vdd}
Vbn vbn 0 {vbn:.6g}
Vbp vbp 0 {vbp:.6g} ac 1
{bands}

* stage 0 held at one point of the cycle, outp shorted for ac through a sense source
Vip inp 0 {vip:.6g}
Vin inn 0 {vin:.6g}
XS inp inn outp outn vbn vbp b0 b0b b1 b1b b2 b2b vdda 0 ring_stage
Vop holdp 0 {vop:.6g}
Lp holdp outp 1
Von holdn 0 {von:.6g}
Ln holdn outn 1
Vs outp short 0
Cs short 0 1

{{options}}
.control
set num_threads=1
{points}
.endc
"""


def isf_gain(header, cells, band, ring, folder):
    """df/dvbp in Hz/V predicted from the ISF and the held stage's current into outp."""
    vdd, _ = supplies(header)
    points = []
    for index, state in enumerate(ring["inputs"]):
        points += hold(state) + ["ac lin 1 1k 1k", "let g = real(i(vs))",
                                 f'echo "g{index} = $&g"']
    vip, vin, vop, von = ring["inputs"][0]
    body = CHECK.format(vdd=vdd, vbn=ring["vbn"], vbp=ring["vbp"], bands=band_sources(band, vdd),
                        vip=vip, vin=vin, vop=vop, von=von, points="\n".join(points))
    deck = "\n".join(["* ring gain to vbp from the ISF", header, cells, body, ".end"])
    values = spice.figures(run(deck, folder, "check", NOISE_OPTIONS))
    current = np.array([values[f"g{index}"] for index in range(len(ring["inputs"]))])
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    h = np.interp(grid, ring["phases"], ring["h"], period=2 * np.pi)
    g = np.interp(grid, ring["bias_phases"], current, period=2 * np.pi)
    return NODES * float(np.mean(h * g)) / (2 * np.pi)


def sweep(name, source, output, plot):
    """Control lines for one .noise sweep, written to an ASCII rawfile."""
    return "\n".join([f"noise v({output}) {source} dec {NOISE_POINTS} 1k 4g 1",
                      f"setplot noise{plot}", "set filetype=ascii", f"write {name}.raw"])


def level(freq, density, at):
    """A noise PSD read at one frequency, interpolated in log-log."""
    return float(np.exp(np.interp(math.log(at), np.log(freq),
                                  np.log(np.maximum(density, 1e-300)))))


def split_flicker(freq, density):
    """White level and flicker coefficient K (density = white + K / f) of a noise PSD."""
    white = level(freq, density, WHITE_HZ)
    return white, max(level(freq, density, FLICKER_HZ) - white, 0.0) * FLICKER_HZ


def device_currents(path):
    """Norton current PSD of every device at the probed node, by device, on the grid."""
    columns = read_raw(path)
    devices, total = contributions(columns)
    gain = total / columns["inoise_spectrum"] ** 2
    bad = [name for name, value in devices.items() if not np.all(np.isfinite(value))]
    if bad:
        raise ValueError(f"{path}: non-finite noise from {', '.join(bad)}")
    return columns["frequency"], {name: value / gain for name, value in devices.items()}


def stage_noise(header, cells, band, ring, folder):
    """White and flicker ISF terms of one output node from .noise at the cycle's bias points."""
    vdd, _ = supplies(header)
    points = []
    for index, state in enumerate(ring["inputs"]):
        points += hold(state) + [sweep(f"stage{index}", "Iin", "outp", 2 * index + 1)]
    vip, vin, vop, von = ring["inputs"][0]
    body = STAGE.format(vdd=vdd, vbn=ring["vbn"], vbp=ring["vbp"], bands=band_sources(band, vdd),
                        vip=vip, vin=vin, vop=vop, von=von, points="\n".join(points))
    deck = "\n".join(["* stage noise at the bias points", header, cells, body, ".end"])
    run(deck, folder, "stage", NOISE_OPTIONS)

    # Thermal noise reaches the phase mostly from around the ring frequency, so the white
    # level is read there. A switched band capacitor's noise current rises with frequency and
    # would be missed at a lower point.
    f0 = 1 / ring["period"]
    white, flicker = {}, {}
    for index in range(len(ring["inputs"])):
        freq, devices = device_currents(Path(folder) / f"stage{index}.raw")
        for name, density in devices.items():
            white.setdefault(name, []).append(level(freq, density, f0))
            flicker.setdefault(name, []).append(split_flicker(freq, density)[1])

    # weight by the ISF on a fine periodic grid
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    h = np.interp(grid, ring["phases"], ring["h"], period=2 * np.pi)
    white_total = np.interp(grid, ring["bias_phases"], np.sum(list(white.values()), axis=0),
                            period=2 * np.pi)
    white_term = float(np.mean(h ** 2 * white_total))

    # A device's slow current keeps its sign over the cycle, so its root is weighted by the ISF
    # before squaring. Devices are independent and add in power.
    flicker_term = 0.0
    for name, values in flicker.items():
        root = np.interp(grid, ring["bias_phases"], np.sqrt(values), period=2 * np.pi)
        flicker_term += float(np.mean(h * root)) ** 2
    corner = math.inf
    if white_term > 0:
        corner = flicker_term / white_term
    return dict(white=white_term, flicker=flicker_term, flicker_corner_hz=corner,
                white_mean=float(np.mean(white_total)))


# frequency sensitivity to the bias lines
SENSE_COPY = """
.subckt sense_copy b0 b0b b1 b1b b2 b2b vbn vbp ib_buf ib_div r0p r0n vdda vddl vss
XR b0 b0b b1 b1b b2 b2b vbn vbp
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vdda vss ring
{loads}
{start}
.ends sense_copy
"""

SENSE_TOP = """
* supplies, band and the load bias lines
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
{bands}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* one ring at the lines' operating point and one with each line moved
Vbn0 vbn0 0 {vbn:.6g}
Vbp0 vbp0 0 {vbp:.6g}
Vbn1 vbn1 0 {vbn_moved:.6g}
Vbp1 vbp1 0 {vbp_moved:.6g}
X0 b0 b0b b1 b1b b2 b2b vbn0 vbp0 ib_buf ib_div s0p s0n vdda vddl 0 sense_copy
X1 b0 b0b b1 b1b b2 b2b vbn1 vbp0 ib_buf ib_div s1p s1n vdda vddl 0 sense_copy
X2 b0 b0b b1 b1b b2 b2b vbn0 vbp1 ib_buf ib_div s2p s2n vdda vddl 0 sense_copy

{{options}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n)
tran 1p {stop:.6g} 0 {step}
wrdata sense.txt v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n)
.endc
"""

SENSE_STEP = 5e-3
SENSE_START = 5e-9
SENSE_PERIODS = 6


def loads(load):
    """Each ring output's two phbuf inputs as their measured admittance, and its div2 input."""
    conductance, capacitance = load
    lines = []
    for k in range(8):
        for side in "pn":
            lines.append(f"Cpb{k}{side} r{k}{side} vss {2 * capacitance:.4g}")
            if conductance > 0:
                lines.append(f"Rpb{k}{side} r{k}{side} vss {0.5 / conductance:.4g}")
        lines.append(f"XL{k} r{k}p r{k}n ib_div vdda vss div2load")
    return "\n".join(lines)


BUFFER_TOP = """
* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* one buffer driven differentially near the ring's common mode
Vp inp 0 {vcm:.4g} ac 1
Vn inn 0 {vcm:.4g} ac 1 180
XP inp inn out ib_buf avl avr vdda vddl 0 phbuf
Cs out 0 50f

{{options}}
.control
set num_threads=1
ac lin 1 {freq:.6g} {freq:.6g}
let y = -i(vp)
let g = real(y)
let c = imag(y) / (2 * pi * {freq:.6g})
echo "buffer_g = $&g"
echo "buffer_c = $&c"
.endc
"""


def buffer_load(header, cells, folder, freq=F_OUT):
    """Conductance and capacitance that one phbuf input presents to a ring output.

    The sixteen buffers are most of the ring transient's run time, so the
    ring decks replace them by this admittance at the ring frequency.
    """
    vdd, vddl = supplies(header)
    body = BUFFER_TOP.format(vdd=vdd, vddl=vddl, vcm=vdd - 0.2, freq=freq)
    parent = spice.inline(ROOT / "ip" / "phbuf.spice")
    deck = "\n".join(["* phase buffer input admittance", header, cells, parent, body, ".end"])
    values = spice.figures(run(deck, folder, "buffer", NOISE_OPTIONS))
    if "buffer_g" not in values or not values.get("buffer_c", 0) > 0:
        raise RuntimeError("no phbuf input admittance")
    return values["buffer_g"], values["buffer_c"]


def start_kick():
    """The loop bench's start-up kick along the ring, shaped as its fundamental."""
    lines = []
    for k in range(8):
        amplitude = f"{0.4e-3 * np.sin(np.pi * (k + 0.5) / 8):.4g}"
        lines.append(f"Ist{k} r{k}n r{k}p pwl(0 0 50p {amplitude} 250p {amplitude} 300p 0)")
    return "\n".join(lines)


def frequency_sensitivity(header, cells, band, ring, load, folder):
    """df/dvbn and df/dvbp in Hz/V, from rings on forced bias lines moved one at a time."""
    vdd, vddl = supplies(header)
    stop = SENSE_START + (SENSE_PERIODS + 1) * ring["period"]
    body = SENSE_TOP.format(vdd=vdd, vddl=vddl, bands=band_sources(band, vdd), vbn=ring["vbn"],
                            vbp=ring["vbp"], vbn_moved=ring["vbn"] + SENSE_STEP,
                            vbp_moved=ring["vbp"] + SENSE_STEP, stop=stop, step=MAX_STEP)
    deck = "\n".join(["* ring frequency against the bias lines", header, cells,
                      spice.inline(ROOT / "ip" / "ring.spice"),
                      SENSE_COPY.format(loads=loads(load), start=start_kick()), body, ".end"])
    run(deck, folder, "sense", ".option klu rshunt=1e9 gmin={gmin}")
    data = read_table(Path(folder) / "sense.txt")
    freqs = []
    for copy in range(3):
        rises = measure.crossings(data["time"], data[f"v(s{copy}p)"] - data[f"v(s{copy}n)"], 0.0)
        rises = rises[rises > SENSE_START]
        if len(rises) < 3:
            raise RuntimeError(f"ring copy {copy} in the sensitivity run does not oscillate")
        freqs.append((len(rises) - 1) / (rises[-1] - rises[0]))
    return dict(f0=freqs[0], dfdvbn=(freqs[1] - freqs[0]) / SENSE_STEP,
                dfdvbp=(freqs[2] - freqs[0]) / SENSE_STEP)


# noise of the bias lines as frequency noise
BIAS_TOP = """
* supplies, control voltage and band
Vdd vdda 0 {vdd}
Vc vctrl 0 {vctrl:.5f} ac 1
Vfast fast 0 0
{bands}

* bias, ring bias and the ring on its lines
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias
XB vctrl ib_ring vsw fast vbn vbp vdda 0 ring_bias
XR b0 b0b b1 b1b b2 b2b vbn vbp
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vdda 0 ring

* frequency deviation in Hz, df/dvbn vbn + df/dvbp vbp
Een en 0 vbn 0 {dfdvbn:.6g}
Eep eff en vbp 0 {dfdvbp:.6g}

{{options}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
.endc
"""

# ring_bias devices that belong to the filtered vsw and tail reference line
FILTER_DEVICES = ("xrfs", "xrfi", "xcfs", "xcfi")


def device_path(name):
    """Instance names along a device's path, top first, from an ngspice noise column name."""
    return [part for part in re.split(r"[.:]", name.lower()) if part]


def group_bias(name):
    """Budget line of one device in the bias-line noise run, or None for the ring's own."""
    path = device_path(name)
    if "xbi" in path:
        return "vsw"
    if "xb" in path:
        index = path.index("xb")
        inner = path[index + 1] if index + 1 < len(path) else ""
        return "vsw" if inner in FILTER_DEVICES else "bias"
    return None


def bias_noise(header, cells, band, vctrl, sense, folder):
    """Frequency noise PSD (Hz^2/Hz) of each bias-line budget line, on the sweep's grid."""
    vdd, _ = supplies(header)
    body = BIAS_TOP.format(vdd=vdd, vctrl=vctrl, bands=band_sources(band, vdd),
                           dfdvbn=sense["dfdvbn"], dfdvbp=sense["dfdvbp"],
                           sweep=sweep("lines", "Vc", "eff", 1))
    deck = "\n".join(["* bias line noise", header, cells,
                      spice.inline(ROOT / "ip" / "ring.spice"), body, ".end"])
    run(deck, folder, "lines", NOISE_OPTIONS)
    columns = read_raw(Path(folder) / "lines.raw")
    devices, _ = contributions(columns)
    groups = {"bias": np.zeros_like(columns["frequency"]),
              "vsw": np.zeros_like(columns["frequency"])}
    for name, density in devices.items():
        line = group_bias(name)
        if line is None:
            continue
        if not np.all(np.isfinite(density)):
            raise ValueError(f"non-finite noise from {name} in the bias line run")
        groups[line] += density
    return columns["frequency"], groups


# pump with both sources on
PUMP_TOP = """
* supplies and bias
Vdd vdda 0 {vdd}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* both switches on, as in the overlap, released from park
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vpark park 0 0
XCP up upb dn dnb park ib_cp vpark vctrl vdda 0 cp

* vctrl held at the lock voltage through a noiseless choke, noise read as a current
Vc hold 0 {vctrl:.5f}
Lc hold vctrl 1
Iin 0 vctrl dc 0 ac 1

{{options}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
.endc
"""


def pump_noise(header, cells, vctrl, folder):
    """White level (A^2/Hz) and flicker coefficient of the pump's current into vctrl."""
    vdd, _ = supplies(header)
    body = PUMP_TOP.format(vdd=vdd, vctrl=vctrl, sweep=sweep("pump", "Iin", "vctrl", 1))
    deck = "\n".join(["* pump noise with both sources on", header, cells, body, ".end"])
    run(deck, folder, "pump", NOISE_OPTIONS)
    freq, devices = device_currents(Path(folder) / "pump.raw")
    return split_flicker(freq, np.sum(list(devices.values()), axis=0))


# reference receiver at its threshold
REFERENCE_TOP = """
* supply
Vddl vddl 0 {vddl}

* receiver held at its threshold for the noise
Vin in 0 0 ac 1
XRB in out vddl 0 refbuf
Cpin out 0 {pins}

* receiver driven as in the loop, for the slew
Vref src 0 pulse(0 {vddl} 1n 150p 150p 3.85n 8n)
Rref src ref 50
Cpad ref 0 0.3p
XRB2 ref edge vddl 0 refbuf
Cpin2 edge 0 {pins}

{{options}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0 {vddl} 1m
meas dc trip find v(in) when v(out)={half}
echo "trip = $&trip"
alter vin dc=$&trip
noise v(out) vin dec 10 1meg 100g 1
setplot noise1
set filetype=ascii
write reference.raw
tran 1p 6n 0 1p
wrdata edge.txt v(edge)
.endc
"""

# pfd and lockchk clock pins on the reference line
REFERENCE_PINS = "10f"


def reference_jitter(header, cells, folder):
    """Edge jitter of refbuf, its output noise at threshold over its slew, in seconds."""
    _, vddl = supplies(header)
    body = REFERENCE_TOP.format(vddl=vddl, half=vddl / 2, pins=REFERENCE_PINS)
    deck = "\n".join(["* reference receiver noise", header, cells, body, ".end"])
    run(deck, folder, "reference", NOISE_OPTIONS)
    edge = read_table(Path(folder) / "edge.txt")
    t, v = edge["time"], edge["v(edge)"]

    # slew at the rising threshold crossing, and the 20 to 80 % time
    crossing = measure.crossings(t, v, vddl / 2)[0]
    slope = np.gradient(v, t)
    slew = float(np.interp(crossing, t, slope))
    rise = (measure.crossings(t, v, 0.8 * vddl)[0] - measure.crossings(t, v, 0.2 * vddl)[0])
    if not (slew > 0 and rise > 0):
        raise RuntimeError("no clean rising edge from the reference receiver")

    # Noise slower than the edge moves with the whole output, so the integral starts there.
    columns = read_raw(Path(folder) / "reference.raw")
    freq = columns["frequency"]
    density = columns["onoise_spectrum"] ** 2
    f_start = 1 / (2 * np.pi * rise)
    variance = integrate(freq, density, f_start, freq[-1])
    sigma_v = math.sqrt(variance)
    return dict(sigma_t=sigma_v / slew, sigma_v=sigma_v, slew=slew, rise=rise, f_start=f_start)


# whole estimate
def check_params(params):
    """The fitted values that the estimate reads, checked for sense."""
    if not isinstance(params, dict):
        raise ValueError("params must be a dict")
    for name in ("vdd", "vddl"):
        value = params.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"params[{name!r}] must be a positive number, got {value!r}")
    overlap = params.get("pfd_overlap_s")
    if not isinstance(overlap, (int, float)) or not 0 < overlap < 1 / F_REF:
        raise ValueError(f"pfd_overlap_s must lie inside one reference period, got {overlap!r}")
    return overlap


def estimate(header, cells, params, loop, band, vctrl, folder):
    """Random jitter of the locked output in ps, by source, with the phase noise arrays.

    ngspice has no periodic noise analysis, so this is an estimate from
    simulated sensitivities and .noise at bias points, not a simulation of
    the noise itself.
    """
    started = time.time()
    overlap = check_params(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = temperature(header)
    kt = BOLTZMANN * (temp + 273.15)
    f = OFFSETS

    print("measuring the phbuf input admittance", flush=True)
    load = buffer_load(header, cells, folder)

    print(f"kicking the ring in band {band} at {vctrl:.3f} V", flush=True)
    ring = ring_isf(header, cells, band, vctrl, load, folder)
    h_rms, h_dc = isf_moments(ring["phases"], ring["h"])

    print("device noise of one stage at its bias points", flush=True)
    stage = stage_noise(header, cells, band, ring, folder)

    print("ring frequency against vbn and vbp", flush=True)
    sense = frequency_sensitivity(header, cells, band, ring, load, folder)
    predicted = isf_gain(header, cells, band, ring, folder)

    print("bias line noise", flush=True)
    line_freq, lines = bias_noise(header, cells, band, vctrl, sense, folder)

    print("pump noise with both sources on", flush=True)
    pump_white, pump_flicker = pump_noise(header, cells, vctrl, folder)

    print("reference receiver noise", flush=True)
    reference = reference_jitter(header, cells, folder)

    # frequency noise of the lines, interpolated onto the offsets, as free-running phase
    def on_offsets(density):
        return np.exp(np.interp(np.log(f), np.log(line_freq), np.log(np.maximum(density, 1e-300))))

    # R1's noise voltage as a current into vctrl through C1, and the pump over its on time
    s = 2j * np.pi * f
    r1_current = 4 * kt * loop.r1 * np.abs(s * loop.c1 / (1 + s * loop.r1 * loop.c1)) ** 2
    duty = overlap * F_REF
    free = {
        "ring": ring_psd(f, stage["white"], stage["flicker"], nodes=NODES),
        "bias": on_offsets(lines["bias"]) / f ** 2,
        "vsw": on_offsets(lines["vsw"]) / f ** 2,
        "pump": duty * pump_white + duty ** 2 * pump_flicker / f + r1_current,
        "reference": np.full_like(f, reference_psd(reference["sigma_t"])),
    }
    result = through_loop(free, loop)
    result.update({
        "free_ring_l1mhz_dbc": float(ssb_dbc(ring_psd(1e6, stage["white"], stage["flicker"],
                                                      nodes=NODES))),
        "ring_ghz": 1e-9 / ring["period"],
        "isf_rms": h_rms,
        "isf_dc": h_dc,
        "ring_flicker_corner_mhz": stage["flicker_corner_hz"] / 1e6,
        "dfdvbn_ghz_v": sense["dfdvbn"] / 1e9,
        "dfdvbp_ghz_v": sense["dfdvbp"] / 1e9,
        "isf_dfdvbp_ghz_v": predicted / 1e9,
        "pump_noise_pa_rthz": math.sqrt(pump_white) * 1e12,
        "ref_sigma_fs": reference["sigma_t"] * 1e15,
        "seconds": time.time() - started,
        "free": free,
    })
    return result


def through_loop(free, loop):
    """Output phase PSD of every source through the loop, and the jitter of each and of all.

    free holds the oscillator phase PSD for the ring and the lines (rad^2/Hz),
    the current PSD into vctrl for the pump and R1 (A^2/Hz), and the phase
    PSD at the reference for the reference path, all on OFFSETS.
    """
    f = OFFSETS
    oscillator = np.abs(loop.oscillator_to_output(f)) ** 2
    psd = {
        "ring": free["ring"] * oscillator,
        "bias": free["bias"] * oscillator,
        "vsw": free["vsw"] * oscillator,
        "pump": free["pump"] * np.abs(loop.pump_to_output(f)) ** 2,
        "reference": free["reference"] * np.abs(loop.reference_to_output(f)) ** 2,
    }
    total = sum(psd.values())
    result = {f"rj_{name}_ps": jitter_s(f, psd[name]) * 1e12 for name in SOURCES}
    result["rj_ps"] = jitter_s(f, total) * 1e12
    result.update({"offsets": f, "psd": psd, "total_psd": total, "free_ring_psd": free["ring"]})
    return result


def report(result):
    """The estimate's figures as name = value lines."""
    print("random jitter estimate, 100 kHz to 62.5 MHz, from sensitivities and .noise at bias "
          "points (ngspice has no periodic noise analysis)")
    for name in [f"rj_{source}_ps" for source in SOURCES] + ["rj_ps"]:
        print(f"{name} = {result[name]:.3f}")
    for name in ("free_ring_l1mhz_dbc", "ring_ghz", "ring_flicker_corner_mhz", "dfdvbn_ghz_v",
                 "dfdvbp_ghz_v", "isf_dfdvbp_ghz_v", "pump_noise_pa_rthz", "ref_sigma_fs",
                 "seconds"):
        print(f"{name} = {result[name]:.4g}")


def corner_inputs(corner):
    """Model header and cell netlist, from sign-off or from the kit."""
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    stdcells = spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    seen = set()
    cells = f".include {stdcells}\n" + "".join(spice.inline(cell, seen)
                                              for cell in spice.leaf_cells())
    return spice.header(corner), cells


def load_loop():
    """model/loop.py, whichever directory this is run from."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_equations", ROOT / "model" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    # the loop's dataclasses look their module up by name while it loads
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/work/noise"))
    parser.add_argument("--json", help="write the figures and arrays to this file")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.json"),
                        help="fitted parameters of this corner (default model/params_tt.json)")
    args = parser.parse_args()
    spice.require(args.corner)

    header, cells = corner_inputs(args.corner)
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # loop of the fit at this corner, its detector gain the small-signal pump gain
    equations = load_loop()
    loop, params, band, vctrl = equations.fitted(args.params)
    if params["corner"] != args.corner:
        raise SystemExit(f"{args.params} holds the fit at {params['corner']}, not {args.corner}")
    print(f"loop of {args.params}: R1 {loop.r1 / 1e3:.3f} kohm, C1 {loop.c1 * 1e12:.2f} pF, "
          f"C2 {loop.c2 * 1e12:.3f} pF, pump gain {loop.icp * 1e6:.1f} uA, "
          f"Kvco {loop.kvco / 1e6:.0f} MHz/V", flush=True)
    result = estimate(header, cells, params, loop, band, vctrl, folder)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    report(result)

    # The pump current as the detector gain gives a narrower loop.
    narrow = through_loop(result["free"], equations.Loop(
        icp=0.5 * (params["icp_up"] + params["icp_dn"]), r1=loop.r1, c1=loop.c1, c2=loop.c2,
        kvco=loop.kvco, n=loop.n, sampling_delay=loop.sampling_delay, vbp_pole=loop.vbp_pole))
    print(f"rj_icp_gain_ps = {narrow['rj_ps']:.3f}")

    if args.json:
        arrays = {"offsets_hz": result["offsets"].tolist(),
                  "total": result["total_psd"].tolist(),
                  "free_ring": result["free_ring_psd"].tolist(),
                  **{name: result["psd"][name].tolist() for name in SOURCES}}
        figures = {key: value for key, value in result.items()
                   if isinstance(value, float)}
        fitted = {"params": args.params, "r1": loop.r1, "c1": loop.c1, "c2": loop.c2,
                  "pump_gain": loop.icp, "kvco": loop.kvco, "n": loop.n}
        Path(args.json).write_text(json.dumps({"corner": args.corner, "band": band,
                                               "vctrl": vctrl, "loop": fitted,
                                               "figures": figures, "psd": arrays}, indent=1))


if __name__ == "__main__":
    main()
