"""Noise estimate tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise", ROOT / "model" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

# ideal LC oscillator kicked on its capacitor
TANK_F = 1.0e9
TANK_C = 100e-15
TANK_A = 0.5
TANK_KICK = 0.05e-15
TANK_STEP = 0.5e-12


# integration of known shapes
@pytest.mark.parametrize("points", [2, 5, 241])
def test_inverse_square_integrates_exactly(points):
    f = np.geomspace(1e5, 62.5e6, points)
    level = 1e-8
    expected = level * (1 / 1e5 - 1 / 62.5e6)
    assert noise.integrate(f, level / f ** 2) == pytest.approx(expected, rel=1e-9)


def test_flat_and_cubic_shapes():
    f = np.geomspace(1e4, 1e8, 9)
    assert noise.integrate(f, np.full_like(f, 2e-12), 1e5, 1e7) == pytest.approx(
        2e-12 * (1e7 - 1e5), rel=1e-9)
    assert noise.integrate(f, 1e-3 / f ** 3, 1e5, 1e7) == pytest.approx(
        1e-3 / 2 * (1e5 ** -2 - 1e7 ** -2), rel=1e-9)


def test_jitter_of_known_phase_noise():
    # L(1 MHz) = -100 dBc/Hz with a 1/f^2 slope
    f = np.geomspace(1e5, 62.5e6, 50)
    s_phi = 2 * 1e-10 * (1e6 / f) ** 2
    variance = 2e-10 * 1e12 * (1 / 1e5 - 1 / 62.5e6)
    expected = math.sqrt(variance) / (2 * math.pi * 1.25e9)
    assert noise.jitter_s(f, s_phi) == pytest.approx(expected, rel=1e-9)
    assert noise.ssb_dbc(2e-10) == pytest.approx(-100, abs=1e-9)


def test_sampled_reference_jitter_keeps_its_variance():
    # white edge jitter sampled once a cycle holds all its variance below half the rate
    sigma = 1e-12
    f = np.geomspace(1.0, noise.F_REF / 2, 20)
    variance = noise.integrate(f, np.full_like(f, noise.reference_psd(sigma)), 1.0, f[-1])
    assert variance == pytest.approx((2 * math.pi * noise.F_REF * sigma) ** 2, rel=1e-6)


# impulse sensitivity of a sine-like ring
def tank(t, kicks, delta):
    """Voltage of a lossless LC tank, kicked by delta volts at each time in kicks."""
    omega = 2 * math.pi * TANK_F
    voltage = np.empty_like(t)
    amplitude, phase, origin = TANK_A, 0.0, 0.0
    edges = list(kicks) + [math.inf]
    start = 0
    for kick in edges:
        stop = np.searchsorted(t, kick)
        voltage[start:stop] = amplitude * np.cos(omega * (t[start:stop] - origin) + phase)
        if math.isinf(kick):
            break

        # the kick moves the voltage and leaves the inductor current alone
        theta = omega * (kick - origin) + phase
        v = amplitude * math.cos(theta) + delta
        w = amplitude * math.sin(theta)
        amplitude, phase, origin = math.hypot(v, w), math.atan2(w, v), kick
        start = stop
    return voltage


def tank_edges(t, v):
    return [noise.measure.crossings(t, v, 0.0, rising=True),
            noise.measure.crossings(t, v, 0.0, rising=False)]


def test_isf_of_sine_ring_matches_analytic():
    period = 1 / TANK_F
    saved = noise.KICKS, noise.KICK_START
    noise.KICKS, noise.KICK_START = 24, 3e-9
    try:
        centres, _ = noise.kick_schedule(period)
    finally:
        noise.KICKS, noise.KICK_START = saved
    t = np.arange(0, centres[-1] + period, TANK_STEP)
    kicked = tank(t, centres[:-1], TANK_KICK / TANK_C)
    quiet = tank(t, [], 0.0)
    kicked_edges = tank_edges(t, kicked)
    phases, h = noise.isf_from_kicks(centres, TANK_KICK, period, kicked_edges[0],
                                     kicked_edges, tank_edges(t, quiet))

    # a charge on the capacitor advances the phase by cos(x) q / (C A) after a rising crossing
    analytic = np.cos(phases) / (TANK_C * TANK_A)
    peak = 1 / (TANK_C * TANK_A)
    assert len(phases) == 24
    assert np.max(np.abs(h - analytic)) < 0.02 * peak
    rms, mean = noise.isf_moments(phases, h)
    assert rms == pytest.approx(peak / math.sqrt(2), rel=0.02)
    assert abs(mean) < 0.02 * peak


def test_hajimiri_white_term():
    # one node with a cos ISF and 1e-24 A^2/Hz: S = h_rms^2 S_i / (2 pi f)^2
    h_rms = 1 / (TANK_C * TANK_A) / math.sqrt(2)
    s = noise.ring_psd(1e6, h_rms ** 2 * 1e-24, 0.0)
    assert s == pytest.approx(h_rms ** 2 * 1e-24 / (2 * math.pi * 1e6) ** 2, rel=1e-12)


# output parsing and grouping
RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_r1\tvoltage-density
\t3\tonoise_r1_thermal\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t2.0e-12
\t3.0e-9
\t3.0e-9
\t3.0e-9
 1\t1.0e4
\t2.0e-12
\t3.0e-9
\t3.0e-9
\t3.0e-9
"""


