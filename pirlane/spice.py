"""Kit models and ngspice runs for the device sweeps."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pirlane.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corners():
    """Corners of the specification, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def require(corner_name, tools=("ngspice",)):
    """Stop with one plain line when the corner, the kit or a tool is missing."""
    import sys
    names = list(corners())
    if corner_name not in names:
        sys.exit(f"unknown corner {corner_name!r}: expected one of {', '.join(names)}")
    try:
        kit_root()
    except RuntimeError as error:
        sys.exit(f"{error}: expected the IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2")
    for tool in tools:
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on PATH: expected {tool} to run this bench")


def header(corner_name, temp=None):
    """Model and parameter lines for one corner, as the sign-off runs use."""
    corner = corners()[corner_name]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res = {"tt": "typ"}.get(process, corner.get("res", "typ"))
    cap = {"tt": "typ"}.get(process, corner.get("cap", "typ"))
    hbt = {"tt": "typ"}.get(process, corner.get("hbt", "typ"))
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder and return its output.

    A run that ngspice reports as failed raises, so that no figure is read
    from a half-finished simulation.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
        capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(
            r"simulation\(s\) aborted|Simulation interrupted|timestep too small|"
            r"incomplete or empty netlist|measure .* failed|meas \S+ .* failed", text, re.I):
        raise RuntimeError(f"ngspice failed in {folder}; see {name}.log")
    return result.stdout


def figures(text):
    """Every 'name = number' line of a run's output, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def inline(path, seen=None, text=None):
    """A deck's text with its relative .include lines replaced by the files they name."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if text is None:
        if path in seen:
            return ""
        seen.add(path)
        text = path.read_text()
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match and not match.group(1).startswith("/"):
            lines.append(inline(path.parent / match.group(1), seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def leaf_cells():
    """Every leaf cell file in ip/, as the sign-off configuration lists them."""
    with open(ROOT / "signoff" / "pirlane.toml", "rb") as handle:
        table = tomllib.load(handle)
    pattern = table["library"]["schematic"]
    return [ROOT / pattern.format(cell=cell) for cell in table["library"]["cells"]]
