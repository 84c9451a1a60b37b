#!/usr/bin/env python3
"""Loop model fit to the block benches."""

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

F_REF = 125e6
T_REF = 1 / F_REF
BANDS = 8
VCTRL_POINTS = (0.7, 1.2, 1.7)
TEMPERATURE_ENDS = (-40.0, 125.0)
MODES = {1: (1.25e9, 10), 0: (1.0e9, 8)}

# The operating point of decks that hold the bias block fails now and then, and which runs fail
# moves with gmin, so a failed run is tried again at the next value (as in the loop bench).
GMIN = ["1e-12", "1e-10", "3e-11", "3e-10"]
OP_FAILURE = r"timestep too small|stepping failed|solution failed|singular matrix"
FAILED_RUN = (r"simulation\(s\) aborted|Simulation interrupted|timestep too small|"
              r"incomplete or empty netlist|no such vector")

# band table timing
# Every band runs in one transient after one ramp and wait, its code stepped and vctrl taken
# through the window for each band. A control step waits for the vbp loop (about 100 MHz at
# ss), which takes 6 ns to come within 0.5%. The period still moves 0.5% 6 ns after a band
# switch at ff, and every switch but the first also steps vctrl back by 1 V, so a band switch
# waits 10 ns.
# The schedule is kept 3 ps off the 10 ps print grid.
START_S = 11.003e-9
FIRST_SETTLE_S = 2e-9
CONTROL_SETTLE_S = 6e-9
BAND_SETTLE_S = 10e-9
CONTROL_EDGE_S = 300e-12

# time step
# The fastest reading is band 0 at 1.7 V at ff and -40 C, 2.57 GHz, and every reading needs 50
# time steps a cycle.
MAX_STEP = "7.5p"
MIN_STEPS = 50

# reading length
# Each reading holds four periods of the slowest frequency that its band can reach at its
# control point at the corner. The floor is band 7 at 0.7 V, about 10% below the band tables
# of the clean-clone CI run (ss and 125 C 0.468 GHz, tt and 27 C 0.625 GHz, ff and -40 C
# 0.817 GHz). Any other temperature reads against the ss floor. The ratios of the other bands
# and control points to it come from the tt table, each 10% low.
FLOOR_HZ = 0.45e9
CORNER_FLOORS_HZ = {("ss", 125.0): 0.45e9, ("tt", 27.0): 0.56e9, ("ff", -40.0): 0.73e9}
BAND_RATIOS = (2.04, 1.78, 1.56, 1.37, 1.22, 1.09, 1.0, 1.0)
CONTROL_RATIOS = (1.0, 1.1, 1.33)
READ_PERIODS = 4
MEASURE_MIN_S = 2.6e-9
MIN_CROSSINGS = 5

# cold start
# Below 0 C the ring's rails ramp from zero in 20 ns behind a settled bias, and the schedule
# starts 40 ns later, as in the ring bench. A 2 ns ramp collapsed the time step in cml2cmos at
# ff and -40 C, and the coupling nodes of cml2cmos and phbuf take about 30 ns to settle.
WARM_RAMP_S = 2e-9
COLD_RAMP_S = 20e-9
COLD_WAIT_S = 40e-9

# A reading whose two halves differ by more than this is reported as not settled.
DRIFT_LIMIT = 0.005

# pump offsets at the detector inputs, one cycle each
# A second cycle at the same offset moved the charge by 0.7% at most in the clean-clone CI
# run, so each offset is read in its first cycle.
OFFSETS_PS = (0, 10, -10, 20, -20, 100, -100, 500, -500)
WARMUP_CYCLES = 3
GAIN_SPAN_PS = 20
SPAN_MIN_OFFSET_PS = 300

# supplies, bias, rails and bypass, shared by the band decks
BAND_START = """
* bias on its own supply
Vddb vddb 0 {{vdd}}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vddb 0 bias

* ring rails
* Below 0 C the rails ramp from zero behind a settled bias, because the operating point of the
* powered clock fails at -40 C. Above it they start at the full supply.
Bdd vdda 0 v = temper < 0 ? vdd*min(time/{ramp:.6g}, 1) : vdd
Bddl vddl 0 v = temper < 0 ? vddl*min(time/{ramp:.6g}, 1) : vddl

* filter bypass until 8 ns after the wait, as in the bias wait
Vfast fastl 0 dc 0 pwl(0 {{vddl}} {bypass_end:.6g} {{vddl}} {bypass_off:.6g} 0)
XLF fastl fast fastb vdda vddl 0 lvlshift
"""

BAND_SHIFTERS = """XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift
"""

# divider offset and start kick, then the run, after the solver's option line
BAND_KICK = """
* divider latch offset, so that div2 starts resolved
Ioffm 0 xck.xd2.mp 2u
Ioffs 0 xck.q2p 2u

* start kick along the ring 9 ns after the wait, the fundamental
{kicks}

"""

BAND_CONTROL = """.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xck.r0p) v(xck.r0n) v(xck.q2p) v(xck.q2n) v(xck.ck) v(fb) v(vpark)
tran 10p {stop:.6g} 0 {step}
wrdata band.txt v(xck.r0p) v(xck.r0n) v(xck.q2p) v(xck.q2n) v(xck.ck) v(fb) v(vpark)
.endc
"""

