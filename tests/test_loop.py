"""Loop equation tests."""

import dataclasses
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

# published design, section 3.3
PUBLISHED_UGB_HZ = 1.87e6
PUBLISHED_PM_DEG = 64.6
UGB_TOLERANCE = 0.03
PM_TOLERANCE_DEG = 1.0
INPUTS = ("icp", "r1", "c1", "c2", "kvco", "n")


def matches_published(candidate):
    ugb = candidate.unity_gain()
    margin = candidate.phase_margin()
    return (abs(ugb / PUBLISHED_UGB_HZ - 1) <= UGB_TOLERANCE
            and abs(margin - PUBLISHED_PM_DEG) <= PM_TOLERANCE_DEG)


# known answer
def test_published_unity_gain():
    assert loop.PUBLISHED.unity_gain() == pytest.approx(PUBLISHED_UGB_HZ, rel=UGB_TOLERANCE)


def test_published_phase_margin():
    assert loop.PUBLISHED.phase_margin() == pytest.approx(PUBLISHED_PM_DEG, abs=PM_TOLERANCE_DEG)


@pytest.mark.parametrize("factor", [2.0, 0.5, 2 * math.pi])
@pytest.mark.parametrize("name", INPUTS)
def test_published_check_catches_scaled_input(name, factor):
    scaled = dataclasses.replace(
        loop.PUBLISHED, **{name: getattr(loop.PUBLISHED, name) * factor})
    assert not matches_published(scaled)


def test_unity_gain_is_where_gain_is_one():
    ugb = loop.PIRLANE.unity_gain()
    assert abs(loop.PIRLANE.open_loop(ugb)) == pytest.approx(1.0, rel=1e-9)
    assert abs(loop.PIRLANE.open_loop(0.99 * ugb)) > 1
    assert abs(loop.PIRLANE.open_loop(1.01 * ugb)) < 1


def test_unity_gain_near_first_order_estimate():
    # Icp R1 Kvco / (2 pi N), scaled by C1 / (C1 + C2)
    published = loop.PUBLISHED
    estimate = (published.icp * published.r1 * published.kvco / (2 * math.pi * published.n)
                * published.c1 / (published.c1 + published.c2))
    assert published.unity_gain() == pytest.approx(estimate, rel=0.05)


def test_filter_impedance_limits():
    published = loop.PUBLISHED
    low = 1e2
    high = 1e11
    assert published.impedance(low) == pytest.approx(
        1 / (2j * math.pi * low * (published.c1 + published.c2)), rel=1e-3)
    assert published.impedance(high) == pytest.approx(
        1 / (2j * math.pi * high * published.c2), rel=1e-3)


# sampling delay and vbp pole
def test_sampling_delay_lowers_margin_by_its_phase():
    delayed = loop.PIRLANE
    continuous = dataclasses.replace(delayed, sampling_delay=0.0)
    ugb = delayed.unity_gain()
    assert continuous.unity_gain() == pytest.approx(ugb, rel=1e-9)
    loss = continuous.phase_margin() - delayed.phase_margin()
    assert loss > 0
    assert loss == pytest.approx(360 * ugb * delayed.sampling_delay, abs=0.05)


def test_vbp_pole_lowers_margin():
    without = dataclasses.replace(loop.PIRLANE, vbp_pole=None)
    assert loop.PIRLANE.phase_margin() < without.phase_margin() - 1.0


def test_design_point_in_window():
    assert 3.5e6 <= loop.PIRLANE.unity_gain() <= 7e6
    assert loop.PIRLANE.phase_margin() >= 58


# static offset
@pytest.mark.parametrize("i_up, i_down", [(102e-6, 100e-6), (100e-6, 102e-6)])
def test_static_offset_two_percent(i_up, i_down):
    assert loop.static_offset(1e-9, i_up, i_down) == pytest.approx(20e-12, rel=1e-9)


@pytest.mark.parametrize("i_up, i_down", [(150e-6, 100e-6), (100e-6, 150e-6)])
def test_static_offset_uses_larger_over_smaller(i_up, i_down):
    assert loop.static_offset(1e-9, i_up, i_down) == pytest.approx(0.5e-9, rel=1e-9)


def test_static_offset_matched_is_zero():
    assert loop.static_offset(1e-9, 100e-6, 100e-6) == 0


