#!/usr/bin/env python3
"""Loop model against the transistor loop."""

import argparse
import importlib.util
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import measure, spice  # noqa: E402

F_OUT = 1.25e9
JUDGED = 16
HEADER = "reference_edge_s,phase_error_s"
LOOP_FIGURES = {"kvco_mhz_v": ("kvco", 1e6), "icp_up_ua": ("icp_up", 1e-6),
                "icp_dn_ua": ("icp_dn", 1e-6), "r1_kohm": ("r1", 1e3), "c1_pf": ("c1", 1e-12),
                "c2_pf": ("c2", 1e-12)}
LOOP_KEYS = ["band", "vctrl", "kvco", "icp_up", "icp_dn", "r1", "c1", "c2", "ref_delay"]

# The feedback path is timed on the fit's band deck held at the preset vctrl, from the end of
# its first settling to PATH_STOP_S. The fit's own band schedule leaves too few feedback edges
# in one band at ss.
PATH_STOP_S = 45e-9

# Candidate spans of the pump's small-signal gain, on a 1 ps grid up to the largest offset
# that fit.pump_charge applies
SPANS_S = np.arange(1, 501) * 1e-12


def load(name):
    """A module of model/ by file, under a name of its own."""
    spec = importlib.util.spec_from_file_location(f"model_{name}", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
pll_model = load("pll_model")


def agreement(model, transistor):
    """Largest difference of the model's phase errors from the transistors', in percent."""
    # agree_pct = 100 * max_k |e_model(k) - e_transistor(k)| / |e_transistor(0)|
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if transistor.ndim != 1 or len(transistor) == 0:
        raise ValueError("no transistor phase errors")
    if model.shape != transistor.shape:
        raise ValueError(f"{model.size} model phase errors against {transistor.size} "
                         "transistor ones")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("non-finite phase error")
    if transistor[0] == 0:
        raise ValueError("the transistors' first phase error is zero, so there is no step")
    return float(100 * np.max(np.abs(model - transistor)) / abs(transistor[0]))


def read_phase_errors(path):
    """Reference edge times and phase errors from the loop bench's phase_error.csv."""
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: the first line is not {HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, 2 expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line!r}") from None
    table = np.array(rows)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} phase errors, at least 2 needed")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: reference edges out of order")
    return table[:, 0], table[:, 1]


def read_loop_log(path):
    """Preset, oscillator gain, pump, filter and reference path from the loop bench's output."""
    text = Path(path).read_text()
    values = spice.figures(text)
    preset = re.search(r"^preset band (\d+), vctrl (\S+) V", text, re.M)
    reference = re.search(r"reference path (\S+) ps", text)
    missing = [name for name in LOOP_FIGURES if name not in values]
    if not preset:
        missing.append("preset band")
    if not reference:
        missing.append("reference path")
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    loop = {key: values[name] * scale for name, (key, scale) in LOOP_FIGURES.items()}
    loop.update(band=int(preset.group(1)), vctrl=float(preset.group(2)),
                ref_delay=float(reference.group(1)) * 1e-12)
    return loop


def lock_vctrl(time, vctrl, start, stop):
    """Mean control voltage between two times of the settled loop."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or not stop > start:
        raise ValueError(f"fewer than 2 control points between {start:.4g} and {stop:.4g} s")
    t, v = time[inside], vctrl[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def gain_span(table, icp_up, icp_dn, gain):
    """Offset span over which the model's pump gives its small-signal gain.

    The model's net charge at an offset x is icp x + (gain - icp) sign(x) min(|x|, span), with
    icp_up for a late feedback edge and icp_dn for an early one. The span is fitted by least
    squares to the charge table of fit.pump_charge, taken from its charge at zero offset.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 3:
        raise ValueError("the charge table needs at least 3 (offset, charge) rows")
    offset, charge = table[np.argsort(table[:, 0])].T
    extra = gain - 0.5 * (icp_up + icp_dn)
    if not extra > 0:
        raise ValueError(f"pump gain {gain:.4g} A is not above the pump current")
    charge = charge - np.interp(0.0, offset, charge)
    icp = np.where(offset > 0, icp_up, icp_dn)
    limited = np.minimum(np.abs(offset)[None, :], SPANS_S[:, None])
    model = icp * offset + extra * np.sign(offset) * limited
    return float(SPANS_S[np.argmin(np.sum((model - charge) ** 2, axis=1))])


