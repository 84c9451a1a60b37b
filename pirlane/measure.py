"""Waveform measurements."""

import math
import re
from pathlib import Path

import numpy as np

PHASES = 16

# A reference period further than this from the median means a lost or added edge
REFERENCE_SPREAD = 0.05

# An output clock period further than this from the median means a lost or added edge
CLOCK_SPREAD = 0.25

# Kit subcircuits that are never defined in a cell file, with their node counts where known
KIT_NODES = {
    "npn13g2": 4,
    "rppd": 3,
    "rhigh": 3,
    "rsil": 3,
    "cap_cmim": 2,
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
}
KIT_PREFIXES = ("sg13_", "sg13g2_")
GROUND = {"0", "gnd"}


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by lower-case name."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # check the header
    names = lines[0].lower().split()
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names}; set wr_singlescale")
    if not names or not re.match(r"[a-z]", names[0]):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(lines) < 2:
        raise ValueError(f"{path}: header without data")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, column] for column, name in enumerate(names)}


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if len(time) < 2:
        raise ValueError("fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, value


def _edges(edges, least, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} must be one list of times")
    if len(edges) < least:
        raise ValueError(f"{len(edges)} {what}, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"non-finite time in {what}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} are not in increasing order")
    return edges


def _regular(edges, spread, what):
    spans = np.diff(edges)
    period = float(np.median(spans))
    off = np.flatnonzero(np.abs(spans / period - 1) > spread)
    if off.size:
        first = off[0]
        raise ValueError(
            f"{what} period of {spans[first]:.4g} s after the edge at {edges[first]:.4g} s, "
            f"median {period:.4g} s; an edge is missing or extra")
    return period


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, interpolated linearly between samples."""
    time, value = _trace(time, value)
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Periods between successive edges."""
    return np.diff(_edges(edges, 2))


def period_jitter_pp(edges):
    """Largest period less the smallest."""
    edges = _edges(edges, 3)
    _regular(edges, CLOCK_SPREAD, "clock")
    spans = np.diff(edges)
    return float(spans.max() - spans.min())


def phase_pairs(ref_edges, fb_edges, start=None):
    """Reference edges of the judged span and the signed t_fb - t_ref at each of them.

    The span holds the reference edges from start on, by default from half a period before the
    first feedback edge, so a divider that starts late is not charged. Every reference edge in it
    must have exactly one feedback edge within half a reference period.
    """
    ref = _edges(ref_edges, 2, "reference edges")
    fb = _edges(fb_edges, 1, "feedback edges")
    half = 0.5 * float(np.median(np.diff(ref)))

    # take the reference edges of the span, which must be regular
    if start is None:
        start = fb[0] - half
    judged = ref[ref >= start]
    if len(judged) < 2:
        raise ValueError(f"{len(judged)} reference edges after {start:.4g} s, at least 2 needed")
    half = 0.5 * _regular(judged, REFERENCE_SPREAD, "reference")

    # count the feedback edges in each reference edge's window
    first = np.searchsorted(fb, judged - half, side="left")
    count = np.searchsorted(fb, judged + half, side="left") - first
    missing = judged[count == 0]
    if missing.size:
        raise ValueError(
            f"{missing.size} reference edges have no feedback edge within half a period, "
            f"the first at {missing[0]:.4g} s")
    doubled = judged[count > 1]
    if doubled.size:
        raise ValueError(
            f"{doubled.size} reference edges have more than one feedback edge within half a "
            f"period, the first at {doubled[0]:.4g} s")

    # Refuse feedback that runs on without a reference. One edge is allowed at each end, because
    # the record may stop or start anywhere in a cycle.
    after = int(np.count_nonzero(fb >= judged[-1] + half))
    if after > 1:
        raise ValueError(f"{after} feedback edges follow the last reference edge")
    if judged[0] == ref[0]:
        before = int(np.count_nonzero(fb < judged[0] - half))
        if before > 1:
            raise ValueError(f"{before} feedback edges come before the first reference edge")
    return judged, fb[first] - judged


def phase_errors(ref_edges, fb_edges, start=None):
    """Signed t_fb - t_ref, one entry for every reference edge of the judged span."""
    return phase_pairs(ref_edges, fb_edges, start)[1]


def lock_error(errors, cycles=16):
    """Largest phase error magnitude over the last cycles pairs."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < cycles:
        raise ValueError(f"{errors.size} phase errors, {cycles} needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite phase error")
    return float(np.max(np.abs(errors[-cycles:])))


def spur_dbc(edges, f_ref):
    """Reference spur in dBc from the rising-edge times of a clock."""
    edges = _edges(edges, 3)
    if not f_ref > 0:
        raise ValueError(f"reference frequency {f_ref} is not positive")
    period = _regular(edges, CLOCK_SPREAD, "clock")

    # keep a whole number of reference periods
    span = edges[-1] - edges[0] + period
    count = math.floor(span * f_ref + 0.05)
    if count < 4:
        raise ValueError(f"record holds {span * f_ref:.2f} reference periods, 4 needed")
    start = edges[0]
    kept = edges[edges - start < count / f_ref - 0.5 * period] - start

    # Fit the line and the tone together. A sine over whole periods is not orthogonal to a
    # ramp, so removing the line first would take up to 4% off the tone at 4 periods.
    index = np.arange(len(kept))
    angle = 2 * np.pi * f_ref * index * period
    basis = np.column_stack([np.ones_like(angle), index, np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, kept, rcond=None)
    offset, slope, cosine, sine = fit

    # convert the timing tone to phase
    beta = 2 * np.pi * math.hypot(cosine, sine) / slope
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(beta / 2))


def spacing_errors(phase_edges, period, tolerance=0.02):
    """Mean of each adjacent phase spacing less the measured period over 16, k to k+1 at index k.

    period is the nominal period, and a record further than tolerance from it is refused.
    """
    if len(phase_edges) != PHASES:
        raise ValueError(f"{len(phase_edges)} phases given, {PHASES} needed")
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    phases = [_edges(edges, 2, f"edges of phase {k}") for k, edges in enumerate(phase_edges)]

    # check the record against the nominal period
    measured = float(np.median(np.diff(phases[0])))
    if abs(measured / period - 1) > tolerance:
        raise ValueError(f"phase 0 runs at a period of {measured:.4g} s, not {period:.4g} s")
    step = measured / PHASES

    # find each phase's edge nearest its nominal place in every cycle of phase 0
    cycles = []
    for start in phases[0][:-1]:
        targets = start + step * np.arange(PHASES + 1)
        row = []
        for k, target in enumerate(targets):
            edges = phases[k % PHASES]
            near = np.clip(np.searchsorted(edges, target), 1, len(edges) - 1)
            candidates = edges[near - 1:near + 1]
            best = candidates[np.argmin(np.abs(candidates - target))]
            row.append(best if abs(best - target) < 0.5 * period else np.nan)
        cycles.append(row)
    table = np.array(cycles)

    # keep whole cycles, which must be contiguous
    whole = np.flatnonzero(np.all(np.isfinite(table), axis=1))
    if len(whole) < 8:
        raise ValueError(f"{len(whole)} whole cycles of 16 phases, 8 needed")
    if whole[-1] - whole[0] + 1 != len(whole):
        raise ValueError("a phase lost an edge inside the record")
    # Judge against the period of the same cycles, so that a ring off frequency but evenly
    # spaced reads zero. The sixteen spacings of a cycle add up to its period.
    spacings = np.diff(table[whole], axis=1)
    return spacings.mean(axis=0) - spacings.sum(axis=1).mean() / PHASES


def spacing_worst(phase_edges, period, tolerance=0.02):
    """Index and signed value of the spacing error of largest magnitude."""
    errors = spacing_errors(phase_edges, period, tolerance)
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def spacing_error(phase_edges, period, tolerance=0.02):
    """Largest magnitude of the adjacent spacing errors."""
    return abs(spacing_worst(phase_edges, period, tolerance)[1])


def pulse_min(time, value, level):
    """Shortest high or low pulse between crossings of level."""
    edges = np.sort(np.concatenate([
        crossings(time, value, level, rising=True),
        crossings(time, value, level, rising=False)]))
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} crossings of {level}, a whole pulse needs 2")
    return float(np.min(np.diff(edges)))


def average_power(time, currents, volts, start, stop):
    """Average power in W delivered by supplies over start to stop, from ngspice branch currents."""
    time = np.asarray(time, dtype=float)
    currents = list(currents)
    volts = list(volts)
    if not currents or len(currents) != len(volts):
        raise ValueError(f"{len(currents)} currents and {len(volts)} voltages")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(
            f"window {start:g} to {stop:g} s is not inside {time[0]:g} to {time[-1]:g} s")

    # sum supply power, positive when delivered
    power = np.zeros_like(time)
    for current, volt in zip(currents, volts):
        _, current = _trace(time, current)
        power -= current * np.broadcast_to(np.asarray(volt, dtype=float), time.shape)

    # integrate over the window with interpolated ends
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    p = np.interp(t, time, power)
    average = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)) / (stop - start))
    if average < 0:
        raise ValueError(f"supplies absorb {-average:g} W on average; check the current signs")
    return average


def zero_crossing(xs, ys):
    """The x at which y crosses zero, interpolated linearly."""
    xs, ys = _trace(xs, ys)
    if np.any(np.diff(xs) == 0):
        raise ValueError("repeated x")
    found = list(xs[ys == 0])
    index = np.flatnonzero(ys[:-1] * ys[1:] < 0)
    found += list(xs[index] - ys[index] * (xs[index + 1] - xs[index]) / (ys[index + 1] - ys[index]))
    if not found:
        raise ValueError("y never crosses zero")
    if len(found) > 1:
        raise ValueError(f"y crosses zero {len(found)} times, at {sorted(found)}")
    return float(found[0])


def _statements(text, title):
    lines = text.splitlines()[1 if title else 0:]

    # drop comments, then join continuation lines
    statements = []
    for line in lines:
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ValueError(f"continuation with nothing to continue: {stripped!r}")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    # Tokenize with spaces around '=' removed and braced or quoted expressions kept whole, so
    # that a parameter is never taken as a node.
    result = []
    for statement in statements:
        statement = re.sub(r"\s*=\s*", "=", statement.lower())
        result.append(re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}'])+", statement))
    return result


def npn_terminals(netlist_text, title=False):
    """Every npn13G2 of a netlist as (instance, collector, emitter) in ngspice's flat names."""
    definitions = {}
    top = []
    global_nodes = set(GROUND)
    stack = []
    control = False

    # collect subcircuit definitions and top-level instances
    for tokens in _statements(netlist_text, title):
        head = tokens[0]
        if control:
            control = head != ".endc"
            continue
        if head == ".control":
            control = True
        elif head == ".end":
            break
        elif head == ".global":
            global_nodes.update(tokens[1:])
        elif head == ".subckt":
            if len(tokens) < 2:
                raise ValueError(".subckt without a name")
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            stack.append((tokens[1], ports, []))
        elif head == ".ends":
            if not stack:
                raise ValueError(".ends without .subckt")
            name, ports, body = stack.pop()
            definitions[name] = (ports, body)
        elif head.startswith("x"):
            (stack[-1][2] if stack else top).append(tokens)
    if stack:
        raise ValueError(f"subckt {stack[-1][0]} has no .ends")

    found = []

    # expand instances depth first, naming nets as ngspice does
    def expand(instances, prefix, nets, depth):
        if depth > 50:
            raise ValueError("subckt hierarchy deeper than 50 levels; recursive definition?")
        for tokens in instances:
            words = [t for t in tokens if t != "params:"]
            first = next((i for i, t in enumerate(words) if "=" in t), len(words))
            if first < 2:
                raise ValueError(f"instance without a subckt name: {' '.join(tokens)}")
            name, nodes, cell = words[0], words[1:first - 1], words[first - 1]
            path = prefix + name

            # map each node to its flat name
            def flat(node):
                if node in global_nodes:
                    return "0" if node in GROUND else node
                return nets[node] if node in nets else prefix + node
            nodes = [flat(node) for node in nodes]

            if cell in definitions and cell != "npn13g2":
                ports, body = definitions[cell]
                if len(nodes) != len(ports):
                    raise ValueError(f"{path}: {len(nodes)} nodes, subckt {cell} has {len(ports)}")
                expand(body, path + ".", dict(zip(ports, nodes)), depth + 1)
            elif cell in KIT_NODES or cell.startswith(KIT_PREFIXES):
                expected = KIT_NODES.get(cell)
                if expected is not None and len(nodes) != expected:
                    raise ValueError(f"{path}: {len(nodes)} nodes, {cell} has {expected}")
                if cell == "npn13g2":
                    found.append((path, nodes[0], nodes[2]))
            else:
                raise ValueError(f"{path}: subckt {cell} is not defined")

    expand(top, "", {}, 0)
    return found


def _vector(data, node):
    if node in GROUND:
        return 0.0
    for key in (f"v({node})", node):
        if key in data:
            return np.asarray(data[key], dtype=float)
    raise KeyError(f"no vector for node {node}")


def vce_max(data, pairs):
    """Largest v(c) - v(e) over time and pairs, with the pair that made it."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no collector and emitter pairs")
    worst = None
    for collector, emitter in pairs:
        difference = np.atleast_1d(_vector(data, collector) - _vector(data, emitter))
        if difference.size == 0 or not np.all(np.isfinite(difference)):
            raise ValueError(f"no valid samples for {collector}, {emitter}")
        value = float(difference.max())
        if worst is None or value > worst[0]:
            worst = (value, (collector, emitter))
    return worst