BAND_TABLE = BAND_START + """
* control voltage stepped through the window, band code stepped between sweeps
Vc vctrl 0 pwl({control})
Vb0 band0 0 pwl({bit0})
Vb1 band1 0 pwl({bit1})
Vb2 band2 0 pwl({bit2})
""" + BAND_SHIFTERS + """
* oscillator in mode 1, phase buffer front ends only
Vdiv5 div5 0 dc 0 pwl(0 0 {ramp:.6g} {{vddl}})
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf div5 fb vdda vddl 0 oscillator
""" + BAND_KICK + ".option klu rshunt=1e9 gmin={{gmin}}\n" + BAND_CONTROL

# A deck of one band held at one control schedule on the whole clock, as model/agree.py
# times the feedback path with it.
HELD_STEP = "16p"

BAND_HELD = BAND_START + """
* control voltage stepped through the window, band code held
Vc vctrl 0 pwl({control})
Vb0 band0 0 dc {bit0}
Vb1 band1 0 dc {bit1}
Vb2 band2 0 dc {bit2}
""" + BAND_SHIFTERS + """
* clock as in the loop, mode 1, each phase into a 50 fF sampler
Vdiv5 div5 0 dc 0 pwl(0 0 {ramp:.6g} {{vddl}})
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf div5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb vdda vddl 0 clock
{samplers}
""" + BAND_KICK + ".option rshunt=1e9 gmin={{gmin}}\n" + BAND_CONTROL

PUMP_STATIC = """
* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* pump held at each control voltage, each switch driven in turn
Vup up 0 0
Vdn dn 0 0
Vpk park 0 0
XLU up upo upob vdda vddl 0 lvlshift
XLD dn dno dnob vdda vddl 0 lvlshift
XLP park pk pkb vdda vddl 0 lvlshift
XCP upo upob dno dnob pk ib_cp vpark vctrl vdda 0 cp
Vc vctrl 0 {vlock:.5f}

* filter alone, driven by a test current
Iz 0 z dc 0 ac 1
XF z 0 lpf

.option klu rshunt=1e9 gmin={{gmin}}
.control
set num_threads=1

* park voltage
op
echo "vpark = $&v(vpark)"

* park resistance, vctrl stepped 50 mV either side of vpark with park on
let vlow = v(vpark) - 0.05
let vhigh = v(vpark) + 0.05
alter Vpk dc = {vddl}
dc Vc $&vlow $&vhigh 0.1
let rpark = 0.1 / (i(vc)[0] - i(vc)[1])
echo "park_ohm = $&rpark"
alter Vpk dc = 0

* each switch off and on, at the window points and the lock voltage
foreach point {points}
  alter Vc dc = $point
  dc Vup 0 {vddl} {vddl}
  let icp = i(vc)[1] - i(vc)[0]
  echo "icp_up $point = $&icp"
  dc Vdn 0 {vddl} {vddl}
  let icp = i(vc)[0] - i(vc)[1]
  echo "icp_dn $point = $&icp"
end

* filter admittance, well below the zero and well above it
ac lin 1 1k 1k
let y = 1/v(z)
let yr_low = real(y)
let yi_low = imag(y)
echo "y_low = $&yr_low $&yi_low"
ac lin 1 200meg 200meg
let y = 1/v(z)
let yr_high = real(y)
let yi_high = imag(y)
echo "y_high = $&yr_high $&yi_high"
.endc
"""

PUMP_CHARGE = """
* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* reference and feedback through 50 ohm and a pad, each into a refbuf
Vref ref_src 0 pwl({ref})
Vfb fb_src 0 pwl({fb})
Rref ref_src ref_pad 50
Rfb fb_src fb_pad 50
Cref ref_pad 0 0.3p
Cfb fb_pad 0 0.3p
XRB ref_pad refc vddl 0 refbuf
XFB fb_pad fbc vddl 0 refbuf

* detector, lock check, shifters and pump into the lock voltage, park low
XPD refc fbc up dn vddl 0 pfd
XLC refc fbc up dn late vddl 0 lockchk
Vpk park 0 0
XLU up upo upob vdda vddl 0 lvlshift
XLD dn dno dnob vdda vddl 0 lvlshift
XLP park pk pkb vdda vddl 0 lvlshift
XCP upo upob dno dnob pk ib_cp vpark vctrl vdda 0 cp
Vc vctrl 0 {vlock:.5f}

* charge meter, 1 V per pC
Fq 0 qsum Vc 1
Cq qsum 0 1p
Rq qsum 0 1g

.option rshunt=1e9 gmin={{gmin}}
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_src) v(refc) v(fbc) v(up) v(dn) v(qsum) v(xlc.any) v(xlc.sample)
tran 10p {stop:.6g} 0 10p
wrdata charge.txt v(ref_src) v(refc) v(fbc) v(up) v(dn) v(qsum) v(xlc.any) v(xlc.sample)
.endc
"""

