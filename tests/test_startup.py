"""Start-up measurement tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup", ROOT / "model" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

TAU = 200e-9
STEP = 0.1e-9


def first_order(final=1.2, start=0.0, stop=3e-6):
    time = np.arange(0, stop, STEP)
    return time, final + (start - final) * np.exp(-time / TAU)


# settling time

def test_first_order_settles_at_tau_ln_100():
    time, value = first_order()
    print("first order, 1 % band")
    assert startup.settle_time(time, value, 1.2, 0.01) == pytest.approx(TAU * math.log(100),
                                                                        rel=1e-3)


def test_first_order_band_sets_the_time():
    time, value = first_order()
    print("first order, 0.5 % band")
    assert startup.settle_time(time, value, 1.2, 0.005) == pytest.approx(TAU * math.log(200),
                                                                         rel=1e-3)


def test_settling_from_above_and_below_match():
    time, rising = first_order(start=0.0)
    _, falling = first_order(start=2.4)
    print("first order from both sides")
    assert startup.settle_time(time, rising, 1.2, 0.01) == pytest.approx(
        startup.settle_time(time, falling, 1.2, 0.01), rel=1e-3)


def test_negative_final_value():
    time, value = first_order(final=-0.8)
    print("first order to a negative value")
    assert startup.settle_time(time, value, -0.8, 0.01) == pytest.approx(TAU * math.log(100),
                                                                         rel=1e-3)


def test_overshoot_takes_the_last_exit():
    # rises through the band by 0.5 us, peaks 5 % high at 1 us, and falls back linearly
    time = np.arange(0, 3e-6, STEP)
    value = np.interp(time, [0, 1e-6, 2e-6, 3e-6], [0.0, 1.05, 1.0, 1.0])
    print("overshoot, leaves the band at 1.8 us")
    assert startup.settle_time(time, value, 1.0, 0.01) == pytest.approx(1.8e-6, rel=1e-4)


def test_ringing_leaves_the_band_in_its_last_half_cycle():
    # The envelope falls to the 1 % band at tau ln 3, so the last exit lies within the half
    # period before that.
    half = 100e-9
    envelope_tau = 300e-9
    time = np.arange(0, 3e-6, 0.01e-9)
    value = 1 + 0.03 * np.exp(-time / envelope_tau) * np.cos(math.pi * time / half)
    print("ringing, last excursion before 330 ns")
    settled = startup.settle_time(time, value, 1.0, 0.01)
    assert envelope_tau * math.log(3) - half < settled <= envelope_tau * math.log(3)


def test_start_skips_earlier_excursions():
    time = np.arange(0, 3e-6, STEP)
    value = np.where(time < 1e-6, 0.0, 1.0)
    print("record judged from 2 us")
    assert startup.settle_time(time, value, 1.0, 0.01, start=2e-6) == pytest.approx(2e-6,
                                                                                   abs=STEP)


def test_never_settling_fails():
    time = np.arange(0, 3e-6, STEP)
    value = 1 + 0.05 * np.sin(2 * math.pi * 5e6 * time)
    print("steady ringing must fail")
    with pytest.raises(ValueError, match="never settles"):
        startup.settle_time(time, value, 1.0, 0.01)


def test_settling_at_the_end_of_the_record_fails():
    time, value = first_order(stop=1.0e-6)
    print("record that enters the band 80 ns before its end must fail")
    with pytest.raises(ValueError, match="never settles"):
        startup.settle_time(time, value, 1.2, 0.01)


def test_slow_drift_fails():
    time = np.arange(0, 3e-6, STEP)
    value = 1 + 0.02 * time / time[-1]
    print("drift ending outside the band must fail")
    with pytest.raises(ValueError, match="never settles"):
        startup.settle_time(time, value, 1.0, 0.01)


@pytest.mark.parametrize("case", ["nan", "length", "order", "final", "short"])
def test_garbled_records_fail(case):
    time, value = first_order()
    final = 1.2
    if case == "nan":
        value[100] = np.nan
    elif case == "length":
        value = value[:-1]
    elif case == "order":
        time = time[::-1]
    elif case == "final":
        final = 0.0
    elif case == "short":
        time, value = time[:1], value[:1]
    print(f"garbled record: {case}")
    with pytest.raises(ValueError):
        startup.settle_time(time, value, final, 0.01)


# final values

def test_final_value_of_a_settled_tail():
    time, value = first_order()
    print("final value of a settled record")
    assert startup.final_value(time, value, 200e-9, 0.01) == pytest.approx(1.2, rel=1e-5)


def test_final_value_of_a_drifting_tail_fails():
    time, value = first_order(stop=0.8e-6)
    print("record that ends before it settles must fail")
    with pytest.raises(ValueError, match="ends before it settles"):
        startup.final_value(time, value, 200e-9, 0.01)


# ring frequency and swing

def ring_record(frequency, amplitude, stop=12e-9):
    time = np.arange(0, stop, 2e-12)
    diff = amplitude * np.sin(2 * math.pi * frequency * time)
    return {"time": time, "xck.r0p": 2.35 + diff / 2, "xck.r0n": 2.35 - diff / 2}


def test_ring_frequency_and_swing():
    print("1.25 GHz ring, 0.28 V swing")
    frequency, swing = startup.ring_figures(ring_record(1.25e9, 0.28))
    assert frequency == pytest.approx(1.25e9, rel=1e-4)
    assert swing == pytest.approx(0.28, rel=1e-3)


def test_stopped_ring_fails():
    data = ring_record(1.25e9, 0.0)
    data["xck.r0p"] = data["xck.r0p"] + 0.01
    print("a ring that does not run must fail")
    with pytest.raises(ValueError, match="not running"):
        startup.ring_figures(data)


# device stress

NETLIST = """* stress case
.subckt cell a b c vss
XQ1 a b c vss npn13G2 Nx=1
XM1 a b c vss sg13_lv_nmos w=1u l=0.13u
.ends cell
X1 n1 n2 n3 0 cell
X2 n4 n5 n6 0 cell
.end
"""


def stress_data(first, second):
    time = np.linspace(0, 1e-9, 11)
    flat = np.zeros_like(time)
    pulse = np.where(time == time[5], 1.0, 0.0)
    return {"time": time, "n1": first * pulse, "n2": flat, "n3": flat,
            "n4": second * pulse, "n5": flat, "n6": flat}


@pytest.mark.parametrize("first,second,device", [(1.7, 1.1, "x1"), (1.1, 1.7, "x2")])
def test_stress_finds_the_worst_device_in_either_order(first, second, device):
    devices = startup.kit_devices(NETLIST)
    print(f"worst of {first} V and {second} V")
    (vce, npn), (lv, mos) = startup.stress(stress_data(first, second), devices)
    assert vce == pytest.approx(1.7)
    assert npn == f"{device}.xq1 at 0.5 ns"
    assert lv == pytest.approx(1.7)
    assert mos == f"{device}.xm1 at 0.5 ns"


def test_stress_needs_every_node():
    data = stress_data(1.0, 1.0)
    del data["n5"]
    print("a missing node must fail")
    with pytest.raises(KeyError):
        startup.stress(data, startup.kit_devices(NETLIST))


def test_undefined_cell_fails():
    print("an undefined subckt must fail")
    with pytest.raises(ValueError, match="not defined"):
        startup.kit_devices(NETLIST.replace("X2 n4 n5 n6 0 cell", "X2 n4 n5 n6 0 other"))


# held ring

def test_held_ring_has_no_crossing():
    text = startup.held_parents()
    print("held ring closes without its crossing")
    assert "X0 ph7p ph7n ph0p ph0n" in text
    assert "X0 ph7n ph7p" not in text
    assert ".subckt clock_held" in text and ".subckt ring_held" in text
    assert ".include" not in text


def test_core_holds_the_ring_bias_and_front_ends_alone():
    print("core decks hold ring, bias and front ends, with div2load for div2")
    for held in (True, False):
        text = startup.core_parents(held)
        ring = "ring_held" if held else "ring"
        assert f".subckt {ring} " in text
        assert f"vdda vss {ring}\n" in text
        assert text.count(" phcml\n") == 16
        assert text.count(" div2load\n") == 8
        assert " div2\n" not in text and "cml2cmos" not in text and "div45" not in text
        assert ".include" not in text
    held = startup.held_deck("* header", "* cells", 2.5, 1.2, 2e-6, 2e-6, 1e12, core=True)
    assert "core_held\n" in held and "Ihold xck.r0n" in held and "xck.xd2" not in held
    sample = startup.sample_deck("* header", "* cells", 2.5, 1.2, True, {"xck.r0p": 1.0},
                                 "sample0", 1e12, core=True)
    assert " core\n" in sample and "pwl(" not in sample and "Vfast fastl 0 1.2\n" in sample
    whole = startup.held_deck("* header", "* cells", 2.5, 1.2, 2e-6, 8e-6, 1e12)
    assert "clock_held\n" in whole and "Ioffm 0 xck.xd2.mp" in whole
