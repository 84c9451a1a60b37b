"""Model fit helper tests."""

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


fit = load("fit", "model/fit.py")
bench = load("model_bench", "bench/model.py")

STEP = 10e-12
KVCO = 560e6
BAND_RATIOS = [1.62, 1.42, 1.26, 1.12, 1.0, 0.92, 0.85, 0.79]


def linear_bands(scale=1.0):
    bands = []
    for ratio in BAND_RATIOS:
        freq = [scale * ratio * (1.25e9 + KVCO * (v - 1.2)) for v in fit.VCTRL_POINTS]
        bands.append({"vctrl": list(fit.VCTRL_POINTS), "freq": freq})
    return bands


# band run schedule
@pytest.mark.parametrize("band", range(fit.BANDS))
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_schedule_reads_each_point_once(band, temp):
    segments = fit.band_schedule(band, temp)
    assert [s[0] for s in segments] == list(fit.VCTRL_POINTS)
    for index, (vctrl, start, measure_start, stop) in enumerate(segments):
        assert start < measure_start < stop
        assert stop - measure_start == pytest.approx(fit.reading_length(band, index))
    for previous, segment in zip(segments[:-1], segments[1:]):
        assert segment[1] == pytest.approx(previous[3])


def test_slowest_reading_holds_four_periods_at_ss():
    # band 7 at 0.7 V ran at 0.475 GHz at ss and 125 C
    _, _, start, stop = fit.band_schedule(7, 125.0)[0]
    assert (stop - start) * 0.45e9 >= 4 - 1e-6
    assert stop - start < 10e-9


@pytest.mark.parametrize("temp", [-40.0, 27.0])
def test_table_runs_every_band_in_order(temp):
    segments = fit.table_schedule(temp)
    assert [s[0] for s in segments] == [b for b in range(fit.BANDS) for _ in fit.VCTRL_POINTS]
    for previous, segment in zip(segments[:-1], segments[1:]):
        assert segment[2] == pytest.approx(previous[4])
        settle = segment[3] - segment[2]
        if segment[0] != previous[0]:
            assert settle == pytest.approx(fit.BAND_SETTLE_S)
        else:
            assert settle == pytest.approx(fit.CONTROL_SETTLE_S)


def test_band_bits_step_with_each_band():
    segments = fit.table_schedule(27.0)
    vddl = 1.2
    sources = [fit.band_source(segments, bit, vddl) for bit in range(3)]
    for band, _, start, measure_start, stop in segments:
        code = 0
        for bit, points in enumerate(sources):
            times = [p[0] for p in points] + [1.0]
            values = [p[1] for p in points] + [points[-1][1]]
            for t in (measure_start, stop):
                level = np.interp(t, times, values)
                assert level in (0.0, vddl)
            code += int(np.interp(measure_start, times, values) > 0) << bit
        assert code == band


def test_reading_grows_toward_slow_bands():
    lengths = [fit.reading_length(band, 0) for band in range(fit.BANDS)]
    assert lengths == sorted(lengths)
    assert lengths[0] < lengths[-1]
    for band in range(fit.BANDS):
        assert fit.reading_length(band, 2) <= fit.reading_length(band, 0)


def test_cold_runs_wait_before_the_schedule():
    warm = fit.band_schedule(0, 27.0)
    cold = fit.band_schedule(0, -40.0)
    assert warm[0][1] == pytest.approx(fit.START_S)
    assert cold[0][1] == pytest.approx(fit.START_S + fit.COLD_WAIT_S)
    for a, b in zip(warm, cold):
        assert b[2] - a[2] == pytest.approx(fit.COLD_WAIT_S)
    assert fit.start_wait(-40.0) == (fit.COLD_RAMP_S, fit.COLD_WAIT_S)
    assert fit.start_wait(0.0) == (fit.WARM_RAMP_S, 0.0)


def band_deck(monkeypatch, temp):
    decks = []

    def capture(make_deck, folder, name, output):
        decks.append(make_deck("1e-12"))
        raise StopIteration

    monkeypatch.setattr(fit, "run", capture)
    inputs = dict(corner="ff", header=f".temp {temp}\n", cells="", vdd=2.625, vddl=1.26,
                  temp=temp)
    with pytest.raises(StopIteration):
        fit.band_run(inputs, temp, "/nonexistent")
    return decks[0]


@pytest.mark.parametrize("temp, ramp, kick", [(-40.0, "2e-08", "4.905e-08"),
                                              (125.0, "2e-09", "9.05e-09")])
def test_band_deck_start(monkeypatch, temp, ramp, kick):
    deck = band_deck(monkeypatch, temp)
    assert f"vdd*min(time/{ramp}, 1)" in deck
    assert f"pwl(0 0 {ramp} {{vddl}})" in deck
    assert all(f"pwl(0 0 {kick} " in line for line in deck.splitlines()
               if line.startswith("Ik"))
    _, _, _, stop = fit.band_schedule(fit.BANDS - 1, temp, fit.reading_floor("ff", temp))[-1]
    assert f"tran 10p {stop + 0.1e-9:.6g} " in deck