VBP_POLE = """
* supplies and bias
Vdd vdda 0 {vdd}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* control voltage with a small-signal input
Vc vctrl 0 dc {vlock:.5f} ac 1
XB vctrl ib_ring vsw 0 vbn vbp vdda 0 ring_bias

* eight ring stages load vbn and vbp, each held with one side on, band 0
Vlow low vdda -0.3
{stages}

.option klu itl1=500 rshunt=1e9 gmin={{gmin}}
.control
set num_threads=1
ac dec 40 1e6 10e9
let gain = abs(v(vbp))
let dc_gain = gain[0]
meas ac vbp_pole_hz when gain=dc_gain/sqrt(2) fall=1
echo "vbp_pole = $&vbp_pole_hz"
.endc
"""


def with_temperature(header, temp):
    """The corner's model header at another temperature."""
    lines = [line for line in header.splitlines() if not re.match(r"^\s*\.temp\b", line, re.I)]
    return "\n".join(lines + [f".temp {temp:g}"]) + "\n"


def corner_inputs(corner):
    """Model header, cell netlist and supplies, from sign-off or from the kit runner."""
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    else:
        header = spice.header(corner)
        stdcells = (spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
                    / "sg13g2_stdcell.spice")
        seen = set()
        cells = f".include {stdcells}\n" + "".join(
            spice.inline(cell, seen) for cell in spice.leaf_cells())
        values = spice.corners()[corner]
        vdd, vddl, temp = values["vdd"], values["params"]["vddl"], values["temp"]
    return dict(corner=corner, header=header, cells=cells, vdd=vdd, vddl=vddl, temp=temp)


def finished(make_deck, folder, name, output):
    """Whether a run of one of the decks already finished cleanly in its folder."""
    folder = Path(folder)
    paths = [folder / f"{name}.sp", folder / f"{name}.log", folder / output]
    if not all(path.exists() for path in paths):
        return False
    if re.search(FAILED_RUN, paths[1].read_text(), re.I):
        return False
    text = paths[0].read_text()
    return any(text == make_deck(gmin) for gmin in GMIN)


def keep_failed(folder, name, tag):
    """Move a failed run's deck and log aside, so that its retry keeps them."""
    for suffix in ("sp", "log"):
        path = Path(folder) / f"{name}.{suffix}"
        if path.exists():
            path.replace(Path(folder) / f"{name}.{tag}.{suffix}")


def run(make_deck, folder, name, output=None):
    """Run a deck in its own folder, trying the next gmin when the operating point fails.

    A deck given its output file is not run again when the same deck already finished cleanly
    in the folder, so that a stopped fit resumes without repeating its band runs.
    """
    folder = Path(folder)
    if output and finished(make_deck, folder, name, output):
        print(f"  {name}: reusing the finished run in {folder}", flush=True)
        return (folder / f"{name}.log").read_text()
    for index, gmin in enumerate(GMIN):
        try:
            return spice.run(make_deck(gmin), folder, name)
        except RuntimeError:
            log = (folder / f"{name}.log").read_text()
            if index == len(GMIN) - 1 or not re.search(OP_FAILURE, log, re.I):
                raise
            keep_failed(folder, name, f"gmin{gmin}")
            print(f"  {name} failed with gmin {gmin}; trying again, its log kept as "
                  f"{name}.gmin{gmin}.log", flush=True)


def deck(title, inputs, body, temp=None, parents=()):
    header = inputs["header"] if temp is None else with_temperature(inputs["header"], temp)
    included = [spice.inline(ROOT / "ip" / parent) for parent in parents]
    return "\n".join([title, header, inputs["cells"], *included, body, ".end"]) + "\n"


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def start_wait(temp):
    """Rail ramp and wait before a band run's schedule, at one temperature."""
    return (COLD_RAMP_S, COLD_WAIT_S) if temp < 0 else (WARM_RAMP_S, 0.0)


def reading_floor(corner, temp):
    """Slowest frequency of band 7 at 0.7 V that the readings allow for at a corner."""
    return CORNER_FLOORS_HZ.get((corner, float(temp)), FLOOR_HZ)


def reading_length(band, index, floor=FLOOR_HZ):
    """Reading length of one band at the control point of that index."""
    slowest = floor * BAND_RATIOS[band] * CONTROL_RATIOS[index]
    return max(MEASURE_MIN_S, READ_PERIODS / slowest)


def table_schedule(temp, floor=FLOOR_HZ):
    """Segments (band, vctrl, control start, measure start, end) of the band table run."""
    segments, t = [], START_S + start_wait(temp)[1]
    for band in range(BANDS):
        for index, vctrl in enumerate(VCTRL_POINTS):
            if index > 0:
                settle = CONTROL_SETTLE_S
            else:
                settle = FIRST_SETTLE_S if band == 0 else BAND_SETTLE_S
            length = reading_length(band, index, floor)
            segments.append((band, vctrl, t, t + settle, t + settle + length))
            t += settle + length
    return segments


def band_schedule(band, temp, floor=FLOOR_HZ):
    """Segments (vctrl, control start, measure start, end) of one band inside the table run."""
    return [segment[1:] for segment in table_schedule(temp, floor) if segment[0] == band]


