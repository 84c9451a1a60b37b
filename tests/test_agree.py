"""Model agreement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("agree", ROOT / "model" / "agree.py")
agree = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(agree)

LOOP_LOG = """finding the preset band and control voltage on the open ring
  band 2 at 1.2000 V: 1.31657 GHz
preset band 2, vctrl 1.0760 V
kvco_mhz_v = 536.9
icp_up_ua = 92.92
icp_dn_ua = 92.76
r1_kohm = 4.333
c1_pf = 37.87
c2_pf = 0.943
first feedback edge 2.465 ns, reference path 121.3 ps
init_err_ps = 517.3
"""

INPUTS = {"corner": "tt", "temp": 27, "vdd": 2.5, "vddl": 1.2}


def charge_table(icp_up, icp_dn, gain, span, offset=0.0):
    """Net charge per cycle of the model's pump at the offsets of fit.pump_charge."""
    table = []
    for picoseconds in (0, 10, -10, 20, -20, 100, -100, 500, -500):
        x = picoseconds * 1e-12
        icp = icp_up if x > 0 else icp_dn
        extra = gain - 0.5 * (icp_up + icp_dn)
        table.append((x, offset + icp * x + extra * np.sign(x) * min(abs(x), span)))
    return table


def blocks(span=160e-12):
    return {"charge_table": charge_table(93e-6, 93e-6, 173e-6, span), "pump_gain": 173e-6,
            "pfd_overlap_s": 477e-12, "vbp_pole_hz": 183e6, "fb_delay_s": 621e-12,
            "vpark": 1.2, "band_freq": [1.08e9, 1.32e9, 1.57e9]}


# agreement figure
def test_identical_responses_agree_exactly():
    errors = 500e-12 * np.exp(-np.arange(28) / 5)
    assert agree.agreement(errors, errors) == 0


def test_known_difference():
    transistor = [500e-12, 250e-12, 0.0, -20e-12]
    model = [500e-12, 300e-12, -25e-12, -20e-12]
    assert agree.agreement(model, transistor) == pytest.approx(10.0)


def test_largest_difference_of_either_sign():
    transistor = [400e-12, 100e-12, 0.0]
    model = [400e-12, 80e-12, -60e-12]
    assert agree.agreement(model, transistor) == pytest.approx(15.0)


def test_scale_is_the_transistor_step_in_both_orders():
    transistor = np.array([400e-12, 200e-12])
    model = np.array([500e-12, 200e-12])
    assert agree.agreement(model, transistor) == pytest.approx(25.0)
    assert agree.agreement(transistor, model) == pytest.approx(20.0)


def test_negative_step_uses_its_magnitude():
    assert agree.agreement([-450e-12, -100e-12], [-500e-12, -100e-12]) == pytest.approx(10.0)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="27 model"):
        agree.agreement(np.ones(27), np.ones(28))


def test_non_finite_error_fails():
    with pytest.raises(ValueError, match="non-finite"):
        agree.agreement([1e-10, np.nan], [1e-10, 0.0])


def test_zero_step_fails():
    with pytest.raises(ValueError, match="no step"):
        agree.agreement([1e-12, 0.0], [0.0, 0.0])


def test_empty_run_fails():
    with pytest.raises(ValueError, match="no transistor"):
        agree.agreement([], [])


# loop bench files
def test_phase_errors_read_back(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("reference_edge_s,phase_error_s\n1.95e-09,5.173e-10\n9.95e-09,4.70e-10\n")
    edges, errors = agree.read_phase_errors(path)
    assert edges == pytest.approx([1.95e-9, 9.95e-9])
    assert errors == pytest.approx([517.3e-12, 470e-12])


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("time,error\n1e-9,1e-10\n2e-9,1e-10\n", "first line"),
    ("reference_edge_s,phase_error_s\n1e-9,1e-10\n", "at least 2"),
    ("reference_edge_s,phase_error_s\n1e-9,1e-10\n9e-9\n", "1 fields"),
    ("reference_edge_s,phase_error_s\n1e-9,1e-10\n9e-9,abc\n", "non-numeric"),
    ("reference_edge_s,phase_error_s\n1e-9,1e-10\n9e-9,nan\n", "non-finite"),
    ("reference_edge_s,phase_error_s\n9e-9,1e-10\n1e-9,1e-10\n", "out of order"),
])
def test_garbled_phase_errors_fail(tmp_path, text, message):
    path = tmp_path / "phase_error.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        agree.read_phase_errors(path)


