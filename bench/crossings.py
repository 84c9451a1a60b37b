#!/usr/bin/env python3
"""Block benches at the corner crossings."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pirlane import spice  # noqa: E402

ROOT = spice.ROOT

# Process, passives and bipolars, temperature and supplies of each crossing.
# The passives and bipolars follow the devices' own corner except in the two mixed cases.
CROSSINGS = {
    "ss_cold": dict(process="ss", passives="wcs", temp=-40, vdd=2.375, vddl=1.14),
    "ff_hot_low": dict(process="ff", passives="bcs", temp=125, vdd=2.375, vddl=1.14),
    "ff_hot_high": dict(process="ff", passives="bcs", temp=125, vdd=2.625, vddl=1.26),
    "ss_bcs_hot": dict(process="ss", passives="bcs", temp=125, vdd=2.375, vddl=1.14),
    "ff_wcs_cold": dict(process="ff", passives="wcs", temp=-40, vdd=2.625, vddl=1.26),
    "tt": dict(process="tt", passives="typ", temp=27, vdd=2.5, vddl=1.2),
    "ss": dict(process="ss", passives="wcs", temp=125, vdd=2.375, vddl=1.14),
    "ff": dict(process="ff", passives="bcs", temp=-40, vdd=2.625, vddl=1.26),
}

# The three sign-off corners are references for the driver and run only when asked for.
DEFAULT_CROSSINGS = [name for name in CROSSINGS if name not in ("tt", "ss", "ff")]

# Deck, post script and the figures printed in the summary of each bench.
BENCHES = {
    "bias": dict(deck="bench/bias.spice", figures=[
        "vbg", "unit_ref_ua", "unit_ring_ua", "dvsw", "vpark", "power_mw", "vbg_line_mv",
        "zpark_max_ohm", "settle_lines_us", "settle_vsw_us", "vce_max_v"]),
    "ringbias": dict(deck="bench/ringbias.spice", figures=[
        "swing_mv_0.7", "swing_mv_1.7", "swing_err_mv_0.7", "swing_err_mv_1.7",
        "vce_tail_v_0.7", "vce_tail_v_1.7", "vbn_room_v_1.7", "vbp_bw_mhz", "vbn_bw_mhz"]),
    "divider": dict(deck="bench/divider.spice", figures=[
        "div2_fmin_ghz", "div2_fmax_ghz", "div2_band_fails", "div2_swing_min_v",
        "div45_ratio_4", "div45_ratio_5", "div45_fmax_ghz", "div45_start_fails",
        "chain_ratio_8", "chain_ratio_10", "divider_power_mw", "vce_max_v"]),
    "buffer": dict(deck="bench/buffer.spice", figures=[
        "phbuf_delay_rise_ps_1250", "phbuf_delay_fall_ps_1250", "phbuf_duty_pct_1250",
        "phbuf_min_pulse_ps_1750", "phbuf_min_pulse_ps_2200", "phbuf_duty_pct_2200",
        "c2c_duty_pct_1100",
        "phbuf_power_mw_1250", "vce_max_v", "lv_max_v", "lv_min_v", "vce_startup_v"]),
    "deadzone": dict(deck="bench/deadzone.spice", figures=[
        "gain_min_ua", "gain_max_ua", "gain_zero_ua", "gain_wide_ua"]),
    "detector": dict(deck="bench/detector.spice", figures=[
        "pfd_skew_ps", "overlap_ps", "lin_err_ps", "gain_zero", "late_in_lock",
        "late_missed_1000", "late_missed_1500", "late_step_raised", "late_step_cleared",
        "refbuf_duty_pct", "failures"]),
    "pump": dict(deck="bench/pump.spice", figures=[
        "static_pe_lo_ps", "static_pe_mid_ps", "static_pe_hi_ps", "static_pe_ps",
        "pump_gain_mid_ua", "switch_overlap_mid_ps", "late_in_lock_lo", "late_in_lock_mid",
        "late_in_lock_hi", "cp_power_mw"]),
    "ring": dict(deck="bench/ring.spice", post="bench/ring_post.py", figures=[
        "fmin_ghz", "fmax_ghz", "overlap_pct", "kvco_band", "kvco_mhz_per_v", "min_pulse_ps",
        "vce_max_v", "lv_max_v"]),
    "harmonic": dict(deck="bench/harmonic.spice", post="bench/harmonic_post.py", figures=[
        "start_ratio"]),
}

SHORT = ["ringbias", "bias", "buffer", "divider", "deadzone", "pump", "detector"]

FAILED_RUN = re.compile(
    r"simulation\(s\) aborted|simulation interrupted|timestep too small|"
    r"incomplete or empty netlist|transient op failed|no convergence in|"
    r"error: no such vector|is not a valid", re.I)
FAILED_MEASURE = re.compile(r"^.*(?:meas\S*|measure)\s.*failed.*$", re.I | re.M)

# An operating point that needed the transient op after gmin and source stepping is noted, not
# failed, because the run goes on from a converged point.
RESCUED = re.compile(r"Transient op finished successfully", re.I)
SWEEP_LINE = re.compile(r"^vctrl\s+(\S+):\s+(.*)$")


def header(crossing):
    """Model and parameter lines of one crossing, in the order that sign-off writes them."""
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    case = CROSSINGS[crossing]
    process, passives = case["process"], case["passives"]
    lines = [
        f"* crossing {crossing}: {process} devices, {passives} passives and bipolars, "
        f"{case['temp']} C, {case['vdd']} V and {case['vddl']} V",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {case['temp']}",
        f".param vdd={case['vdd']}",
        f".param vddl={case['vddl']}",
    ]
    return "\n".join(lines) + "\n"


def standard_cells(text):
    """Subcircuits of the kit's standard-cell library that a netlist instantiates."""
    library = (spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
               / "sg13g2_stdcell.spice").read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library, re.I | re.M | re.S):
        blocks[match.group(1).lower()] = match.group(0)
    used = [name for name in blocks if re.search(rf"\b{re.escape(name)}\b", text, re.I)]
    return "\n".join(blocks[name] for name in used) + "\n"


