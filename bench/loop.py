#!/usr/bin/env python3
"""Closed loop on transistors."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import measure, spice  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
STEP_S = 0.5e-9
CYCLES = 36
JUDGED = 16
EARLIEST_FB_S = 0.9e-9
PROBE_S = 12e-9
MAX_STEP = "8p"

TOP = """
* supplies
Vdd vdda 0 {{vdd}}
Vddl vddl 0 {{vddl}}

* reference through 50 ohm and its pad
Vref src 0 pulse(0 {{vddl}} {delay} 150p 150p 3.85n 8n)
Rref src ref 50
Cpad ref 0 0.3p

* preset band, pump released, mode 1
Vb0 band0 0 {b0}
Vb1 band1 0 {b1}
Vb2 band2 0 {b2}
Vpark park 0 0
Vdiv5 div5 0 {{vddl}}
Vsettle settle 0 0

XPLL ref band0 band1 band2 park div5 settle
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 late vdda vddl 0 pll

* lane samplers
{samplers}

* start-up kick along the ring, the fundamental
{kicks}

* preset control voltage and a quiet detector
.ic v(xpll.vctrl)={vctrl} v(xpll.xf.mid)={vctrl} v(xpll.up)=0 v(xpll.dn)=0 {extra_ic}
"""

# A second receiver on its own source measures the reference path's delay in the probe
PROBE_EXTRA = """
Vref2 src2 0 pulse(0 {vddl} 1n 150p 150p 3.85n 8n)
Rref2 src2 ref2 50
Cpad2 ref2 0 0.3p
XRB2 ref2 ref2o vddl 0 refbuf
Cref2 ref2o 0 10f
"""

# Initial divider states tried in turn until the first feedback edge comes late enough
START_STATES = ["", "v(xpll.fb)={vddl}", "v(xpll.fb)=0"]


def corner_inputs(corner):
    """Model header, cell netlist and supply values, from sign-off or from the kit runner."""
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vddl = float(os.environ["SIGNOFF_VDDL"])
    else:
        header = spice.header(corner)
        stdcells = (spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
                    / "sg13g2_stdcell.spice")
        seen = set()
        cells = f".include {stdcells}\n" + "".join(
            spice.inline(cell, seen) for cell in spice.leaf_cells())
        vddl = spice.corners()[corner]["params"]["vddl"]
    return header, cells, vddl


def top_level(delay, band, vctrl, extra_ic=""):
    samplers = "\n".join(f"Cs{k} ph{k} 0 50f" for k in range(measure.PHASES))
    kicks = "\n".join(
        f"Ik{k} xpll.xck.r{k}n xpll.xck.r{k}p pwl(0 0 50p {0.4e-3 * np.sin(np.pi * (k + 0.5) / 8):.4g}"
        f" 250p {0.4e-3 * np.sin(np.pi * (k + 0.5) / 8):.4g} 300p 0)" for k in range(8))
    bits = {f"b{i}": f"{{vddl*{(band >> i) & 1}}}" for i in range(3)}
    return TOP.format(delay=f"{delay:.6g}", samplers=samplers, kicks=kicks, vctrl=f"{vctrl:.5f}",
                      extra_ic=extra_ic, **bits)


def deck(title, header, cells, body, control):
    parents = spice.inline(ROOT / "ip" / "pll.spice")
    return "\n".join([title, header, cells, parents, body, control, ".end"]) + "\n"


def preset(header, cells, folder):
    """Band and control voltage for 1.25 GHz, found open loop by the spacing bench's search."""
    text = (ROOT / "bench" / "spacing.spice").read_text()
    title, _, body = text.partition("\n")
    body = spice.inline(ROOT / "bench" / "spacing.spice", text=body)
    body = body.replace("tran 5p 24n\n", "").replace("wrdata phases.txt", "* wrdata phases.txt")
    output = spice.run("\n".join(["* loop preset", header, cells, body]), folder, "preset")
    band = re.search(r"^band\s*=\s*(\S+)", output, re.M)
    vctrl = re.search(r"^vctrl_trim\s*=\s*(\S+)", output, re.M)
    if not band or not vctrl:
        raise RuntimeError("the preset search printed no band or control voltage")
    return int(round(float(band.group(1)))), float(vctrl.group(1))