def test_loop_log_in_si_units(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG)
    loop = agree.read_loop_log(path)
    assert loop["band"] == 2
    assert loop["vctrl"] == pytest.approx(1.076)
    assert loop["kvco"] == pytest.approx(536.9e6)
    assert loop["icp_up"] == pytest.approx(92.92e-6)
    assert loop["icp_dn"] == pytest.approx(92.76e-6)
    assert loop["r1"] == pytest.approx(4333)
    assert loop["c1"] == pytest.approx(37.87e-12)
    assert loop["c2"] == pytest.approx(0.943e-12)
    assert loop["ref_delay"] == pytest.approx(121.3e-12)


@pytest.mark.parametrize("line, message", [
    ("kvco_mhz_v = 536.9\n", "kvco_mhz_v"),
    ("preset band 2, vctrl 1.0760 V\n", "preset band"),
    ("c2_pf = 0.943\n", "c2_pf"),
    ("reference path 121.3 ps", "reference path"),
])
def test_loop_log_without_a_figure_fails(tmp_path, line, message):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG.replace(line, ""))
    with pytest.raises(ValueError, match=message):
        agree.read_loop_log(path)


# settled control voltage
def test_lock_voltage_is_the_mean_over_the_window():
    time = np.linspace(0, 100e-9, 2001)
    vctrl = 1.08 + 0.01 * np.sin(2 * np.pi * time / 8e-9)
    assert agree.lock_vctrl(time, vctrl, 20e-9, 84e-9) == pytest.approx(1.08, abs=1e-6)


def test_lock_voltage_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 1e-9, 4e-9, 5e-9, 10e-9])
    assert agree.lock_vctrl(time, 1.0 + 1e6 * time, 0.0, 10e-9) == pytest.approx(1.005)


def test_lock_voltage_outside_the_record_fails():
    with pytest.raises(ValueError, match="fewer than 2"):
        agree.lock_vctrl([0.0, 1e-9], [1.0, 1.0], 5e-9, 6e-9)


# pump gain span
@pytest.mark.parametrize("span", [30e-12, 160e-12, 350e-12])
def test_span_of_the_model_pump_is_recovered(span):
    table = charge_table(92.9e-6, 92.8e-6, 173e-6, span, offset=-0.75e-15)
    assert agree.gain_span(table, 92.9e-6, 92.8e-6, 173e-6) == pytest.approx(span)


def test_span_with_the_gain_at_the_pump_current_fails():
    with pytest.raises(ValueError, match="not above"):
        agree.gain_span(charge_table(93e-6, 93e-6, 93e-6, 1e-10), 93e-6, 93e-6, 93e-6)


def test_span_needs_three_rows():
    with pytest.raises(ValueError, match="at least 3"):
        agree.gain_span([(0.0, 0.0), (1e-11, 1e-15)], 93e-6, 93e-6, 173e-6)


