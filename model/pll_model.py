#!/usr/bin/env python3
"""Fitted loop model in ngspice."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import measure  # noqa: E402

BUILD = ROOT / "build" / "model"
RING_SOURCE = ROOT / "model" / "ring.va"
COSIM_SOURCE = ROOT / "model" / "logic_cosim.sv"
RTL = ROOT / "rtl"

F_REF = 125e6
T_REF = 1 / F_REF

# The ring bounds its own step to a fiftieth of its cycle; this only caps a stopped ring
MAX_STEP = 50e-12

CHECK_TAPS = 8

# Pump compliance: the cascoded sources leave the window about 0.4 V from either rail
VCTRL_LOW = 0.4
VCTRL_HIGH = 2.1
CLAMP_OHM = 100
EDGE_S = 1e-12
RESET_RELEASE_S = 20e-9
COLD_STOP_S = 7.5e-6
RELOCK_STOP_S = 5e-6
MODE_CHANGE_S = 6.2e-6

DIN = ["clk_ref", "clk_fb", "late", "rst_n", "mode", "reg_we"] + \
    [f"reg_addr{k}" for k in range(4)] + [f"reg_wdata{k}" for k in range(8)]
DOUT = ["lock", "band0", "band1", "band2", "park", "fast", "div5"] + \
    [f"reg_rdata{k}" for k in range(8)]
STIMULI = ["ref", "rst_n", "mode", "reg_we"] + DIN[6:]
REQUIRED = ["bands", "vbp_pole_hz", "icp_up", "icp_dn", "pump_gain", "r1", "c1", "c2", "vpark",
            "ref_delay_s", "fb_delay_s", "pfd_overlap_s", "pump_gain_span_s", "lock_window_s",
            "park_ohm", "bias_wait_s"]

# The step response runs no logic and puts its reference edges at the detector itself
STEP_REQUIRED = [key for key in REQUIRED
                 if key not in ("ref_delay_s", "bias_wait_s", "lock_window_s", "park_ohm")]

# The step response never parks and never reads late, so a parameter set without the park
# resistance or the lock window runs it with these, which cannot act there.
STEP_FILLERS = {"lock_window_s": 0.8e-9, "park_ohm": 1e3}


def newer(target, sources):
    """True when target exists and no source is newer."""
    return target.exists() and all(target.stat().st_mtime >= s.stat().st_mtime for s in sources)


def build(command, target, sources):
    """Run a compiler into build/model/ when its output is missing or stale.

    command ends with the output file. It is written under a name of this process and then
    renamed, so runs that share build/model/ never load a half-written file.
    """
    BUILD.mkdir(parents=True, exist_ok=True)
    if newer(target, sources):
        return target
    print(f"building {target.name}", flush=True)
    partial = target.with_name(f"{target.stem}.{os.getpid()}{target.suffix}")
    result = subprocess.run(command + [str(partial)], capture_output=True, text=True)
    if result.returncode != 0 or not partial.exists():
        raise RuntimeError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    os.replace(partial, target)
    return target


def ring_osdi():
    target = BUILD / "ring.osdi"
    return build(["openvaf", str(RING_SOURCE), "-o"], target, [RING_SOURCE])


def logic_sources():
    """The co-simulation wrapper and the logic it instantiates."""
    sources = [COSIM_SOURCE] + sorted(RTL.glob("*.sv"))
    missing = [str(s) for s in sources if not s.exists()]
    if missing or len(sources) < 2:
        raise RuntimeError(f"logic sources missing: {', '.join(missing) or 'rtl/*.sv'}")
    return sources


def logic_library():
    """The logic verilated into a shared library for d_cosim.

    d_cosim calls a Verilator library in the simulator's own thread, while Icarus hands over
    to a thread of its own at every time point, which cost a logic case 26 s of CPU against
    15 s. vlnggen names its output after a .v source; these are .sv, so it writes ".so".
    """
    sources = logic_sources()
    target = BUILD / "logic_cosim.so"
    BUILD.mkdir(parents=True, exist_ok=True)
    if newer(target, sources):
        return target
    print(f"building {target.name}", flush=True)
    work = BUILD / f"verilate.{os.getpid()}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    result = subprocess.run(["ngspice", "-b", "vlnggen"] + [str(s) for s in sources], cwd=work,
                            capture_output=True, text=True)
    built = work / ".so"
    if result.returncode != 0 or not built.exists() or "%Error" in result.stdout + result.stderr:
        raise RuntimeError(f"vlnggen failed:\n{result.stdout}{result.stderr}")
    os.replace(built, target)
    shutil.rmtree(work, ignore_errors=True)
    return target


def load(path):
    """Fitted parameters from a JSON file, checked for every field the deck uses."""
    params = json.loads(Path(path).read_text())
    check(params)
    return params


def check(params, required=REQUIRED):
    missing = [key for key in required if key not in params]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    if len(params["bands"]) != 8:
        raise ValueError(f"{len(params['bands'])} bands, 8 needed")
    for code, band in enumerate(params["bands"]):
        vctrl, freq = np.asarray(band["vctrl"], float), np.asarray(band["freq"], float)
        if len(vctrl) < 3 or len(vctrl) != len(freq):
            raise ValueError(f"band {code} needs at least 3 matched points")
        if np.any(np.diff(vctrl) <= 0) or np.any(freq <= 0):
            raise ValueError(f"band {code} is not a rising vctrl table of positive frequencies")
    for key in ["vbp_pole_hz", "icp_up", "icp_dn", "pump_gain", "r1", "c1", "c2"]:
        if not params[key] > 0:
            raise ValueError(f"{key} = {params[key]} is not positive")
    for key in ("pump_gain_span_s", "lock_window_s", "park_ohm"):
        if key in params and not params[key] > 0:
            raise ValueError(f"{key} = {params[key]} is not positive")
    if params["pfd_overlap_s"] < 2 * EDGE_S:
        raise ValueError(f"pfd_overlap_s = {params['pfd_overlap_s']} is too short")
    if params["fb_delay_s"] < 4 * EDGE_S:
        raise ValueError(f"fb_delay_s = {params['fb_delay_s']} is too short")


def band_frequency(params, band, vctrl):
    """Open-ring frequency from the fitted table, extrapolated linearly as the deck does."""
    table = params["bands"][band]
    v, f = np.asarray(table["vctrl"], float), np.asarray(table["freq"], float)
    if vctrl < v[0]:
        return f[0] + (vctrl - v[0]) * (f[1] - f[0]) / (v[1] - v[0])
    if vctrl > v[-1]:
        return f[-1] + (vctrl - v[-1]) * (f[-1] - f[-2]) / (v[-1] - v[-2])
    return float(np.interp(vctrl, v, f))


def analog(params, vctrl):
    """Filter, vbp pole, band table and ring, around the control node."""
    terms = []
    for code, band in enumerate(params["bands"]):
        points = ", ".join(f"{v:.6g}, {f / 1e9:.6g}" for v, f in zip(band["vctrl"], band["freq"]))
        terms.append(f"+ + max(0, 1 - abs(v(code) - {code})) * pwl(v(vbp), {points})")
    pole_c = 1 / (2 * np.pi * 1e3 * params["vbp_pole_hz"])
    extra = params["pump_gain"] - 0.5 * (params["icp_up"] + params["icp_dn"])
    return f"""
