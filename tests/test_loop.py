"""Loop equation tests."""

import dataclasses
import importlib.util
import json
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

# a mode 1 design with the sampling delay and the vbp pole
DESIGN = loop.Loop(icp=100e-6, r1=10e3, c1=16e-12, c2=0.4e-12, kvco=0.25 * 1.25e9, n=10,
                   sampling_delay=0.5 / loop.F_REF, vbp_pole=150e6)

# published design, section 3.3
PUBLISHED_UGB_HZ = 1.87e6
PUBLISHED_PM_DEG = 64.6
UGB_TOLERANCE = 0.03
PM_TOLERANCE_DEG = 1.0
INPUTS = ("icp", "r1", "c1", "c2", "kvco", "n")

# Pirlane pump with 2% mismatch over 440.4 ps of overlap, mode 1 at typical
MISMATCH_T_ON = 440.4e-12
MISMATCH_SPUR_DBC = -78.98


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
    ugb = DESIGN.unity_gain()
    assert abs(DESIGN.open_loop(ugb)) == pytest.approx(1.0, rel=1e-9)
    assert abs(DESIGN.open_loop(0.99 * ugb)) > 1
    assert abs(DESIGN.open_loop(1.01 * ugb)) < 1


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
    delayed = DESIGN
    continuous = dataclasses.replace(delayed, sampling_delay=0.0)
    ugb = delayed.unity_gain()
    assert continuous.unity_gain() == pytest.approx(ugb, rel=1e-9)
    loss = continuous.phase_margin() - delayed.phase_margin()
    assert loss > 0
    assert loss == pytest.approx(360 * ugb * delayed.sampling_delay, abs=0.05)


def test_vbp_pole_lowers_margin():
    without = dataclasses.replace(DESIGN, vbp_pole=None)
    assert DESIGN.phase_margin() < without.phase_margin() - 1.0


def test_design_point_in_window():
    assert 3.5e6 <= DESIGN.unity_gain() <= 7e6
    assert DESIGN.phase_margin() >= 58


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
    design = DESIGN
    low = 1e3
    high = 1e10
    assert abs(design.reference_to_output(low)) == pytest.approx(design.n, rel=1e-3)
    assert abs(design.reference_to_output(high)) < 1e-3
    assert abs(design.oscillator_to_output(low)) < 1e-3
    assert abs(design.oscillator_to_output(high)) == pytest.approx(1, rel=1e-3)
    assert abs(design.pump_to_output(low)) == pytest.approx(
        2 * math.pi * design.n / design.icp, rel=1e-3)


def second_order(design):
    """Natural frequency in rad/s and damping of the textbook loop with C2 left out."""
    omega_n = math.sqrt(design.icp * design.kvco / (design.n * design.c1))
    return omega_n, omega_n * design.r1 * design.c1 / 2


@pytest.mark.parametrize("scale", [1.0, 4.0])
def test_noise_transfer_of_second_order_loop(scale):
    # At the natural frequency G = -(1 + 2j zeta), so the oscillator sees 1 / (2 zeta) and the
    # reference N sqrt(1 + 4 zeta^2) / (2 zeta). A C2 of 30 aF moves neither by 1e-5.
    design = dataclasses.replace(loop.PUBLISHED, c2=30e-18, icp=scale * loop.PUBLISHED.icp)
    omega_n, zeta = second_order(design)
    f_n = omega_n / (2 * math.pi)
    if scale == 1.0:
        assert f_n == pytest.approx(1.00658e6, rel=1e-5)
        assert zeta == pytest.approx(0.948683, rel=1e-5)
    closed = math.sqrt(1 + 4 * zeta ** 2) / (2 * zeta)
    assert abs(design.oscillator_to_output(f_n)) == pytest.approx(1 / (2 * zeta), rel=1e-4)
    assert abs(design.reference_to_output(f_n)) == pytest.approx(design.n * closed, rel=1e-4)
    assert abs(design.pump_to_output(f_n)) == pytest.approx(
        2 * math.pi / design.icp * design.n * closed, rel=1e-4)


def test_noise_transfer_phase_of_second_order_loop():
    # 1 / (1 + G) = j / (2 zeta) and G / (1 + G) = 1 - j / (2 zeta) at the natural frequency
    design = dataclasses.replace(loop.PUBLISHED, c2=30e-18)
    omega_n, zeta = second_order(design)
    f_n = omega_n / (2 * math.pi)
    assert design.oscillator_to_output(f_n) == pytest.approx(1j / (2 * zeta), rel=1e-4)
    assert design.reference_to_output(f_n) == pytest.approx(
        design.n * (1 - 1j / (2 * zeta)), rel=1e-4)


