"""Loop model tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pll_model", ROOT / "model" / "pll_model.py")
pll_model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pll_model)

# tt figures of the transistor loop: 560 MHz/V near 1.25 GHz in band 4, Icp 93 uA
KVCO = 560e6
BAND_RATIOS = [1.62, 1.42, 1.26, 1.12, 1.0, 0.92, 0.85, 0.79]


def tt_params():
    bands = []
    for ratio in BAND_RATIOS:
        vctrl = [0.7, 1.2, 1.7]
        bands.append({"vctrl": vctrl,
                      "freq": [ratio * (1.25e9 + KVCO * (v - 1.2)) for v in vctrl]})
    return {"corner": "tt", "temp": 27, "vdd": 2.5, "vddl": 1.2, "bands": bands,
            "vbp_pole_hz": 150e6, "icp_up": 93e-6, "icp_dn": 93e-6, "pump_gain": 155e-6,
            "r1": 7.4e3, "c1": 21.6e-12, "c2": 0.54e-12, "vpark": 1.2,
            "ref_delay_s": 150e-12, "fb_delay_s": 300e-12, "pfd_overlap_s": 440e-12,
            "pump_gain_span_s": 170e-12, "lock_window_s": 0.8e-9, "park_ohm": 1e3,
            "bias_wait_s": 1.0e-6}


# parameter checks
def test_missing_parameter_fails():
    params = tt_params()
    del params["pump_gain"]
    with pytest.raises(ValueError, match="pump_gain"):
        pll_model.check(params)


@pytest.mark.parametrize("key", ["pump_gain_span_s", "lock_window_s", "park_ohm"])
def test_fitted_timing_and_park_are_required(key):
    params = tt_params()
    del params[key]
    with pytest.raises(ValueError, match=key):
        pll_model.check(params)
    params = dict(tt_params(), **{key: -1.0})
    with pytest.raises(ValueError, match=key):
        pll_model.check(params)


def test_garbled_band_table_fails():
    params = tt_params()
    params["bands"][3]["vctrl"] = [1.2, 0.7, 1.7]
    with pytest.raises(ValueError, match="band 3"):
        pll_model.check(params)
    params = tt_params()
    params["bands"] = params["bands"][:7]
    with pytest.raises(ValueError, match="7 bands"):
        pll_model.check(params)


# stimulus
def test_later_change_at_the_same_time_wins(tmp_path):
    path = tmp_path / "stimulus.txt"
    pll_model.stimulus_file(path, {"a": [(0.0, 1), (0.0, 0)], "b": [(0.0, 0), (0.0, 1)]}, 1e-6)
    assert path.read_text().split() == ["0.000000000000e+00", "0s", "1s"]


def test_reference_stops_and_restarts():
    changes = pll_model.reference_edges([(0.0, 125e6), (40e-9, None), (100e-9, 100e6)],
                                        200e-9, 0.15e-9)
    rises = np.array([t for t, level in changes if level == 1])
    assert len(rises) == 5 + 10
    assert rises[4] == pytest.approx(32.15e-9)
    assert rises[5] == pytest.approx(100.15e-9)
    assert np.diff(rises[5:]) == pytest.approx(np.full(9, 10e-9))


def test_garbled_events_fail(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("no table here\n")
    with pytest.raises(RuntimeError):
        pll_model.read_events(path)


# ring against its table
@pytest.mark.parametrize("band, vctrl", [(4, 1.0), (4, 1.5), (7, 0.9), (7, 1.6)])
def test_ring_follows_table(tmp_path, band, vctrl):
    params = tt_params()
    print(f"open ring, band {band} at {vctrl} V", flush=True)
    freq = pll_model.ring_frequency(params, band, vctrl, tmp_path)
    assert freq == pytest.approx(pll_model.band_frequency(params, band, vctrl), rel=0.01)


# pump into the filter, which has a closed-form answer
def test_filter_step(tmp_path):
    params = tt_params()
    start, stop = 1.0, 20e-9
    body = pll_model.analog(params, start) + """
