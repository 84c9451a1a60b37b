#!/usr/bin/env python3
"""Start-up bench for the bias wait."""

import argparse
import re
import sys
import time as clock_time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import measure, spice  # noqa: E402

RAMP_S = 100e-9
FAST_FALL_S = 2.0e-6
STOP_S = 8.0e-6
BAND = 4

# A 60 ps edge into the level shifter stops the ss run at the fall with the time step
# collapsed in the tail reference diode. A 200 ps edge runs at every corner.
FAST_EDGE_S = 200e-12

TOLERANCE = 0.01
FREQ_TOLERANCE = 0.005

# The final values come from the last stretch of the run, which must itself hold still.
FINAL_WINDOW_S = 200e-9
FINAL_DRIFT = 0.2

# Each sample run restarts the oscillating ring from the state of the held run at one time.
# The frequency wait ends 30 to 140 ns before the slowest node's wait at every corner, so
# three levels and the plateau are enough for its fit.
SAMPLE_S = 12e-9
SAMPLE_WINDOW_S = 6e-9
SAMPLE_LEVELS = (0.04, 0.01, 0.005)
FIT_RESIDUAL = 0.002

# Settled nodes, each by its names in ring_bias as it has changed. A node marked optional is
# judged only where ring_bias has it.
SETTLED = {
    "vsw": (("vsw",), True),
    "vswf": (("xck.xb.refl", "xck.xb.vswf"), True),
    "ibf": (("xck.xb.ibf",), True),
    "fixf": (("xck.xb.fixf",), False),
    "vbn": (("xck.vbn",), True),
    "vbp": (("xck.vbp",), True),
}

# nodes held by the bench's sources, which take no initial condition
DRIVEN = {"time", "vdda", "vddl", "parkl", "upl", "dnl", "band0", "band1", "band2", "fastl",
          "div5"}

KIT_OTHERS = {"rhigh", "rsil", "cap_rfcmim", "npn13g2l", "npn13g2v", "pnpmpa"}

SUPPLIES = """
* supplies from zero, vdda and vddl together
Vdd vdda 0 dc 0 pwl(0 0 {ramp} {vdd})
Vddl vddl 0 dc 0 pwl(0 0 {ramp} {vddl})

* bias and the parked pump, which ties vctrl to vpark
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias
Vpark parkl 0 dc 0 pwl(0 0 {ramp} {vddl})
Vup upl 0 0
Vdn dnl 0 0
XLU upl upo upob vdda vddl 0 lvlshift
XLD dnl dno dnob vdda vddl 0 lvlshift
XLP parkl pk pkb vdda vddl 0 lvlshift
XCP upo upob dno dnob pk ib_cp vpark vctrl vdda 0 cp
XF vctrl 0 lpf

* middle band, the search's first step
Vb0 band0 0 dc 0 pwl(0 0 {ramp} {b0})
Vb1 band1 0 dc 0 pwl(0 0 {ramp} {b1})
Vb2 band2 0 dc 0 pwl(0 0 {ramp} {b2})
XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift

* filter bypass, dropped by the logic through its level shifter
Vfast fastl 0 dc 0 pwl(0 0 {ramp} {vddl} {fall} {vddl} {fall_end} 0)
XLF fastl fast fastb vdda vddl 0 lvlshift

{clock}"""

CLOCK = """
* ring, buffers and divider in mode 1, each phase into a 50 fF sampler
Vdiv5 div5 0 dc 0 pwl(0 0 {ramp} {vddl})
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf div5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb vdda vddl 0 {name}
{samplers}
"""

CORE = """
* ring with its bias, the buffers' front ends and the divider's input load
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf vdda 0 {name}
"""

# The held ring and the divider get offsets so that they resolve as soon as they have
# current. Without them the ring sits on its balanced point for about 1 us at tt, and at ss the
# divider, clocked by a ring that is only partly latched, runs by itself and stops the time
# step. 100 uA on stage 0 keeps at least 60 mV on the divider's clock, so the swing and the
# tail current are read on stage 4.
HOLD_OFFSET = """
* held ring offset
Ihold xck.r0n 0 100u
"""
DIVIDER_OFFSET = """
* divider offset
Ioffm 0 xck.xd2.mp 2u
"""

# A sample run that fails to start is tried again with the next shunt, then from a later
# held point.
LATER_POINT = 2

