#!/usr/bin/env python3
"""Logic bench around the fitted loop model."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import pll_model as model  # noqa: E402

F_REF = model.F_REF
T_REF = model.T_REF
RELEASE_S = 20e-9

BIAS_CYCLES = 150
SETTLE_CYCLES = 4
WINDOW_CYCLES = 64
LATE_QUIET = 64
# The window opens two cycles past the settle, since its count is sampled 1.5 cycles before it
# is read, and a step whose band change clears a bit takes one make-before-break cycle more.
STEP_CYCLES = SETTLE_CYCLES + 2 + WINDOW_CYCLES
BAND_RESET = 4
# band held in reset, every bit set
BAND_HELD = 7
WATCHDOG_CYCLES = 16
COLD_LOCK_S = 6e-6
RELOCK_S = 4e-6

# bias wait, four search steps, three lock windows and a margin
LOCK_CYCLES = BIAS_CYCLES + 4 * STEP_CYCLES + 3 * WINDOW_CYCLES + 40

ADDR_CTRL = 0
ADDR_STATUS = 1
ADDR_BAND_COUNT = 8
CTRL_MODE = 0x01
CTRL_RELOCK = 0x02
CTRL_MANUAL = 0x04
STATUS_LOST = 0x02
STATUS_CAL_FAIL = 0x04
STATUS_REF_LOST = 0x08

# d_cosim takes a vector's bits from the most significant down
DIN = ["ref", "fb", "late", "rst_n", "mode", "reg_we"] + \
    [f"reg_addr{k}" for k in range(4)] + [f"reg_wdata{k}" for k in range(8)]
DOUT = ["lock", "band0", "band1", "band2", "park", "fast", "div5"] + \
    [f"reg_rdata{k}" for k in range(8)]
STIMULI = ["ref", "rst_n", "mode", "reg_we"] + DIN[6:]


class Checks:
    """Failed checks of one case, with the reason of each."""

    def __init__(self):
        self.failed = []
        self.count = 0

    def expect(self, condition, text):
        self.count += 1
        if not condition:
            self.failed.append(text)
        return condition


def logic_block(folder):
    # Copy the compiled logic into the run folder, because ngspice lowercases the model line
    # and an absolute path with capitals is then not found.
    shutil.copyfile(model.logic_library(), Path(folder) / "logic.so")
    return f"""
* logic
Alogic [{' '.join(reversed(DIN))}] [{' '.join(reversed(DOUT))}] logic
.model logic d_cosim simulation="./logic.so"
"""


def stimulus(case, params, stop):
    """Stimulus columns from a case: reference segments, reset, mode pin and register writes."""
    columns = {name: [(0.0, 0)] for name in STIMULI}
    columns["ref"] = model.reference_edges(case["reference"], stop, params["ref_delay_s"])
    columns["rst_n"] = [(0.0, 0), (RELEASE_S, 1)]
    for start, length in case.get("resets", []):
        columns["rst_n"] += [(start, 0), (start + length, 1)]
    columns["mode"] = [(0.0, case.get("mode0", 1))] + [(t, int(bool(v))) for t, v in
                                                       case.get("mode", [])]
    for when, address, data in case.get("writes", []):
        columns["reg_we"] += [(when, 1), (when + T_REF, 0)]
        for k in range(4):
            columns[f"reg_addr{k}"] += [(when, (address >> k) & 1)]
        for k in range(8):
            columns[f"reg_wdata{k}"] += [(when, (data >> k) & 1)]
    return columns


def run_case(params, case, folder):
    """Run the loop model with the logic and return its digital events.

    With ring_hz set, a fixed sine stands in for the ring, so the pump and the band code act
    on nothing and the loop is open.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stop = float(case["stop_s"])
    model.stimulus_file(folder / "case.txt", stimulus(case, params, stop), stop)
    sources = f"""
* reference, reset, mode pin and register bus
Astim [{' '.join(STIMULI)}] stim
.model stim d_source(input_file="case.txt")
"""
    step = model.MAX_STEP
    if "ring_hz" in case:
        analog = f"\n* open loop\nVring s0 0 sin(0 0.3 {case['ring_hz']:.9g})\n"
        # Step the stand-in at 50 points a cycle, as the ring model bounds its own step
        step = min(step, 1 / (50 * case["ring_hz"]))
    elif case.get("parked_ring"):
        # The pump never acts on this stand-in, which runs each band at its parked frequency
        # from the fitted table. Its phase jumps when the band moves, which only falls in a
        # settle, so no window count sees it.
        freqs = [model.band_frequency(params, b, params["vpark"]) for b in range(8)]
        points = ", ".join(f"{b}, {f / 1e9:.9g}" for b, f in enumerate(freqs))
        analog = f"""
* open loop, band table at vpark
Bcode code 0 v=v(b0a) + 2 * v(b1a) + 4 * v(b2a)
Bring s0 0 v=0.3 * sin(6.283185307179586e9 * pwl(v(code), {points}) * time)
"""
        step = min(step, 1 / (50 * max(freqs)))
    elif "ring_square_hz" in case:
        # Every edge of the square is a breakpoint, so its crossings are exact at any step,
        # and the run steps only at edges and events.
        period = 1 / case["ring_square_hz"]
        analog = (f"\n* open loop, square\nVring s0 0 pulse(-0.3 0.3 0 {model.EDGE_S:g} "
                  f"{model.EDGE_S:g} {period / 2 - model.EDGE_S:.9g} {period:.9g})\n")
        step = period / 2
    else:
        analog = model.analog(params, float(case.get("vctrl", params["vpark"])))
    body = analog + model.digital(params) + logic_block(folder) + sources
    watched = " ".join(["ref", "fb", "late", "rst_n"] + DOUT)
    # Save one analog vector only, because the checks read events and ngspice runs no
    # transient with nothing saved. s0 is the one node of both the loop and the open ring.
    control = "\n".join([
        "save s0",
        f"tran 1n {stop:.6g} 0 {step:.6g}",
        f"eprint {watched} > case_events.txt"])
    output, seconds = model.run(model.deck(params, body, control, "* logic bench case"), folder,
                                "case")
    if re.search(r"unable to open|mismatched xspice", output, re.I):
        raise RuntimeError(f"the logic did not load in {folder}; see case.log")
    events = model.read_events(folder / "case_events.txt")
    SIMULATED[0] += stop
    return events, seconds