Vup upa 0 1
Vdn dna 0 0
Vupe upea 0 0
Vdne dnea 0 0
Vparked parked 0 0
Vb0 b0a 0 0
Vb1 b1a 0 0
Vb2 b2a 0 1
"""
    control = f"tran 1p {stop:g} 0 16p\nmeas tran final find v(vctrl) at={stop:g}"
    output, _ = pll_model.run(pll_model.deck(params, body, control, "* filter step"),
                              tmp_path, "filter")
    final = float(output.split("final")[1].split("=")[1].split()[0])

    c1, c2, r1, icp = params["c1"], params["c2"], params["r1"], params["icp_up"]
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    expected = start + icp / total * (stop + r1 * c1 ** 2 / total * (1 - math.exp(-stop / tau)))
    assert final - start == pytest.approx(expected - start, rel=0.005)


# loop response to a reference step
@pytest.mark.parametrize("step_s", [0.5e-9, -0.3e-9])
def test_step_response(tmp_path, step_s):
    print(f"step of {step_s * 1e12:.0f} ps", flush=True)
    errors = pll_model.step_response(tt_params(), 4, 1.2, step_s, 30, tmp_path)
    assert len(errors) == 30
    assert errors[0] == pytest.approx(step_s, abs=5e-12)

    # the first correction has the right sign and the error ends well inside the step
    assert abs(errors[1]) < abs(errors[0])
    assert np.sign(errors[1]) == np.sign(step_s)
    assert abs(errors[-1]) < 0.2 * abs(step_s)


# cold lock with the logic through d_cosim
def test_cold_lock(tmp_path):
    params = tt_params()
    print("cold lock in mode 1", flush=True)
    lock_us = pll_model.cold_lock_us(params, 1, tmp_path)
    assert 2.0 < lock_us < 7.5
    results = pll_model.cold_lock_us.results
    assert results["lock"][-1] == 1
    assert results["div5"][-1] == 1
    assert results["park"][-1] == 0

    # a bias wait longer than the logic's own must fail
    wait = results["fast_fall_s"][0] - pll_model.RESET_RELEASE_S
    longer = dict(params, bias_wait_s=wait + 0.1e-6)
    with pytest.raises(RuntimeError, match="waits"):
        pll_model.cold_lock_figure(longer, results, pll_model.RESET_RELEASE_S)


# detector reset overlap and lock checker
def test_detector_overlap_and_late(tmp_path):
    params = dict(tt_params(), pfd_overlap_s=437e-12, lock_window_s=0.55e-9)
    folder = Path(tmp_path)
    first_fb = pll_model.first_feedback_edge(params, 4, 1.2, folder)

    # lead by 0.3 ns, then by 1.2 ns, which outlasts the 0.8 ns check
    ref = pll_model.reference_edges([(first_fb - 0.3e-9, pll_model.F_REF)], 20e-9, 0.0)
    ref = [(t, level) for t, level in ref if t < first_fb + 4e-9]
    late_edge = first_fb - 1.2e-9 + pll_model.T_REF
    ref += [(late_edge, 1), (late_edge + 4e-9, 0)]
    pll_model.stimulus_file(folder / "pfd.txt", pll_model.fixed_columns(4, ref), 20e-9)
    body = (pll_model.analog(params, 1.2) + pll_model.digital(params)
            + pll_model.fixed_sources("pfd.txt"))
    control = f"tran 1p {late_edge + 3e-9:.6g} 0 16p\neprint up dn late > pfd_events.txt"
    pll_model.run(pll_model.deck(params, body, control, "* detector"), folder, "pfd")
    events = pll_model.read_events(folder / "pfd_events.txt")

    # both high for the fitted overlap after the later edge
    up_rise = pll_model.rising(events, "up")
    dn_rise = pll_model.rising(events, "dn")
    times, values = events["up"]
    up_fall = times[(values == 0) & (np.concatenate([[0], values[:-1]]) == 1)]
    assert up_rise[0] < dn_rise[0]
    assert dn_rise[0] - up_rise[0] == pytest.approx(0.3e-9, abs=3e-12)
    assert up_fall[0] - dn_rise[0] == pytest.approx(437e-12, abs=3e-12)

    # late only after the long lead
    late = pll_model.rising(events, "late")
    assert len(late) == 1
    assert late[0] == pytest.approx(up_rise[1] + 0.55e-9, abs=5e-12)



def test_run_without_lock_gives_its_span_as_a_lower_bound():
    results = {"fast_fall_s": np.array([1.6e-6]), "lock_rise_s": np.array([]),
               "edges_s": np.array([0.1e-6, 7.5e-6])}
    params = {"bias_wait_s": 1.0e-6}
    with pytest.raises(pll_model.NoLock) as caught:
        pll_model.cold_lock_figure(params, results, 0.5e-6)
    assert caught.value.bound_us == pytest.approx(7.0)


def test_cold_lock_is_read_before_the_mode_change():
    change = pll_model.RESET_RELEASE_S + pll_model.MODE_CHANGE_S
    params = {"bias_wait_s": 1.0e-6}
    results = {"fast_fall_s": np.array([1.2e-6]),
               "edges_s": np.arange(1e-9, change + 3e-6, pll_model.T_REF),
               "lock_rise_s": np.array([3.9e-6, change + 2.7e-6])}
    assert pll_model.cold_lock_before_change_us(params, results) == pytest.approx(3.88)

    # a lock that rises only after the change is no cold lock
    late = dict(results, lock_rise_s=np.array([change + 2.7e-6]))
    with pytest.raises(pll_model.NoLock) as caught:
        pll_model.cold_lock_before_change_us(params, late)
    assert 6.0 < caught.value.bound_us <= pll_model.MODE_CHANGE_S * 1e6


def test_bounded_lock_time_gives_the_bound_and_passes_other_errors():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def never(*_):
        raise pll_model.NoLock("no lock within 7.47 us", 7.47)

    def broken(*_):
        raise RuntimeError("ngspice failed")

    assert bench.bounded(never, pll_model.NoLock)() == pytest.approx(7.47)
    with pytest.raises(RuntimeError, match="ngspice"):
        bench.bounded(broken, pll_model.NoLock)()