def band_source(segments, bit, vddl):
    """PWL points of one band bit, switched with each band's first control step."""
    points, level = [(0.0, vddl * (segments[0][0] >> bit & 1))], None
    for band, _, start, _, _ in segments:
        value = vddl * (band >> bit & 1)
        if level is not None and value != level:
            points += [(start, level), (start + CONTROL_EDGE_S, value)]
        level = value
    return points


def control_source(segments):
    """PWL points of vctrl for a schedule."""
    points = [(0.0, segments[0][0])]
    for previous, (vctrl, start, _, _) in zip(segments[:-1], segments[1:]):
        points += [(start, previous[0]), (start + CONTROL_EDGE_S, vctrl)]
    return points


def segment_frequency(time, diff, start, stop):
    """Ring frequency from the differential crossings, both directions, inside a window.

    The span is an even number of half periods, so that a duty-cycle offset cancels.
    """
    inside = (time >= start) & (time <= stop)
    edges = np.sort(np.concatenate([measure.crossings(time[inside], diff[inside], 0.0, True),
                                    measure.crossings(time[inside], diff[inside], 0.0, False)]))
    if len(edges) < MIN_CROSSINGS:
        raise RuntimeError(f"{len(edges)} ring crossings between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns, {MIN_CROSSINGS} needed")
    halves = (len(edges) - 1) // 2 * 2
    return halves / (2 * (edges[halves] - edges[0]))


def segment_drift(time, diff, start, stop):
    """Relative change of the frequency from the first crossings of a window to its last.

    Each end is an even number of half periods, so that a duty-cycle offset cancels. A window
    with fewer than five crossings gives None.
    """
    inside = (time >= start) & (time <= stop)
    edges = np.sort(np.concatenate([measure.crossings(time[inside], diff[inside], 0.0, True),
                                    measure.crossings(time[inside], diff[inside], 0.0, False)]))
    halves = np.diff(edges)
    count = len(halves) // 2 // 2 * 2
    if count < 2:
        return None
    return float(np.mean(halves[:count]) / np.mean(halves[-count:]) - 1)


def preceding(later, earlier):
    """Delay of each later edge after the last earlier edge before it."""
    index = np.searchsorted(earlier, later) - 1
    valid = index >= 0
    return later[valid] - earlier[index[valid]]


def triggered(later, rising, falling):
    """Delay of each later edge after the input edge that triggers it, over several runs.

    Each argument holds one edge array a run. The triggering polarity is the one whose delay
    stays the same as the frequency moves.
    """
    candidates = []
    for edges in (rising, falling):
        delays = np.concatenate([preceding(a, b) for a, b in zip(later, edges)])
        candidates.append((delays, edges))
    if min(len(delays) for delays, _ in candidates) < 3:
        raise RuntimeError("too few divider edges to time the feedback path")
    delays, edges = min(candidates, key=lambda candidate: np.std(candidate[0]))
    return float(np.median(delays)), edges


def feedback_delay(runs, vddl):
    """Ring edge to feedback edge, through div2, cml2cmos and div45, pooled over band runs.

    Each stage is timed back from the edge that it drives to the input edge that triggers it,
    since the whole path is longer than the fastest ring period. Each run is (data, start, stop).
    """
    ring, half, clock, fb = ([], []), ([], []), ([], []), []
    for data, start, stop in runs:
        t = data["time"]
        inside = (t >= start) & (t <= stop)
        t = t[inside]
        for store, value, level in ((ring, data["v(xck.r0p)"] - data["v(xck.r0n)"], 0.0),
                                    (half, data["v(xck.q2p)"] - data["v(xck.q2n)"], 0.0),
                                    (clock, data["v(xck.ck)"], vddl / 2)):
            store[0].append(measure.crossings(t, value[inside], level, True))
            store[1].append(measure.crossings(t, value[inside], level, False))
        fb.append(measure.crossings(t, data["v(fb)"][inside], vddl / 2, True))
    total, later = 0.0, fb
    for rising, falling in (clock, half, ring):
        delay, later = triggered(later, rising, falling)
        total += delay
    return total


def start_kicks(wait):
    """Current kicks along the ring, shaped as its fundamental, 9 ns after the wait."""
    kicks = []
    for k in range(8):
        amplitude = f"{0.4e-3 * np.sin(np.pi * (k + 0.5) / 8):.4g}"
        edges = [wait + offset for offset in (9.05e-9, 9.25e-9, 9.3e-9)]
        kicks.append(f"Ik{k} xck.r{k}n xck.r{k}p pwl(0 0 {edges[0]:.6g} {amplitude} "
                     f"{edges[1]:.6g} {amplitude} {edges[2]:.6g} 0)")
    return kicks


def band_body(inputs, temp, band, control, stop):
    """Band deck with the band code held and vctrl on the given PWL points."""
    ramp, wait = start_wait(temp)
    vddl = inputs["vddl"]
    samplers = "\n".join(f"Cs{k} ph{k} 0 50f" for k in range(measure.PHASES))
    kicks = start_kicks(wait)
    bits = [f"{vddl * ((band >> k) & 1):.6g}" for k in range(3)]
    return BAND_HELD.format(control=pwl(control), bit0=bits[0], bit1=bits[1], bit2=bits[2],
                            samplers=samplers, kicks="\n".join(kicks), stop=stop,
                            step=HELD_STEP, ramp=ramp, bypass_end=wait + 8e-9,
                            bypass_off=wait + 8.06e-9)