* filter
R1 vctrl mid {params['r1']:.6g}
C1 mid 0 {params['c1']:.6g}
C2 vctrl 0 {params['c2']:.6g}

* pump, parked on vpark through the follower
Vpark vpark 0 {params['vpark']:.6g}
Bpump 0 vctrl i=(1 - v(parked)) * ({params['icp_up']:.6g} * v(upa) - {params['icp_dn']:.6g} * v(dna)
+ + {extra:.6g} * (v(upea) - v(dnea)))
Bpark vctrl vpark i=v(parked) * v(vctrl, vpark) / {params['park_ohm']:.6g}
Bclamp vctrl 0 i=(max(v(vctrl) - {VCTRL_HIGH:g}, 0) + min(v(vctrl) - {VCTRL_LOW:g}, 0)) / {CLAMP_OHM:g}

* vbp loop pole
Bsense sense 0 v=v(vctrl)
Rpole sense vbp 1k
Cpole vbp 0 {pole_c:.6g}

* band table, GHz against vbp
Bcode code 0 v=v(b0a) + 2 * v(b1a) + 4 * v(b2a)
Bfreq freq 0 v=max(0.05, 0
{chr(10).join(terms)})

* ring
Nring freq s0 s1 s2 s3 s4 s5 s6 s7 ringmod
.model ringmod pirlane_ring