# model time simulated by the running case
SIMULATED = [0.0]


def changes(events, name, level):
    """Times at which a node goes to level."""
    times, values = events[name]
    previous = np.concatenate([values[:1], values[:-1]])
    return times[(values == level) & (previous != level)]


def level(events, name, when):
    return int(model.level_at(events, name, np.array([when]))[0])


def word(events, prefix, bits, when):
    values = [level(events, f"{prefix}{k}", when) for k in range(bits)]
    if min(values) < 0:
        return -1
    return sum(v << k for k, v in enumerate(values))


def band_at(events, when):
    return word(events, "band", 3, when)


def rdata_at(events, when):
    return word(events, "reg_rdata", 8, when)


def common_checks(checks, events, stop):
    """Rules that hold in every case."""

    # outputs known once the reset has been released
    for name in DOUT:
        times, values = events[name]
        unknown = times[(values < 0) & (times > RELEASE_S + 2 * T_REF)]
        checks.expect(len(unknown) == 0, f"{name} unknown at {unknown[:1] * 1e6} us")

    # div5 moves only a reference cycle after the pump has been parked
    for when in np.concatenate([changes(events, "div5", 0), changes(events, "div5", 1)]):
        if when < RELEASE_S + 2 * T_REF:
            continue
        parked = all(level(events, "park", t) == 1 for t in (when - 0.5 * T_REF, when))
        checks.expect(parked, f"div5 moved at {when * 1e6:.3f} us without the pump parked")

    # lock never shows with the pump parked
    lock_times, lock_values = events["lock"]
    for when in lock_times[lock_values == 1]:
        checks.expect(level(events, "park", when + 1e-12) == 0,
                      f"lock rose at {when * 1e6:.3f} us with the pump parked")

    # Every band change is make-before-break, a reset's included: no step both sets and clears
    # a bit. In the bias wait the band moves only to 7 in reset and then to 4 on the third
    # reference edge after the release.
    for when, before, after in band_moves(events):
        if min(before, after) < 0:
            continue
        checks.expect(not sets_and_clears(before, after),
                      f"band {before} to {after} in one step at {when * 1e6:.4f} us")
        if level(events, "rst_n", when + 1e-13) == 0:
            allowed = after == BAND_HELD
        else:
            allowed = (before, after) == (BAND_HELD, BAND_RESET) and \
                edges_since_release(events, when) <= 3
        checks.expect(level(events, "fast", when) == 0 or allowed,
                      f"band moved to {after} at {when * 1e6:.4f} us in the bias wait")

    # the bias wait holds band 4, the search's first trial
    for when in changes(events, "fast", 0):
        if when > RELEASE_S:
            checks.expect(band_at(events, when) == BAND_RESET,
                          f"band {band_at(events, when)} in the bias wait")


def sets_and_clears(before, after):
    """Whether a band step sets one bit and clears another."""
    return bool(after & ~before) and bool(before & ~after)


def edges_since_release(events, when):
    """Rising reference edges from the last release of rst_n up to a time."""
    releases = changes(events, "rst_n", 1)
    releases = releases[releases <= when]
    if len(releases) == 0:
        return 0
    rises = changes(events, "ref", 1)
    return int(np.count_nonzero((rises > releases[-1]) & (rises <= when)))