def table_body(inputs, temp, segments, stop):
    """Band table deck with the band code and vctrl stepped through the given segments."""
    ramp, wait = start_wait(temp)
    vddl = inputs["vddl"]
    kicks = start_kicks(wait)
    control = control_source([segment[1:] for segment in segments])
    bits = [pwl(band_source(segments, bit, vddl)) for bit in range(3)]
    return BAND_TABLE.format(control=pwl(control), bit0=bits[0], bit1=bits[1], bit2=bits[2],
                             kicks="\n".join(kicks), stop=stop, step=MAX_STEP, ramp=ramp,
                             bypass_end=wait + 8e-9, bypass_off=wait + 8.06e-9)


def band_run(inputs, temp, folder):
    """Waveforms of the band table run, every band across the control window."""
    segments = table_schedule(temp, reading_floor(inputs["corner"], temp))
    stop = segments[-1][4] + 0.1e-9
    body = table_body(inputs, temp, segments, stop)
    folder = Path(folder) / f"band_{temp:g}"
    started = time.monotonic()
    print(f"  starting the band table at {temp:g} C, {stop * 1e9:.0f} ns", flush=True)
    run(lambda gmin: deck(f"* band table at {temp:g} C", inputs, body.replace("{gmin}", gmin),
                          temp, ["oscillator.spice"]), folder, "table", "band.txt")
    print(f"  finished the band table at {temp:g} C in {time.monotonic() - started:.0f} s",
          flush=True)
    return measure.read_wrdata(folder / "band.txt")


def read_band(data, band, temp, floor=FLOOR_HZ):
    """Frequencies of one band at the control points, with the drift inside each reading."""
    t = data["time"]
    diff = data["v(xck.r0p)"] - data["v(xck.r0n)"]
    freq, drift = [], []
    for vctrl, _, start, stop in band_schedule(band, temp, floor):
        try:
            freq.append(float(segment_frequency(t, diff, start, stop)))
        except RuntimeError as error:
            raise RuntimeError(f"band {band} at {vctrl:g} V and {temp:g} C: {error}") from None
        drift.append(segment_drift(t, diff, start, stop))

        # a ring slower than its floor reads over fewer periods
        periods = freq[-1] * (stop - start)
        if periods < READ_PERIODS:
            print(f"  band {band} at {vctrl:g} V and {temp:g} C reads over {periods:.2f} periods, "
                  f"under {READ_PERIODS}; its floor in CORNER_FLOORS_HZ is too high", flush=True)
    for vctrl, value in zip(VCTRL_POINTS, drift):
        if value is not None and abs(value) > DRIFT_LIMIT:
            print(f"  band {band} at {vctrl:g} V and {temp:g} C drifts {value * 100:+.2f}% "
                  "inside its reading", flush=True)
    return freq, drift


def steps_per_cycle(data, start, stop):
    """Fewest time steps in one ring cycle inside a window, from the saved time points."""
    t = data["time"]
    inside = (t >= start) & (t <= stop)
    edges = measure.crossings(t[inside], (data["v(xck.r0p)"] - data["v(xck.r0n)"])[inside],
                              0.0, True)
    if len(edges) < 2:
        return 0
    return int(min(np.count_nonzero((t >= a) & (t < b)) for a, b in zip(edges[:-1], edges[1:])))


def collect_table(data, vddl, temp, path=True, floor=FLOOR_HZ):
    """Band table, vpark and feedback delay from the band table run at one temperature.

    Without path the feedback delay is left out, since only the corner's own temperature
    uses it, and at -40 C the divider has not always started within a run.
    """
    rows, drifts, runs, steps = [], [], [], []
    for band in range(BANDS):
        freq, drift = read_band(data, band, temp, floor)
        rows.append({"vctrl": list(VCTRL_POINTS), "freq": freq})
        drifts.append(drift)
        for _, _, start, stop in band_schedule(band, temp, floor):
            runs.append((data, start, stop))
            steps.append(steps_per_cycle(data, start, stop))
    first = table_schedule(temp, floor)[0]
    vpark = float(np.mean(data["v(vpark)"][data["time"] > first[2]]))
    return dict(bands=rows, drift=drifts, vpark=vpark, steps=min(steps),
                fb_delay=feedback_delay(runs, vddl) if path else None, temp=temp)