def probe(header, cells, vddl, band, vctrl, folder):
    """First feedback edge with the reference held off, and the reference path's delay."""
    for index, state in enumerate(START_STATES):
        extra = state.format(vddl=vddl)
        body = top_level(40e-9, band, vctrl, extra) + PROBE_EXTRA
        control = f""".option klu rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpll.fb) v(src2) v(ref2o)
tran 10p {PROBE_S:.3g}
wrdata probe.txt v(xpll.fb) v(src2) v(ref2o)
.endc"""
        name = f"probe{index}"
        spice.run(deck("* loop probe", header, cells, body, control), folder, name)
        data = measure.read_wrdata(folder / "probe.txt")
        fb = measure.crossings(data["time"], data["v(xpll.fb)"], vddl / 2)
        if len(fb) == 0:
            raise RuntimeError("no feedback edge in the probe run")
        source = measure.crossings(data["time"], data["v(src2)"], vddl / 2)
        received = measure.crossings(data["time"], data["v(ref2o)"], vddl / 2)
        if len(source) == 0 or len(received) == 0:
            raise RuntimeError("no reference edge in the probe run")
        if fb[0] >= EARLIEST_FB_S:
            return fb[0], received[0] - source[0], extra
        print(f"first feedback edge at {fb[0] * 1e9:.3f} ns is too early; trying another start",
              flush=True)
    raise RuntimeError("no start state gives a late enough first feedback edge")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/work/loop"))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, vddl = corner_inputs(args.corner)

    print("searching the preset band and control voltage", flush=True)
    band, vctrl = preset(header, cells, folder)
    print(f"preset band {band}, vctrl {vctrl:.4f} V", flush=True)

    print("probing the first feedback edge", flush=True)
    first_fb, ref_delay, extra = probe(header, cells, vddl, band, vctrl, folder)
    delay = first_fb - STEP_S - ref_delay - 0.075e-9
    print(f"first feedback edge {first_fb * 1e9:.3f} ns, reference path {ref_delay * 1e12:.1f} ps",
          flush=True)

    # the netlist names every npn13G2, whose collector-emitter voltages are kept as maxima
    parents = spice.inline(ROOT / "ip" / "pll.spice")
    body = top_level(delay, band, vctrl, extra)
    pairs = measure.npn_terminals("\n".join([cells, parents, body]))
    nodes = sorted({node for _, c, e in pairs for node in (c, e) if node != "0"})
    stop = delay + args.cycles * T_REF + 1e-9
    lines = [".option klu rshunt=1e9", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames",
             "save v(xpll.refc) v(xpll.fb) v(ph0) v(late) v(xpll.vctrl) i(vdd) i(vddl) "
             + " ".join(f"v({node})" for node in nodes),
             f"tran 2p {stop:.6g} 0 {MAX_STEP}"]
    for index, (_, collector, emitter) in enumerate(pairs):
        emitter_v = "0" if emitter == "0" else f"v({emitter})"
        lines.append(f"let vce{index} = vecmax(v({collector}) - {emitter_v})")
        lines.append(f'echo "vce{index} = $&vce{index}"')
    lines += ["wrdata loop.txt v(xpll.refc) v(xpll.fb) v(ph0) v(late) v(xpll.vctrl) "
              "i(vdd) i(vddl)", ".endc"]
    print(f"running the closed loop for {stop * 1e9:.0f} ns with {len(pairs)} npn13G2",
          flush=True)
    output = spice.run(deck("* closed loop", header, cells, body, "\n".join(lines)), folder, "loop")

    # phase error at the detector
    data = measure.read_wrdata(folder / "loop.txt")
    time = data["time"]
    ref = measure.crossings(time, data["v(xpll.refc)"], vddl / 2)
    fb = measure.crossings(time, data["v(xpll.fb)"], vddl / 2)
    errors = measure.phase_errors(ref, fb)
    window = (ref[-JUDGED - 1], ref[-1])
    np.savetxt(folder / "phase_error.csv",
               np.column_stack([ref[:len(errors)], errors]), delimiter=",",
               header="reference_edge_s,phase_error_s", comments="")
    print(f"init_err_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_err_ps = {measure.lock_error(errors, JUDGED) * 1e12:.2f}")

    # output clock in the judged window
    edges = measure.crossings(time, data["v(ph0)"], vddl / 2)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    print(f"spur_dbc = {measure.spur_dbc(edges, F_REF):.2f}")
    print(f"pj_pp_ps = {measure.period_jitter_pp(edges) * 1e12:.2f}")
    print(f"freq_ghz = {1 / np.mean(measure.periods(edges)) / 1e9:.5f}")

    # supplies
    volts = [float(os.environ.get("SIGNOFF_VDD", spice.corners()[args.corner]["vdd"])), vddl]
    power = measure.average_power(time, [data["i(vdd)"], data["i(vddl)"]], volts, *window)
    print(f"power_mw = {power * 1e3:.3f}")

    # reference cycles in which the lock checker raised late while settled
    late_cycles = 0
    for start, end in zip(ref[-JUDGED - 1:-1], ref[-JUDGED:]):
        inside = (time >= start) & (time < end)
        if data["v(late)"][inside].max() > vddl / 2:
            late_cycles += 1
    print(f"late_count = {late_cycles}")

    # collector-emitter voltages
    values = {int(k): float(v) for k, v in re.findall(r"^vce(\d+)\s*=\s*(\S+)", output, re.M)}
    if sorted(values) != list(range(len(pairs))):
        raise RuntimeError(f"{len(pairs) - len(values)} npn13G2 voltages missing from the run")
    worst = max(values, key=values.get)
    print(f"vce_max_v = {values[worst]:.4f}")
    print(f"vce_worst_device = {worst}")
    print(f"worst npn13G2: {pairs[worst][0]}", flush=True)


if __name__ == "__main__":
    main()