# A shunt on every node ties the kit's thermal nodes. The 1 Gohm of the other benches draws
# about 8 nA from the filtered swing reference, which then sits 2 mV low once fast falls,
# so the held run tries 1 Tohm first. At ff and -40 C the ramp only runs with 1 Gohm.
# Gear integration stops the trapezoidal ringing of the held ring at ss on 4 ns steps; the
# held run has no oscillator for it to damp.
SHUNTS = (1e12, 1e9)
HELD_CONTROL = """
.option rshunt={shunt:g} method=gear
.save allv
.control
set num_threads=1
set filetype=binary
tran 1n {stop} 0 4n
write held.raw
.endc
"""

SAMPLE_CONTROL = """
.option rshunt={shunt:g}
.save allv
.control
set num_threads=1
set filetype=binary
tran 10p {stop} 0 16p
write {name}.raw
.endc
"""


# settling measurement

def settle_time(time, value, final, tolerance, start=None, hold=None):
    """Time after which value stays within tolerance of final, relative to final.

    The entry is interpolated between the last sample outside the band and the next one.
    A record that is not inside the band for at least hold at its end never settles and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be equal 1-D records of at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not (np.isfinite(final) and final != 0 and tolerance > 0):
        raise ValueError(f"final value {final} or tolerance {tolerance} unusable")
    start = time[0] if start is None else start
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise ValueError(f"fewer than 2 samples after {start:g} s")

    # distance from the band, positive outside
    band = tolerance * abs(final)
    excess = np.abs(value - final) - band
    if excess[-1] > 0:
        raise ValueError(f"still {abs(value[-1] / final - 1):.2%} from the final value at "
                         f"{time[-1]:.4g} s, never settles within {tolerance:.2%}")
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    settled = float(t0 + e0 * (t1 - t0) / (e0 - e1))
    hold = FINAL_WINDOW_S if hold is None else hold
    if time[-1] - settled < hold:
        raise ValueError(f"inside {tolerance:.2%} only for the last {(time[-1] - settled) * 1e9:.0f}"
                         f" ns of the record, under {hold * 1e9:.0f} ns, so it never settles")
    return settled


def final_value(time, value, window, tolerance):
    """Mean over the last window, which must drift by less than a fraction of the tolerance."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= time[-1] - window
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than 2 samples in the final window")
    final = float(np.mean(value[keep]))
    if final == 0 or not np.isfinite(final):
        raise ValueError(f"final value {final} unusable")
    drift = float(np.ptp(value[keep])) / abs(final)
    if drift > FINAL_DRIFT * tolerance:
        raise ValueError(f"moves by {drift:.3%} over the last {window * 1e9:.0f} ns, "
                         "so the run ends before it settles")
    return final


# netlists