def pump_static(inputs, vlock, folder):
    """Pump currents across the window and at the lock voltage, vpark, and R1, C1, C2."""
    lock = round(vlock, 5)
    points = sorted(set(VCTRL_POINTS) | {lock})
    body = PUMP_STATIC.format(vdd=inputs["vdd"], vddl=inputs["vddl"], vlock=vlock,
                              points=" ".join(f"{p:.5f}" for p in points))
    output = run(lambda gmin: deck("* pump currents and filter", inputs,
                                   body.replace("{gmin}", gmin)), folder, "pump_static",
                 "pump_static.log")
    up = {float(v): float(i) for v, i in re.findall(rf"^icp_up (\S+) = (\S+)", output, re.M)}
    dn = {float(v): float(i) for v, i in re.findall(rf"^icp_dn (\S+) = (\S+)", output, re.M)}
    low = re.search(r"^y_low\s*=\s*(\S+)\s+(\S+)", output, re.M)
    high = re.search(r"^y_high\s*=\s*(\S+)\s+(\S+)", output, re.M)
    vpark = spice.figures(output).get("vpark")
    park = spice.figures(output).get("park_ohm")
    if park is None or not park > 0:
        raise RuntimeError(f"the pump run gave a park resistance of {park}")
    if len(up) != len(points) or len(dn) != len(points) or not low or not high or vpark is None:
        raise RuntimeError("the pump run printed no current, park voltage or filter admittance")
    for table in (up, dn):
        if not all(value > 0 for value in table.values()):
            raise RuntimeError(f"pump currents {table} are not all positive")

    # Y = s C2 + 1 / (R1 + 1 / (s C1)), solved for R1 and C2 at the high point
    w_low, w_high = 2 * np.pi * 1e3, 2 * np.pi * 200e6
    total = float(low.group(2)) / w_low
    real, imag = float(high.group(1)), float(high.group(2))
    c1 = total
    for _ in range(10):
        x = 1 / (w_high * c1)
        r1 = (1 + np.sqrt(1 - 4 * (real * x) ** 2)) / (2 * real)
        c2 = (imag - x / (r1 ** 2 + x ** 2)) / w_high
        c1 = total - c2
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise RuntimeError(f"filter fit gave R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    curve = {v: 0.5 * (up[v] + dn[v]) for v in VCTRL_POINTS}
    return dict(icp_up=up[lock], icp_dn=dn[lock], icp_curve=curve, vpark=vpark,
                r1=float(r1), c1=float(c1), c2=float(c2), park_ohm=float(park))


def edge_source(times, vddl, rise=150e-12, high=T_REF / 2):
    """PWL of a clock with a rising edge starting at each time."""
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + rise, vddl), (t + high, vddl), (t + high + rise, 0.0)]
    return pwl(points)


def pump_charge(inputs, vlock, folder):
    """Net pump charge per cycle against the offset at the detector, and the reference delay."""
    offsets = [0.0] * WARMUP_CYCLES + [o * 1e-12 for o in OFFSETS_PS]
    ref = [2e-9 + k * T_REF for k in range(len(offsets))]
    fb = [t + o for t, o in zip(ref, offsets)]
    stop = ref[-1] + T_REF - 1e-9
    body = PUMP_CHARGE.format(vdd=inputs["vdd"], vddl=inputs["vddl"], vlock=vlock,
                              ref=edge_source(ref, inputs["vddl"]),
                              fb=edge_source(fb, inputs["vddl"]), stop=stop)
    run(lambda gmin: deck("* pump charge per cycle", inputs, body.replace("{gmin}", gmin)),
        folder, "pump_charge", "charge.txt")
    data = measure.read_wrdata(Path(folder) / "charge.txt")
    t, half = data["time"], inputs["vddl"] / 2
    source = measure.crossings(t, data["v(ref_src)"], half)
    refc = measure.crossings(t, data["v(refc)"], half)
    fbc = measure.crossings(t, data["v(fbc)"], half)
    if not (len(source) == len(refc) == len(fbc) == len(ref)):
        raise RuntimeError(f"{len(source)} source, {len(refc)} reference and {len(fbc)} "
                           f"feedback edges at the detector, {len(ref)} expected")

    # charge in a window from 3 ns before each reference edge to 5 ns after it
    table = []
    for index in range(WARMUP_CYCLES, len(ref)):
        before, after = np.interp([ref[index] - 3e-9, ref[index] + 5e-9], t, data["v(qsum)"])
        table.append((float(fbc[index] - refc[index]), float((after - before) * 1e-12)))
    table.sort()
    offset = np.array([row[0] for row in table])
    charge = np.array([row[1] for row in table])
    near = np.abs(offset) <= (GAIN_SPAN_PS + 2) * 1e-12
    if near.sum() < 3:
        raise RuntimeError("fewer than 3 offsets near zero for the pump gain")
    gain = float(np.polyfit(offset[near], charge[near], 1)[0])
    if not gain > 0:
        raise RuntimeError(f"pump gain {gain:.4g} A is not positive; a swapped edge or sign")

    # up and dn overlap at zero offset, in the first measured cycle
    index = WARMUP_CYCLES
    window = (t > ref[index] - 3e-9) & (t < ref[index] + 5e-9)
    up_on = measure.crossings(t[window], data["v(up)"][window], half, True)
    up_off = measure.crossings(t[window], data["v(up)"][window], half, False)
    dn_on = measure.crossings(t[window], data["v(dn)"][window], half, True)
    dn_off = measure.crossings(t[window], data["v(dn)"][window], half, False)
    if min(len(up_on), len(up_off), len(dn_on), len(dn_off)) != 1:
        raise RuntimeError("up and dn do not pulse once each at zero offset")
    overlap = float(min(up_off[0], dn_off[0]) - max(up_on[0], dn_on[0]))
    ref_delay = float(np.median(refc - source))

    # lock checker window, earlier of up and dn to the late sample
    pulses = np.sort(np.concatenate([measure.crossings(t, data["v(up)"], half, True),
                                     measure.crossings(t, data["v(dn)"], half, True)]))
    any_rise = measure.crossings(t, data["v(xlc.any)"], half, True)
    sample_rise = measure.crossings(t, data["v(xlc.sample)"], half, True)
    gate = preceding(any_rise, pulses)
    window = preceding(sample_rise, any_rise)
    if len(gate) < 3 or len(window) < 3:
        raise RuntimeError("too few lock checker edges to time its window")
    lock_window = float(np.median(window) + np.median(gate))
    return dict(table=table, pump_gain=gain, pfd_overlap=overlap, ref_delay=ref_delay,
                lock_window=lock_window)


