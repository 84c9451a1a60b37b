#!/usr/bin/env python3
"""Ring bench figures from the band table and the band walk."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import measure  # noqa: E402

BANDS = 8
SETTLE = 40e-9
TABLE_START = SETTLE + 12e-9
KVCO_AT_GHZ = 1.25
WINDOW_V = 1.0
KIT_OTHERS = {"rhigh", "rsil", "cap_cmim", "npn13g2l", "npn13g2v", "pnpmpa"}

# table segments as in the deck: band, end of the control window and length
# Bands 0 to 7 at the bottom of the window, then band 7 at the top, held longer because vctrl
# has just stepped, and bands 6 to 0 there.
SEGMENTS = ([(band, "lo", 6.5e-9) for band in range(BANDS)] + [(BANDS - 1, "hi", 8e-9)]
            + [(band, "hi", 6e-9) for band in range(BANDS - 2, -1, -1)])

# A segment is read from 3 ns after its step, over at most its last four periods.
STEP_SETTLE = 3e-9
PERIODS = 4

TABLE_END = TABLE_START + sum(length for _, _, length in SEGMENTS)

# The walk locks in mode 0 at the end of the table and is read from its first mode change on.
WALK_START = TABLE_END + 2e-9
VCTRL_LOW = 0.7

# band search: targets of mode 1 and mode 0 and the count of a locked window
TARGETS_GHZ = {1: 1.25, 0: 1.0}
WINDOW_COUNT = 64


def read_raw(path):
    """Vectors of an ngspice binary raw file (one real plot) by lower-case name, v() removed."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    cut = data.find(marker)
    if cut < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:cut].decode("latin-1").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            count = int(fields["no. variables"])
            for entry in header[number + 1:number + 1 + count]:
                names.append(entry.split()[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex plot")
    points = int(fields["no. points"])
    table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=cut + len(marker))
    table = table.reshape(points, len(names))
    result = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        result[name] = table[:, column]
    return result


def kit_devices(netlist_text):
    """Every kit device of a netlist as (instance, cell, flat nodes), expanded as ngspice names them."""
    definitions = {}
    top = []
    stack = []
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

            def flat(node):
                if node in measure.GROUND:
                    return "0"
                return nets.get(node, prefix + node)
            nodes = [flat(node) for node in nodes]
            if cell in definitions and cell != "npn13g2":
                ports, body = definitions[cell]
                expand(body, prefix + name + ".", dict(zip(ports, nodes)))
            elif (cell in measure.KIT_NODES or cell in KIT_OTHERS
                  or cell.startswith(measure.KIT_PREFIXES)):
                found.append((prefix + name, cell, nodes))
            else:
                raise ValueError(f"{prefix + name}: subckt {cell} is not defined")

    expand(top, "", {})
    return found


def node(data, name):
    if name == "0":
        return 0.0
    if name not in data:
        raise KeyError(f"node {name} was not saved")
    return data[name]


def frequency(time, diff, start, stop, periods=None):
    """Mean frequency in GHz from the zero crossings of both signs inside start to stop.

    With periods given, only the last that many periods inside the window are read.
    """
    keep = (time >= start) & (time <= stop)
    edges = np.sort(np.concatenate([measure.crossings(time[keep], diff[keep], 0.0, rising)
                                    for rising in (True, False)]))
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    if periods is not None:
        edges = edges[-2 * periods - 1:]
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 2e9


def band_counts(park_ghz, target_ghz):
    """Feedback count of each band over one search window, as the logic counts it."""
    return [int(np.floor(WINDOW_COUNT * f / target_ghz)) for f in park_ghz]


def search_codes(counts):
    """Band codes that the logic's binary search drives, in order: trials 4, kept | 2 and
    kept | 1, the kept code and the band that it releases."""
    codes = [4]
    kept = 0
    for low_bits in (2, 1, 0):
        if counts[codes[-1]] >= WINDOW_COUNT:
            kept = codes[-1]
        codes.append(kept | low_bits)
    pick = kept
    if kept < 7 and counts[kept] >= WINDOW_COUNT:
        above = counts[kept] - WINDOW_COUNT
        below = WINDOW_COUNT - counts[kept + 1]
        if below < above:
            pick = kept + 1
    return codes + [pick]


def band_steps(start, codes):
    """Codes driven from start through codes, each change first as the OR of old and new."""
    driven = [start]
    for code in codes:
        if code != driven[-1]:
            driven += [driven[-1] | code, code]
    return [code for number, code in enumerate(driven) if number == 0 or code != driven[number - 1]]


def driven_codes(bits, vddl):
    """Band codes in the order that the band lines hold them, repeats removed."""
    codes = sum((np.asarray(line) > vddl / 2).astype(int) << k for k, line in enumerate(bits))
    keep = np.concatenate([[True], np.diff(codes) != 0])
    return [int(code) for code in codes[keep]]


def run_netlist(folder):
    """A run's deck with its cells in front, as ngspice reads it."""
    netlist = (folder / "run.sp").read_text()
    cells = folder / "cells.spice"
    if cells.exists():
        title, _, rest = netlist.partition("\n")
        netlist = title + "\n" + cells.read_text() + "\n" + rest
    return netlist


def saved_nodes(devices):
    """Nodes that the figures read: the ring pair, the phases and every scanned terminal."""
    nodes = {"xck.r0p", "xck.r0n"} | {f"ph{k}" for k in range(measure.PHASES)}
    for _, cell, terminals in devices:
        if cell == "npn13g2":
            nodes.update((terminals[0], terminals[2]))
        elif cell.startswith("sg13_lv_"):
            nodes.update(terminals)
    nodes.discard("0")
    return sorted(nodes)


def save_card(nodes, width=80):
    """A .save card for nodes, wrapped with continuation lines."""
    lines = []
    line = ".save"
    for name in nodes:
        word = f" v({name})"
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += word
    lines.append(line)
    return "\n".join(lines)


def main():
    # print the bench's save card from a run folder on request
    if sys.argv[1:2] == ["--saves"]:
        print(save_card(saved_nodes(kit_devices(run_netlist(Path(sys.argv[2]))))))
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))

    # read the table and walk run
    print("reading table.raw", file=sys.stderr)
    data = read_raw(folder / "table.raw")
    time = data["time"]
    diff = data["xck.r0p"] - data["xck.r0n"]

    # measure each band at both ends of the control window
    table = {}
    stop = TABLE_START
    for band, end, length in SEGMENTS:
        start, stop = stop, stop + length
        table[(band, end)] = frequency(time, diff, start + STEP_SETTLE, stop, PERIODS)
    for band in range(BANDS):
        low, high = table[(band, "lo")], table[(band, "hi")]
        print(f"freq_b{band}_lo = {low:.4f}")
        print(f"freq_b{band}_hi = {high:.4f}")
        print(f"tuning_b{band}_pct = {100 * (high - low) / low:.1f}")
    print(f"fmin_ghz = {min(table[(b, 'lo')] for b in range(BANDS)):.4f}")
    print(f"fmax_ghz = {max(table[(b, 'hi')] for b in range(BANDS)):.4f}")
    overlap = min(100 * (table[(b + 1, "hi")] - table[(b, "lo")]) / table[(b, "lo")]
                  for b in range(BANDS - 1))
    print(f"overlap_pct = {overlap:.2f}")

    # report Kvco of the band whose window centre lies nearest 1.25 GHz
    reach = [b for b in range(BANDS) if table[(b, "lo")] <= KVCO_AT_GHZ <= table[(b, "hi")]]
    if reach:
        band = min(reach, key=lambda b: abs(table[(b, "lo")] + table[(b, "hi")] - 2 * KVCO_AT_GHZ))
        kvco = 1e3 * (table[(band, "hi")] - table[(band, "lo")]) / WINDOW_V
        print(f"kvco_band = {band}")
        print(f"kvco_mhz_per_v = {kvco:.0f}")

    # replay the search at vpark from the table, both ways between the modes
    last = int(np.searchsorted(time, TABLE_END)) - 1
    vpark = float(data["vpark"][last])
    park = [table[(b, "lo")] + (table[(b, "hi")] - table[(b, "lo")]) * (vpark - VCTRL_LOW)
            / WINDOW_V for b in range(BANDS)]
    searches = {mode: search_codes(band_counts(park, target))
                for mode, target in TARGETS_GHZ.items()}
    locked = {mode: codes[-1] for mode, codes in searches.items()}
    expected = band_steps(0, [locked[0]])
    expected += band_steps(expected[-1], searches[1])[1:]
    expected += band_steps(expected[-1], searches[0])[1:]
    walk = time > TABLE_END
    bits = [data[f"band{k}"][walk] for k in range(3)]
    driven = driven_codes(bits, vddl)
    print(f"vpark {vpark:.3f} V, search codes mode 1 {searches[1]}, mode 0 {searches[0]}",
          file=sys.stderr)
    codes = sum((np.asarray(line) > vddl / 2).astype(int) << k for k, line in enumerate(bits))
    changes = np.concatenate([[0], np.nonzero(np.diff(codes))[0] + 1])
    steps = " ".join(f"{(time[walk][i] - TABLE_END) * 1e9:.0f}:{codes[i]}@{data['vctrl'][walk][i]:.3f}"
                     for i in changes)
    print(f"walk, ns after the table: code@vctrl {steps}", file=sys.stderr)
    if driven != expected:
        raise ValueError(f"the walk drove codes {driven}, the search from the table gives {expected}")

    # find the shortest pulse at any phase while band and control voltage move
    walk = time > WALK_START
    if time[-1] < WALK_START + 40e-9:
        raise ValueError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the end of the walk")
    shortest = min(measure.pulse_min(time[walk], data[f"ph{k}"][walk], vddl / 2)
                   for k in range(measure.PHASES))
    print(f"min_pulse_ps = {shortest * 1e12:.1f}")

    # scan every npn13G2 and sg13_lv device of the deck from the table on
    # The bench's rail ramp behind a settled bias is not a real start-up, so its settling is left
    # out here and belongs to the start-up bench.
    devices = kit_devices(run_netlist(folder))
    npn = [(name, nodes) for name, cell, nodes in devices if cell == "npn13g2"]
    low_voltage = [(name, nodes) for name, cell, nodes in devices if cell.startswith("sg13_lv_")]
    if not npn or not low_voltage:
        raise ValueError(f"{len(npn)} npn13G2 and {len(low_voltage)} sg13_lv devices found")
    print(f"scanning {len(npn)} npn13G2 and {len(low_voltage)} sg13_lv devices", file=sys.stderr)
    first = int(np.searchsorted(time, TABLE_START))
    time = time[first:]
    data = {name: wave[first:] for name, wave in data.items()}
    worst = max((float(np.max(node(data, n[0]) - node(data, n[2]))), name) for name, n in npn)
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"vce_max_device = {worst[1]}", file=sys.stderr)
    worst = (0.0, "")
    for name, nodes in low_voltage:
        waves = [np.broadcast_to(node(data, n), time.shape) for n in nodes]
        top = np.max(waves, axis=0) - np.min(waves, axis=0)
        worst = max(worst, (float(np.max(top)), name))
    print(f"lv_max_v = {worst[0]:.4f}")
    print(f"lv_max_device = {worst[1]}", file=sys.stderr)


if __name__ == "__main__":
    main()