def test_readings_follow_the_corner_floor():
    assert fit.reading_floor("ss", 125) == fit.FLOOR_HZ
    assert fit.reading_floor("ff", -40) > 1.5 * fit.FLOOR_HZ
    assert fit.reading_floor("ff", 125) == fit.FLOOR_HZ
    assert fit.reading_floor("tt", -40) == fit.FLOOR_HZ
    slow = fit.band_schedule(7, -40.0)[0]
    fast = fit.band_schedule(7, -40.0, fit.reading_floor("ff", -40))[0]
    assert (fast[3] - fast[2]) * fit.reading_floor("ff", -40) == pytest.approx(4)
    assert fast[3] - fast[2] < 0.7 * (slow[3] - slow[2])


def test_control_holds_through_each_reading():
    for temp in (27.0, -40.0):
        segments = [segment[1:] for segment in fit.table_schedule(temp)]
        points = fit.control_source(segments)
        times = np.array([p[0] for p in points])
        values = np.array([p[1] for p in points])
        for vctrl, _, start, stop in segments:
            for t in np.linspace(start, stop, 7):
                assert np.interp(t, times, values) == pytest.approx(vctrl)


# frequency reading
def test_segment_frequency_of_a_sine():
    time = np.arange(0, 20e-9, STEP)
    diff = np.sin(2 * np.pi * 1.1e9 * time + 0.3)
    assert fit.segment_frequency(time, diff, 5e-9, 7.6e-9) == pytest.approx(1.1e9, rel=2e-3)


def test_segment_frequency_with_a_duty_offset():
    # a 0.3 offset on a sine gives 40% and 60% half periods
    time = np.arange(0, 20e-9, 1e-12)
    diff = np.sin(2 * np.pi * 0.475e9 * time + 0.3) + 0.3
    for stop in (11.1e-9, 11.7e-9, 12.7e-9):
        assert fit.segment_frequency(time, diff, 5e-9, stop) == pytest.approx(0.475e9, rel=1e-3)


def test_slowest_band_reads_in_its_window():
    _, _, start, stop = fit.band_schedule(7, 125.0)[0]
    time = np.arange(0, stop + 1e-9, STEP)
    diff = np.sin(2 * np.pi * 0.45e9 * time + 1.0)
    assert fit.segment_frequency(time, diff, start, stop) == pytest.approx(0.45e9, rel=2e-3)


def test_too_few_crossings_fail():
    time = np.arange(0, 20e-9, STEP)
    diff = np.sin(2 * np.pi * 0.2e9 * time + 0.3)
    with pytest.raises(RuntimeError, match="crossings"):
        fit.segment_frequency(time, diff, 5e-9, 7.6e-9)


def test_drift_of_a_chirp():
    time = np.arange(0, 20e-9, STEP)
    steady = np.sin(2 * np.pi * 1.0e9 * time)
    assert abs(fit.segment_drift(time, steady, 5e-9, 9e-9)) < 2e-3
    rate = 0.05e9 / 4e-9
    chirp = np.sin(2 * np.pi * (1.0e9 * time + 0.5 * rate * (time - 5e-9) ** 2))
    assert fit.segment_drift(time, chirp, 5e-9, 9e-9) > fit.DRIFT_LIMIT


# feedback path timing
def test_triggered_picks_the_steady_polarity():
    rising = [np.arange(10) * 1.0e-9, np.arange(10) * 0.8e-9]
    falling = [r + 0.37e-9 for r in rising]
    later = [r[2::2] + 45e-12 for r in rising]
    delay, edges = fit.triggered(later, rising, falling)
    assert delay == pytest.approx(45e-12)
    assert edges is rising


def test_triggered_needs_edges():
    with pytest.raises(RuntimeError, match="too few"):
        fit.triggered([np.array([1e-9])], [np.array([0.5e-9])], [np.array([0.7e-9])])


# lock voltage
def test_lock_voltage_of_a_line():
    band = linear_bands()[4]
    assert fit.lock_voltage(band, 1.25e9 + KVCO * 0.1) == pytest.approx(1.3, abs=1e-6)
    assert fit.gain_at(band, 1.3) == pytest.approx(KVCO, rel=1e-6)


def test_lock_voltage_outside_the_window():
    band = linear_bands()[4]
    assert fit.lock_voltage(band, 2.0e9) is None
    assert fit.lock_voltage({"vctrl": [0.7, 1.2, 1.7], "freq": [1.3e9, 1.2e9, 1.1e9]},
                            1.25e9) is None


# band search and hold
def test_search_picks_the_middle_band():
    assert bench.search(linear_bands(), 1.2, 1.25e9) == 4


def test_search_follows_a_slow_ring():
    # every band 12% slow, so band 3 (1.12) parks nearest the target
    assert bench.search(linear_bands(1 / 1.12), 1.2, 1.25e9) == 3


