#!/usr/bin/env python3
"""Loop model bench."""

import argparse
import importlib.util
import json
import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import spice  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
TARGET_COUNT = 64
COMMITTED = ROOT / "model" / "params_tt.json"


def load(name):
    """A module of model/ by file, or None while it is missing."""
    path = ROOT / "model" / f"{name}.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location(f"model_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
equations = load("loop")


def parked_frequency(band, vpark):
    """Band frequency at the park voltage, from the quadratic through the band's points."""
    return float(np.polyval(np.polyfit(band["vctrl"], band["freq"], 2), vpark))


def search(bands, vpark, f_out):
    """Band that the logic's search picks from the parked frequencies.

    Successive approximation from band 4, keeping the highest (slowest) code that still counts
    64 or more, then the bracketing band whose count is nearer 64. Band 0 is counted again.
    """
    counts = [0] * len(bands)

    def count(code):
        return int(np.floor(TARGET_COUNT * parked_frequency(bands[code], vpark) / f_out))

    code, band = 0, 4
    for next_bit in (2, 1, 0):
        counts[band] = count(band)
        code = band if counts[band] >= TARGET_COUNT else code
        band = code | next_bit
    if code == 0:
        counts[code] = count(code)
    if code == len(bands) - 1 or counts[code] < TARGET_COUNT:
        return code
    above = counts[code] - TARGET_COUNT
    below = TARGET_COUNT - counts[code + 1]
    return code + 1 if below < above else code


def loop_figures(params, details):
    """Unity gain and phase margin of every band and mode that can lock."""
    curve = details["icp_curve"]
    points = sorted(curve)
    reference = float(np.interp(details["vlock"], points, [curve[p] for p in points]))
    rows = []
    for mode, (f_out, divide) in fit.MODES.items():
        for code, band in enumerate(params["bands"]):
            vctrl = fit.lock_voltage(band, f_out)
            if vctrl is None:
                continue
            kvco = fit.gain_at(band, vctrl)
            if not kvco > 0:
                raise RuntimeError(f"band {code} has no positive gain at {vctrl:.3f} V")
            icp = params["pump_gain"] * float(np.interp(vctrl, points,
                                                        [curve[p] for p in points])) / reference
            design = equations.Loop(icp=icp, r1=params["r1"], c1=params["c1"], c2=params["c2"],
                                    kvco=kvco, n=divide, sampling_delay=0.5 * T_REF,
                                    vbp_pole=params["vbp_pole_hz"])
            rows.append(dict(mode=mode, band=code, vctrl=vctrl, kvco=kvco, icp=icp,
                             ugb=design.unity_gain(), pm=design.phase_margin()))
    if not rows:
        raise RuntimeError("no band can lock in either mode")
    for mode in fit.MODES:
        if not any(row["mode"] == mode for row in rows):
            raise RuntimeError(f"no band can lock in mode {mode}")
    return rows


def band_hold(tables):
    """Whether a band chosen at each temperature end still reaches the target at the other."""
    ends = sorted(tables)
    cases = []
    for mode, (f_out, _) in fit.MODES.items():
        for chosen, other in [(ends[0], ends[-1]), (ends[-1], ends[0])]:
            band = search(tables[chosen]["bands"], tables[chosen]["vpark"], f_out)
            vctrl = fit.lock_voltage(tables[other]["bands"][band], f_out)
            cases.append(dict(mode=mode, chosen=chosen, other=other, band=band, vctrl=vctrl))
    return cases


def committed_difference(params, path):
    """Relative difference of every fitted number from the committed file's, by name."""
    committed = json.loads(Path(path).read_text())
    differences = {}

    def compare(name, fitted, stored):
        if isinstance(fitted, dict):
            for key, value in fitted.items():
                compare(f"{name}.{key}" if name else key, value,
                        stored.get(key) if isinstance(stored, dict) else None)
        elif isinstance(fitted, list):
            if not isinstance(stored, list) or len(stored) != len(fitted):
                raise ValueError(f"{name} has {len(fitted)} entries in the fit and "
                                 f"{len(stored) if isinstance(stored, list) else 'none'} "
                                 "in the committed file")
            for index, (value, other) in enumerate(zip(fitted, stored)):
                compare(f"{name}[{index}]", value, other)
        elif isinstance(fitted, (int, float)):
            if not isinstance(stored, (int, float)):
                raise ValueError(f"{name} is missing from the committed file")
            scale = max(abs(fitted), abs(stored))
            differences[name] = abs(fitted - stored) / scale if scale else 0.0

    compare("", params, committed)
    return differences


def bounded(function, no_lock):
    """A lock or relock time, or for a run that ended without lock the time that it covered.

    That bound is a lower limit of the lock time and lies past its row's limit, so a loop that
    never locks misses the row instead of leaving it unread.
    """
    def measure(*arguments):
        try:
            return function(*arguments)
        except no_lock as error:
            print(f"  {error}; printed as at least {error.bound_us:.3f} us", flush=True)
            return error.bound_us
    return measure


