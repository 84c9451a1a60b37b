"""Measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from pirlane import measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
T_OUT = 800 * PS
F_REF = 125e6
T_REF = 8e-9


def clock_edges(count, period=T_OUT, start=100 * PS):
    return start + period * np.arange(count)


def ring_phases(cycles, spacing_errors, period=T_OUT):
    step = period / 16
    offsets = np.concatenate([[0.0], np.cumsum(spacing_errors[:-1])])
    base = clock_edges(cycles, period)
    return [base + k * step + offsets[k] for k in range(16)]


def spacing_set(values):
    errors = np.zeros(16)
    for index, value in values.items():
        errors[index] = value * PS
    return errors


# wrdata reader

def test_wrdata_reads_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert len(data["time"]) == 32
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(a)"][11] == 1.0
    assert data["i(v1)"][11] == pytest.approx(-6.36384060e-04)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 2 3\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a) time v(b)\n 0 1 0 1\n",
    " 0 1\n 1e-9 2\n",
], ids=["empty", "header_only", "short_row", "long_row", "text", "nan", "repeated_names",
        "no_header"])
def test_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_of_ngspice_pulse():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt")
    rising = measure.crossings(data["time"], data["v(a)"], 0.5)
    falling = measure.crossings(data["time"], data["v(a)"], 0.5, rising=False)
    assert rising == pytest.approx([50 * PS], abs=1e-15)
    assert falling == pytest.approx([550 * PS], abs=1e-15)


def test_crossings_interpolate_at_level():
    time = np.array([0, 1, 2, 3]) * 100 * PS
    value = np.array([0.0, 0.2, 1.0, 1.2])
    assert measure.crossings(time, value, 0.3) == pytest.approx([112.5 * PS])
    assert measure.crossings(time, value, 0.3, rising=False).size == 0


def test_crossings_of_differential_pair():
    time = np.linspace(0, 4e-9, 4001)
    positive = 1.5 + 0.2 * np.sin(2 * np.pi * 1e9 * time - 0.3)
    negative = 1.5 - 0.2 * np.sin(2 * np.pi * 1e9 * time - 0.3)
    edges = measure.crossings(time, positive - negative, 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(4)) * 1e-9
    assert edges == pytest.approx(expected, abs=0.01 * PS)
    swapped = measure.crossings(time, negative - positive, 0.0)
    assert swapped == pytest.approx(expected[:4] + 0.5e-9, abs=0.01 * PS)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [0]),
], ids=["lengths", "backwards", "nan", "one_sample"])
def test_crossings_refuse_bad_trace(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


# periods

def edges_of_periods(spans, start=100 * PS):
    return start + np.concatenate([[0.0], np.cumsum(spans)])


def test_periods_known_answer():
    edges = clock_edges(20)
    edges[7] += 2 * PS
    assert measure.periods(edges)[6] == pytest.approx(802 * PS)
    assert measure.periods(edges)[7] == pytest.approx(798 * PS)


@pytest.mark.parametrize("long_first", [True, False])
def test_period_jitter_pp_unequal_deviations(long_first):
    # one period 3 ps long and another 1 ps short: 4 ps peak to peak, never 6 or 8
    spans = np.full(30, T_OUT)
    long_at, short_at = (5, 17) if long_first else (17, 5)
    spans[long_at] += 3 * PS
    spans[short_at] -= 1 * PS
    assert measure.period_jitter_pp(edges_of_periods(spans)) == pytest.approx(4 * PS, abs=1e-3 * PS)


def test_period_jitter_pp_of_clean_clock_is_zero():
    assert measure.period_jitter_pp(clock_edges(30)) == pytest.approx(0, abs=1e-6 * PS)


@pytest.mark.parametrize("edit", ["missing", "extra"])
def test_period_jitter_refuses_lost_or_added_edge(edit):
    edges = clock_edges(30)
    if edit == "missing":
        edges = np.delete(edges, 12)
    else:
        edges = np.sort(np.append(edges, edges[12] + 0.5 * T_OUT))
    with pytest.raises(ValueError):
        measure.period_jitter_pp(edges)


def test_period_jitter_refuses_short_or_unordered():
    with pytest.raises(ValueError):
        measure.period_jitter_pp(clock_edges(2))
    with pytest.raises(ValueError):
        measure.periods(clock_edges(5)[::-1])
    with pytest.raises(ValueError):
        measure.period_jitter_pp(np.append(clock_edges(5), np.nan))


# phase error

def reference_edges(count=40):
    return clock_edges(count, T_REF, start=2e-9)


def settling_errors(count=40):
    # a decaying, sign-changing error, so every entry differs from its neighbours
    cycle = np.arange(count)
    return 500 * PS * np.exp(-cycle / 6) * np.cos(cycle / 3) + 7 * PS


def test_phase_error_sign():
    ref = reference_edges()
    fb = ref + 30 * PS
    assert measure.phase_errors(ref, fb) == pytest.approx(np.full(40, 30 * PS))
    assert measure.phase_errors(fb, ref) == pytest.approx(np.full(40, -30 * PS))


def test_phase_error_one_entry_per_reference_edge():
    ref = reference_edges()
    expected = settling_errors()
    judged, errors = measure.phase_pairs(ref, ref + expected)
    assert np.array_equal(judged, ref)
    assert errors == pytest.approx(expected, abs=1e-6 * PS)


@pytest.mark.parametrize("lead", [1.5e-9, -1.5e-9, -3.9e-9])
def test_phase_error_starts_at_first_feedback_edge(lead):
    # the divider starts three reference cycles late, either side of its reference edge
    ref = reference_edges()
    fb = ref[3:] + lead
    judged, errors = measure.phase_pairs(ref, fb)
    assert np.array_equal(judged, ref[3:])
    assert errors == pytest.approx(np.full(37, lead))


def test_phase_error_judges_from_given_start():
    # a swallowed edge before the judged span is not charged
    ref = reference_edges()
    fb = np.delete(ref + 20 * PS, 5)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)
    judged, errors = measure.phase_pairs(ref, fb, start=ref[10])
    assert np.array_equal(judged, ref[10:])
    assert errors == pytest.approx(np.full(30, 20 * PS))


def edited_feedback(case):
    ref = reference_edges()
    fb = ref + settling_errors()
    if case == "swallowed":
        return ref, np.delete(fb, 25)
    if case == "doubled":
        return ref, np.sort(np.append(fb, fb[25] + 1.2e-9))
    if case == "half_rate":
        return ref, fb[::2]
    if case == "double_rate":
        return ref, np.sort(np.concatenate([fb, fb + 0.5 * T_REF]))
    if case == "late":
        fb[25] += 4.5e-9
        return ref, fb
    if case == "early":
        fb[25] -= 4.5e-9
        return ref, fb
    if case == "feedback_stops":
        return ref, fb[:30]
    if case == "reference_stops":
        return ref[:30], fb
    if case == "reference_starts_late":
        return ref[5:], fb
    if case == "reference_edge_lost":
        return np.delete(ref, 20), fb
    raise AssertionError(case)


@pytest.mark.parametrize("case", [
    "swallowed", "doubled", "half_rate", "double_rate", "late", "early", "feedback_stops",
    "reference_stops", "reference_starts_late", "reference_edge_lost"])
def test_phase_error_refuses_lost_or_added_edge(case):
    ref, fb = edited_feedback(case)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def test_phase_error_lets_record_end_after_one_feedback_edge():
    ref = reference_edges()
    fb = np.append(ref, ref[-1] + T_REF) + 15 * PS
    assert measure.phase_errors(ref, fb) == pytest.approx(np.full(40, 15 * PS))


def test_phase_error_refuses_bad_input():
    ref = reference_edges(10)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref + 1e-6)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])
    with pytest.raises(ValueError):
        measure.phase_errors(ref[:1], ref)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref[::-1])
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.append(ref[:-1], np.nan))


@pytest.mark.parametrize("worst", [-40 * PS, 40 * PS])
@pytest.mark.parametrize("place", [-16, -1])
def test_lock_error_worst_of_last_cycles(worst, place):
    errors = np.full(30, 5 * PS)
    errors[:14] = 400 * PS
    errors[place] = worst
    errors[-8] = -20 * PS
    assert measure.lock_error(errors) == pytest.approx(40 * PS)
    assert measure.lock_error(errors, cycles=17) == pytest.approx(400 * PS)


def test_lock_error_refuses_short_or_garbled_record():
    with pytest.raises(ValueError):
        measure.lock_error(np.zeros(15))
    errors = np.zeros(20)
    errors[-3] = np.nan
    with pytest.raises(ValueError):
        measure.lock_error(errors)


# reference spur

def modulated_clock(beta, periods, f_tone=F_REF, start_phase=0.7, period=T_OUT):
    nominal = period * np.arange(round(periods * 10))
    shift = beta / (2 * np.pi / period) * np.sin(2 * np.pi * f_tone * nominal + start_phase)
    return 1e-9 + nominal + shift


@pytest.mark.parametrize("periods", [4, 40])
@pytest.mark.parametrize("start_phase", [0.0, 0.7, np.pi / 2])
def test_spur_known_answer(periods, start_phase):
    edges = modulated_clock(0.01, periods, start_phase=start_phase)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-46.02, abs=0.02)


def test_spur_scales_with_deviation_and_period():
    assert measure.spur_dbc(modulated_clock(0.02, 12), F_REF) == pytest.approx(-40.0, abs=0.02)
    slow = modulated_clock(0.01, 12.5, period=1.001 * T_OUT)
    assert measure.spur_dbc(slow, F_REF) == pytest.approx(-46.02, abs=0.05)


def test_spur_ignores_other_tones():
    edges = modulated_clock(0.01, 20, f_tone=2 * F_REF)
    assert measure.spur_dbc(edges, F_REF) < -90


def test_spur_of_clean_clock_is_negligible():
    assert measure.spur_dbc(modulated_clock(0.0, 16), F_REF) < -200


def test_spur_refuses_short_record():
    with pytest.raises(ValueError):
        measure.spur_dbc(modulated_clock(0.01, 3.9), F_REF)


@pytest.mark.parametrize("edit", ["missing", "extra"])
def test_spur_refuses_lost_or_added_edge(edit):
    edges = modulated_clock(0.01, 16)
    if edit == "missing":
        edges = np.delete(edges, 70)
    else:
        edges = np.sort(np.append(edges, edges[70] + 0.4 * T_OUT))
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF)


@pytest.mark.parametrize("f_ref", [0.0, -F_REF, np.nan])
def test_spur_refuses_bad_reference_frequency(f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(modulated_clock(0.01, 16), f_ref)


# phase spacing

def test_spacing_known_answer():
    phases = ring_phases(12, spacing_set({6: 5, 11: -5}))
    errors = measure.spacing_errors(phases, T_OUT)
    assert errors[6] == pytest.approx(5 * PS)
    assert errors[11] == pytest.approx(-5 * PS)
    assert measure.spacing_error(phases, T_OUT) == pytest.approx(5 * PS)


@pytest.mark.parametrize("slow", [1.005, 1.01, 1.019, 0.981])
def test_spacing_of_perfect_ring_off_frequency_is_zero(slow):
    phases = ring_phases(12, np.zeros(16), period=slow * T_OUT)
    assert measure.spacing_errors(phases, T_OUT) == pytest.approx(np.zeros(16), abs=1e-6 * PS)
    assert measure.spacing_error(phases, T_OUT) == pytest.approx(0, abs=1e-6 * PS)


@pytest.mark.parametrize("slow", [1.0, 1.019])
def test_spacing_known_answer_off_frequency(slow):
    phases = ring_phases(12, spacing_set({6: 5, 11: -5}), period=slow * T_OUT)
    errors = measure.spacing_errors(phases, T_OUT)
    assert errors[6] == pytest.approx(5 * PS, abs=1e-6 * PS)
    assert errors[11] == pytest.approx(-5 * PS, abs=1e-6 * PS)
    assert np.delete(errors, [6, 11]) == pytest.approx(np.zeros(14), abs=1e-6 * PS)


def test_spacing_wraps_to_next_cycle():
    phases = ring_phases(12, spacing_set({15: 3, 0: -3}))
    assert measure.spacing_worst(phases, T_OUT) == (0, pytest.approx(-3 * PS))
    assert measure.spacing_errors(phases, T_OUT)[15] == pytest.approx(3 * PS)


@pytest.mark.parametrize("values, worst", [
    ({2: 5, 9: -2, 13: -3}, (2, 5)),
    ({2: 2, 9: 3, 13: -5}, (13, -5)),
])
def test_spacing_worst_in_both_orders(values, worst):
    phases = ring_phases(10, spacing_set(values))
    index, value = measure.spacing_worst(phases, T_OUT)
    assert (index, value / PS) == (worst[0], pytest.approx(worst[1]))


def test_spacing_averages_over_cycles():
    phases = ring_phases(20, np.zeros(16))
    phases[4][::2] += 4 * PS
    assert measure.spacing_errors(phases, T_OUT)[3] == pytest.approx(2 * PS, rel=0.1)


def test_spacing_catches_swapped_phases():
    phases = ring_phases(10, np.zeros(16))
    phases[3], phases[4] = phases[4], phases[3]
    assert measure.spacing_error(phases, T_OUT) == pytest.approx(100 * PS)


def test_spacing_refuses_bad_input():
    phases = ring_phases(12, np.zeros(16))
    with pytest.raises(ValueError):
        measure.spacing_error(phases[:15], T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error(phases[:7] + [np.array([])] + phases[8:], T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error(ring_phases(8, np.zeros(16)), T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error(phases, 2 * T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error(ring_phases(12, np.zeros(16), period=1.025 * T_OUT), T_OUT)
    with pytest.raises(ValueError):
        measure.spacing_error(phases, 0.0)
    gap = list(phases)
    gap[9] = np.delete(gap[9], 5)
    with pytest.raises(ValueError):
        measure.spacing_error(gap, T_OUT)


# pulse width

@pytest.mark.parametrize("high, low", [(300, 500), (500, 300)])
def test_pulse_min_high_and_low(high, low):
    times, values, now = [0.0], [0.0], 0.0
    for _ in range(4):
        for level, width in ((1.0, high), (0.0, low)):
            now += 10 * PS
            times += [now]
            values += [level]
            now += width * PS - 10 * PS
            times += [now]
            values += [level]
    assert measure.pulse_min(times, values, 0.5) == pytest.approx(300 * PS)


def test_pulse_min_finds_runt():
    time = np.linspace(0, 4e-9, 4001)
    value = (np.sin(2 * np.pi * 1e9 * time) > 0).astype(float)
    value[2700:2750] = 1.0
    assert measure.pulse_min(time, value, 0.5) == pytest.approx(50 * PS, abs=1 * PS)


def test_pulse_min_refuses_flat_trace():
    with pytest.raises(ValueError):
        measure.pulse_min([0, 1e-9, 2e-9], [0, 0.4, 0], 0.5)


# power

def test_average_power_two_supplies():
    time = np.linspace(0, 10e-9, 101)
    analog = np.where(time < 5e-9, -10e-3, -20e-3)
    logic = np.full_like(time, -5e-3)
    watts = measure.average_power(time, [analog, logic], [2.5, 1.2], 0.0, 10e-9)
    assert watts == pytest.approx(15e-3 * 2.5 + 5e-3 * 1.2, rel=1e-2)
    tail = measure.average_power(time, [analog, logic], [2.5, 1.2], 6.05e-9, 9.95e-9)
    assert tail == pytest.approx(20e-3 * 2.5 + 5e-3 * 1.2)


def test_average_power_of_ripple_current():
    # 12 mA with 5 mA of ripple over whole cycles, from 2.5 V: 30 mW
    time = np.linspace(0, 8e-9, 8001)
    current = -(12e-3 + 5e-3 * np.sin(2 * np.pi * 1.25e9 * time))
    watts = measure.average_power(time, [current], [2.5], 0.0, 8e-9)
    assert watts == pytest.approx(30e-3, rel=1e-6)


def test_average_power_takes_voltage_traces():
    time = np.linspace(0, 1e-9, 11)
    volts = np.linspace(2.0, 3.0, 11)
    watts = measure.average_power(time, [np.full(11, -1e-3)], [volts], 0, 1e-9)
    assert watts == pytest.approx(2.5e-3)


def test_average_power_refuses_bad_window_or_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -10e-3)
    with pytest.raises(ValueError):
        measure.average_power(time, [current], [2.5], 5e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, [current], [2.5], 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, [-current], [2.5], 0, 10e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, [current], [], 0, 10e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, [current[:-1]], [2.5], 0, 9e-9)
    garbled = current.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError):
        measure.average_power(time, [garbled], [2.5], 0, 10e-9)


# zero crossing

@pytest.mark.parametrize("slope", [1.0, -3.0])
def test_zero_crossing_known_answer(slope):
    xs = np.array([-100, -50, 0, 50, 100]) * PS
    ys = slope * (xs - 20 * PS) * 1e3
    assert measure.zero_crossing(xs, ys) == pytest.approx(20 * PS)


def test_zero_crossing_refuses_missing_or_double_bracket():
    xs = np.array([-100, -50, 0, 50, 100]) * PS
    with pytest.raises(ValueError):
        measure.zero_crossing(xs, [1, 2, 3, 4, 5])
    with pytest.raises(ValueError):
        measure.zero_crossing(xs, [-1, 1, 2, 1, -1])


# npn terminals

NETLIST = """\
* ring fragment
.subckt stage inp inn outp outn tail vcc
XQ1 outn inp tail 0 npn13G2 Nx=1 le = 0.9u
XQ2 outp inn tail gnd npn13G2
+ Nx={2 * 1}
XR1 vcc outp 0 rppd w=0.5u l=2u ; XQ9 a b c d npn13G2
XM1 outp outp vcc vcc sg13_hv_pmos w=1u l=0.45u
.ends stage
.subckt ring vcc bias
X1 a b c d t1 vcc stage
* XQ8 a b c d npn13G2
XQt t1 bias 0 0 npn13g2 Nx=2
XQd bias bias 0 0 npn13G2 $ diode, no parameters
.ends
Xring vdd vb ring
XQtop q vb e 0 npn13G2
.control
set num_threads=1
.endc
.end
"""


def test_npn_terminals_flat_names():
    found = measure.npn_terminals(NETLIST)
    assert found == [
        ("xring.x1.xq1", "xring.d", "xring.t1"),
        ("xring.x1.xq2", "xring.c", "xring.t1"),
        ("xring.xqt", "xring.t1", "0"),
        ("xring.xqd", "vb", "0"),
        ("xqtop", "q", "e"),
    ]


def test_npn_terminals_skips_title_when_asked():
    deck = "Xtal bench\n" + NETLIST
    with pytest.raises(ValueError):
        measure.npn_terminals(deck)
    assert len(measure.npn_terminals(deck, title=True)) == 5


@pytest.mark.parametrize("line", [
    "X2 a b mystery",
    "XQ2 c b e npn13G2 Nx=1",
    "XQ2 c b e s t npn13G2",
    "X2 a stage",
    "XQ2 c b e s npn13G2_5t",
])
def test_npn_terminals_refuses_bad_instances(line):
    with pytest.raises(ValueError):
        measure.npn_terminals(NETLIST.replace(".control", line + "\n.control"))


# collector-emitter voltage

VCE = {
    "time": np.array([0.0, 1e-9, 2e-9]),
    "v(xring.d)": np.array([2.0, 2.4, 2.1]),
    "v(xring.t1)": np.array([1.0, 1.1, 0.9]),
    "v(q)": np.array([1.0, 1.5, 1.2]),
}


@pytest.mark.parametrize("pairs", [
    [("xring.d", "xring.t1"), ("q", "0")],
    [("q", "0"), ("xring.d", "xring.t1")],
])
def test_vce_max_worst_in_both_orders(pairs):
    value, pair = measure.vce_max(VCE, pairs)
    assert value == pytest.approx(1.5)
    assert pair == ("q", "0")


def test_vce_max_sign():
    value, _ = measure.vce_max(VCE, [("xring.t1", "xring.d")])
    assert value == pytest.approx(-1.0)


def test_vce_max_refuses_missing_vector():
    with pytest.raises(KeyError):
        measure.vce_max(VCE, [("xring.d", "xring.e")])
    with pytest.raises(ValueError):
        measure.vce_max(VCE, [])