# reference spur
def test_harmonic_of_square_wave():
    period = 8e-9
    assert loop.harmonic([(1.0, 0.0, period / 2)], period) == pytest.approx(2 / math.pi, rel=1e-9)


def test_leakage_spur_by_hand():
    design = dataclasses.replace(DESIGN, vbp_pole=None)
    leakage = 1e-9
    f_ref = loop.F_REF

    # narrow pulse of charge I T gives a peak of 2 I at f_ref
    beta = 2 * leakage * abs(design.impedance(f_ref)) * design.kvco / f_ref
    expected = 20 * math.log10(beta / 2)
    assert design.leakage_spur_dbc(leakage, f_ref) == pytest.approx(expected, abs=0.05)


def test_leakage_spur_rises_20_db_per_decade():
    low = DESIGN.leakage_spur_dbc(1e-9, loop.F_REF)
    high = DESIGN.leakage_spur_dbc(1e-8, loop.F_REF)
    assert high - low == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("i_up, i_down", [(102e-6, 100e-6), (100e-6, 102e-6)])
def test_mismatch_spur_known_answer(i_up, i_down):
    spur = DESIGN.mismatch_spur_dbc(i_up, i_down, MISMATCH_T_ON, loop.F_REF)
    assert spur == pytest.approx(MISMATCH_SPUR_DBC, abs=0.01)


def test_mismatch_spur_scales_with_mismatch():
    # twice the mismatch, twice the ripple charge: 6 dB more
    spur = DESIGN.mismatch_spur_dbc(104e-6, 100e-6, MISMATCH_T_ON, loop.F_REF)
    assert spur == pytest.approx(MISMATCH_SPUR_DBC + 6.0, abs=0.2)


def test_matched_pump_has_no_spur():
    assert DESIGN.mismatch_spur_dbc(100e-6, 100e-6, 1e-9, loop.F_REF) == -math.inf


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
        dataclasses.replace(DESIGN, **changes)


@pytest.mark.parametrize("t_on, i_up, i_down", [
    (0.0, 102e-6, 100e-6), (-1e-9, 102e-6, 100e-6),
    (1e-9, 0.0, 100e-6), (1e-9, 102e-6, 0.0), (1e-9, -102e-6, 100e-6)])
def test_bad_static_offset_raises(t_on, i_up, i_down):
    with pytest.raises(ValueError):
        loop.static_offset(t_on, i_up, i_down)


def test_bad_spur_input_raises():
    with pytest.raises(ValueError):
        DESIGN.leakage_spur_dbc(0.0, loop.F_REF)
    with pytest.raises(ValueError):
        DESIGN.leakage_spur_dbc(1e-9, -loop.F_REF)
    with pytest.raises(ValueError):
        loop.harmonic([(1.0, 0.0, -1e-9)], 8e-9)


def test_no_crossing_raises():
    tiny = dataclasses.replace(loop.PUBLISHED, icp=1e-30)
    with pytest.raises(ValueError):
        tiny.unity_gain()


# command line
def design_params(path):
    """A parameter file whose fitted mode 1 loop is DESIGN, in band 4 at 1.2 V."""
    bands = []
    for ratio in (1.6, 1.4, 1.25, 1.1, 1.0, 0.9, 0.8, 0.7):
        vctrl = [0.7, 1.2, 1.7]
        bands.append({"vctrl": vctrl,
                      "freq": [ratio * (1.25e9 + DESIGN.kvco * (v - 1.2)) for v in vctrl]})
    params = {"corner": "tt", "bands": bands, "pump_gain": DESIGN.icp, "icp_up": DESIGN.icp,
              "icp_dn": DESIGN.icp, "r1": DESIGN.r1, "c1": DESIGN.c1, "c2": DESIGN.c2,
              "vbp_pole_hz": DESIGN.vbp_pole}
    path.write_text(json.dumps(params))
    return path


def run_script(*arguments):
    params = design_params(Path(tempfile.mkdtemp()) / "params.json")
    return subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), "--params",
                           str(params), *arguments], capture_output=True, text=True)


def printed(text):
    """Each section's figures by name, the section named by its first word."""
    sections = {}
    name = None
    for line in text.splitlines():
        if not line.startswith(" "):
            name = line.split()[0]
            sections[name] = {}
        else:
            key, value = line.split("=")
            sections[name][key.strip()] = float(value)
    return sections