def block_figures(inputs, band, vctrl, folder, log=print, charge=None, path=None):
    """Pump gain and span, detector overlap, vbp pole, feedback delay and vpark, from the short
    block decks of fit.py at the loop's preset band and control voltage.

    A pump charge table (fit.pump_charge) or a feedback path (feedback_path's figures) that the
    loop bench has already measured is used as given, so that no deck runs twice.
    """
    folder = Path(folder)

    # measure the pump charge against offset
    if charge is None:
        log(f"agreement: pump charge table at {vctrl:.4f} V")
        charge = fit.pump_charge(inputs, vctrl, folder)

    # find the vbp pole
    log("agreement: vbp pole")
    pole = fit.vbp_pole(inputs, vctrl, folder)

    # time the feedback path in the preset band alone
    if path is None:
        log(f"agreement: feedback path in band {band}")
        path = feedback_path(inputs, band, vctrl, folder / "path")
    return dict(charge_table=charge["table"], pump_gain=charge["pump_gain"],
                pfd_overlap_s=charge["pfd_overlap"], vbp_pole_hz=pole, **path)


def feedback_path(inputs, band, vctrl, folder):
    """Ring edge to feedback edge, vpark and the open-ring frequency, on the fit's band deck
    held at one control voltage."""
    vddl = inputs["vddl"]
    wait = fit.start_wait(inputs["temp"])[1]
    stop = PATH_STOP_S + wait
    body = fit.band_body(inputs, inputs["temp"], band, [(0.0, vctrl)], stop)
    fit.run(lambda gmin: fit.deck(f"* feedback path in band {band}", inputs,
                                  body.replace("{gmin}", gmin), parents=["clock.spice"]),
            folder, "path", "band.txt")
    data = measure.read_wrdata(Path(folder) / "band.txt")
    start = fit.START_S + wait + fit.FIRST_SETTLE_S
    time, diff = data["time"], data["v(xck.r0p)"] - data["v(xck.r0n)"]
    return dict(fb_delay_s=path_delay(data, start, stop, vddl),
                vpark=float(np.mean(data["v(vpark)"][time > start])),
                ring_freq=fit.segment_frequency(time, diff, start, stop))


def path_delay(data, start, stop, vddl):
    """Ring edge to feedback edge through div2, cml2cmos and div45, in one run.

    Each stage is timed back from the edges that it drives to the last input edge of either
    polarity before each, and the polarity with the shorter median delay is taken. This holds
    while every stage's delay is under half its input period (at most 394 ps against 800 ps at
    tt and ss). The fit tells the polarities apart by how the delay moves with frequency, which
    a run at one control voltage cannot do.
    """
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    time = time[inside]
    later = measure.crossings(time, data["v(fb)"][inside], vddl / 2, True)
    stages = [(data["v(xck.ck)"], vddl / 2), (data["v(xck.q2p)"] - data["v(xck.q2n)"], 0.0),
              (data["v(xck.r0p)"] - data["v(xck.r0n)"], 0.0)]
    total = 0.0
    for value, level in stages:
        candidates = []
        for rising in (True, False):
            edges = measure.crossings(time, value[inside], level, rising)
            delays = fit.preceding(later, edges)
            if len(delays) < 3:
                raise RuntimeError(f"{len(delays)} edges to time a stage of the feedback path, "
                                   "3 needed")
            candidates.append((float(np.median(delays)), edges))
        delay, later = min(candidates, key=lambda candidate: candidate[0])
        total += delay
    return total


def model_params(inputs, loop, blocks, lock):
    """Model parameters for the step from the loop bench's figures and the block decks.

    The ring runs at F_OUT at the open-ring preset with the bench's Kvco, so the model is made
    from the open ring alone and not fitted to the transistor loop's result. lock, the
    transistor loop's mean vctrl once settled, is kept beside it. The step holds the band, so
    every code gets the preset band's line.
    """
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop figures missing: {', '.join(missing)}")
    line = {"vctrl": list(fit.VCTRL_POINTS),
            "freq": [F_OUT + loop["kvco"] * (v - loop["vctrl"]) for v in fit.VCTRL_POINTS]}
    span = gain_span(blocks["charge_table"], loop["icp_up"], loop["icp_dn"], blocks["pump_gain"])
    params = {
        "corner": inputs["corner"],
        "temp": inputs["temp"],
        "vdd": inputs["vdd"],
        "vddl": inputs["vddl"],
        "bands": [line] * 8,
        "vbp_pole_hz": blocks["vbp_pole_hz"],
        "icp_up": loop["icp_up"],
        "icp_dn": loop["icp_dn"],
        "pump_gain": blocks["pump_gain"],
        "pump_gain_span_s": span,
        "r1": loop["r1"],
        "c1": loop["c1"],
        "c2": loop["c2"],
        "vpark": blocks["vpark"],
        "ref_delay_s": loop["ref_delay"],
        "fb_delay_s": blocks["fb_delay_s"],
        "pfd_overlap_s": blocks["pfd_overlap_s"],
        "lock_vctrl": lock,
    }
    pll_model.check(params, pll_model.STEP_REQUIRED)
    return params


