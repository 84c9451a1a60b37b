"""Loop bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# band reads at 1.2 V of the clean-clone CI run, ff and ss
FF_BANDS = {0: 2.20848e9, 1: 1.95804e9, 2: 1.72067e9, 3: 1.54488e9, 4: 1.35608e9,
            5: 1.22157e9, 6: 1.11091e9, 7: 1.01463e9}
SS_BANDS = {0: 1.28164e9, 1: 1.14245e9, 2: 1.00175e9, 3: 0.89214e9, 4: 0.77370e9,
            5: 0.69252e9, 6: 0.62686e9, 7: 0.56854e9}


def raw_file(path, names, points):
    """A binary ngspice raw file with one row of values a point."""
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    data = np.array(points, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


# band search
@pytest.mark.parametrize("bands, side, nearest", [(FF_BANDS, (5, 6, 7), 5),
                                                  (SS_BANDS, (3, 2, 1, 0), 0)])
def test_search_reads_one_side_and_keeps_the_nearest(bands, side, nearest):
    assert bench.search_side(bands[4]) == side
    points = {code: bands[code] for code in (4, *side)}
    assert bench.nearest_band(points) == nearest
    assert bench.nearest_band(bands) == nearest


def test_search_side_at_exactly_the_target():
    assert bench.search_side(1.25e9) == bench.SLOWER_BANDS
    assert bench.search_side(1.2499e9) == bench.FASTER_BANDS


def test_band_reads_that_rise_with_the_code_fail():
    points = dict(FF_BANDS)
    points[6], points[5] = points[5], points[6]
    with pytest.raises(RuntimeError, match="do not fall"):
        bench.nearest_band(points)


def test_band_schedule_waits_for_the_kick_then_the_band():
    segments = bench.band_schedule((5, 6, 7))
    assert [segment[0] for segment in segments] == [5, 6, 7]
    assert segments[0][1] == 0
    assert segments[0][2] == pytest.approx(5e-9)
    assert segments[1][1] == pytest.approx(segments[0][3])
    assert segments[1][2] - segments[1][1] == pytest.approx(2e-9)
    # four periods of band 5's floor, 0.45 GHz x 1.09 x 1.1
    assert segments[0][3] - segments[0][2] == pytest.approx(4 / (0.45e9 * 1.09 * 1.1))


# probe's operating point
def test_first_point_keeps_node_voltages_at_time_zero(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage"), ("v(xq.b#int)", "voltage"),
             ("i(vdd)", "current"), ("v(xq.t)", "voltage")]
    path = raw_file(tmp_path / "op.raw", names, [[0, 1.5, 2.0, 1e-3, 0.04],
                                                  [1e-12, 1.6, 2.1, 2e-3, 0.05]])
    assert bench.first_point(path) == {"a": 1.5, "xq.t": 0.04}


def test_first_point_later_than_zero_fails(tmp_path):
    path = raw_file(tmp_path / "op.raw", [("time", "time"), ("v(a)", "voltage")], [[1e-9, 1.0]])
    with pytest.raises(RuntimeError, match="time zero"):
        bench.first_point(path)


def test_first_point_of_an_ascii_file_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: * test\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(RuntimeError, match="not a binary"):
        bench.first_point(path)


def test_nodeset_leaves_out_held_and_probe_nodes():
    body = (".ic v(xpll.vctrl)=1.25 v(xpll.up)=0\n+ v(xpll.fb)=1.26\n"
            "Cs0 ph0 0 50f\n.ic v(ph0)=0.4\n")
    nodes = {"xpll.vctrl": 1.2, "xpll.up": 0.1, "xpll.fb": 0.2, "ph0": 0.3, "ph1": 0.5,
             "xpll.xcp.s": 1.1, "src2": 0.0, "ref2o": 0.0, "xrb2.mid": 0.6, "xpll.xf.mid": 1.25}
    text = bench.operating_point(nodes, body)
    assert bench.ic_nodes(body) == {"xpll.vctrl", "xpll.up", "xpll.fb", "ph0"}
    assert set(text.split()) >= {"v(ph1)=0.5", "v(xpll.xcp.s)=1.1", "v(xpll.xf.mid)=1.25"}
    for left_out in ("vctrl", "up)", "fb)", "ph0", "src2", "ref2o", "xrb2"):
        assert left_out not in text.replace("* operating point of the probe", "")


# closed loop length
def test_loop_ends_half_a_cycle_after_the_last_judged_edge():
    assert bench.loop_stop(5e-9, 28) == pytest.approx(5e-9 + 27.5 * 8e-9 + 0.5e-9)
    assert bench.loop_stop(5e-9, 28) < 5e-9 + 28 * 8e-9
