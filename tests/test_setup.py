"""Scripts refuse an unknown corner, a missing kit and a missing tool in one plain line."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ["bench/loop.py", "bench/model.py", "model/agree.py", "model/fit.py", "model/noise.py",
           "model/startup.py"]


def run(script, *args, env=None):
    print(f"running {script} {' '.join(args)}", flush=True)
    return subprocess.run([sys.executable, str(ROOT / script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script", SCRIPTS)
def test_unknown_corner_is_refused(script, tmp_path):
    extra = [str(tmp_path)] if script == "model/agree.py" else []
    result = run(script, "--corner", "nokit", "--work", str(tmp_path), *extra)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "nokit" in lines[0] and "tt" in lines[0]


@pytest.mark.parametrize("script", ["bench/loop.py", "bench/model.py"])
def test_missing_kit_is_refused(script, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run(script, "--corner", "tt", "--work", str(tmp_path), env=env)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "ihp-sg13g2" in lines[0]


def test_missing_tool_is_refused(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run("bench/loop.py", "--corner", "tt", "--work", str(tmp_path), env=env)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().splitlines() == ["ngspice is not on PATH: expected ngspice to run this bench"]


def test_make_refuses_an_unknown_corner():
    print("running make lock CORNER=nokit", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "lock", "CORNER=nokit"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "unknown corner 'nokit'" in result.stderr