def loop_agreement(corner, loop, errors, lock, folder, step_s=None, log=print, charge=None,
                   path=None):
    """Agreement in percent, the model's phase errors and its parameters, for a loop run.

    loop holds the bench's figures in SI units (LOOP_KEYS), errors its phase error at every
    reference edge and lock its mean vctrl once settled. The model's step is the transistors'
    first phase error unless step_s is given. charge and path are block figures that the loop
    bench has already measured (block_figures).
    """
    started = time.monotonic()
    folder = Path(folder).resolve()
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or errors[0] == 0:
        raise ValueError("the transistor run needs a nonzero first phase error and one more")
    inputs = fit.corner_inputs(corner)
    blocks = block_figures(inputs, loop["band"], loop["vctrl"], folder / "blocks", log,
                           charge, path)
    params = model_params(inputs, loop, blocks, lock)
    step = errors[0] if step_s is None else step_s
    log(f"agreement: model step of {step * 1e12:.1f} ps for {len(errors)} cycles")
    model = pll_model.step_response(params, loop["band"], loop["vctrl"], step, len(errors),
                                    folder / "step")
    pct = agreement(model, errors)

    # write the parameters and both responses
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    np.savetxt(folder / "agreement.csv", np.column_stack([errors, model]), delimiter=",",
               header="transistor_error_s,model_error_s", comments="")
    loop_agreement.blocks = blocks
    loop_agreement.seconds = time.monotonic() - started
    return pct, model, params


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a finished loop bench run")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default="build/work/agree")
    parser.add_argument("--step-ps", type=float, help="model step, if not the first error")
    args = parser.parse_args()
    spice.require(args.corner)
    run = Path(args.run)

    # read the transistor run
    loop = read_loop_log(run / "command.log")
    edges, errors = read_phase_errors(run / "phase_error.csv")
    if len(edges) < JUDGED + 1:
        raise ValueError(f"{len(edges)} reference edges, {JUDGED + 1} needed for the lock window")
    data = measure.read_wrdata(run / "loop.txt")
    lock = lock_vctrl(data["time"], data["v(xpll.vctrl)"], edges[-JUDGED - 1], edges[-1])
    print(f"transistor run: band {loop['band']}, preset {loop['vctrl']:.4f} V, "
          f"settled at {lock:.4f} V, first error {errors[0] * 1e12:.1f} ps", flush=True)

    step = None if args.step_ps is None else args.step_ps * 1e-12
    pct, model, params = loop_agreement(args.corner, loop, errors, lock, Path(args.work), step,
                                        log=lambda text: print(text, flush=True))

    # report the block figures and both responses
    blocks = loop_agreement.blocks
    worst = int(np.argmax(np.abs(model - errors)))
    print(f"ring_ghz = {blocks['ring_freq'] / 1e9:.5f}")
    print(f"pump_gain_ua = {params['pump_gain'] * 1e6:.2f}")
    print(f"pump_span_ps = {params['pump_gain_span_s'] * 1e12:.0f}")
    print(f"pfd_overlap_ps = {params['pfd_overlap_s'] * 1e12:.1f}")
    print(f"vbp_pole_mhz = {params['vbp_pole_hz'] / 1e6:.1f}")
    print(f"fb_delay_ps = {params['fb_delay_s'] * 1e12:.1f}")
    print(f"lock_vctrl_v = {lock:.4f}")
    print(f"vctrl_offset_mv = {(lock - loop['vctrl']) * 1e3:.2f}")
    print("cycle  transistor_ps  model_ps")
    for index, (measured, modelled) in enumerate(zip(errors, model)):
        print(f"{index:5d}  {measured * 1e12:13.1f}  {modelled * 1e12:8.1f}")
    print(f"agree_worst_cycle = {worst}")
    print(f"agree_seconds = {loop_agreement.seconds:.0f}")
    print(f"agree_pct = {pct:.1f}", flush=True)


if __name__ == "__main__":
    main()