.ic v(vctrl)={vctrl:.6g} v(mid)={vctrl:.6g} v(vbp)={vctrl:.6g} v(sense)={vctrl:.6g}
"""


def digital(params):
    """Detector, lock checker and dividers, on XSPICE gates with the fitted delays."""
    overlap = params["pfd_overlap_s"]
    fb_delay = params["fb_delay_s"] - 3 * EDGE_S
    span = params["pump_gain_span_s"]
    window = params["lock_window_s"]
    return f"""
* ring edge into the divide by 2, then by 4 or 5
Aring [s0] [ck] sense
Ahalf halfn ck NULL NULL half halfn flop
Anor [qb qc] da nor
Aand [qb div5] dc and
Aa da half NULL NULL qa NULL flop
Ab qa half NULL NULL qb NULL flop
Ac dc half NULL NULL qc NULL flop
Afb qb fb fbdelay

* detector, its reset delay set to the fitted overlap
Aone one tie
Aup one ref NULL reset up NULL flop
Adn one fb NULL reset dn NULL flop
Areset [up dn] reset overlap

* pump gain over the first part of a lone pulse
Aupo [up ~dn] upo and
Adno [dn ~up] dno and
Aupd upo upd span
Adnd dno dnd span
Aupe [upo ~upd] upe and
Adne [dno ~dnd] dne and

* late check, up XOR dn sampled after the earlier edge
Aany [up dn] any or
Amis [up dn] mismatch xor
{check_chain()}
Alate mismatch sample NULL NULL late NULL flop

* analog views
Adac [up dn upe dne park band0 band1 band2] [upa dna upea dnea parked b0a b1a b2a] dac

.model sense adc_bridge(in_low=0 in_high=0 rise_delay={EDGE_S:g} fall_delay={EDGE_S:g})
.model flop d_dff(clk_delay={EDGE_S:g} set_delay={EDGE_S:g} reset_delay={EDGE_S:g}
+ rise_delay={EDGE_S:g} fall_delay={EDGE_S:g})
.model tie d_pullup(load=1f)
.model nor d_nor(rise_delay={EDGE_S:g} fall_delay={EDGE_S:g})
.model and d_and(rise_delay={EDGE_S:g} fall_delay={EDGE_S:g})
.model or d_or(rise_delay={EDGE_S:g} fall_delay={EDGE_S:g})
.model xor d_xor(rise_delay={EDGE_S:g} fall_delay={EDGE_S:g})
.model overlap d_and(rise_delay={overlap - EDGE_S:.6g} fall_delay={EDGE_S:g})
.model fbdelay d_buffer(rise_delay={fb_delay:.6g} fall_delay={fb_delay:.6g})
.model span d_buffer(rise_delay={max(span, EDGE_S):.6g} fall_delay={EDGE_S:g})
.model check d_buffer(rise_delay={window / CHECK_TAPS:.6g} fall_delay={window / CHECK_TAPS:.6g})
.model dac dac_bridge(out_low=0 out_high=1 t_rise={EDGE_S:g} t_fall={EDGE_S:g})
"""


def check_chain():
    """Delay line from the earlier edge to the late sample.

    One buffer of the whole delay would swallow the short overlap pulses of a locked loop,
    because XSPICE delays are inertial, so the line is split into taps shorter than any pulse.
    """
    nodes = ["any"] + [f"wait{k}" for k in range(1, CHECK_TAPS)] + ["sample"]
    return "\n".join(f"Await{k} {a} {b} check" for k, (a, b) in enumerate(zip(nodes, nodes[1:])))


def logic_block(folder):
    """The logic through d_cosim, its library copied beside the deck.

    ngspice lowers the case of model strings, so the library is named by a lower-case relative
    path. d_cosim takes vector bits most significant first.
    """
    (Path(folder) / "logic_cosim.so").write_bytes(logic_library().read_bytes())
    inputs = ["ref", "fb", "late", "rst_n", "mode", "reg_we"] + DIN[6:]
    outputs = DOUT
    return f"""