def lock_times(pll_model, params, mode, folder):
    """Cold lock and relock times in us of one mode, both from its relock run."""
    relock = bounded(pll_model.relock_us, pll_model.NoLock)(params, mode, folder)
    cold = bounded(pll_model.cold_lock_before_change_us, pll_model.NoLock)(
        params, pll_model.relock_us.results)
    return cold, relock


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/work/model"))
    parser.add_argument("--save", help="write the fitted parameters to this JSON file")
    parser.add_argument("--loop-only", action="store_true",
                        help="fit at the corner's own temperature and stop after the loop "
                             "figures, for a quick check of a filter or pump change")
    parser.add_argument("--band-hold", action="store_true",
                        help="also fit the band tables at both temperature ends and check that "
                             "a band chosen at one end holds lock at the other")
    args = parser.parse_args()
    spice.require(args.corner)
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    timing = {}

    def part(name, function, *arguments):
        """Run one part, noting its time and any failure."""
        start = time.monotonic()
        try:
            return function(*arguments)
        except Exception as error:
            failures.append(f"{name}: {error}")
            print(f"{name} failed: {error}", flush=True)
            traceback.print_exc()
            return None
        finally:
            timing[name] = time.monotonic() - start

    # fit the blocks at this corner and at both temperature ends
    print(f"fitting the blocks at {args.corner}", flush=True)
    inputs = fit.corner_inputs(args.corner)
    fitted = part("fit", fit.fit, inputs, folder / "fit", not args.loop_only, args.band_hold)
    if fitted is None:
        print("the fit failed; nothing else can run", flush=True)
        sys.exit(1)
    params, details = fitted
    for name, seconds in details["timing"].items():
        print(f"  {name}: {seconds:.0f} s", flush=True)
    if "bias_wait_s" not in params and not args.loop_only:
        reason = details["bias_wait_error"] or "model/startup.py is missing"
        failures.append(f"bias wait not fitted: {reason}")
        print(f"no bias wait: {reason}", flush=True)

    # fitted parameters
    print(f"vpark_v = {params['vpark']:.4f}")
    print(f"icp_up_ua = {params['icp_up'] * 1e6:.3f}")
    print(f"icp_dn_ua = {params['icp_dn'] * 1e6:.3f}")
    print(f"pump_gain_ua = {params['pump_gain'] * 1e6:.3f}")
    print(f"r1_kohm = {params['r1'] / 1e3:.4f}")
    print(f"c1_pf = {params['c1'] * 1e12:.3f}")
    print(f"c2_pf = {params['c2'] * 1e12:.4f}")
    print(f"vbp_pole_mhz = {params['vbp_pole_hz'] / 1e6:.1f}")
    print(f"ref_delay_ps = {params['ref_delay_s'] * 1e12:.1f}")
    print(f"fb_delay_ps = {params['fb_delay_s'] * 1e12:.1f}")
    print(f"pfd_overlap_ps = {params['pfd_overlap_s'] * 1e12:.1f}")
    print(f"pump_gain_span_ps = {params['pump_gain_span_s'] * 1e12:.1f}")
    print(f"lock_window_ns = {params['lock_window_s'] * 1e9:.3f}")
    print(f"park_kohm = {params['park_ohm'] / 1e3:.3f}")
    if "bias_wait_s" in params:
        print(f"bias_wait_us = {params['bias_wait_s'] * 1e6:.3f}")
    print("net pump charge per cycle against the offset at the detector:")
    for offset, charge in details["charge_table"]:
        print(f"  {offset * 1e12:8.1f} ps  {charge * 1e15:9.3f} fC")
    for temp, table in sorted(details["tables"].items()):
        print(f"band table at {temp:g} C, vpark {table['vpark']:.4f} V "
              "(GHz at " + ", ".join(f"{v:g}" for v in fit.VCTRL_POINTS) + " V):")
        for code, band in enumerate(table["bands"]):
            print(f"  band {code}: " + "  ".join(f"{f / 1e9:.4f}" for f in band["freq"]))
        drifts = [abs(d) for row in table["drift"] for d in row if d is not None]
        print(f"  largest drift inside a reading: {max(drifts) * 100:.2f}%")
    print(f"fmin_ghz = {min(b['freq'][0] for b in params['bands']) / 1e9:.4f}")
    print(f"fmax_ghz = {max(b['freq'][-1] for b in params['bands']) / 1e9:.4f}", flush=True)

    # committed typical parameters against this fit
    # make params replaces the committed file, so there a stale file is reported, not failed.
    differences = None
    if args.corner == "tt" and args.save:
        try:
            differences = committed_difference(params, COMMITTED)
        except ValueError as error:
            print(f"committed parameters not comparable: {error}", flush=True)
    elif args.corner == "tt":
        differences = part("committed parameters", committed_difference, params, COMMITTED)
    if differences:
        name, value = max(differences.items(), key=lambda item: item[1])
        print(f"largest difference from {COMMITTED.relative_to(ROOT)}: {name}", flush=True)
        print(f"params_diff_pct = {value * 100:.3f}", flush=True)

    if args.save:
        saved = dict(params, made_by="model/fit.py",
                     command=" ".join(["build/venv/bin/python", "bench/model.py"] + sys.argv[1:]))
        Path(args.save).write_text(json.dumps(saved, indent=1) + "\n")
        print(f"wrote {args.save}", flush=True)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # unity gain and margin over the bands and modes that can lock
    rows = part("loop figures", loop_figures, params, details)
    if rows:
        for row in rows:
            print(f"  mode {row['mode']} band {row['band']}: vctrl {row['vctrl']:.3f} V, "
                  f"kvco {row['kvco'] / 1e6:.0f} MHz/V, icp {row['icp'] * 1e6:.1f} uA, "
                  f"ugb {row['ugb'] / 1e6:.2f} MHz, pm {row['pm']:.1f} deg")
        low = min(rows, key=lambda r: r["ugb"])
        high = max(rows, key=lambda r: r["ugb"])
        margin = min(rows, key=lambda r: r["pm"])
        print(f"ugb_min_mhz = {low['ugb'] / 1e6:.3f}")
        print(f"ugb_min: mode {low['mode']} band {low['band']}")
        print(f"ugb_max_mhz = {high['ugb'] / 1e6:.3f}")
        print(f"ugb_max: mode {high['mode']} band {high['band']}")
        print(f"pm_min_deg = {margin['pm']:.2f}")
        print(f"pm_min: mode {margin['mode']} band {margin['band']}", flush=True)

    if args.loop_only:
        print("stopping after the loop figures (--loop-only)", flush=True)
        sys.exit(1 if failures else 0)

    # band chosen at one temperature end, held at the other
    # The two extra band tables take longer than the rest of the bench, so they run only on
    # request (make band-hold).
    cases = part("band hold", band_hold, details["tables"]) if args.band_hold else None
    if not args.band_hold:
        print("band hold not run; make band-hold runs it", flush=True)
    if cases:
        for case in cases:
            where = ("outside the window" if case["vctrl"] is None
                     else f"locks at {case['vctrl']:.3f} V")
            print(f"  mode {case['mode']}: band {case['band']} chosen at {case['chosen']:g} C "
                  f"{where} at {case['other']:g} C")
        print(f"band_hold = {int(all(case['vctrl'] is not None for case in cases))}", flush=True)

    # model runs and the noise estimate, one after another
    pll_model = load("pll_model")
    noise = load("noise")
    jobs = {}
    with ThreadPoolExecutor(max_workers=1) as pool:
        if noise is None or not hasattr(noise, "estimate"):
            failures.append("model/noise.py has no estimate")
            print("no noise estimate: model/noise.py has no estimate()", flush=True)
        elif rows:
            band = search(params["bands"], params["vpark"], fit.MODES[1][0])
            row = next((r for r in rows if r["mode"] == 1 and r["band"] == band), None)
            if row is None:
                failures.append(f"the search picks band {band}, which cannot lock in mode 1")
            else:
                print(f"starting the noise estimate in band {band} at {row['vctrl']:.3f} V",
                      flush=True)
                loop = equations.Loop(icp=row["icp"], r1=params["r1"], c1=params["c1"],
                                      c2=params["c2"], kvco=row["kvco"], n=fit.MODES[1][1],
                                      sampling_delay=0.5 * T_REF,
                                      vbp_pole=params["vbp_pole_hz"])
                jobs["noise"] = pool.submit(part, "noise", noise.estimate, inputs["header"],
                                            inputs["cells"], params, loop, band, row["vctrl"],
                                            folder / "noise")
        if pll_model is None:
            failures.append("model/pll_model.py is missing")
        elif "bias_wait_s" not in params:
            print("lock_us and relock_us need bias_wait_s; not run", flush=True)
        else:
            for mode in fit.MODES:
                name = f"relock mode {mode}"
                print(f"starting {name} in the model, its cold lock read before the change",
                      flush=True)
                jobs[mode] = pool.submit(part, name, lock_times, pll_model, params, mode,
                                         folder / "model")

    # cold lock and relock
    times = {mode: jobs[mode].result() for mode in fit.MODES if mode in jobs}
    for index, kind in enumerate(("cold", "relock")):
        values = [times[mode][index] if times.get(mode) else None for mode in fit.MODES]
        for mode, value in zip(fit.MODES, values):
            if value is not None:
                print(f"  {kind} mode {mode}: {value:.3f} us", flush=True)
        if times and None not in values:
            print(f"{'lock_us' if kind == 'cold' else 'relock_us'} = {max(values):.3f}",
                  flush=True)

    # random jitter estimate, from sensitivities and .noise at bias points
    result = jobs["noise"].result() if "noise" in jobs else None
    if result is not None:
        print(f"rj_ps = {result['rj_ps']:.3f}")
        for source in noise.SOURCES:
            value = result[f"rj_{source}_ps"]
            print(f"rj_{source}_ps = {value:.3f}")
            print(f"rj_{source}_share = {(value / result['rj_ps']) ** 2:.3f}")
        print(f"free_ring_l1mhz_dbc = {result['free_ring_l1mhz_dbc']:.2f}", flush=True)

    for name, seconds in timing.items():
        print(f"time of {name}: {seconds:.0f} s", flush=True)
    if failures:
        print("failures:", flush=True)
        for failure in failures:
            print(f"  {failure}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