def test_rawfile_devices_keep_totals_only(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    devices, total = noise.contributions(noise.read_raw(path))
    assert list(devices) == ["r1"]
    assert devices["r1"] == pytest.approx([9e-18, 9e-18])
    assert total == pytest.approx([9e-18, 9e-18])


def test_bias_devices_are_grouped():
    assert noise.group_bias("n.xb.xmv.nsg13_hv_nmos") == "bias"
    assert noise.group_bias("n.xb.xrfs.rr") == "vsw"
    assert noise.group_bias("n.xbi.xmpring.nsg13_hv_pmos") == "vsw"
    assert noise.group_bias("n.xr.x3.xqt.nnpn13g2") is None


# garbled inputs
def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(RAW.replace("\t3.0e-9\n 1", "\tnan-ish\n 1"))
    with pytest.raises(ValueError):
        noise.read_raw(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_garbled_psd_fails():
    f = np.geomspace(1e5, 62.5e6, 5)
    with pytest.raises(ValueError):
        noise.integrate(f, np.array([1.0, np.nan, 1.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        noise.integrate(f, -np.ones(5))
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones(5))


def test_garbled_params_fail():
    with pytest.raises(ValueError):
        noise.check_params({"vdd": "2.5", "vddl": 1.2})
    with pytest.raises(ValueError):
        noise.check_params({"vdd": 2.5, "vddl": 1.2, "pfd_overlap_s": 1e-6})
    with pytest.raises(ValueError):
        noise.check_params(["vdd", 2.5])


def test_kicks_without_crossings_fail():
    with pytest.raises(ValueError):
        noise.isf_from_kicks([1e-9, 4e-9, 7e-9], 1e-15, 1e-9, [0.5e-9], [[]], [[]])


# loop shaping
def test_reference_is_multiplied_by_n_inside_the_loop():
    loop_spec = importlib.util.spec_from_file_location("loop", ROOT / "model" / "loop.py")
    loop = importlib.util.module_from_spec(loop_spec)
    loop_spec.loader.exec_module(loop)
    zero = np.zeros_like(noise.OFFSETS)
    free = {name: zero for name in noise.SOURCES}
    free["reference"] = np.full_like(noise.OFFSETS, 1e-14)
    design = loop.Loop(icp=155e-6, r1=4.3e3, c1=37.8e-12, c2=0.95e-12, kvco=560e6, n=10,
                       sampling_delay=4e-9, vbp_pole=150e6)
    result = noise.through_loop(free, design)
    assert result["psd"]["reference"][0] == pytest.approx(1e-14 * design.n ** 2, rel=0.01)
    assert result["rj_ring_ps"] == 0
    assert result["rj_ps"] == pytest.approx(result["rj_reference_ps"], rel=1e-9)
