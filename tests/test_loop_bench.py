"""Loop bench helper tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

def raw_file(path, names, points, plot="Transient Analysis"):
    """A binary ngspice raw file with one row of values a point."""
    header = ["Title: * test", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    data = np.array(points, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


# probe's operating point
def test_first_point_keeps_node_voltages_at_time_zero(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage"), ("v(xq.b#int)", "voltage"),
             ("i(vdd)", "current"), ("v(xq.t)", "voltage")]
    path = raw_file(tmp_path / "op.raw", names, [[0, 1.5, 2.0, 1e-3, 0.04],
                                                  [1e-12, 1.6, 2.1, 2e-3, 0.05]])
    assert bench.first_point(path) == {"a": 1.5, "xq.t": 0.04}


def test_first_point_later_than_zero_fails(tmp_path):
    path = raw_file(tmp_path / "op.raw", [("time", "time"), ("v(a)", "voltage")], [[1e-9, 1.0]])
    with pytest.raises(RuntimeError, match="start at zero"):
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
    text = bench.operating_point(nodes, body, "operating point of the probe")
    assert bench.ic_nodes(body) == {"xpll.vctrl", "xpll.up", "xpll.fb", "ph0"}
    assert set(text.split()) >= {"v(ph1)=0.5", "v(xpll.xcp.s)=1.1", "v(xpll.xf.mid)=1.25"}
    for left_out in ("vctrl", "up)", "fb)", "ph0", "src2", "ref2o", "xrb2"):
        assert left_out not in text.replace("* operating point of the probe", "")


def test_first_point_of_a_sweep_leaves_out_its_scale(tmp_path):
    names = [("v(v-sweep)", "voltage"), ("v(refc)", "voltage"), ("v(xpd.q)", "voltage")]
    path = raw_file(tmp_path / "op.raw", names, [[0, 0.0, 1.2], [1.2, 0.0, 0.0]])
    assert bench.first_point(path) == {"refc": 0.0, "xpd.q": 1.2}


def test_operating_point_has_no_scale(tmp_path):
    names = [("v(vdda)", "voltage"), ("v(refc)", "voltage"), ("i(vdd)", "current")]
    path = raw_file(tmp_path / "op.raw", names, [[2.625, 0.001, -1e-3]], "Operating Point")
    assert bench.first_point(path) == {"vdda": 2.625, "refc": 0.001}


def test_detector_nodes_take_the_loop_names():
    nodes = {"refc": 0.01, "ref": 0.0, "band0": 1.2, "late": 0.0, "xpd.q": 1.2, "vdda": 2.5,
             "xbi.xqa1.t": 0.04, "xlb0.xr.dt": 0.0, "xf.mid": 1.25}
    assert bench.inside_loop(nodes) == {"xpll.refc": 0.01, "ref": 0.0, "band0": 1.2,
                                        "late": 0.0, "xpll.xpd.q": 1.2, "vdda": 2.5,
                                        "xpll.xf.mid": 1.25}


# closed loop length
def test_loop_ends_half_a_cycle_after_the_last_judged_edge():
    assert bench.loop_stop(5e-9, 28) == pytest.approx(5e-9 + 27.5 * 8e-9 + 0.5e-9)
    assert bench.loop_stop(5e-9, 28) < 5e-9 + 28 * 8e-9