def test_command_line_prints_known_answers():
    result = run_script("--t-on-ps", "440.4", "--mismatch-pct", "2")
    assert result.returncode == 0, result.stderr
    sections = printed(result.stdout)
    published = sections["published"]
    assert published["ugb_mhz"] == pytest.approx(PUBLISHED_UGB_HZ / 1e6, rel=UGB_TOLERANCE)
    assert published["pm_deg"] == pytest.approx(PUBLISHED_PM_DEG, abs=PM_TOLERANCE_DEG)
    assert published["zero_mhz"] == pytest.approx(0.531, abs=0.001)
    pump = sections["pump"]
    assert pump["static_pe_ps"] == pytest.approx(8.81, abs=0.005)
    assert pump["spur_dbc"] == pytest.approx(MISMATCH_SPUR_DBC, abs=0.01)


def test_command_line_with_weaker_up_source():
    # 98 uA up against 100 uA down: t_on (100 / 98 - 1) = 8.99 ps
    result = run_script("--t-on-ps", "440.4", "--mismatch-pct", "-2")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["pump"]["static_pe_ps"] == pytest.approx(8.99, abs=0.005)


@pytest.mark.parametrize("arguments", [
    ("--t-on-ps", "-5"),
    ("--t-on-ps", "440", "--mismatch-pct", "-100"),
    ("--t-on-ps", "x"),
], ids=["negative_overlap", "no_up_current", "text"])
def test_command_line_refuses_bad_input(arguments):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert "static_pe_ps" not in result.stdout


# loop bench start below 0 C
BENCH_SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
bench = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(bench)

RAW = """Title: * loop clock state
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xck.r0p)\tvoltage
\t2\tv(n.xck.xq#i1)\tvoltage
\t3\tv(vctrl)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t5.995000e-08
\t1.5
\t0.2
\t1.2
\t-1e-3
 1\t6.000000e-08
\t1.6
\t0.3
\t1.2
\t-2e-3
"""


def test_state_reads_node_voltages_at_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert bench.read_point(path) == {"xck.r0p": 1.6, "vctrl": 1.2}


def test_state_becomes_initial_conditions():
    text = bench.initial_conditions({"xpll.xck.r0p": 1.6, "ph0": 0.0}, "state")
    assert text == "* state\n.ic v(xpll.xck.r0p)=1.6 v(ph0)=0\n"


def test_warm_kick_is_unchanged():
    assert "Ik0 xck.r0n xck.r0p pwl(0 0 50p 7.804e-05 250p 7.804e-05 300p 0)" in bench.kicks("xck.")


def test_cold_open_clock_starts_every_input_at_zero():
    text = bench.open_loop(bench.COLD_OPEN_LOOP, 5, 1.2, 9e-9)
    assert "Vrampa vdda vdda_clock dc {vdd} pwl(0 {vdd} 2n 0)" in text
    assert "Vb0 band0 0 dc 0 pwl(0 0 2n {vddl*1})" in text
    assert "Vb1 band1 0 dc 0 pwl(0 0 2n {vddl*0})" in text
    assert "Vfast fast 0 dc 0 pwl(" in text
    assert "XLS fast st stb vdda_clock vddl_clock 0 lvlshift" in text
    assert "Ik0 xck.r0n xck.r0p pwl(0 0 9050p" in text


def test_cold_clock_state_has_no_kick():
    text = bench.open_loop(bench.COLD_OPEN_LOOP, 5, 1.2, kick=False)
    assert "Ik0" not in text


def test_loop_state_renames_nodes_and_leaves_heat_free():
    nodes = {"xck.r0p": 2.3, "ph3": 1.2, "vctrl": 1.1, "fb": 0.0, "vdda_clock": 2.6,
             "xck.xr.x4.xqt.t": 9.2, "xbi.xr3a.dt": 0.0, "xck.xd2.mt": 1.4, "b1b": 2.6,
             "xlb2.x": 0.3, "xck.xp3.xo.a": 0.6}
    assert bench.inside_pll(nodes) == {"xpll.xck.r0p": 2.3, "ph3": 1.2, "xpll.xck.xd2.mt": 1.4,
                                       "xpll.xck.xp3.xo.a": 0.6}


def test_oscillator_state_keeps_the_front_ends_and_drops_the_output_stages():
    nodes = {"xck.r0p": 2.3, "ph3": 1.2, "xck.xp3.xf.t1": 1.9, "xck.xp3.c2n": 2.1,
             "xck.xp3.xo.a": 0.6, "xck.xp3.xf.xq1.t": 3.0, "xck.xp12.xf.xcd.1": 2.0,
             "b0": 0.0, "vsw": 2.3}
    assert bench.inside_oscillator(nodes) == {"xck.r0p": 2.3, "xck.xp3.t1": 1.9, "xck.c3": 2.1,
                                              "xck.xp12.xcd.1": 2.0, "vsw": 2.3}