# feedback path
def square(time, rises, falls, high=1.0):
    """A clock with 10 ps edges from its rising and falling edge times."""
    points = [(0.0, 0.0)]
    for when, level in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(when - 5e-12, points[-1][1]), (when + 5e-12, level)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def divider_run(ring_hz=1.25e9, delays=(90e-12, 270e-12, 280e-12), stop=45e-9):
    """Ring, div2, cml2cmos and div45 waveforms with known stage delays."""
    time = np.arange(0, stop, 1e-12)
    period = 1 / ring_hz
    ring_falls = (np.arange(int(stop / period)) + 0.5) * period
    half_rises, half_falls = ring_falls[0::2] + delays[0], ring_falls[1::2] + delays[0]
    clock_rises, clock_falls = half_rises + delays[1], half_falls + delays[1]
    fb_rises = clock_rises[0::5] + delays[2]
    fb_falls = clock_rises[2::5] + delays[2]
    half = square(time, half_rises, half_falls) - 0.5
    return {"time": time, "v(xck.r0p)": np.sin(2 * np.pi * ring_hz * time),
            "v(xck.r0n)": np.zeros_like(time), "v(xck.q2p)": half, "v(xck.q2n)": -half,
            "v(xck.ck)": square(time, clock_rises, clock_falls, 1.2),
            "v(fb)": square(time, fb_rises, fb_falls, 1.2)}


def test_path_delay_is_the_sum_of_the_stages():
    data = divider_run()
    assert agree.path_delay(data, 13e-9, 45e-9, 1.2) == pytest.approx(640e-12, abs=1e-12)


def test_path_delay_at_a_slower_ring():
    data = divider_run(ring_hz=1.0e9, delays=(100e-12, 390e-12, 390e-12))
    assert agree.path_delay(data, 13e-9, 45e-9, 1.2) == pytest.approx(880e-12, abs=1e-12)


def test_path_delay_with_too_few_feedback_edges_fails():
    with pytest.raises(RuntimeError, match="3 needed"):
        agree.path_delay(divider_run(), 13e-9, 25e-9, 1.2)


# model parameters
def test_parameters_put_the_open_ring_preset_on_the_ring_line(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG)
    loop = agree.read_loop_log(path)
    params = agree.model_params(INPUTS, loop, blocks(), 1.0842)
    band = params["bands"][loop["band"]]
    assert np.interp(1.0760, band["vctrl"], band["freq"]) == pytest.approx(1.25e9)
    assert np.interp(1.0760 + 0.1, band["vctrl"], band["freq"]) == pytest.approx(1.25e9 + 53.69e6)
    assert np.interp(1.0842, band["vctrl"], band["freq"]) == pytest.approx(1.25e9 + 4.403e6)
    assert params["lock_vctrl"] == 1.0842
    assert params["pump_gain_span_s"] == pytest.approx(160e-12)
    assert params["icp_up"] == pytest.approx(92.92e-6)
    assert params["c1"] == pytest.approx(37.87e-12)


def test_parameters_without_a_loop_figure_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG)
    loop = agree.read_loop_log(path)
    del loop["kvco"]
    with pytest.raises(ValueError, match="kvco"):
        agree.model_params(INPUTS, loop, blocks(), 1.0842)


def test_parameters_with_a_negative_capacitor_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG)
    loop = dict(agree.read_loop_log(path), c2=-1e-12)
    with pytest.raises(ValueError, match="c2"):
        agree.model_params(INPUTS, loop, blocks(), 1.0842)


def test_block_figures_reuse_what_the_bench_measured(tmp_path, monkeypatch):
    def refused(*arguments):
        raise AssertionError("a deck ran twice")

    monkeypatch.setattr(agree.fit, "pump_charge", refused)
    monkeypatch.setattr(agree, "feedback_path", refused)
    monkeypatch.setattr(agree.fit, "vbp_pole", lambda inputs, vctrl, folder: 152e6)
    charge = dict(table=[(-1e-11, -2e-15), (0.0, 0.0), (1e-11, 2e-15)], pump_gain=170e-6,
                  pfd_overlap=90e-12, ref_delay=99e-12)
    path = dict(fb_delay_s=640e-12, vpark=0.93, ring_freq=1.27e9)
    figures = agree.block_figures(INPUTS, 5, 1.16, tmp_path, lambda text: None, charge, path)
    assert figures["pump_gain"] == 170e-6 and figures["pfd_overlap_s"] == 90e-12
    assert figures["vbp_pole_hz"] == 152e6
    assert figures["fb_delay_s"] == 640e-12 and figures["vpark"] == 0.93
