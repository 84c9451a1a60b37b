"""Ring and harmonic bench measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring = load("ring_post", "bench/ring_post.py")
harmonic = load("harmonic_post", "bench/harmonic_post.py")

STEP = 10e-12


def sine(freq, stop, delay=0.0, start=0.0):
    time = np.arange(start, stop, STEP)
    return time, np.sin(2 * np.pi * freq * (time - delay))


# band table frequency
@pytest.mark.parametrize("freq", [0.82e9, 1.25e9, 2.62e9])
def test_frequency_known_answer(freq):
    time, diff = sine(freq, 20e-9, delay=0.123e-9)
    assert ring.frequency(time, diff, 16.5e-9, 20e-9) == pytest.approx(freq / 1e9, rel=2e-3)


def test_frequency_reads_only_its_window():
    time, slow = sine(1.0e9, 20e-9)
    fast = np.sin(2 * np.pi * 2.0e9 * time)
    diff = np.where(time < 10e-9, slow, fast)
    assert ring.frequency(time, diff, 12e-9, 15.5e-9) == pytest.approx(2.0, rel=2e-3)
    assert ring.frequency(time, diff, 4e-9, 7.5e-9) == pytest.approx(1.0, rel=2e-3)


def test_frequency_reads_only_the_last_periods():
    # a window that starts at 1 GHz and ends with more than four periods at 2 GHz
    time, slow = sine(1.0e9, 20e-9)
    fast = np.sin(2 * np.pi * 2.0e9 * time)
    diff = np.where(time < 15e-9, slow, fast)
    assert ring.frequency(time, diff, 10e-9, 20e-9, periods=4) == pytest.approx(2.0, rel=2e-3)
    assert ring.frequency(time, diff, 10e-9, 20e-9) < 1.9


def test_table_segments_cover_every_band_end_once():
    keys = [(band, end) for band, end, _ in ring.SEGMENTS]
    assert sorted(keys) == sorted((band, end) for band in range(8) for end in ("lo", "hi"))
    assert ring.WALK_START == pytest.approx(ring.TABLE_START + 104e-9)


def test_frequency_refuses_a_stopped_ring():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError):
        ring.frequency(time, np.full_like(time, 0.3), 16.5e-9, 20e-9)


# save card
DECK = """* title
.subckt cell a b vdd vss
XQ1 c1 b e1 vss npn13G2 Nx=1
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XR1 vdd c1 vss rppd w=1u l=2u
.ends cell
X1 in inb vdda 0 cell
"""


def test_saved_nodes_are_collectors_emitters_and_lv_terminals():
    nodes = ring.saved_nodes(ring.kit_devices(DECK))
    assert "x1.c1" in nodes and "x1.e1" in nodes
    assert "inb" not in nodes  # the npn's base
    assert {"x1.y", "in"} <= set(nodes)
    assert "0" not in nodes
    assert {"xck.r0p", "xck.r0n", "ph0", "ph15"} <= set(nodes)


def test_save_card_wraps_every_node():
    nodes = [f"xck.node{k}" for k in range(40)]
    card = ring.save_card(nodes, width=80)
    lines = card.splitlines()
    assert lines[0].startswith(".save ")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 80 for line in lines)
    assert card.count("v(") == 40


# harmonic start
def test_start_frequency_known_answer():
    time, diff = sine(2.6e9, 30e-9)
    edges = harmonic.last_edges(time, diff)
    assert len(edges) == harmonic.CYCLES + 1
    assert harmonic.frequency(edges) == pytest.approx(2.6, rel=1e-3)


def test_start_stuck_in_harmonic_reads_three():
    time, fundamental = sine(2.0e9, 30e-9)
    _, third = sine(6.0e9, 30e-9)
    ratio = (harmonic.frequency(harmonic.last_edges(time, third))
             / harmonic.frequency(harmonic.last_edges(time, fundamental)))
    assert ratio == pytest.approx(3.0, rel=2e-3)


@pytest.mark.parametrize("mode, expected", [(1, 0.25), (3, 0.75)])
def test_stage_lag_tells_the_mode(mode, expected):
    # stage 4 of 8 lags stage 0 by four stage delays, a sixteenth of the period a mode
    freq = 2.0e9
    period = 1 / freq
    delay = 4 * mode * period / 16
    time, first = sine(freq, 30e-9)
    _, later = sine(freq, 30e-9, delay=delay)
    lag = harmonic.lag(harmonic.last_edges(time, first), harmonic.last_edges(time, later))
    assert lag == pytest.approx(expected, abs=0.01)


def test_last_edges_refuses_too_few_cycles():
    time, diff = sine(2.0e9, 1.8e-9)
    with pytest.raises(ValueError):
        harmonic.last_edges(time, diff)


def test_kick_time_follows_the_rail_ramp():
    assert harmonic.kick_time(-40) == pytest.approx(29.05e-9)
    assert harmonic.kick_time(125) == pytest.approx(9.05e-9)


# band search replayed on the walk
PARK_GHZ = [2.0, 1.8, 1.6, 1.4, 1.3, 1.2, 1.1, 1.0]


def test_band_counts_known_answer():
    assert ring.band_counts(PARK_GHZ, 1.25) == [102, 92, 81, 71, 66, 61, 56, 51]
    assert ring.band_counts([1.25, 1.2499], 1.25) == [64, 63]


def test_search_keeps_the_slowest_band_at_or_above_the_target():
    assert ring.search_codes(ring.band_counts(PARK_GHZ, 1.25)) == [4, 6, 5, 4, 4]
    assert ring.search_codes(ring.band_counts(PARK_GHZ, 1.0)) == [4, 6, 7, 7, 7]
    assert ring.search_codes(ring.band_counts(PARK_GHZ, 3.0)) == [4, 2, 1, 0, 0]


def test_search_picks_the_bracketing_band_nearer_the_target():
    # bands 2 and 3 bracket the target: 70 is 6 above, 62 is 2 below, so band 3 is chosen
    counts = [90, 80, 70, 62, 55, 50, 45, 40]
    assert ring.search_codes(counts) == [4, 2, 3, 2, 3]
    # 66 is 2 above and 58 is 6 below, so band 2 stays
    counts = [90, 80, 66, 58, 55, 50, 45, 40]
    assert ring.search_codes(counts) == [4, 2, 3, 2, 2]


def test_band_steps_add_capacitance_first():
    assert ring.band_steps(3, [4]) == [3, 7, 4]
    assert ring.band_steps(7, [4, 6, 5, 4, 4]) == [7, 4, 6, 7, 5, 4]
    assert ring.band_steps(0, [5]) == [0, 5]


def test_driven_codes_read_the_band_lines():
    vddl = 1.2
    bit0 = np.array([0, 1.2, 1.2, 0, 0, 1.2])
    bit1 = np.array([0, 0, 1.2, 1.2, 0, 0])
    bit2 = np.array([0, 0, 0, 1.2, 1.2, 1.2])
    assert ring.driven_codes([bit0, bit1, bit2], vddl) == [0, 1, 3, 6, 4, 5]