def read_raw(path):
    """Vectors of an ngspice binary raw file (one real plot) by lower-case node name."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    cut = data.find(marker)
    if cut < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:cut].decode("latin-1").splitlines()
    fields, names = {}, []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            count = int(fields["no. variables"])
            names = [entry.split()[1].lower() for entry in header[number + 1:number + 1 + count]]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if not names or "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: no real vectors")
    points = int(fields["no. points"])
    table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=cut + len(marker))
    table = table.reshape(points, len(names))
    result = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        result[name] = table[:, column]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return result


def kit_devices(netlist_text):
    """Every kit device of a netlist as (instance, cell, flat nodes), named as ngspice names them."""
    definitions, top, stack = {}, [], []
    control = False
    for tokens in measure._statements(netlist_text, True):
        head = tokens[0]
        if control:
            control = head != ".endc"
        elif head == ".control":
            control = True
        elif head == ".end":
            break
        elif head == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            stack.append((tokens[1], ports, []))
        elif head == ".ends":
            name, ports, body = stack.pop()
            definitions[name] = (ports, body)
        elif head.startswith("x"):
            (stack[-1][2] if stack else top).append(tokens)
    found = []

    def expand(instances, prefix, nets):
        for tokens in instances:
            words = [t for t in tokens if t != "params:"]
            first = next((i for i, t in enumerate(words) if "=" in t), len(words))
            name, nodes, cell = words[0], words[1:first - 1], words[first - 1]
            nodes = ["0" if node in measure.GROUND else nets.get(node, prefix + node)
                     for node in nodes]
            if cell in definitions and cell != "npn13g2":
                ports, body = definitions[cell]
                if len(ports) != len(nodes):
                    raise ValueError(f"{prefix + name}: {len(nodes)} nodes, {cell} has {len(ports)}")
                expand(body, prefix + name + ".", dict(zip(ports, nodes)))
            elif (cell in measure.KIT_NODES or cell in KIT_OTHERS
                  or cell.startswith(measure.KIT_PREFIXES)):
                found.append((prefix + name, cell, nodes))
            else:
                raise ValueError(f"{prefix + name}: subckt {cell} is not defined")

    expand(top, "", {})
    return found


def stress(data, devices):
    """Largest npn13G2 collector-emitter and sg13_lv terminal voltages, with their devices."""
    def wave(node):
        if node == "0":
            return np.zeros_like(data["time"])
        if node not in data:
            raise KeyError(f"node {node} was not saved")
        return data[node]

    npn = [(name, nodes) for name, cell, nodes in devices if cell == "npn13g2"]
    low = [(name, nodes) for name, cell, nodes in devices if cell.startswith("sg13_lv_")]
    if not npn or not low:
        raise ValueError(f"{len(npn)} npn13G2 and {len(low)} sg13_lv devices found")
    time = data["time"]
    vce = (-np.inf, "")
    for name, nodes in npn:
        difference = wave(nodes[0]) - wave(nodes[2])
        index = int(np.argmax(difference))
        vce = max(vce, (float(difference[index]), f"{name} at {time[index] * 1e9:.1f} ns"))
    lv = (0.0, "")
    for name, nodes in low:
        waves = np.array([wave(node) for node in nodes])
        spread = waves.max(axis=0) - waves.min(axis=0)
        index = int(np.argmax(spread))
        lv = max(lv, (float(spread[index]), f"{name} at {time[index] * 1e9:.1f} ns"))
    return vce, lv


def held_ring():
    """The ring closed without its crossing, so that it latches instead of running."""
    ring = (ROOT / "ip" / "ring.spice").read_text()
    crossing = re.compile(r"^X0 ph7n ph7p ", re.M)
    if len(crossing.findall(ring)) != 1:
        raise RuntimeError("ip/ring.spice no longer has the crossing at X0 ph7n ph7p")
    ring = crossing.sub("X0 ph7p ph7n ", ring)
    return re.sub(r"^(\.subckt|\.ends) ring\b", r"\1 ring_held", ring, flags=re.M)


def held_parents():
    """The clock with the held ring."""
    ring = held_ring()
    clock = (ROOT / "ip" / "clock.spice").read_text()
    clock = re.sub(r"^\.include ring\.spice\s*$", "", clock, flags=re.M)
    buffer = (ROOT / "ip" / "phbuf.spice").read_text()
    clock = re.sub(r"^\.include phbuf\.spice\s*$", lambda _: buffer, clock, flags=re.M)
    parts = [(r"^(\.subckt|\.ends) clock\b", r"\1 clock_held"), (r" ring$", " ring_held")]
    for pattern, replacement in parts:
        clock, count = re.subn(pattern, replacement, clock, flags=re.M)
        if count == 0:
            raise RuntimeError(f"ip/clock.spice no longer matches {pattern!r}")
    return ring + clock


def core_parents(held):
    """The ring with its bias, the buffers' CML front ends and div2load in place of div2.

    The wait is read on the ring and its bias, and the buffers' output stages and the divider
    chain cost most of the clock's time, so a bench that reads only the wait runs this part
    of the oscillator.
    """
    core = (ROOT / "ip" / "oscillator.spice").read_text()
    name = "core_held" if held else "core"
    parts = [(r"^\.include ring\.spice\s*$", ""),
             (r"^\.subckt oscillator vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf "
              r"div5\s*\n\+ fb vdda vddl vss\s*$",
              f".subckt {name} vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf vdda vss"),
             (r"^\.ends oscillator\b", f".ends {name}"),
             (r"^XD2 r0p r0n q2p q2n ib_div vdda vss div2\s*$",
              "XL0 r0p r0n ib_div vdda vss div2load"),
             (r"^XC q2p q2n ck ib_div vdda vddl vss cml2cmos\s*$", ""),
             (r"^XD45 ck div5 fb vddl vss div45\s*$", "")]
    if held:
        parts.append((r" vdda vss ring\s*$", " vdda vss ring_held"))
    for pattern, replacement in parts:
        core, count = re.subn(pattern, replacement, core, flags=re.M)
        if count != 1:
            raise RuntimeError(f"ip/oscillator.spice no longer matches {pattern!r}")
    return (held_ring() if held else spice.inline(ROOT / "ip" / "ring.spice")) + core


def supplies(vdd, vddl, fall, clock, band=BAND):
    bits = {f"b{i}": f"{vddl * ((band >> i) & 1):.4g}" for i in range(3)}
    samplers = "\n".join(f"Cs{k} ph{k} 0 50f" for k in range(measure.PHASES))
    part = (CORE if clock.startswith("core") else CLOCK).format(
        ramp=f"{RAMP_S:.4g}", vddl=f"{vddl:.4g}", name=clock, samplers=samplers)
    return SUPPLIES.format(ramp=f"{RAMP_S:.4g}", vdd=f"{vdd:.4g}", vddl=f"{vddl:.4g}",
                           fall=f"{fall:.6g}", fall_end=f"{fall + FAST_EDGE_S:.6g}", clock=part,
                           **bits)


def held_deck(header, cells, vdd, vddl, fall, stop, shunt, core=False):
    if core:
        body = supplies(vdd, vddl, fall, "core_held") + HOLD_OFFSET
        parents = core_parents(True)
    else:
        body = supplies(vdd, vddl, fall, "clock_held") + HOLD_OFFSET + DIVIDER_OFFSET
        parents = held_parents()
    return "\n".join(["* start-up, ring held", header, cells, parents, body,
                      HELD_CONTROL.format(stop=f"{stop:.6g}", shunt=shunt), ".end"]) + "\n"


def sample_deck(header, cells, vdd, vddl, fast_high, state, name, shunt, core=False):
    """The running clock, or its core, from a held state, every source at its value then."""
    body = supplies(vdd, vddl, 1.0 if fast_high else 0.0, "core" if core else "clock")
    body = re.sub(r"dc 0 pwl\(0 0 [^ ]+ ([^ )]+)[^)]*\)", r"\1", body)
    if not fast_high:
        high = f"Vfast fastl 0 {vddl:.4g}\n"
        if high not in body:
            raise RuntimeError("no fast source to drop in the sample run")
        body = body.replace(high, "Vfast fastl 0 0\n")
    if "pwl(" in body:
        raise RuntimeError("a source of the sample run still ramps")

    # Set every node to its held value. The crossing then flips stage 0, which starts the
    # ring at full swing.
    conditions = [f".ic v({node})={value:.6g}" for node, value in state.items()]
    parents = core_parents(False) if core else spice.inline(ROOT / "ip" / "clock.spice")
    control = SAMPLE_CONTROL.format(stop=f"{SAMPLE_S:.6g}", name=name, shunt=shunt)
    return "\n".join([f"* start-up sample {name}", header, cells, parents, body,
                      "\n".join(conditions), control, ".end"]) + "\n"


def node_state(data, index):
    return {node: float(wave[index]) for node, wave in data.items()
            if node not in DRIVEN and re.match(r"^[a-z][\w.]*$", node)}


def ring_figures(data):
    """Frequency and single-ended swing of stage 0 over the end of a sample run."""
    time = data["time"]
    keep = time >= time[-1] - SAMPLE_WINDOW_S
    diff = data["xck.r0p"] - data["xck.r0n"]
    edges = np.sort(np.concatenate([measure.crossings(time[keep], diff[keep], 0.0, rising)
                                    for rising in (True, False)]))
    if len(edges) < 6:
        raise ValueError(f"{len(edges)} ring crossings in the sample window; the ring is not running")
    halves = np.diff(edges)
    if np.ptp(halves) > 0.1 * np.median(halves):
        raise ValueError("uneven ring half periods in the sample window")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0]) / 2
    swing = float(np.ptp(diff[keep])) / 2
    return frequency, swing


# bench

def keep_failed(folder, name, tag):
    """Move a failed run's deck and log aside, so that its retry keeps them."""
    for suffix in ("sp", "log"):
        path = Path(folder) / f"{name}.{suffix}"
        if path.exists():
            path.replace(Path(folder) / f"{name}.{tag}.{suffix}")