* logic
Alogic [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] logic
.model logic d_cosim simulation="./logic_cosim.so" delay={EDGE_S:g}
"""


def stimulus_file(path, columns, stop):
    """d_source file from {name: [(time, level), ...]}, one column a name in dict order.

    Every name starts low, and of two changes at the same time the later one in its list wins.
    """
    names = list(columns)
    changes = {name: sorted(columns[name], key=lambda change: change[0]) for name in names}
    times = sorted({t for name in names for t, _ in changes[name] if t < stop} | {0.0})
    state = {name: 0 for name in names}
    cursor = {name: 0 for name in names}
    lines = []
    for when in times:
        for name in names:
            while cursor[name] < len(changes[name]) and changes[name][cursor[name]][0] <= when:
                state[name] = changes[name][cursor[name]][1]
                cursor[name] += 1
        lines.append(f"{when:.12e} " + " ".join(f"{state[n]}s" for n in names))
    Path(path).write_text("\n".join(lines) + "\n")


def reference_edges(segments, stop, delay):
    """Rising and falling edge times at the detector from (start, frequency or None) segments."""
    segments = sorted(segments)
    changes = []
    for index, (start, freq) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else stop
        if freq is None:
            continue
        if not freq > 0:
            raise ValueError(f"reference frequency {freq} is not positive")
        period = 1 / freq
        count = int(np.floor((end - start) / period))
        for k in range(count):
            rise = start + k * period + delay
            changes += [(rise, 1), (rise + 0.5 * period, 0)]
    return changes


def deck(params, body, control, title):
    """A whole deck around body and the commands of its control block, titled with the corner.

    xtrtol=1000 turns off the truncation-error control that ngspice tightens for XSPICE
    devices, because a rejected step after the logic has run ends in a time reversal in
    Icarus. The ring bounds the step instead.
    """
    corner = params.get("corner")
    lines = [f"{title}, {corner}" if corner else title, body,
             ".options method=trap xtrtol=1000", ".control", "set num_threads=1",
             f"pre_osdi {ring_osdi()}", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fatal(line):
    """A log line that spoils the run. Gmin stepping that fails before source stepping
    succeeds is only a warning."""
    if re.search(r"aborted|timestep too small|error|fatal|reversal|behind vtime", line, re.I):
        return True
    return "failed" in line.lower() and not line.startswith("Warning")


def run(text, folder, name):
    """Run one deck and return its output; any failure raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or any(fatal(line) for line in output.splitlines()):
        raise RuntimeError(f"ngspice failed in {folder}; see {name}.log")
    return output, time.monotonic() - started


def read_events(path):
    """Digital events written by eprint: {node: (times, levels)} with levels 0, 1 or -1."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Time or Step")
    except ValueError as error:
        raise RuntimeError(f"no event table in {path}") from error
    names = []
    index = start + 1
    while index < len(lines) and lines[index].strip():
        names.append(lines[index].strip())
        index += 1
    rows = []
    for line in lines[index:]:
        fields = line.split()
        if len(fields) == len(names) + 1 and re.match(r"^[-+\d.eE]+$", fields[0]):
            rows.append(fields)
        elif rows and line.startswith("****"):
            break
    if not names or not rows:
        raise RuntimeError(f"empty event table in {path}")
    level = {"0": 0, "1": 1}
    result = {}
    times = np.array([float(r[0]) for r in rows])
    for column, name in enumerate(names, start=1):
        values = np.array([level.get(r[column][0], -1) for r in rows])
        keep = np.concatenate([[True], values[1:] != values[:-1]])
        result[name] = (times[keep], values[keep])
    return result


def rising(events, name):
    times, values = events[name]
    previous = np.concatenate([[0], values[:-1]])
    return times[(values == 1) & (previous != 1)]


def level_at(events, name, when):
    """Level of a node just before each time in when."""
    times, values = events[name]
    index = np.searchsorted(times, when, side="left") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], -1)


def first_feedback_edge(params, band, vctrl, folder):
    """First feedback edge with the reference held low, from the same start as the loop runs."""
    stop = 40e-9
    stimulus_file(Path(folder) / "probe.txt", fixed_columns(band, []), stop)
    body = analog(params, vctrl) + digital(params) + fixed_sources("probe.txt")
    control = f"tran {EDGE_S:g} {stop:g} 0 {MAX_STEP:g}\neprint fb > probe_events.txt"
    run(deck(params, body, control, "* loop model probe"), folder, "probe")
    edges = rising(read_events(Path(folder) / "probe_events.txt"), "fb")
    if len(edges) == 0:
        raise RuntimeError("no feedback edge in the probe run")
    return edges[0]


def fixed_columns(band, ref_changes):
    """Stimulus with a fixed band, the pump released and mode 1."""
    return {"ref": ref_changes, "band0": [(0.0, band & 1)], "band1": [(0.0, (band >> 1) & 1)],
            "band2": [(0.0, (band >> 2) & 1)], "park": [(0.0, 0)], "div5": [(0.0, 1)]}


def fixed_sources(name):
    return f"""
