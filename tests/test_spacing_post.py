"""Spacing post script tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "spacing_post.py"
PS = 1e-12
PERIOD = 800 * PS
EDGE = 20 * PS
STEP = 5 * PS


def phase_offsets(errors_ps):
    errors = np.zeros(16)
    for index, value in errors_ps.items():
        errors[index] = value * PS
    return np.concatenate([[0.0], np.cumsum(errors[:-1])])


def write_record(folder, last_step, stop, before, after):
    """Sixteen phases at 1.25 GHz whose spacing errors change 20 ns after last_step."""
    change = last_step + 20e-9
    time = np.arange(0.0, stop, STEP)
    columns = []
    for k in range(16):
        rises = np.arange(-2, stop / PERIOD + 2) * PERIOD + k * PERIOD / 16 + 100 * PS
        rises = rises + np.where(rises < change, phase_offsets(before)[k], phase_offsets(after)[k])
        points, levels = [], []
        for rise in rises:
            fall = rise + PERIOD / 2
            points += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
            levels += [0.0, 1.2, 1.2, 0.0]
        columns.append(np.interp(time, points, levels))
    header = " time " + " ".join(f"v(ph{k})" for k in range(16))
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    (folder / "phases.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "record.txt").write_text(f"{last_step:.6g}\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def test_known_spacing_read_after_the_settle(tmp_path):
    write_record(tmp_path, 30e-9, 66e-9, before={2: 20, 3: -20}, after={6: 5, 11: -3, 15: -2})
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["err_ps"] == pytest.approx(5.0, abs=0.05)
    assert found["worst_pair"] == 6
    assert found["freq_ghz"] == pytest.approx(1.25, abs=0.0005)
    assert found["drift_ps"] == pytest.approx(0.0, abs=0.05)


def test_missing_record_time_is_refused(tmp_path):
    write_record(tmp_path, 30e-9, 66e-9, before={}, after={6: 5, 11: -5})
    (tmp_path / "record.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "err_ps" not in result.stdout


def test_record_shorter_than_its_reading_is_refused(tmp_path):
    write_record(tmp_path, 30e-9, 56e-9, before={}, after={6: 5, 11: -5})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "err_ps" not in result.stdout