def body(deck_path):
    """A bench deck without its title and its own model, corner and leaf-cell lines."""
    leaves = {path.resolve() for path in spice.leaf_cells()}
    lines = deck_path.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith((".lib", ".temp")):
            continue
        if re.match(r"^\.param\s+vddl?\s*=", word):
            continue
        include = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if include:
            target = (deck_path.parent / include.group(1)).resolve()
            if "stdcell" in include.group(1) or target in leaves:
                continue
            kept.append(spice.inline(target))
            continue
        kept.append(line)
    return lines[0], "\n".join(kept) + "\n"


def netlist(bench, crossing):
    deck_path = ROOT / BENCHES[bench]["deck"]
    title, rest = body(deck_path)
    seen = set()
    cells = "".join(spice.inline(cell, seen) for cell in spice.leaf_cells())
    text = cells + rest
    return "\n".join([title, header(crossing), standard_cells(text), cells, rest])


def figures(text):
    """Figures a bench prints, with the ring bias sweep lines named by their control voltage."""
    found = spice.figures(text)
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if not match:
            continue
        words = match.group(2).split()
        for name, value in zip(words[0::2], words[1::2]):
            try:
                found[f"{name}_{match.group(1)}"] = float(value)
            except ValueError:
                pass
    return found


def run(bench, crossing, work, keep_waves=False):
    folder = Path(work).resolve() / f"{bench}_{crossing}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spice.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(netlist(bench, crossing))
    case = CROSSINGS[crossing]
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(case["vdd"]),
               SIGNOFF_VDDL=str(case["vddl"]), SIGNOFF_TEMP=str(case["temp"]))

    # run the deck, then its post script
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exit {result.returncode}")
    problems += sorted({match.group(0).strip().lower() for match in FAILED_RUN.finditer(log)})
    rescued = len(RESCUED.findall(log))
    measures = sorted({line.strip() for line in FAILED_MEASURE.findall(log)})
    found = figures(result.stdout)
    post = BENCHES[bench].get("post")
    if post and result.returncode == 0:
        answer = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        (folder / "post.log").write_text(answer.stdout + answer.stderr)
        if answer.returncode != 0:
            problems.append(f"post script exit {answer.returncode}: "
                            + (answer.stderr.strip().splitlines() or [""])[-1])
        found.update(figures(answer.stdout))

    # drop the ring's waveforms, over 1 GB a run, once the post script has read them
    if not keep_waves:
        for waves in folder.glob("*.raw"):
            waves.unlink()
    minutes = (time.time() - start) / 60

    record = dict(bench=bench, crossing=crossing, converged=not problems, problems=problems,
                  rescued_op=rescued, failed_measures=measures, minutes=round(minutes, 2),
                  figures={name: found[name] for name in BENCHES[bench]["figures"] if name in found},
                  missing=[name for name in BENCHES[bench]["figures"] if name not in found])
    (folder / "result.json").write_text(json.dumps(dict(record, all_figures=found), indent=1))
    return record


def report(record):
    state = "converged" if record["converged"] else "FAILED"
    print(f"{record['bench']} at {record['crossing']}: {state} in {record['minutes']:.1f} min",
          flush=True)
    if record["rescued_op"]:
        print(f"  operating points reached only by the transient op: {record['rescued_op']}",
              flush=True)
    for problem in record["problems"]:
        print(f"  problem: {problem}", flush=True)
    for line in record["failed_measures"][:8]:
        print(f"  failed measure: {line}", flush=True)
    for name, value in record["figures"].items():
        print(f"  {name} = {value:.6g}", flush=True)
    if record["missing"]:
        print(f"  not printed: {', '.join(record['missing'])}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", default=SHORT, choices=list(BENCHES))
    parser.add_argument("--crossing", nargs="+", default=DEFAULT_CROSSINGS, choices=list(CROSSINGS))
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--dry", action="store_true", help="write the decks without running them")
    parser.add_argument("--keep-waves", action="store_true", help="keep the raw files of each run")
    args = parser.parse_args()

    summary = Path(args.work).resolve() / "summary.jsonl"
    summary.parent.mkdir(parents=True, exist_ok=True)
    failed = []
    for crossing in args.crossing:
        for bench in args.bench:
            if args.dry:
                folder = Path(args.work) / f"{bench}_{crossing}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "run.sp").write_text(netlist(bench, crossing))
                print(f"wrote {folder / 'run.sp'}", flush=True)
                continue
            print(f"running {bench} at {crossing}", flush=True)
            record = run(bench, crossing, args.work, args.keep_waves)
            report(record)
            with open(summary, "a") as handle:
                handle.write(json.dumps(record) + "\n")
            if not record["converged"]:
                failed.append(f"{bench} at {crossing}")

    # exit non-zero when any run stopped
    if failed:
        print(f"{len(failed)} runs stopped: {', '.join(failed)}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