* reference, fixed band, released pump, mode 1
Astim [ref band0 band1 band2 park div5] stim
.model stim d_source(input_file="{name}")
"""


def ring_frequency(params, band, vctrl, folder, stop=40e-9):
    """Open-ring frequency of the model in one band, with the pump parked at vctrl."""
    check(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    held = dict(params, vpark=vctrl)
    columns = fixed_columns(band, [])
    columns["park"] = [(0.0, 1)]
    stimulus_file(folder / "ring.txt", columns, stop)
    body = analog(held, vctrl) + digital(held) + fixed_sources("ring.txt")
    control = f"tran {EDGE_S:g} {stop:g} 0 {MAX_STEP:g}\neprint ck > ring_events.txt"
    run(deck(held, body, control, "* loop model open ring"), folder, "ring")
    edges = rising(read_events(folder / "ring_events.txt"), "ck")
    edges = edges[edges > 0.25 * stop]
    if len(edges) < 10:
        raise RuntimeError(f"{len(edges)} ring edges in the open-ring run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def step_response(params, band, vctrl, step_s, cycles, folder):
    """Phase error t_fb - t_ref at every reference edge after a reference step of step_s.

    The band is fixed, the pump released and the divider in mode 1. The run starts with the
    filter at vctrl, and the first reference edge reaches the detector step_s ahead of the
    first feedback edge, as the transistor loop bench starts.
    """
    check(params, STEP_REQUIRED)
    params = {**STEP_FILLERS, **params}
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    first_fb = first_feedback_edge(params, band, vctrl, folder)
    start = first_fb - step_s
    if start <= 0:
        raise RuntimeError(f"the first feedback edge at {first_fb:.4g} s leaves no room for "
                           f"a {step_s:.4g} s step")
    stop = start + (cycles + 0.5) * T_REF
    ref = reference_edges([(start, F_REF)], stop + T_REF, 0.0)
    stimulus_file(folder / "step.txt", fixed_columns(band, ref), stop)
    body = analog(params, vctrl) + digital(params) + fixed_sources("step.txt")
    control = f"tran {EDGE_S:g} {stop:.6g} 0 {MAX_STEP:g}\neprint ref fb > step_events.txt"
    _, seconds = run(deck(params, body, control, "* loop model step"), folder, "step")
    events = read_events(folder / "step_events.txt")
    errors = measure.phase_errors(rising(events, "ref"), rising(events, "fb"))
    if len(errors) < cycles:
        raise RuntimeError(f"{len(errors)} phase errors in the step run, {cycles} expected")
    step_response.seconds = seconds
    return np.asarray(errors[:cycles])


def run_case(params, case, folder):
    """Run the loop with the logic through d_cosim and return its time series.

    case is a dict:

    ======================  ========================================================
    Key                     Meaning
    ======================  ========================================================
    stop_s                  end of the run (s)
    reference               list of (start_s, freq_hz) segments in time order;
                            freq_hz None holds the reference low from start_s. A
                            segment starts with a rising edge at start_s
    reset_release_s         time at which rst_n rises (default 20 ns)
    mode                    list of (time_s, level) for the mode pin (default 1)
    writes                  list of (time_s, address, data); reg_we is high for one
                            reference period from time_s, with address and data
    vctrl                   initial control voltage (default vpark)
    ======================  ========================================================

    The reference reaches the detector and the logic ref_delay_s after each segment edge.
    The result holds, at every rising reference edge (the level just before it), the arrays
    edges_s, lock, band, park, fast, div5, reg_rdata and vctrl, and lock_rise_s (every rise
    of lock), fast_fall_s (every fall of fast) and seconds (the ngspice run time).
    """
    check(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stop = float(case["stop_s"])
    release = float(case.get("reset_release_s", RESET_RELEASE_S))
    vctrl = float(case.get("vctrl", params["vpark"]))
    columns = {name: [(0.0, 0)] for name in STIMULI}
    columns["ref"] = reference_edges(case["reference"], stop, params["ref_delay_s"])
    columns["rst_n"] = [(0.0, 0), (release, 1)]
    columns["mode"] = [(0.0, 1)] + [(float(t), int(bool(level))) for t, level in
                                    case.get("mode", [])]
    for when, address, data in case.get("writes", []):
        if not (0 <= address < 16 and 0 <= data < 256):
            raise ValueError(f"register write {address}, {data} out of range")
        columns["reg_we"] += [(when, 1), (when + T_REF, 0)]
        for k in range(4):
            columns[f"reg_addr{k}"] += [(when, (address >> k) & 1)]
        for k in range(8):
            columns[f"reg_wdata{k}"] += [(when, (data >> k) & 1)]
    stimulus_file(folder / "case.txt", columns, stop)

    sources = f"""