def band_moves(events):
    """Band changes as (time, code before, code after)."""
    times = np.unique(np.concatenate([events[f"band{k}"][0] for k in range(3)]))
    return [(when, band_at(events, when), band_at(events, when + 1e-13)) for when in times]


def late_stretch(events, start, stop):
    """Longest run of reference cycles with late low, as the logic samples it."""
    rises = changes(events, "ref", 1)
    rises = rises[(rises > start) & (rises < stop)]
    longest = run = 0
    for low in model.level_at(events, "late", rises) == 0:
        run = run + 1 if low else 0
        longest = max(longest, run)
    return longest


def largest_phase_gap(times, period, cycle):
    """Largest gap, in cycles, between the phases of times within a period."""
    if len(times) == 0:
        return period / cycle
    phases = np.sort(np.mod(times, period)) / cycle
    return float(np.diff(np.concatenate([phases, phases[:1] + period / cycle])).max())


def search_steps_fit(length, steps):
    """Whether a search length in cycles fits that many steps with their band changes."""
    return length is not None and \
        steps * STEP_CYCLES + 2 <= round(length) <= steps * (STEP_CYCLES + 1) + 2


def last_lock(events, after):
    """First rise of lock after a time, if lock then holds to the end of the run."""
    rises = changes(events, "lock", 1)
    rises = rises[rises > after]
    falls = changes(events, "lock", 0)
    if len(rises) == 0:
        return None, None
    held = len(falls[falls > rises[0]]) == 0
    return rises[0], held


def search_code(counts):
    """Band that the three trials end on."""
    code = 0
    for bit in (4, 2, 1):
        if counts[code | bit] >= WINDOW_CYCLES:
            code |= bit
    return code


def search_rule(counts):
    """Band that the search picks from the window count of every band."""
    code = search_code(counts)
    if code == 7 or counts[code] < WINDOW_CYCLES:
        return code
    upper = code + 1
    if WINDOW_CYCLES - counts[upper] < counts[code] - WINDOW_CYCLES:
        return upper
    return code


def expected_bands(params, f_ref, divide):
    """Bands that the search may pick from the parked frequencies.

    The fitted table and the model ring can differ by a count, so the rule is applied to
    counts shifted by up to one either way, and every band it gives is accepted.
    """
    counts = np.array([WINDOW_CYCLES * model.band_frequency(params, b, params["vpark"])
                       / divide / f_ref for b in range(8)])
    bands = {search_rule(np.floor(counts + shift).astype(int)) for shift in (-1, -0.5, 0, 0.5, 1)}
    return bands, np.floor(counts).astype(int).tolist()


def reference_for(params, band, divide, count):
    """Reference frequency at which the band counts exactly count when parked."""
    return model.band_frequency(params, band, params["vpark"]) / divide * WINDOW_CYCLES / count


# cases

def case_cold(params, folder, mode):
    checks = Checks()
    stop = 5.5e-6
    divide = 10 if mode else 8
    events, seconds = run_case(params, {"stop_s": stop, "reference": [(0.0, F_REF)],
                                        "mode0": mode}, folder)
    common_checks(checks, events, stop)
    falls = changes(events, "fast", 0)
    if checks.expect(len(falls) > 0, "fast never fell"):
        wait = falls[0] - RELEASE_S
        checks.expect(wait >= BIAS_CYCLES * T_REF and wait >= params["bias_wait_s"],
                      f"bias wait {wait * 1e6:.3f} us")
    rise, held = last_lock(events, RELEASE_S)
    want, counts = expected_bands(params, F_REF, divide)
    detail = f"parked counts {counts}"
    if checks.expect(rise is not None, "no lock"):
        checks.expect(held, "lock fell again")
        checks.expect(rise - RELEASE_S <= COLD_LOCK_S,
                      f"lock after {(rise - RELEASE_S) * 1e6:.3f} us")
        checks.expect(band_at(events, rise) in want,
                      f"band {band_at(events, rise)}, rule gives {sorted(want)}")
        checks.expect(level(events, "div5", rise) == mode, "div5 does not follow mode")
        detail = f"lock at {(rise - RELEASE_S) * 1e6:.3f} us on band {band_at(events, rise)}"
    return checks, seconds, detail


