"""Buffer delay post script tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "bufdelay_post.py"
PERIOD = 0.8e-9
FIRST_EDGE = 24.03e-9


def write_record(folder, delay, stop=32.4e-9, drop_edge=None):
    time = np.arange(24e-9, stop + 0.5e-12, 1e-12)
    phase = 2 * np.pi * (time - FIRST_EDGE) / PERIOD
    differential = 0.3 * np.tanh(4 * np.sin(phase))
    out = 0.6 + 0.6 * np.tanh(5 * np.sin(phase - 2 * np.pi * delay / PERIOD))
    if drop_edge is not None:
        # hold the output low through one cycle
        start = FIRST_EDGE + delay + (drop_edge - 0.25) * PERIOD
        out[(time > start) & (time < start + 0.5 * PERIOD)] = 0.0
    lines = ["time v(inp) v(inn) v(out)"]
    lines += [f"{t:.6e} {2.35 + d / 2:.6e} {2.35 - d / 2:.6e} {v:.6e}"
              for t, d, v in zip(time, differential, out)]
    (folder / "bufdelay.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDL": "1.2"}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {text!r}")


def test_known_delay(tmp_path):
    write_record(tmp_path, 250e-12)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "delay_ps") - 250.0) < 0.5
    assert figure(result.stdout, "cycles") >= 8
    assert abs(figure(result.stdout, "drift_ps")) < 0.1


def test_short_delay(tmp_path):
    write_record(tmp_path, 120e-12)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "delay_ps") - 120.0) < 0.5


def test_cut_record_fails(tmp_path):
    write_record(tmp_path, 250e-12, stop=30e-9)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "delay_ps" not in result.stdout


def test_missing_edge_fails(tmp_path):
    write_record(tmp_path, 250e-12, drop_edge=4)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "delay_ps" not in result.stdout