* reference, reset, mode pin and register bus
Astim [{' '.join(STIMULI)}] stim
.model stim d_source(input_file="case.txt")
"""
    body = analog(params, vctrl) + digital(params) + logic_block(folder) + sources
    watched = "ref lock band0 band1 band2 park fast div5 " + " ".join(DOUT[7:])
    control = "\n".join([
        f"tran 1n {stop:.6g} 0 {MAX_STEP:g}",
        f"eprint {watched} > case_events.txt",
        "linearize v(vctrl)",
        "set wr_singlescale",
        "wrdata case_vctrl.txt v(vctrl)"])
    _, seconds = run(deck(params, body, control, "* loop model case"), folder, "case")

    events = read_events(folder / "case_events.txt")
    edges = rising(events, "ref")
    if len(edges) == 0:
        raise RuntimeError("no reference edge in the case run")
    data = np.loadtxt(folder / "case_vctrl.txt")
    results = {"edges_s": edges, "seconds": seconds,
               "vctrl": np.interp(edges, data[:, 0], data[:, 1])}
    for name in ["lock", "park", "fast", "div5"]:
        results[name] = level_at(events, name, edges)
    bits = [level_at(events, f"band{k}", edges) for k in range(3)]
    results["band"] = sum(np.where(b < 0, 0, b) << k for k, b in enumerate(bits))
    data_bits = [level_at(events, f"reg_rdata{k}", edges) for k in range(8)]
    results["reg_rdata"] = sum(np.where(b < 0, 0, b) << k for k, b in enumerate(data_bits))
    for name, key, level in [("lock", "lock_rise_s", 1), ("fast", "fast_fall_s", 0)]:
        times, values = events[name]
        previous = np.concatenate([[-1], values[:-1]])
        results[key] = times[(values == level) & (previous == 1 - level)]
    return results


def cold_lock_us(params, mode, folder):
    """Reset release to the first rise of lock, in us, with the reference running from the start.

    The logic's bias wait (reset release to the fall of fast) must cover the fitted bias_wait_s.
    """
    case = {"stop_s": COLD_STOP_S, "reference": [(1e-9, F_REF)],
            "reset_release_s": RESET_RELEASE_S, "mode": [(0.0, mode)]}
    results = run_case(params, case, Path(folder) / f"cold{mode}")
    cold_lock_us.seconds = results["seconds"]
    cold_lock_us.results = results
    return cold_lock_figure(params, results, RESET_RELEASE_S)


class NoLock(RuntimeError):
    """The loop ran to the end of its run without the lock that it was asked for.

    bound_us is the time that the run covered, so the lock time is at least that.
    """

    def __init__(self, text, bound_us):
        super().__init__(text)
        self.bound_us = bound_us


def cold_lock_figure(params, results, release):
    """Cold lock time in us from a run_case result, after checking the logic's bias wait."""
    if len(results["fast_fall_s"]) == 0:
        raise RuntimeError("fast never fell after reset release")
    wait = results["fast_fall_s"][0] - release
    if wait < params["bias_wait_s"]:
        raise RuntimeError(f"the logic waits {wait * 1e6:.3f} us for the bias, which needs "
                           f"{params['bias_wait_s'] * 1e6:.3f} us")
    rises = results["lock_rise_s"]
    if len(rises) == 0:
        span = (results["edges_s"][-1] - release) * 1e6
        raise NoLock(f"no lock within {span:.2f} us", span)
    return (rises[0] - release) * 1e6


