"""Known answers for the logic bench's own measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

T = 8e-9


def clock(cycles):
    times = np.arange(2 * cycles) * T / 2
    return times, np.arange(2 * cycles) % 2 == 0


def test_late_stretch_counts_the_longest_quiet_run():
    print("late-low stretch of a known pattern", flush=True)
    ref_times, ref_values = clock(200)
    # late high for one cycle after the edges of cycles 10, 60 and 150
    late_times, late_values = [0.0], [0]
    for cycle in (10, 60, 150):
        late_times += [cycle * T + 1e-9, (cycle + 1) * T + 1e-9]
        late_values += [1, 0]
    events = {"ref": (ref_times, ref_values.astype(int)),
              "late": (np.array(late_times), np.array(late_values))}
    # late reads high at edges 11, 61 and 151, so edges 62 to 150 are the longest run
    assert bench.late_stretch(events, 0.0, 200 * T) == 89
    assert bench.late_stretch(events, 0.0, 60 * T) == 48


def test_band_steps():
    print("band steps and make-before-break", flush=True)
    # 3 to 7 to 4 is make-before-break, 4 to 3 is not
    codes = [(0.0, 3), (1e-6, 7), (1.008e-6, 4), (2e-6, 3)]
    events = {}
    for bit in range(3):
        events[f"band{bit}"] = (np.array([t for t, _ in codes]),
                                np.array([(code >> bit) & 1 for _, code in codes]))
    moves = [(before, after) for _, before, after in bench.band_moves(events)[1:]]
    assert moves == [(3, 7), (7, 4), (4, 3)]
    assert [bench.sets_and_clears(b, a) for b, a in moves] == [False, False, True]
    assert bench.sets_and_clears(3, 4) and not bench.sets_and_clears(4, 6)


def test_edges_since_release():
    print("reference edges since the reset release", flush=True)
    ref_times, ref_values = clock(40)
    # rst_n rises at 2.5 and 20.5 cycles
    events = {"ref": (ref_times, ref_values.astype(int)),
              "rst_n": (np.array([0.0, 2.5 * T, 18.5 * T, 20.5 * T]), np.array([0, 1, 0, 1]))}
    assert bench.edges_since_release(events, 1.0 * T) == 0
    assert bench.edges_since_release(events, 5.2 * T) == 3
    assert bench.edges_since_release(events, 6.0 * T) == 4
    assert bench.edges_since_release(events, 19.0 * T) == 17
    assert bench.edges_since_release(events, 23.1 * T) == 3


def test_search_lengths():
    print("search lengths by steps", flush=True)
    assert bench.search_steps_fit(212, 3) and bench.search_steps_fit(215, 3)
    assert not bench.search_steps_fit(206, 3) and not bench.search_steps_fit(216, 3)
    assert bench.search_steps_fit(285, 4) and not bench.search_steps_fit(274, 4)
    assert not bench.search_steps_fit(None, 3)


def test_phase_gap():
    print("window-end phase gaps", flush=True)
    # phases 0, 10, 25 and 0 of a 30-cycle slip leave gaps of 10, 15 and 5 cycles
    ends = np.array([0, 40, 85, 120]) * T
    assert bench.largest_phase_gap(ends, 30 * T, T) == pytest.approx(15)
    assert bench.largest_phase_gap(ends[:1], 30 * T, T) == pytest.approx(30)
    assert bench.largest_phase_gap([], 30 * T, T) == pytest.approx(30)