def bias_wait(header, cells, vdd, vddl, folder, fall=FAST_FALL_S, stop=STOP_S, log=print,
              through_fall=True, core=False):
    """Bias wait, settling after fast falls and start-up stress, from a supply ramp.

    Without through_fall the held run ends where fast would fall, and only the wait, the
    frequency fit and the stress up to then are read. With core every run holds the ring, its
    bias and the buffers' front ends in place of the whole clock, so the stress covers only
    those.
    """
    folder = Path(folder)
    if not through_fall:
        stop = fall
        if not RAMP_S + 4 * FINAL_WINDOW_S < fall:
            raise ValueError(f"the held run must outlast the ramp by {4 * FINAL_WINDOW_S:g} s")
    elif not RAMP_S < fall < stop - 4 * FINAL_WINDOW_S:
        raise ValueError(f"fast must fall between the ramp and the final window, not at {fall:g} s")

    # held run
    if through_fall:
        log(f"held run: ramp {RAMP_S * 1e9:.0f} ns, fast falls at {fall * 1e9:.0f} ns, "
            f"{stop * 1e9:.0f} ns in all")
    else:
        log(f"held run: ramp {RAMP_S * 1e9:.0f} ns, {stop * 1e9:.0f} ns in all with fast high")
    for shunt in SHUNTS:
        deck = held_deck(header, cells, vdd, vddl, fall, stop, shunt, core)
        try:
            spice.run(deck, folder, "held")
            break
        except RuntimeError:
            if shunt == SHUNTS[-1]:
                raise
            keep_failed(folder, "held", f"shunt{shunt:g}")
            log(f"held run failed with {shunt:g} ohm node shunts; trying the next, its log "
                f"kept as held.shunt{shunt:g}.log")
    held = read_raw(folder / "held.raw")
    time = held["time"]
    devices = kit_devices(deck)
    vce, lv = stress(held, devices)

    # Stage 4 is latched, so its differential output is the whole swing and its emitter
    # resistor carries the tail current. The stage delay goes as the load, swing over current.
    waves = {}
    for name, (nodes, required) in SETTLED.items():
        found = [node for node in nodes if node in held]
        if found:
            waves[name] = held[found[0]]
        elif required:
            raise KeyError(f"none of {', '.join(nodes)} in the held run")
    waves["swing"] = np.abs(held["xck.r4p"] - held["xck.r4n"])
    held_current = np.maximum(held["xck.xr.x4.em"], 1e-3)
    proxy = held_current / np.maximum(waves["swing"], 1e-3)

    # Settle with fast high against the plateau just before the fall, which is all the wait
    # can cover, and after the fall against the end of the run.
    before = time <= fall
    after = time >= fall
    plateau = {name: final_value(time[before], wave[before], FINAL_WINDOW_S, TOLERANCE)
               for name, wave in waves.items()}
    finals = {name: final_value(time, wave, FINAL_WINDOW_S, TOLERANCE)
              for name, wave in waves.items()}
    proxy_plateau = final_value(time[before], proxy[before], FINAL_WINDOW_S, FREQ_TOLERANCE)
    result = {}
    for name, wave in waves.items():
        result[f"{name}_final"] = finals[name]
        result[f"{name}_wait_s"] = settle_time(time[before], wave[before], plateau[name],
                                               TOLERANCE)
        if through_fall:
            result[f"{name}_fast_shift_pct"] = 100 * (finals[name] / plateau[name] - 1)
            result[f"{name}_fast_settle_s"] = max(0.0, settle_time(
                time[after], wave[after], finals[name], TOLERANCE) - fall)

    # sample times where the frequency proxy last leaves each level, then the plateau and the end
    times = []
    for level in SAMPLE_LEVELS:
        outside = np.flatnonzero(before & (np.abs(proxy / proxy_plateau - 1) > level))
        if outside.size:
            times.append(time[min(outside[-1] + 1, len(time) - 1)])
    times += [fall - 2 * SAMPLE_S] + ([stop - SAMPLE_S] if through_fall else [])
    times = sorted({round(float(t), 12) for t in times if RAMP_S < t <= stop - SAMPLE_S})

    # sample runs
    samples = []
    done = set()
    for number, at in enumerate(times):
        index = int(np.searchsorted(time, at))
        if index in done:
            continue
        name = f"sample{number}"
        tries = [(index, value) for value in SHUNTS if value <= shunt]
        tries.append((min(index + LATER_POINT, len(time) - 1), SHUNTS[-1]))
        for attempt, (index, sample_shunt) in enumerate(tries):
            log(f"{name}: running ring from the held state at {time[index] * 1e9:.1f} ns, "
                f"{sample_shunt:g} ohm shunts")
            text = sample_deck(header, cells, vdd, vddl, time[index] < fall,
                               node_state(held, index), name, sample_shunt, core)
            try:
                spice.run(text, folder, name)
                break
            except RuntimeError:
                if attempt == len(tries) - 1:
                    raise
                keep_failed(folder, name, f"try{attempt}")
                log(f"{name}: failed to start, its log kept as {name}.try{attempt}.log")
        done.add(index)
        data = read_raw(folder / f"{name}.raw")
        frequency, swing = ring_figures(data)
        sample_vce, sample_lv = stress(data, kit_devices(text))
        vce = max(vce, (sample_vce[0], f"{sample_vce[1]} into {name}"))
        lv = max(lv, (sample_lv[0], f"{sample_lv[1]} into {name}"))
        samples.append((time[index], held_current[index], waves["swing"][index], frequency,
                        swing))
        log(f"{name}: {frequency / 1e9:.5f} GHz, swing {swing * 1e3:.1f} mV")

    # frequency against tail current and swing, f = a I^b swing^c, checked at every sample
    at, current, swing, f, ring_swing = (np.array(column) for column in zip(*samples))
    if len(f) < 4:
        raise ValueError(f"{len(f)} frequency samples, at least 4 needed for the fit")
    terms = np.column_stack([np.ones_like(f), np.log(current), np.log(swing)])
    weights, *_ = np.linalg.lstsq(terms, np.log(f), rcond=None)
    residual = float(np.max(np.abs(np.exp(terms @ weights) / f - 1)))
    if residual > FIT_RESIDUAL:
        raise ValueError(f"frequency departs from its fit by {residual:.3%} at a sample")
    frequency = np.exp(weights[0] + weights[1] * np.log(held_current)
                       + weights[2] * np.log(np.maximum(waves["swing"], 1e-3)))
    freq_plateau = float(f[at < fall][-1])
    freq_final = float(f[-1])
    result["freq_final"] = freq_final
    result["freq_current_exponent"] = float(weights[1])
    result["freq_swing_exponent"] = float(weights[2])
    result["freq_fit_residual"] = residual
    result["freq_wait_s"] = settle_time(time[before], frequency[before], freq_plateau,
                                        FREQ_TOLERANCE)
    if through_fall:
        result["freq_fast_shift_pct"] = 100 * (freq_final / freq_plateau - 1)
        result["freq_fast_settle_s"] = max(0.0, settle_time(
            time[after], frequency[after], freq_final, FREQ_TOLERANCE) - fall)
    result["ring_swing_final"] = float(ring_swing[-1])

    # slowest of all
    names = list(waves) + ["freq"]
    result["bias_wait_s"] = max(result[f"{name}_wait_s"] for name in names)
    if through_fall:
        result["fast_settle_s"] = max(result[f"{name}_fast_settle_s"] for name in names)
    result["held_shunt_ohm"] = shunt
    result["fast_fall_s"] = fall
    result["vce_max_v"], result["vce_max_device"] = vce
    result["lv_max_v"], result["lv_max_device"] = lv
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--work", default="build/work/startup")
    parser.add_argument("--fall-us", type=float, default=FAST_FALL_S * 1e6)
    parser.add_argument("--stop-us", type=float, default=STOP_S * 1e6)
    args = parser.parse_args()
    spice.require(args.corner)
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # corner models and the leaf cells with the kit's standard cells
    corner = spice.corners()[args.corner]
    header = spice.header(args.corner, args.temp)
    stdcells = (spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
                / "sg13g2_stdcell.spice")
    seen = set()
    cells = f".include {stdcells}\n" + "".join(spice.inline(cell, seen)
                                                for cell in spice.leaf_cells())
    temp = corner["temp"] if args.temp is None else args.temp
    print(f"start-up at {args.corner}, {temp:g} C, {corner['vdd']} V and "
          f"{corner['params']['vddl']} V", flush=True)

    began = clock_time.time()
    result = bias_wait(header, cells, float(corner["vdd"]), float(corner["params"]["vddl"]),
                       folder, args.fall_us * 1e-6, args.stop_us * 1e-6,
                       log=lambda text: print(text, flush=True))
    for name, value in result.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    print(f"run_s = {clock_time.time() - began:.0f}")


if __name__ == "__main__":
    main()