def test_band_hold_across_temperature():
    tables = {-40.0: {"bands": linear_bands(1.03), "vpark": 1.2},
              125.0: {"bands": linear_bands(0.97), "vpark": 1.2}}
    cases = bench.band_hold(tables)
    assert len(cases) == 4
    assert all(case["vctrl"] is not None for case in cases)


# reuse of finished runs
def finished_folder(tmp_path, log="Note: done\n"):
    (tmp_path / "run.sp").write_text("deck gmin=1e-10\n")
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "out.txt").write_text("time v\n")
    return tmp_path


def test_finished_run_is_reused(tmp_path):
    folder = finished_folder(tmp_path)
    assert fit.finished(lambda gmin: f"deck gmin={gmin}\n", folder, "run", "out.txt")


def test_changed_deck_runs_again(tmp_path):
    folder = finished_folder(tmp_path)
    assert not fit.finished(lambda gmin: f"other gmin={gmin}\n", folder, "run", "out.txt")


def test_failed_run_runs_again(tmp_path):
    folder = finished_folder(tmp_path, "Error: Transient op failed, timestep too small\n")
    assert not fit.finished(lambda gmin: f"deck gmin={gmin}\n", folder, "run", "out.txt")


# pump gain span
def charge_table(gain, current, span, offsets_ps=fit.OFFSETS_PS, centre=2e-15):
    table = []
    for offset in sorted(o * 1e-12 for o in offsets_ps):
        width = abs(offset)
        charge = gain * width if width <= span else current * width + (gain - current) * span
        table.append((offset, centre + np.sign(offset) * charge))
    return table


def test_gain_span_of_a_known_pump():
    table = charge_table(170e-6, 95e-6, 170e-12)
    assert fit.gain_span(table, 170e-6, 95e-6, 95e-6) == pytest.approx(170e-12, rel=1e-6)


def test_gain_span_tells_a_halved_span():
    table = charge_table(170e-6, 95e-6, 85e-12)
    assert fit.gain_span(table, 170e-6, 95e-6, 95e-6) == pytest.approx(85e-12, rel=1e-6)


def test_gain_span_needs_gain_above_the_current():
    table = charge_table(90e-6, 95e-6, 170e-12)
    with pytest.raises(RuntimeError):
        fit.gain_span(table, 90e-6, 95e-6, 95e-6)


# committed parameters
def test_committed_difference_finds_the_largest(tmp_path):
    committed = {"r1": 4300.0, "bands": [{"freq": [1.0e9, 1.2e9]}], "corner": "tt"}
    path = tmp_path / "params.json"
    path.write_text(__import__("json").dumps(committed))
    fitted = {"r1": 4343.0, "bands": [{"freq": [1.0e9, 1.26e9]}], "corner": "tt"}
    differences = bench.committed_difference(fitted, path)
    assert differences["r1"] == pytest.approx(43 / 4343)
    assert differences["bands[0].freq[1]"] == pytest.approx(0.06e9 / 1.26e9)
    assert max(differences.values()) == differences["bands[0].freq[1]"]


def test_committed_difference_needs_every_field(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"r1": 4300.0}')
    with pytest.raises(ValueError):
        bench.committed_difference({"r1": 4300.0, "c1": 37.8e-12}, path)


# loop of a fit
def test_fitted_loop_takes_the_band_locking_nearest_the_middle():
    equations = load("loop_equations", "model/loop.py")
    params = {"bands": linear_bands(), "pump_gain": 170e-6, "r1": 4.3e3, "c1": 37.8e-12,
              "c2": 0.95e-12, "vbp_pole_hz": 150e6}
    loop, band, vctrl = fit.fitted_loop(params, equations)
    assert band == 4
    assert vctrl == pytest.approx(1.2, abs=1e-6)
    assert loop.kvco == pytest.approx(KVCO, rel=1e-6)
    assert loop.icp == 170e-6 and loop.n == 10
    assert loop.r1 == 4.3e3 and loop.c1 == 37.8e-12


def test_a_retry_keeps_the_failed_log(tmp_path, monkeypatch):
    calls = []

    def failing_once(deck, folder, name):
        calls.append(deck)
        (Path(folder) / f"{name}.sp").write_text(deck)
        (Path(folder) / f"{name}.log").write_text("timestep too small" if len(calls) == 1
                                                  else "done")
        if len(calls) == 1:
            raise RuntimeError("ngspice failed")
        return "done"

    monkeypatch.setattr(fit.spice, "run", failing_once)
    assert fit.run(lambda gmin: f"deck {gmin}", tmp_path, "table") == "done"
    assert (tmp_path / "table.gmin1e-12.log").read_text() == "timestep too small"
    assert (tmp_path / "table.gmin1e-12.sp").read_text() == "deck 1e-12"
    assert (tmp_path / "table.log").read_text() == "done"