def case_mode_in_lock(params, folder):
    """Pin from mode 1 to 0 in lock, then the register back to 1."""
    checks = Checks()
    pin_at, write_at, stop = 4.6e-6, 7.9e-6, 11.2e-6
    case = {"stop_s": stop, "reference": [(0.0, F_REF)], "mode": [(pin_at, 0)],
            "writes": [(write_at, 0, 0x01)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    details = []
    for when, mode in [(pin_at, 0), (write_at, 1)]:
        checks.expect(level(events, "lock", when) == 1, f"not locked at {when * 1e6:.1f} us")
        rise, _ = last_lock(events, when)
        if checks.expect(rise is not None, f"no relock after {when * 1e6:.1f} us"):
            checks.expect(rise - when <= RELOCK_S, f"relock took {(rise - when) * 1e6:.3f} us")
            checks.expect(level(events, "div5", rise) == mode, f"div5 not {mode} at relock")
            details.append(f"to mode {mode} in {(rise - when) * 1e6:.3f} us")
    # the ring keeps running: feedback edges in every reference cycle
    fb = changes(events, "fb", 1)
    gaps = np.diff(fb[fb > RELEASE_S + 1e-6])
    checks.expect(len(gaps) > 0 and gaps.max() < 2 * T_REF, "feedback stopped")
    return checks, seconds, ", ".join(details)


def case_mode_in_search(params, folder, mode):
    """Mode pin moved to mode in the middle of the search, which must start over."""
    checks = Checks()
    change, stop = 2.0e-6, 5.6e-6
    case = {"stop_s": stop, "reference": [(0.0, F_REF)], "mode0": 1 - mode,
            "mode": [(change, mode)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(level(events, "park", change) == 1 and level(events, "fast", change) == 0,
                  "mode change did not fall in the search")
    releases = changes(events, "park", 0)
    releases = releases[releases > change]
    checks.expect(len(releases) > 0 and releases[0] - change >= 3 * STEP_CYCLES * T_REF,
                  "no whole search after the change")
    rise, held = last_lock(events, change)
    detail = ""
    if checks.expect(rise is not None and held, "no lasting lock after the change"):
        checks.expect(level(events, "div5", rise) == mode, f"div5 not {mode}")
        want, _ = expected_bands(params, F_REF, 10 if mode else 8)
        checks.expect(band_at(events, rise) in want,
                      f"band {band_at(events, rise)}, rule gives {sorted(want)}")
        detail = f"lock {(rise - change) * 1e6:.3f} us after the change on band {band_at(events, rise)}"
    return checks, seconds, detail


def case_reset_in_search(params, folder):
    checks = Checks()
    reset_at, stop = 2.0e-6, 6.6e-6
    case = {"stop_s": stop, "reference": [(0.0, F_REF)], "resets": [(reset_at, 40e-9)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(level(events, "park", reset_at) == 1 and level(events, "fast", reset_at) == 0,
                  "reset did not fall in the search")
    after = reset_at + 40e-9 + 3 * T_REF
    checks.expect(level(events, "fast", after) == 1 and level(events, "park", after) == 1,
                  "reset did not restart the bias wait")
    rises = changes(events, "fast", 1)
    checks.expect(len(rises[rises > reset_at]) == 1, "fast not raised again")
    rise, held = last_lock(events, reset_at)
    detail = ""
    if checks.expect(rise is not None and held, "no lasting lock after the reset"):
        checks.expect(rise - reset_at <= COLD_LOCK_S, "lock too late after the reset")
        detail = f"lock {(rise - reset_at) * 1e6:.3f} us after the reset"
    return checks, seconds, detail


def case_reset_in_lock(params, folder, band):
    """Reset in lock on a band whose code has bit 2 clear and another bit set: the band must
    go to 7 and then 4, never through a faster band, and the loop must lock again on it."""
    checks = Checks()
    f_ref = reference_for(params, band, 10, 65)
    lock_s = (LOCK_CYCLES - STEP_CYCLES) / f_ref
    reset_at, length = RELEASE_S + lock_s, 40e-9
    stop = reset_at + length + lock_s
    case = {"stop_s": stop, "reference": [(0.0, f_ref)], "resets": [(reset_at, length)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(level(events, "lock", reset_at) == 1 and band_at(events, reset_at) == band,
                  f"not locked on band {band} at the reset")

    # codes from the reset to the end of the new bias wait
    falls = changes(events, "fast", 0)
    falls = falls[falls > reset_at]
    end = falls[0] if len(falls) else stop
    path = [band_at(events, reset_at)] + [after for when, _, after in band_moves(events)
                                          if reset_at <= when < end]
    checks.expect(path == [band, BAND_HELD, BAND_RESET],
                  f"band went {' to '.join(map(str, path))} at the reset")
    detail = f"reference {f_ref / 1e6:.3f} MHz, band {' to '.join(map(str, path))}"
    rise, held = last_lock(events, reset_at + length)
    if checks.expect(rise is not None and held, "no lasting lock after the reset"):
        checks.expect(band_at(events, rise) == band,
                      f"lock on band {band_at(events, rise)} after the reset, band {band} expected")
        detail += f", lock {(rise - reset_at) * 1e6:.3f} us after the reset"
    return checks, seconds, detail


def first_release(events, period):
    """Fall of fast, release of the pump after it and the band a cycle and a half later, when
    the make-before-break step has ended."""
    falls = changes(events, "fast", 0)
    if len(falls) == 0:
        return None, None, None
    releases = changes(events, "park", 0)
    releases = releases[releases > falls[0]]
    if len(releases) == 0:
        return falls[0], None, None
    return falls[0], releases[0], band_at(events, releases[0] + 1.5 * period)


def case_count(params, folder, band, count):
    """Reference set so that the band counts count when parked; the search must take it and
    the loop lock on it."""
    checks = Checks()
    f_ref = reference_for(params, band, 10, count)
    # band 0 is counted only in a fourth step
    end_band = band == 0
    stop = RELEASE_S + (LOCK_CYCLES - (0 if end_band else STEP_CYCLES)) / f_ref
    events, seconds = run_case(params, {"stop_s": stop, "reference": [(0.0, f_ref)]}, folder)
    common_checks(checks, events, stop)
    rise, held = last_lock(events, RELEASE_S)
    detail = f"reference {f_ref / 1e6:.3f} MHz"
    if checks.expect(rise is not None, "no lock"):
        checks.expect(held, "lock fell again")
        checks.expect(band_at(events, rise) == band,
                      f"lock on band {band_at(events, rise)}, band {band} expected")
        detail += f", lock on band {band_at(events, rise)} at {(rise - RELEASE_S) * 1e6:.3f} us"
    return checks, seconds, detail


def case_search(params, folder, band, count):
    """Reference set so that the band counts count when parked, on the parked stand-in: the
    search must release the pump on that band after its own number of steps.

    A search runs with the pump parked, so it reads nothing of the loop but the parked
    frequencies. Lock on the chosen band is the closed-loop cases' check.
    """
    checks = Checks()
    f_ref = reference_for(params, band, 10, count)
    counts = [WINDOW_CYCLES * model.band_frequency(params, b, params["vpark"]) / 10 / f_ref
              for b in range(8)]
    steps = 4 if search_code(np.floor(counts).astype(int)) == 0 else 3
    stop = RELEASE_S + (BIAS_CYCLES + steps * (STEP_CYCLES + 1) + 8) / f_ref
    case = {"stop_s": stop, "reference": [(0.0, f_ref)], "parked_ring": True,
            "writes": [(5e-9, ADDR_BAND_COUNT + band, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    fall, release, chosen = first_release(events, 1 / f_ref)
    detail = f"reference {f_ref / 1e6:.3f} MHz"
    if checks.expect(fall is not None and release is not None, "no release"):
        length = (release - fall) * f_ref
        checks.expect(search_steps_fit(length, steps),
                      f"search took {length:.1f} cycles, {steps} steps expected")
        checks.expect(chosen == band, f"released on band {chosen}, band {band} expected")
        kept = rdata_at(events, stop - 0.5 / f_ref)
        checks.expect(abs(kept - count) <= 1, f"band {band} count {kept}, {count} expected")
        detail += (f", search {length:.0f} cycles, released on band {chosen}, "
                   f"band {band} count {kept}")
    return checks, seconds, detail


def case_end_band(params, folder, band):
    """Band 0 too slow or band 7 too fast when parked: no bracket. Band 0 is counted in a
    fourth step, band 7 keeps the count of its own trial."""
    return case_search(params, folder, band, 62 if band == 0 else 66)


def case_offset(params, folder):
    """Open loop with the ring 0.4% slow: the count mostly reads 64, lock must never show,
    and late never stays low for as long as the lock rule asks."""
    checks = Checks()
    stop = 16e-6
    case = {"stop_s": stop, "reference": [(0.0, F_REF)], "ring_hz": 10 * F_REF * 0.996,
            "writes": [(5e-9, ADDR_STATUS, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    rises = changes(events, "lock", 1)
    checks.expect(len(rises) == 0, f"lock shown at {rises[:1] * 1e6} us")
    stretch = late_stretch(events, RELEASE_S + BIAS_CYCLES * T_REF, stop)
    checks.expect(0 < stretch < LATE_QUIET, f"late low for {stretch} cycles")
    status = rdata_at(events, stop - T_REF)
    checks.expect(status >= 0 and status & STATUS_CAL_FAIL, f"status {status:#04x}, no failure")
    return checks, seconds, f"longest late-low stretch {stretch} cycles, status {status:#04x}"


def case_offset_sweep(params, folder):
    """Open loop 0.3% slow on a manual band, restarted until the window ends have crossed every
    phase of the slip: lock must never show.

    The sequencer gives up after 16 windows, so a relock write starts each round again, and
    the restart period is chosen so that the rounds interleave. A lock rule shorter than the
    longest late-low stretch by the largest phase gap or more would show lock here.
    """
    checks = Checks()
    offset, rounds, restart_cycles, gap_cycles = 0.003, 9, 1093, 4
    f_ring = 10 * F_REF * (1 - offset)
    slip = 1 / (F_REF - f_ring / 10)
    first = RELEASE_S + (BIAS_CYCLES + 3) * T_REF
    stop = first + rounds * restart_cycles * T_REF
    manual = CTRL_MODE | CTRL_MANUAL | (BAND_RESET << 3)
    writes = [(100e-9, ADDR_CTRL, manual), (100e-9 + 2 * T_REF, ADDR_STATUS, 0)]
    for round_ in range(1, rounds):
        when = first + round_ * restart_cycles * T_REF - 0.5 * T_REF
        writes += [(when, ADDR_CTRL, manual | CTRL_RELOCK), (when + 2 * T_REF, ADDR_STATUS, 0)]
    case = {"stop_s": stop, "reference": [(0.0, F_REF)], "ring_square_hz": f_ring,
            "writes": writes}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    rises = changes(events, "lock", 1)
    checks.expect(len(rises) == 0, f"lock shown at {rises[:1] * 1e6} us")
    stretch = late_stretch(events, first, stop)
    checks.expect(0 < stretch < LATE_QUIET, f"late low for {stretch} cycles")

    # window ends: every 64 cycles from each release until the pump parks again
    ends = []
    parks = changes(events, "park", 1)
    for release in changes(events, "park", 0):
        later = parks[parks > release]
        until = later[0] if len(later) else stop
        ends += [release + k * WINDOW_CYCLES * T_REF for k in range(1, 9)
                 if release + k * WINDOW_CYCLES * T_REF <= until + 0.5 * T_REF]
    largest = largest_phase_gap(ends, slip, T_REF)
    checks.expect(len(ends) >= 8 * rounds and largest <= gap_cycles,
                  f"{len(ends)} window ends, largest phase gap {largest:.1f} cycles")
    return checks, seconds, (f"{len(ends)} windows, largest phase gap {largest:.1f} of "
                             f"{slip / T_REF:.1f} cycles, longest late-low stretch {stretch} cycles")


def case_reference_stop_in_search(params, folder):
    """Reference stopped for 0.6 us in a search step: parked throughout, a whole new search."""
    checks = Checks()
    stop_at, restart_at, stop = 2.0e-6, 2.6e-6, 6.2e-6
    case = {"stop_s": stop, "reference": [(0.0, F_REF), (stop_at, None), (restart_at, F_REF)],
            "writes": [(5e-9, ADDR_STATUS, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(level(events, "park", stop_at) == 1 and level(events, "fast", stop_at) == 0,
                  "the stop did not fall in the search")
    releases = changes(events, "park", 0)
    checks.expect(len(releases[(releases > stop_at) & (releases < restart_at)]) == 0,
                  "pump released in the stop")
    releases = releases[releases > restart_at]
    detail = ""
    if checks.expect(len(releases) > 0 and releases[0] - restart_at >= 3 * STEP_CYCLES * T_REF,
                     "no whole search after the restart"):
        want, _ = expected_bands(params, F_REF, 10)
        chosen = band_at(events, releases[0] + 1.5 * T_REF)
        checks.expect(chosen in want, f"band {chosen}, rule gives {sorted(want)}")
        detail = (f"release {(releases[0] - restart_at) / T_REF:.0f} cycles after the restart "
                  f"on band {chosen}")
    rise, held = last_lock(events, restart_at)
    if checks.expect(rise is not None and held, "no lasting lock after the restart"):
        detail += f", lock {(rise - restart_at) * 1e6:.3f} us after the restart"
    status = rdata_at(events, stop - T_REF)
    checks.expect(status >= 0 and status & STATUS_REF_LOST, f"status {status:#04x}")
    return checks, seconds, detail


def case_reference_stop(params, folder):
    checks = Checks()
    stop_at, restart_at, stop = 5.0e-6, 5.6e-6, 10.5e-6
    case = {"stop_s": stop, "reference": [(0.0, F_REF), (stop_at, None), (restart_at, F_REF)],
            "writes": [(5e-9, ADDR_STATUS, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    last_ref = changes(events, "ref", 0)
    last_ref = last_ref[last_ref < restart_at][-1]
    checks.expect(level(events, "lock", stop_at - T_REF) == 1, "not locked before the stop")
    parks = changes(events, "park", 1)
    parks = parks[(parks > stop_at - T_REF) & (parks < restart_at)]
    detail = ""
    if checks.expect(len(parks) == 1, "pump not parked while the reference was stopped"):
        fb = changes(events, "fb", 1)
        after = len(fb[(fb > last_ref) & (fb < parks[0])])
        checks.expect(WATCHDOG_CYCLES - 1 <= after <= WATCHDOG_CYCLES + 3,
                      f"parked after {after} feedback cycles")
        checks.expect(level(events, "lock", parks[0] + 1e-12) == 0, "lock held while parked")
        detail = f"parked after {after} feedback cycles"
    checks.expect(level(events, "park", restart_at - 1e-9) == 1, "park released in the stop")
    releases = changes(events, "park", 0)
    releases = releases[releases > restart_at]
    checks.expect(len(releases) > 0 and releases[0] - restart_at >= 3 * STEP_CYCLES * T_REF,
                  "no new search after the restart")
    rise, held = last_lock(events, restart_at)
    if checks.expect(rise is not None and held, "no lasting lock after the restart"):
        detail += f", relock {(rise - restart_at) * 1e6:.3f} us after the restart"
    status = rdata_at(events, stop - T_REF)
    checks.expect(status >= 0 and status & STATUS_REF_LOST, f"status {status:#04x}")
    return checks, seconds, detail


def case_out_of_range(params, folder):
    """A reference that no band reaches, on the parked stand-in, since the loop cannot reach it
    either: two searches, then calibration failure."""
    checks = Checks()
    f_ref = 1.1 * model.band_frequency(params, 0, model.VCTRL_HIGH) / 10
    stop = RELEASE_S + (BIAS_CYCLES + 2 * (4 * STEP_CYCLES + 8 * WINDOW_CYCLES) + 60) / f_ref
    case = {"stop_s": stop, "reference": [(0.0, f_ref)], "parked_ring": True,
            "writes": [(5e-9, ADDR_STATUS, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(len(changes(events, "lock", 1)) == 0, "lock shown")
    checks.expect(level(events, "park", stop - T_REF) == 1, "pump not parked at the end")
    releases = changes(events, "park", 0)
    checks.expect(len(releases) == 2, f"{len(releases)} releases, 2 expected")
    status = rdata_at(events, stop - T_REF)
    checks.expect(status >= 0 and status & STATUS_CAL_FAIL, f"status {status:#04x}")
    checks.expect(status >= 0 and (status >> 4) & 7 == 0, f"status {status:#04x}, band 0 expected")
    return checks, seconds, f"reference {f_ref / 1e6:.1f} MHz, status {status:#04x}"


def case_below_band7(params, folder):
    """A reference below band 7's range, on the parked stand-in: every trial is kept, band 7 is
    not counted again, and the pump is released on band 7 without lock."""
    checks = Checks()
    f_ref = 0.9 * model.band_frequency(params, 7, model.VCTRL_LOW) / 10
    stop = RELEASE_S + (BIAS_CYCLES + 3 * (STEP_CYCLES + 1) + 2 * WINDOW_CYCLES + 20) / f_ref
    case = {"stop_s": stop, "reference": [(0.0, f_ref)], "parked_ring": True,
            "writes": [(5e-9, ADDR_BAND_COUNT + 7, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(len(changes(events, "lock", 1)) == 0, "lock shown")
    fall, release, chosen = first_release(events, 1 / f_ref)
    detail = f"reference {f_ref / 1e6:.1f} MHz"
    if checks.expect(fall is not None and release is not None, "no release"):
        length = (release - fall) * f_ref
        checks.expect(search_steps_fit(length, 3), f"search took {length:.1f} cycles, 3 expected")
        checks.expect(chosen == 7, f"released on band {chosen}")
        kept = rdata_at(events, stop - 0.5 / f_ref)
        checks.expect(kept > WINDOW_CYCLES, f"band 7 count {kept}")
        detail += f", search {length:.0f} cycles, band 7 count {kept}"
    return checks, seconds, detail


def case_lasting_loss(params, folder):
    """A reference step that the locked band cannot follow reruns the search."""
    checks = Checks()
    before, _ = expected_bands(params, F_REF, 10)
    f_new = 0.9 * min(model.band_frequency(params, b, model.VCTRL_LOW) for b in before) / 10
    step_at = 4.6e-6
    stop = step_at + (8 * WINDOW_CYCLES + LOCK_CYCLES - BIAS_CYCLES) / f_new
    after, _ = expected_bands(params, f_new, 10)
    case = {"stop_s": stop, "reference": [(0.0, F_REF), (step_at, f_new)],
            "writes": [(5e-9, ADDR_STATUS, 0)]}
    events, seconds = run_case(params, case, folder)
    common_checks(checks, events, stop)
    checks.expect(level(events, "lock", step_at) == 1, "not locked before the step")
    parks = changes(events, "park", 1)
    parks = parks[parks > step_at]
    detail = f"reference {f_new / 1e6:.1f} MHz"
    if checks.expect(len(parks) > 0, "no new search"):
        windows = (parks[0] - step_at) * f_new / WINDOW_CYCLES
        checks.expect(7 <= windows <= 9, f"search after {windows:.1f} windows")
        detail += f", search {windows:.1f} windows after the step"
    rise, held = last_lock(events, step_at)
    if checks.expect(rise is not None and held, "no lasting relock"):
        checks.expect(band_at(events, rise) in after,
                      f"band {band_at(events, rise)}, rule gives {sorted(after)}")
        detail += f", band {band_at(events, step_at)} to {band_at(events, rise)}"
    status = rdata_at(events, stop - T_REF)
    checks.expect(status >= 0 and status & STATUS_LOST, f"status {status:#04x}, no loss")
    return checks, seconds, detail


def script_case(command, folder):
    checks = Checks()
    started = time.monotonic()
    env = dict(os.environ, WORK=str(folder))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "output.log").write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).strip().splitlines()
    checks.expect(result.returncode == 0, lines[-1] if lines else "no output")
    return checks, time.monotonic() - started, lines[-1] if lines else ""


def with_params(function, params, folder):
    if params is None:
        raise RuntimeError("no model parameters")
    return function(params, folder)


def find_params(given):
    if given:
        return Path(given)
    found = sorted((ROOT / "model").glob("*tt*.json"))
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} tt parameter files in model/, give --params")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="fitted model parameters at tt, JSON")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--only", help="run the cases whose name contains this")
    parser.add_argument("--case", action="append", help="run only this case; may be repeated")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    started = time.monotonic()

    cases = [
        ("lint", lambda f: script_case(["sh", "tests/logic/lint.sh"], f)),
        ("reset_test", lambda f: script_case(["sh", "tests/logic/reset.sh"], f)),
        ("watchdog_test", lambda f: script_case(["sh", "tests/logic/watchdog.sh"], f)),
    ]
    model_cases = [
        ("cold_mode1", lambda p, f: case_cold(p, f, 1)),
        ("cold_mode0", lambda p, f: case_cold(p, f, 0)),
        ("mode_in_lock", case_mode_in_lock),
        ("mode_in_search", lambda p, f: case_mode_in_search(p, f, 0)),
        ("mode_0to1_in_search", lambda p, f: case_mode_in_search(p, f, 1)),
        ("reset_in_search", case_reset_in_search),
        ("reset_in_lock_band3", lambda p, f: case_reset_in_lock(p, f, 3)),
    ]
    # The fault's case locks in the closed loop, the others search on the parked stand-in.
    for band in range(8):
        for count in (65, 63):
            function = case_count if (band, count) == (2, 65) else case_search
            model_cases.append((f"band{band}_count{count}",
                                lambda p, f, b=band, c=count, fn=function: fn(p, f, b, c)))
    model_cases += [
        ("end_band0", lambda p, f: case_end_band(p, f, 0)),
        ("end_band7", lambda p, f: case_end_band(p, f, 7)),
        ("offset_0p4pct", case_offset),
        ("offset_0p3pct_sweep", case_offset_sweep),
        ("reference_stop", case_reference_stop),
        ("reference_stop_in_search", case_reference_stop_in_search),
        ("out_of_range", case_out_of_range),
        ("below_band7", case_below_band7),
        ("lasting_loss", case_lasting_loss),
    ]

    params = None
    try:
        path = find_params(args.params)
        params = model.load(path)
        print(f"logic bench: parameters from {path}", flush=True)
    except (OSError, ValueError) as error:
        print(f"logic bench: no model parameters ({error}); every model case fails", flush=True)
    for name, function in model_cases:
        cases.append((name, lambda f, fn=function: with_params(fn, params, f)))

    # Build the logic and the ring model once, before the cases share them.
    try:
        model.logic_library()
        model.ring_osdi()
    except (OSError, RuntimeError) as error:
        print(f"logic bench: the logic or the ring model did not build ({error})", flush=True)

    def cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def attempt(name, function):
        SIMULATED[0] = 0.0
        try:
            return function(work / name), SIMULATED[0], None
        except Exception as error:  # a case that cannot run counts as failed
            (work / f"{name}.error").parent.mkdir(parents=True, exist_ok=True)
            (work / f"{name}.error").write_text(traceback.format_exc())
            return None, 0.0, error

    names = [name for name, _ in cases]
    unknown = [name for name in args.case or [] if name not in names]
    if unknown:
        print(f"logic bench: no case {', '.join(unknown)}; cases are {', '.join(names)}",
              flush=True)
        return 1
    chosen = [(name, function) for name, function in cases
              if (not args.only or args.only in name) and (not args.case or name in args.case)]

    # Run the cases one after another, because sign-off counts one core for this bench.
    failures = 0
    broken = 0
    for name, function in chosen:
        before = cpu()
        result, simulated, error = attempt(name, function)
        used = cpu() - before
        if error is not None:
            failures += 1
            broken += 1
            print(f"case {name}: FAIL (did not run: {error})", flush=True)
            continue
        checks, seconds, detail = result
        failures += len(checks.failed)
        verdict = "pass" if not checks.failed else "FAIL " + "; ".join(checks.failed)
        span = f"{simulated * 1e6:.2f} us, " if simulated else ""
        print(f"case {name}: {verdict} ({checks.count} checks, {span}{used:.0f} s CPU) "
              f"{detail}", flush=True)

    print(f"logic bench: {len(chosen)} cases, {time.monotonic() - started:.0f} s, "
          f"{cpu():.0f} s CPU")
    print(f"failures = {failures}")

    # Chosen cases run as a test: any failed check fails the command.
    if args.case:
        return 1 if failures else 0
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