def test_filter_nodes_start_at_their_inputs():
    nodes = {"vsw": 2.3249, "xck.xb.vswf": 2.3291, "xck.xb.xcfs.1": 2.3291,
             "ib_ring": 0.8776, "xck.xb.ibf": 0.8830, "xck.xb.xcfi.1": 0.8830, "xck.r0p": 2.1}
    settled = bench.settle_filters(nodes)
    assert settled["xck.xb.vswf"] == settled["xck.xb.xcfs.1"] == 2.3249
    assert settled["xck.xb.ibf"] == settled["xck.xb.xcfi.1"] == 0.8776
    assert settled["xck.r0p"] == 2.1
    assert nodes["xck.xb.ibf"] == 0.8830


def test_state_without_a_filter_node_fails():
    with pytest.raises(RuntimeError, match="ibf"):
        bench.settle_filters({"vsw": 2.3, "xck.xb.vswf": 2.3, "xck.xb.xcfs.1": 2.3,
                              "ib_ring": 0.9, "xck.xb.xcfi.1": 0.9})


def test_band_run_reads_every_code_once_after_it_settles():
    segments = bench.band_schedule()
    assert sorted(band for band, *_ in segments) == list(range(8))
    assert segments[0][:3] == (4, 0.0, 5e-9)
    for (_, _, _, end), (_, start, read, _) in zip(segments[:-1], segments[1:]):
        assert start == end and read == pytest.approx(start + 2e-9)
    for band, _, read, end in segments:
        assert end - read == pytest.approx(bench.FIT.reading_length(band, 1))


def test_band_bits_follow_the_schedule():
    segments = [(4, 0.0), (5, 8e-9), (3, 12e-9)]
    assert bench.bit_source(segments, 0, 1.2) == "0 0 8e-09 0 8.2e-09 1.2 1.2e-08 1.2 1.22e-08 1.2"
    assert bench.bit_source(segments, 2, 1.2) == "0 1.2 8e-09 1.2 8.2e-09 1.2 1.2e-08 1.2 1.22e-08 0"


def test_thermal_nodes_of_every_npn13g2_start_cold():
    netlist = """.subckt pair a b vss
XQ1 a b e vss npn13G2 Nx=1
XQ2 b a e vss npn13G2 Nx=1
.ends pair
XP1 p n 0 pair
XQ3 c d 0 0 npn13G2 Nx=1
"""
    text = bench.thermal_nodeset(netlist)
    assert "v(xp1.xq1.t)=0" in text and "v(xp1.xq2.t)=0" in text and "v(xq3.t)=0" in text
    assert text.count("=0") == 3


def test_failed_run_keeps_its_log(tmp_path, monkeypatch):
    attempts = []

    def fake_run(text, folder, name):
        attempts.append(text)
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.log").write_text(f"attempt {len(attempts)}: timestep too small")
        if len(attempts) < 3:
            raise RuntimeError("failed")
        return "done"

    monkeypatch.setattr(bench.spice, "run", fake_run)
    assert bench.run(lambda options: options, tmp_path, "probe0") == "done"
    assert (tmp_path / "probe0.gmin1e-12.log").read_text() == "attempt 1: timestep too small"
    assert (tmp_path / "probe0.gmin1e-10.log").read_text() == "attempt 2: timestep too small"
    assert (tmp_path / "probe0.log").read_text() == "attempt 3: timestep too small"


def test_last_failed_run_raises_with_its_log_name(tmp_path, monkeypatch):
    def fake_run(text, folder, name):
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.log").write_text("singular matrix in analysis")
        raise RuntimeError("failed")

    monkeypatch.setattr(bench.spice, "run", fake_run)
    with pytest.raises(RuntimeError, match="loop.gmin1e-12.log"):
        bench.run(lambda options: options, tmp_path, "loop")
    assert (tmp_path / "loop.gmin1e-12.sp").exists()


def test_margin_of_a_tiny_resistor_is_not_wrapped():
    # R1 at 74 ohm puts the zero far above the unity gain, so the margin is near zero
    design = dataclasses.replace(DESIGN, r1=74.0, c1=37.9e-12, c2=0.94e-12, icp=173e-6,
                                 kvco=346e6)
    assert -20 < design.phase_margin() < 10


def test_hot_start_holds_the_clock_rails_at_the_supply():
    body = bench.open_loop(bench.COLD_OPEN_LOOP, 4, 1.2, kick=False)
    held = bench.powered_clock(body)
    assert "Vrampa vdda vdda_clock dc 0\n" in held and "Vrampl vddl vddl_clock dc 0\n" in held
    assert "pwl(0 {vdd} 2n 0)" in body and "pwl(0 {vdd} 2n 0)" not in held


def test_hot_start_without_its_ramps_fails():
    with pytest.raises(RuntimeError, match="Vrampa"):
        bench.powered_clock("* no ramps here\n")