def gain_span(table, gain, icp_up, icp_dn):
    """Pulse width over which the pump's small-signal gain holds, from the widest offsets.

    Beyond the span the net charge grows at the pump current, as the model's pump does, so
    Q = I w + (G - I) span for a lone pulse of width w.
    """
    offset = np.array([row[0] for row in table])
    charge = np.array([row[1] for row in table])
    centre = float(np.interp(0.0, offset, charge))
    spans = []
    for index in (np.argmin(offset), np.argmax(offset)):
        width, net = abs(offset[index]), abs(charge[index] - centre)
        current = icp_up if offset[index] > 0 else icp_dn
        if width < SPAN_MIN_OFFSET_PS * 1e-12 or not gain > current:
            raise RuntimeError(f"no pump gain span from {width * 1e12:.0f} ps with gain "
                               f"{gain * 1e6:.1f} uA over {current * 1e6:.1f} uA")
        spans.append((net - current * width) / (gain - current))
    span = float(np.mean(spans))
    if not 0 < span < min(abs(offset[0]), abs(offset[-1])):
        raise RuntimeError(f"pump gain span {span * 1e12:.0f} ps lies outside the offsets")
    return span


def vbp_pole(inputs, vlock, folder):
    """-3 dB frequency of vbp against vctrl, with the ring's eight stages as load."""
    stages = "\n".join(f"XS{k} vdda low s{k}p s{k}n vbn vbp 0 vdda 0 vdda 0 vdda vdda 0 ring_stage"
                       for k in range(8))
    body = VBP_POLE.format(vdd=inputs["vdd"], vlock=vlock, stages=stages)
    output = run(lambda gmin: deck("* vbp pole", inputs, body.replace("{gmin}", gmin)),
                 folder, "vbp_pole", "vbp_pole.log")
    pole = spice.figures(output).get("vbp_pole")
    if pole is None or not pole > 0:
        raise RuntimeError("the vbp run printed no pole")
    return pole