# noise transfer
def test_noise_transfer_limits():
    design = loop.PIRLANE
    low = 1e3
    high = 1e10
    assert abs(design.reference_to_output(low)) == pytest.approx(design.n, rel=1e-3)
    assert abs(design.reference_to_output(high)) < 1e-3
    assert abs(design.oscillator_to_output(low)) < 1e-3
    assert abs(design.oscillator_to_output(high)) == pytest.approx(1, rel=1e-3)
    assert abs(design.pump_to_output(low)) == pytest.approx(
        2 * math.pi * design.n / design.icp, rel=1e-3)


def test_noise_transfers_add_to_one():
    design = loop.PIRLANE
    f = np.geomspace(1e4, 1e9, 50)
    total = design.reference_to_output(f) / design.n + design.oscillator_to_output(f)
    assert np.allclose(total, 1)


# reference spur
def test_harmonic_of_square_wave():
    period = 8e-9
    assert loop.harmonic([(1.0, 0.0, period / 2)], period) == pytest.approx(2 / math.pi, rel=1e-9)


def test_leakage_spur_by_hand():
    design = dataclasses.replace(loop.PIRLANE, vbp_pole=None)
    leakage = 1e-9
    f_ref = loop.F_REF

    # narrow pulse of charge I T gives a peak of 2 I at f_ref
    beta = 2 * leakage * abs(design.impedance(f_ref)) * design.kvco / f_ref
    expected = 20 * math.log10(beta / 2)
    assert design.leakage_spur_dbc(leakage, f_ref) == pytest.approx(expected, abs=0.05)


def test_leakage_spur_rises_20_db_per_decade():
    low = loop.PIRLANE.leakage_spur_dbc(1e-9, loop.F_REF)
    high = loop.PIRLANE.leakage_spur_dbc(1e-8, loop.F_REF)
    assert high - low == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("i_up, i_down", [(102e-6, 100e-6), (100e-6, 102e-6)])
def test_mismatch_spur_same_in_both_orders(i_up, i_down):
    spur = loop.PIRLANE.mismatch_spur_dbc(i_up, i_down, 1e-9, loop.F_REF)
    matched = loop.PIRLANE.mismatch_spur_dbc(102e-6, 100e-6, 1e-9, loop.F_REF)
    assert spur == pytest.approx(matched, abs=1e-9)
    assert spur < -40


def test_matched_pump_has_no_spur():
    assert loop.PIRLANE.mismatch_spur_dbc(100e-6, 100e-6, 1e-9, loop.F_REF) == -math.inf


# bad inputs
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
@pytest.mark.parametrize("name", INPUTS)
def test_bad_loop_input_raises(name, value):
    with pytest.raises(ValueError):
        dataclasses.replace(loop.PUBLISHED, **{name: value})


@pytest.mark.parametrize("changes", [{"sampling_delay": -1e-9}, {"vbp_pole": 0.0},
                                     {"vbp_pole": -150e6}])
def test_bad_extra_raises(changes):
    with pytest.raises(ValueError):
        dataclasses.replace(loop.PIRLANE, **changes)


@pytest.mark.parametrize("t_on, i_up, i_down", [
    (0.0, 102e-6, 100e-6), (-1e-9, 102e-6, 100e-6),
    (1e-9, 0.0, 100e-6), (1e-9, 102e-6, 0.0), (1e-9, -102e-6, 100e-6)])
def test_bad_static_offset_raises(t_on, i_up, i_down):
    with pytest.raises(ValueError):
        loop.static_offset(t_on, i_up, i_down)


def test_bad_spur_input_raises():
    with pytest.raises(ValueError):
        loop.PIRLANE.leakage_spur_dbc(0.0, loop.F_REF)
    with pytest.raises(ValueError):
        loop.PIRLANE.leakage_spur_dbc(1e-9, -loop.F_REF)
    with pytest.raises(ValueError):
        loop.harmonic([(1.0, 0.0, -1e-9)], 8e-9)


def test_no_crossing_raises():
    tiny = dataclasses.replace(loop.PUBLISHED, icp=1e-30)
    with pytest.raises(ValueError):
        tiny.unity_gain()


# command line
def test_command_line_prints_both_designs():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py")],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[0].startswith("published design")
    assert sum(line.strip().startswith("ugb_mhz =") for line in lines) == 2
    assert sum(line.strip().startswith("pm_deg =") for line in lines) == 2