def relock_us(params, from_mode, folder):
    """Mode pin change to the next rise of lock, in us, after a cold lock in from_mode.

    The pin changes MODE_CHANGE_S after reset release, which leaves room for a cold lock within
    its limit, and a lock must have risen before it.
    """
    change = RESET_RELEASE_S + MODE_CHANGE_S
    case = {"stop_s": change + RELOCK_STOP_S, "reference": [(1e-9, F_REF)],
            "reset_release_s": RESET_RELEASE_S,
            "mode": [(0.0, from_mode), (change, 1 - from_mode)]}
    results = run_case(params, case, Path(folder) / f"relock{from_mode}")
    relock_us.seconds = results["seconds"]
    relock_us.results = results
    rises = results["lock_rise_s"]
    if not np.any(rises < change):
        raise NoLock(f"no lock in mode {from_mode} before the mode change", RELOCK_STOP_S * 1e6)
    after = rises[rises > change]
    if len(after) == 0:
        raise NoLock(f"no relock within {RELOCK_STOP_S * 1e6:.1f} us of the mode change",
                     RELOCK_STOP_S * 1e6)
    if results["div5"][-1] != 1 - from_mode:
        raise RuntimeError(f"div5 is {results['div5'][-1]} after the change to mode "
                           f"{1 - from_mode}")
    return (after[0] - change) * 1e6


def cold_lock_before_change_us(params, results):
    """Cold lock time in us from a relock run, read before its mode change.

    Up to the change a relock run has the cold case's stimulus, so it gives the same lock. A
    lock that has not risen by the change is reported as at least the time to the change,
    which lies past the cold lock's limit.
    """
    change = RESET_RELEASE_S + MODE_CHANGE_S
    early = dict(results, lock_rise_s=results["lock_rise_s"][results["lock_rise_s"] < change],
                 edges_s=results["edges_s"][results["edges_s"] < change])
    return cold_lock_figure(params, early, RESET_RELEASE_S)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="fitted parameters, JSON")
    parser.add_argument("--work", default="build/model/run")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--step-ps", type=float, default=500)
    parser.add_argument("--cycles", type=int, default=30)
    parser.add_argument("--relock", action="store_true", help="also run both mode changes")
    args = parser.parse_args()
    params = load(args.params)
    folder = Path(args.work).resolve()

    # preset band and control voltage for 1.25 GHz, as the transistor bench finds them
    target = 10 * F_REF
    band = args.band
    if band is None:
        band = min(range(8), key=lambda c: abs(band_frequency(params, c, 1.2) - target))
    table = params["bands"][band]
    vctrl = float(np.interp(target, table["freq"], table["vctrl"]))
    print(f"step response: band {band}, vctrl {vctrl:.4f} V, step {args.step_ps:.0f} ps",
          flush=True)
    errors = step_response(params, band, vctrl, args.step_ps * 1e-12, args.cycles,
                           folder / "step")
    print(f"step_init_ps = {errors[0] * 1e12:.1f}")
    print(f"step_final_ps = {errors[-1] * 1e12:.2f}")
    print(f"step_seconds = {step_response.seconds:.1f}", flush=True)

    worst = 0.0
    for mode in [1, 0]:
        print(f"cold lock in mode {mode}", flush=True)
        value = cold_lock_us(params, mode, folder)
        print(f"lock_us_mode{mode} = {value:.3f}")
        print(f"cold_seconds_mode{mode} = {cold_lock_us.seconds:.1f}", flush=True)
        worst = max(worst, value)
    print(f"lock_us = {worst:.3f}", flush=True)

    if args.relock:
        worst = 0.0
        for mode in [1, 0]:
            print(f"mode change from mode {mode}", flush=True)
            value = relock_us(params, mode, folder)
            print(f"relock_us_from_mode{mode} = {value:.3f}")
            print(f"relock_seconds_from_mode{mode} = {relock_us.seconds:.1f}", flush=True)
            worst = max(worst, value)
        print(f"relock_us = {worst:.3f}")


if __name__ == "__main__":
    main()