def lock_voltage(band, f_out):
    """Control voltage at which a band reaches f_out, or None outside the window."""
    v, f = np.asarray(band["vctrl"]), np.asarray(band["freq"])
    if not np.all(np.diff(f) > 0) or not f[0] <= f_out <= f[-1]:
        return None
    coefficients = np.polyfit(v, f, 2)
    roots = np.roots(coefficients - np.array([0, 0, f_out]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and v[0] - 1e-6 <= r.real <= v[-1] + 1e-6]
    if not real:
        return float(np.interp(f_out, f, v))
    return float(min(real, key=lambda r: abs(r - np.interp(f_out, f, v))))


def gain_at(band, vctrl):
    """Slope of the quadratic through the band's points, in Hz/V."""
    coefficients = np.polyfit(band["vctrl"], band["freq"], 2)
    return float(np.polyval(np.polyder(coefficients), vctrl))


def fitted_loop(params, equations, mode=1):
    """Loop of a fit in the band whose lock voltage lies nearest 1.2 V, with that voltage.

    equations is model/loop.py. The detector gain is the small-signal pump gain, which the
    fit measures at this lock voltage.
    """
    f_out, divide = MODES[mode]
    locks = [(code, lock_voltage(band, f_out)) for code, band in enumerate(params["bands"])]
    locks = [(code, vctrl) for code, vctrl in locks if vctrl is not None]
    if not locks:
        raise RuntimeError(f"no fitted band reaches {f_out / 1e9:g} GHz inside the window")
    band, vctrl = min(locks, key=lambda lock: abs(lock[1] - 1.2))
    loop = equations.Loop(icp=params["pump_gain"], r1=params["r1"], c1=params["c1"],
                          c2=params["c2"], kvco=gain_at(params["bands"][band], vctrl), n=divide,
                          sampling_delay=0.5 * T_REF, vbp_pole=params["vbp_pole_hz"])
    return loop, band, vctrl


class ReusingSpice:
    """The kit runner, except that a deck that already finished cleanly in its folder is
    not run again."""

    def __getattr__(self, name):
        return getattr(spice, name)

    def run(self, deck, folder, name="run"):
        folder = Path(folder).resolve()
        source, log = folder / f"{name}.sp", folder / f"{name}.log"
        if (source.exists() and log.exists() and source.read_text() == deck
                and not re.search(FAILED_RUN, log.read_text(), re.I)):
            print(f"  {name}: reusing the finished run in {folder}", flush=True)
            return log.read_text()
        return spice.run(deck, folder, name)


def startup_wait(inputs, folder):
    """Bias wait from the start-up bench, or None while model/startup.py is missing."""
    source = ROOT / "model" / "startup.py"
    if not source.exists():
        return None
    spec = importlib.util.spec_from_file_location("startup", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.spice = ReusingSpice()
    # Only the wait is read here, so the held run stops where fast would fall and every run
    # holds the ring with its bias and the buffers' front ends alone.
    result = module.bias_wait(inputs["header"], inputs["cells"], inputs["vdd"], inputs["vddl"],
                              Path(folder) / "startup", through_fall=False, core=True,
                              log=lambda text: print(f"  {text}", flush=True))
    return float(result["bias_wait_s"])


def fit(inputs, folder, full=True, ends=False):
    """Every fitted parameter at the corner, with the band tables at both temperature ends
    when ends is set.

    Without full, only the corner's own temperature is run and the bias wait is left out.
    """
    folder = Path(folder)
    temps = [inputs["temp"]]
    if full and ends:
        temps += [t for t in TEMPERATURE_ENDS if t != inputs["temp"]]
    timing = {}

    def timed(name, function, *args):
        start = time.monotonic()
        print(f"starting {name}", flush=True)
        result = function(*args)
        timing[name] = time.monotonic() - start
        print(f"finished {name} in {timing[name]:.0f} s", flush=True)
        return result

    # Every run goes one after another, the corner's own band table first, since it gives
    # the lock voltage.
    started = time.monotonic()
    own = collect_table(band_run(inputs, temps[0], folder), inputs["vddl"], temps[0],
                        floor=reading_floor(inputs["corner"], temps[0]))
    timing[f"band table at {temps[0]:g} C"] = time.monotonic() - started
    print(f"  fewest time steps in a ring cycle of a reading: {own['steps']}", flush=True)
    if own["steps"] < MIN_STEPS:
        raise RuntimeError(f"a band reading has {own['steps']} time steps a cycle, "
                           f"{MIN_STEPS} needed")
    mode1 = [lock_voltage(band, MODES[1][0]) for band in own["bands"]]
    usable = [v for v in mode1 if v is not None]
    if not usable:
        raise RuntimeError("no band reaches 1.25 GHz inside the window")
    vlock = min(usable, key=lambda v: abs(v - 1.2))

    static = timed("pump currents and filter", pump_static, inputs, vlock, folder)
    charge = timed("pump charge table", pump_charge, inputs, vlock, folder)
    pole = timed("vbp pole", vbp_pole, inputs, vlock, folder)
    wait = None
    if full:
        try:
            wait = timed("bias wait", startup_wait, inputs, folder)
        except Exception as error:
            print(f"bias wait failed: {error}", flush=True)
            wait = error

    extreme = {}
    for temp in temps[1:]:
        started = time.monotonic()
        extreme[temp] = collect_table(band_run(inputs, temp, folder), inputs["vddl"], temp,
                                      path=False, floor=reading_floor(inputs["corner"], temp))
        timing[f"band table at {temp:g} C"] = time.monotonic() - started

    params = {
        "corner": inputs["corner"],
        "temp": inputs["temp"],
        "vdd": inputs["vdd"],
        "vddl": inputs["vddl"],
        "bands": own["bands"],
        "vbp_pole_hz": pole,
        "icp_up": static["icp_up"],
        "icp_dn": static["icp_dn"],
        "pump_gain": charge["pump_gain"],
        "r1": static["r1"],
        "c1": static["c1"],
        "c2": static["c2"],
        "vpark": static["vpark"],
        "ref_delay_s": charge["ref_delay"],
        "fb_delay_s": own["fb_delay"],
        "pfd_overlap_s": charge["pfd_overlap"],
        "pump_gain_span_s": gain_span(charge["table"], charge["pump_gain"], static["icp_up"],
                                      static["icp_dn"]),
        "lock_window_s": charge["lock_window"],
        "park_ohm": static["park_ohm"],
    }
    if isinstance(wait, float):
        params["bias_wait_s"] = wait
    details = dict(bias_wait_error=wait if isinstance(wait, Exception) else None, vlock=vlock,
                   icp_curve=static["icp_curve"], charge_table=charge["table"],
                   tables={temps[0]: own, **extreme}, timing=timing)
    return params, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/work/fit"))
    parser.add_argument("--save", help="write the fitted parameters to this JSON file")
    args = parser.parse_args()
    spice.require(args.corner)
    inputs = corner_inputs(args.corner)
    params, _ = fit(inputs, Path(args.work).resolve())
    if args.save:
        params["made_by"] = "model/fit.py"
        params["command"] = (f"build/venv/bin/python model/fit.py --corner {args.corner} "
                             f"--save {args.save}")
        Path(args.save).write_text(json.dumps(params, indent=1) + "\n")
    print(json.dumps(params, indent=1))


if __name__ == "__main__":
    main()
