#!/usr/bin/env python3
"""Closed loop on transistors."""

import argparse
import importlib.util
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pirlane import measure, spice  # noqa: E402

F_REF = 125e6
F_OUT = 1.25e9
DIVIDE = 10
VBP_POLE = 150e6
T_REF = 1 / F_REF
STEP_S = 0.5e-9
CYCLES = 28
JUDGED = 16
LOCK_LIMIT_S = 100e-12
EARLIEST_FB_S = 0.9e-9
PROBE_S = 10e-9

# Every corner starts the open clock once, below 0 C from zero rails behind a powered bias, with
# the thermal nodes set to no heating, which is how the npn13G2 decks converge without gmin
# retries. The open clock is held 60 ns without a kick, until the self-biased inputs of cml2cmos
# and the phase buffers have settled, and its state starts every later run: the band and
# control reads on the oscillator, the probe and the closed loop.
SETTLED_S = 60e-9
SEARCH_BAND = 4
SEARCH_VCTRL = 1.2

# ring_bias's swing and tail filters (260 kohm, 4 pF) take microseconds, and at 60 ns they still
# sit 4 to 6 mV from their inputs after the bypass switches open. Each filter node starts at its
# input, as on a chip that has waited out its bias wait, so that the tail does not drift under
# the closed loop.
FILTERS = {"xck.xb.vswf": "vsw", "xck.xb.xcfs.1": "vsw", "xck.xb.ibf": "ib_ring",
           "xck.xb.xcfi.1": "ib_ring"}

# Band reads: every code at the search's control voltage in one run, each read after the band
# settles. The first code waits for the kick to grow to full swing.
BAND_ORDER = (4, 5, 6, 7, 3, 2, 1, 0)
KICK_SETTLE_S = 5e-9
BAND_SETTLE_S = 2e-9
BAND_EDGE_S = 200e-12

# Control reads in the chosen band: the search voltage, then the second point after the vbp
# loop has settled. The feedback path is timed over both, from PATH_START_S, on at least three
# feedback edges.
CONTROL_STEP_S = 16e-9
CONTROL_SETTLE_S = 6e-9
PATH_START_S = 5e-9
PATH_MIN_S = 38e-9

# Fifty steps a ring cycle halve the run against 8 ps. The frequency error that the coarser
# step leaves is taken up by the loop like any other, so it does not show at the detector.
MAX_STEP = "16p"

# Collector-emitter voltages are read from 1 ns into the closed loop. The run starts from the
# open clock's state, taken in the search band, so its first 0.2 ns carry the step into the
# preset band from .ic values (1.756 V at 74 ps in phbuf's input npn13G2 at tt, 1.39 V at most
# from 0.2 ns on). Band steps on the running ring are the ring bench's case.
VCE_FROM_S = 1e-9

# The closed loop ends half a reference cycle after its last judged reference edge, so that edge's
# feedback edge falls inside the record, and the reference receiver's 100 to 150 ps fit in the rest
LOOP_TAIL_S = 0.5e-9

# Above this temperature the cold start begins with the clock powered
HOT_C = 100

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
Vfast fast 0 0

XPLL ref band0 band1 band2 park div5 fast
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 late clk_ref clk_fb
+ vdda vddl 0 pll

* lane samplers
{samplers}

{kicks}

* preset control voltage and a quiet detector
* The detector's flip-flops are outside the clock state, and with up and dn alone held low the
* operating point left dn's flip-flop set, which discharged vctrl by 0.28 V before the first
* reference edge. Its reset is held at the operating point, so both start cleared.
.ic v(xpll.vctrl)={vctrl} v(xpll.xf.mid)={vctrl} v(xpll.up)=0 v(xpll.dn)=0 v(xpll.xpd.reset_n)=0
+ {extra_ic}
"""

# A second receiver on its own source measures the reference path's delay to the clk_ref port
# in the probe, through a copy of the port's inverter pair and route
PROBE_EXTRA = """
Vref2 src2 0 pulse(0 {vddl} 1n 150p 150p 3.85n 8n)
Rref2 src2 ref2 50
Cpad2 ref2 0 0.3p
XRB2 ref2 ref2o vddl 0 refbuf
Cref2 ref2o 0 10f
XBR1 ref2n ref2o vddl 0 sg13g2_inv_1
XBR2 ref2p ref2n vddl 0 sg13g2_inv_2
Cport2 ref2p 0 20f
"""

# Initial divider states tried in turn until the first feedback edge comes late enough
START_STATES = ["", "v(xpll.fb)={vddl}", "v(xpll.fb)=0"]

# The whole PLL's operating point needs dynamic gmin stepping at ff and -40 C, 35 s of CPU,
# because nothing seeds the detector side, which lies outside the clock state. Below 0 C a small
# deck of that side seeds the probe's, and the probe keeps every vector so that its operating
# point seeds the closed loop's, which then converges in a dozen Newton iterations to within
# 0.4 uV. At 125 C the closed loop still needs gmin stepping from that seed, and the detector
# side's seed made the probe's dynamic gmin stepping fail, so that true gmin stepping took 165 s.
# A nodeset moves only Newton's starting point. The probe's own receiver is not in the closed
# loop.
DETECTOR_RAW = "detector_op.raw"
PROBE_RAW = "probe_op.raw"
PROBE_ONLY = r"src2|ref2|ref2o|ref2n|ref2p|xrb2\..*|xbr[12]\..*"
TOP_NETS = {"vdda", "vddl", "ref", "band0", "band1", "band2", "park", "late", "clk_ref", "clk_fb"}


def cpu_seconds():
    """User and system CPU of this script and its finished ngspice runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def spent(label, since):
    """Report the CPU of one phase and return the new mark."""
    now = cpu_seconds()
    print(f"  {label} took {now - since:.0f} s CPU", flush=True)
    return now


def corner_inputs(corner):
    """Model header, cell netlist, low supply and temperature, from sign-off or the kit runner."""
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
    temp = float(re.search(r"^\.temp\s+(\S+)", header, re.M | re.I).group(1))
    return header, cells, vddl, temp


def kicks(prefix, at=0.0):
    """Start-up current kick along the ring, shaped as its fundamental."""
    lines = ["* start-up kick along the ring, the fundamental"]
    for k in range(8):
        amplitude = f"{0.4e-3 * np.sin(np.pi * (k + 0.5) / 8):.4g}"
        times = [f"{(at + offset) * 1e12:.0f}p" for offset in (50e-12, 250e-12, 300e-12)]
        lines.append(f"Ik{k} {prefix}r{k}n {prefix}r{k}p pwl(0 0 {times[0]} {amplitude} "
                     f"{times[1]} {amplitude} {times[2]} 0)")
    return "\n".join(lines) + "\n"


def top_level(delay, band, vctrl, extra_ic="", state=""):
    samplers = "\n".join(f"Cs{k} ph{k} 0 50f" for k in range(measure.PHASES))
    bits = {f"b{i}": f"{{vddl*{(band >> i) & 1}}}" for i in range(3)}
    return TOP.format(delay=f"{delay:.6g}", samplers=samplers, kicks=kicks("xpll.xck."),
                      vctrl=f"{vctrl:.5f}", extra_ic=extra_ic, **bits) + state



def deck(title, header, cells, body, control, parent="pll.spice"):
    parents = spice.inline(ROOT / "ip" / parent)
    return "\n".join([title, header, cells, parents, body, control, ".end"]) + "\n"


COLD_OPEN_LOOP = """
* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* clock rails ramped from zero behind the powered bias
Vrampa vdda vdda_clock dc {vdd} pwl(0 {vdd} 2n 0)
Vrampl vddl vddl_clock dc {vddl} pwl(0 {vddl} 2n 0)

* filter bypass until 8 ns, as in the bias wait
* The shifters sit on the clock's rails and every input rises with them. Band bits or a bypass
* driven at full level into the unpowered clock leave no operating point at -40 C.
Vfast fast 0 dc 0 pwl(0 0 2n {vddl} 8n {vddl} 8.06n 0)
XLS fast st stb vdda_clock vddl_clock 0 lvlshift

* control voltage and band code
Vc vctrl 0 {vc}
Vb0 band0 0 dc 0 pwl(0 0 2n {b0})
Vb1 band1 0 dc 0 pwl(0 0 2n {b1})
Vb2 band2 0 dc 0 pwl(0 0 2n {b2})
XLB0 band0 b0 b0b vdda_clock vddl_clock 0 lvlshift
XLB1 band1 b1 b1b vdda_clock vddl_clock 0 lvlshift
XLB2 band2 b2 b2b vdda_clock vddl_clock 0 lvlshift

* ring, buffers and divider in mode 1 on the ramped rails
Vdiv5 div5 vddl_clock 0
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw st ib_div ib_buf div5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb vdda_clock vddl_clock 0
+ clock

* divider latch offset during the ramp
* It starts div2 from a resolved state rather than its balanced point, and is gone before the kick.
Ioffm 0 xck.xd2.mp dc 2u pwl(0 2u 8n 2u 8.06n 0)
Ioffs 0 xck.q2p dc 2u pwl(0 2u 8n 2u 8.06n 0)
"""

# The operating point of the whole clock fails now and then in the bias block's bandgap, and
# which runs fail moves with gmin, so a failed run is tried again at the next value. At 1e-10 S
# the added junction leakage on vctrl stays under 1 nA, 0.1 ps of phase error.
# The band and control reads run the oscillator on the rails and inputs that the cold start
# left, from its state
POWERED_OSCILLATOR = """
* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* clock rails and released bypass, as after the cold start
Vrampa vdda vdda_clock 0
Vrampl vddl vddl_clock 0
Vfast fast 0 0
XLS fast st stb vdda_clock vddl_clock 0 lvlshift

* control voltage and band code
Vc vctrl 0 pwl({control})
Vb0 band0 0 pwl({bit0})
Vb1 band1 0 pwl({bit1})
Vb2 band2 0 pwl({bit2})
XLB0 band0 b0 b0b vdda_clock vddl_clock 0 lvlshift
XLB1 band1 b1 b1b vdda_clock vddl_clock 0 lvlshift
XLB2 band2 b2 b2b vdda_clock vddl_clock 0 lvlshift

* ring, front ends and divider in mode 1
Vdiv5 div5 vddl_clock 0
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw st ib_div ib_buf div5 fb vdda_clock vddl_clock 0
+ oscillator
"""

# The operating point of the whole clock fails now and then in the bias block's bandgap, and
# which runs fail moves with gmin, so a failed run is tried again at the next value. At 1e-10 S
# the added junction leakage on vctrl stays under 1 nA, 0.1 ps of phase error.
GMIN = ["1e-12", "1e-10", "3e-11", "3e-10"]
OPTIONS = ".option klu rshunt=1e9 gmin={gmin}"
OP_FAILURE = r"timestep too small|stepping failed|solution failed"

# The cold open clock's state at one time, written for every later run
STATE_CONTROL = """.control
set num_threads=1
set filetype=ascii
tran {step}
write {raw}
.endc"""

# Nets of the open clock that a later run drives itself, or that lie outside the PLL. The band
# code's nets are left to the operating point, because the state is taken in the search's band.
UNPINNED = {"vdda", "vddl", "vdda_clock", "vddl_clock", "vctrl", "fb", "fast", "div5",
            "band0", "band1", "band2"}
BAND_NETS = r"b\db?|xlb\d\..*"

OSCILLATOR_CONTROL = """{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 10p {stop}
wrdata {output} {vectors}
.endc"""

# shifters, pump and the held control voltage, shared by the pump and detector decks
PUMP_PATH = """XLU up upo upob vdda vddl 0 lvlshift
XLD dn dno dnob vdda vddl 0 lvlshift
XLP park pk pkb vdda vddl 0 lvlshift
XCP upo upob dno dnob pk ib_cp vpark vctrl vdda 0 cp
Vc vctrl 0 {vctrl:.5f}
"""

PUMP = """
* supplies and bias
Vdd vdda 0 {{vdd}}
Vddl vddl 0 {{vddl}}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* pump held at the lock voltage, each switch driven in turn
Vup up 0 0
Vdn dn 0 0
Vpark park 0 0
""" + PUMP_PATH + """
{options}
.control
set num_threads=1

* sweep each switch off and on
dc Vup 0 {vddl} {vddl}
let icp_up = i(vc)[1] - i(vc)[0]
echo "icp_up = $&icp_up"
dc Vdn 0 {vddl} {vddl}
let icp_dn = i(vc)[0] - i(vc)[1]
echo "icp_dn = $&icp_dn"
.endc
"""

# The filter's admittance on its own, since every analysis of the pump deck pays the bias
# block's operating point, which needs gmin and source stepping at -40 C
FILTER = """
* filter alone, driven by a test current
Iz 0 z dc 0 ac 1
XF z 0 lpf

{options}
.control
set num_threads=1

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


# The PLL outside the clock, with the bias and the clock's outputs as sources at the clock state,
# the reference low and up and dn held low as the closed loop starts
DETECTOR = """
* supplies, bias currents and the clock's outputs at the clock state
Vdd vdda 0 {{vdd}}
Vddl vddl 0 {vddl}
Vibcp ib_cp 0 {ib_cp:.6f}
Vvpark vpark 0 {vpark:.6f}
Vfb fb 0 {fb:.6f}
Vref ref 0 0
Vpark park 0 0

* detector, lock checker, shifters, pump and filter
XRB ref refc vddl 0 refbuf
XPD refc fb up dn vddl 0 pfd
XLC refc fb up dn late vddl 0 lockchk
Vup up 0 0
Vdn dn 0 0
""" + PUMP_PATH + """XF vctrl 0 lpf

* band shifters
Vb0 band0 0 {b0}
Vb1 band1 0 {b1}
Vb2 band2 0 {b2}
XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift

{{options}}
.control
set num_threads=1
set filetype=binary
op
write {raw}
.endc
"""


def load(name, module_name):
    """A file of model/ as a module, under a name that is not this script's."""
    spec = importlib.util.spec_from_file_location(module_name, ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


AGREE = load("agree", "model_agree")
FIT = AGREE.fit


def read_point(path):
    """Node voltages at the last point of an ascii raw file."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1:3] for k in range(count)]
    first = lines.index("Values:") + 1
    numbers = " ".join(lines[first:]).split()
    points = np.array(numbers, dtype=float).reshape(-1, count + 1)
    values = points[-1, 1:]
    nodes = {}
    for (name, kind), value in zip(names, values):
        node = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and node and "#" not in node.group(1):
            nodes[node.group(1)] = value
    return nodes


def first_point(path):
    """Node voltages of an operating point, or of the first point of a sweep or transient that
    starts at zero, from a binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RuntimeError(f"{path} is not a binary raw file")
    lines = data[:marker].decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1:3] for k in range(count)]
    values = np.frombuffer(data, dtype="<f8", count=count, offset=marker + len("Binary:\n"))
    if "Plotname: Operating Point" not in lines:
        if values[0] != 0:
            raise RuntimeError(f"{path} does not start at zero")
        names, values = names[1:], values[1:]
    nodes = {}
    for (name, kind), value in zip(names, values):
        node = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and node and "#" not in node.group(1):
            nodes[node.group(1)] = float(value)
    return nodes


def inside_loop(nodes):
    """The detector deck's node voltages under their names in the closed loop, thermal nodes
    left out."""
    return {node if node in TOP_NETS else f"xpll.{node}": value for node, value in nodes.items()
            if not re.search(r"\.d?t$", node)}


def ic_nodes(text):
    """Nodes that the .ic cards of a deck hold, continuation lines included."""
    held, inside = set(), False
    for line in text.splitlines():
        inside = line.lower().startswith(".ic") or (inside and line.startswith("+"))
        if inside:
            held.update(re.findall(r"v\(([^)]+)\)\s*=", line))
    return held


def operating_point(nodes, body, title):
    """A nodeset on every node of nodes that a deck's .ic cards do not hold, the probe's own
    receiver left out."""
    held = ic_nodes(body)
    items = [f"v({node})={value:.9g}" for node, value in nodes.items()
             if node not in held and not re.fullmatch(PROBE_ONLY, node)]
    lines = [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return f"* {title}\n" + "\n".join(lines) + "\n"


def initial_conditions(nodes, title):
    items = [f"v({node})={value:.9g}" for node, value in nodes.items()]
    lines = [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return f"* {title}\n" + "\n".join(lines) + "\n"



def run(make_deck, folder, name, klu=True):
    """Run a deck, trying the next gmin when ngspice fails, and keep each failed run's files."""
    folder = Path(folder)
    for index, gmin in enumerate(GMIN):
        text = make_deck(OPTIONS.format(gmin=gmin))
        if not klu:
            text = text.replace(".option klu ", ".option ")
        try:
            return spice.run(text, folder, name)
        except RuntimeError:
            log = (folder / f"{name}.log").read_text()
            for suffix in ("log", "sp"):
                (folder / f"{name}.{suffix}").rename(folder / f"{name}.gmin{gmin}.{suffix}")
            if index == len(GMIN) - 1 or not re.search(OP_FAILURE, log, re.I):
                raise RuntimeError(f"ngspice failed in {folder}; see {name}.gmin{gmin}.log")
            print(f"  {name} failed with gmin {gmin}; its log is {name}.gmin{gmin}.log; "
                  "trying again", flush=True)


def thermal_nodeset(netlist):
    """A nodeset of no heating on every npn13G2's thermal node."""
    items = [f"v({instance}.t)=0" for instance, _, _ in measure.npn_terminals(netlist)]
    lines = [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return "* thermal nodes start with no heating\n" + "\n".join(lines) + "\n"


def open_loop(template, band, vctrl, at=0.0, kick=True):
    bits = {f"b{i}": f"{{vddl*{(band >> i) & 1}}}" for i in range(3)}
    body = (template.replace("{vc}", f"{vctrl:.5f}").replace("{b0}", bits["b0"])
            .replace("{b1}", bits["b1"]).replace("{b2}", bits["b2"]))
    return body + kicks("xck.", at) if kick else body


def powered_clock(body):
    """The cold start with the clock's rails at the full supply from the first point.

    At 125 C the operating point of the powered bias with the clock unpowered fails at every
    gmin, with KLU as without it, as in the ring bench, so the hot corner starts powered.
    """
    ramps = {"Vrampa vdda vdda_clock dc {vdd} pwl(0 {vdd} 2n 0)": "Vrampa vdda vdda_clock dc 0",
             "Vrampl vddl vddl_clock dc {vddl} pwl(0 {vddl} 2n 0)": "Vrampl vddl vddl_clock dc 0"}
    for ramp, held in ramps.items():
        if ramp not in body:
            raise RuntimeError(f"the cold start no longer has {ramp.split()[0]}")
        body = body.replace(ramp, held)
    return body


def clock_state(header, cells, temp, folder):
    """Node voltages of the open clock 60 ns after a start from zero rails, in the search band."""
    print("starting the open clock from zero rails", flush=True)

    # Nothing switches before the kick, so a 50 ps step limit holds below 0 C, where KLU has
    # stopped this run at 15 ns in cml2cmos. At 27 C the same run lost its time step in cml2cmos
    # as the rails arrived, and in the bias block when started powered, so the warm corners take
    # KLU and the closed loop's step limit, as the model bench's band runs do.
    raw = "clock_state.raw"
    limit = "50p" if temp < 0 else MAX_STEP
    step = f"10p {SETTLED_S:.4g} {SETTLED_S - 50e-12:.4g} {limit}"
    control = "{options}\n" + STATE_CONTROL.replace("{step}", step).replace("{raw}", raw)
    body = open_loop(COLD_OPEN_LOOP, SEARCH_BAND, SEARCH_VCTRL, kick=False)
    if temp > HOT_C:
        body = powered_clock(body)
    parents = spice.inline(ROOT / "ip" / "pll.spice")
    body += thermal_nodeset("\n".join([cells, parents, body]))
    run(lambda options: deck("* loop clock state", header, cells, body,
                             control.replace("{options}", options)),
        folder, "clock_state", klu=temp >= 0)
    return settle_filters(read_point(Path(folder) / raw))


def settle_filters(nodes):
    """The state with ring_bias's filter nodes at their inputs."""
    settled = dict(nodes)
    for node, source in FILTERS.items():
        if node not in nodes or source not in nodes:
            raise RuntimeError(f"the clock state has no {node if node not in nodes else source}")
        settled[node] = nodes[source]
    gaps = [(nodes[node] - nodes[source]) * 1e3 for node, source in FILTERS.items()
            if node.endswith("f")]
    print(f"filter nodes set to their inputs, {gaps[0]:+.2f} mV (swing) and {gaps[1]:+.2f} mV "
          "(tail) away at 60 ns", flush=True)
    return settled


def pinned(node):
    """Whether a node of the open clock is held at its state in a later run."""
    return not (node in UNPINNED or re.search(r"\.d?t$", node) or re.fullmatch(BAND_NETS, node))


def inside_pll(nodes):
    """The open clock's node voltages under their names in the closed loop."""

    # Thermal nodes are left to the operating point. Pinned at their 60 ns values, the ring tails
    # went on heating through the closed loop and pulled its frequency down for 200 ns.
    return {node if re.fullmatch(r"ph\d+", node) else f"xpll.{node}": value
            for node, value in nodes.items() if pinned(node)}


def inside_oscillator(nodes):
    """The open clock's node voltages under their names in the oscillator, output stages left
    out."""
    renamed = {}
    for node, value in nodes.items():
        if not pinned(node) or re.fullmatch(r"ph\d+|xck\.xp\d+\.xo\..*", node):
            continue
        buffer = re.fullmatch(r"xck\.xp(\d+)\.(xf\.)?(.*)", node)
        if buffer and buffer.group(3) == "c2n" and not buffer.group(2):
            node = f"xck.c{buffer.group(1)}"
        elif buffer and buffer.group(2):
            node = f"xck.xp{buffer.group(1)}.{buffer.group(3)}"
        renamed[node] = value
    return renamed


def band_schedule():
    """Segments (band, start, read start, end) of the band run."""
    segments, t = [], 0.0
    for index, band in enumerate(BAND_ORDER):
        settle = KICK_SETTLE_S if index == 0 else BAND_SETTLE_S
        end = t + settle + FIT.reading_length(band, 1)
        segments.append((band, t, t + settle, end))
        t = end
    return segments


def bit_source(segments, bit, vddl):
    """PWL points of one band bit over a schedule of (band, start, ...) segments."""
    points = [(0.0, vddl * ((segments[0][0] >> bit) & 1))]
    for (band, start, *_) in segments[1:]:
        points += [(start, points[-1][1]), (start + BAND_EDGE_S, vddl * ((band >> bit) & 1))]
    return FIT.pwl(points)


def oscillator_run(header, cells, vddl, state, segments, control, stop, vectors, folder, name):
    """Waveforms of one run of the oscillator from the clock state."""
    body = POWERED_OSCILLATOR.replace("{control}", FIT.pwl(control))
    for bit in range(3):
        body = body.replace(f"{{bit{bit}}}", bit_source(segments, bit, vddl))
    body += kicks("xck.") + initial_conditions(inside_oscillator(state), "clock state")
    parents = spice.inline(ROOT / "ip" / "oscillator.spice")
    body += thermal_nodeset("\n".join([cells, parents, body]))
    output = f"{name}.txt"
    control_text = (OSCILLATOR_CONTROL.replace("{vectors}", " ".join(vectors))
                    .replace("{stop}", f"{stop:.6g}").replace("{output}", output))
    run(lambda options: deck(f"* loop {name}", header, cells, body,
                             control_text.replace("{options}", options), "oscillator.spice"),
        folder, name)
    return measure.read_wrdata(Path(folder) / output)


def read_frequency(data, start, stop, label):
    """Ring frequency in a window, with a note when it drifts inside it."""
    diff = data["v(xck.r0p)"] - data["v(xck.r0n)"]
    freq = FIT.segment_frequency(data["time"], diff, start, stop)
    drift = FIT.segment_drift(data["time"], diff, start, stop)
    note = "" if drift is None or abs(drift) <= FIT.DRIFT_LIMIT else f", drifting {drift:+.2%}"
    print(f"  {label}: {freq / 1e9:.5f} GHz{note}", flush=True)
    return freq


def preset(header, cells, vddl, state, folder):
    """Band, control voltage, oscillator gain and the feedback path for 1.25 GHz, from the open
    ring."""

    # read every band at the search voltage in one run, keeping the nearest
    segments = band_schedule()
    data = oscillator_run(header, cells, vddl, state, segments, [(0.0, SEARCH_VCTRL)],
                          segments[-1][3] + 0.1e-9, ["v(xck.r0p)", "v(xck.r0n)"], folder,
                          "bands")
    points = {band: read_frequency(data, start, end, f"band {band} at {SEARCH_VCTRL:.4f} V")
              for band, _, start, end in segments}
    band = min(points, key=lambda code: abs(points[code] - F_OUT))

    # second control voltage in that band, at least 50 mV away, for the gain
    shift = (F_OUT - points[band]) / (0.4 * F_OUT)
    shift = max(shift, 0.05) if shift >= 0 else min(shift, -0.05)
    second = min(max(SEARCH_VCTRL + shift, 0.7), 1.7)

    # read the band at both voltages in one run, which also times the feedback path
    read_start = CONTROL_STEP_S + CONTROL_SETTLE_S
    stop = max(PATH_MIN_S, read_start + FIT.reading_length(band, 1))
    control = [(0.0, SEARCH_VCTRL), (CONTROL_STEP_S, SEARCH_VCTRL),
               (CONTROL_STEP_S + FIT.CONTROL_EDGE_S, second)]
    vectors = ["v(xck.r0p)", "v(xck.r0n)", "v(xck.q2p)", "v(xck.q2n)", "v(xck.ck)", "v(fb)",
               "v(vpark)"]
    data = oscillator_run(header, cells, vddl, state, [(band,)], control, stop, vectors,
                          folder, "control")
    f1 = read_frequency(data, KICK_SETTLE_S, CONTROL_STEP_S,
                        f"band {band} at {SEARCH_VCTRL:.4f} V")
    f2 = read_frequency(data, read_start, stop, f"band {band} at {second:.4f} V")
    (v1, f1), (v2, f2) = sorted([(SEARCH_VCTRL, f1), (second, f2)])
    kvco = (f2 - f1) / (v2 - v1)
    if not kvco > 0:
        raise RuntimeError(f"the ring does not speed up with vctrl in band {band}")
    vctrl = v1 + (F_OUT - f1) / kvco
    if not 0.6 < vctrl < 1.8:
        raise RuntimeError(f"band {band} reaches 1.25 GHz only at {vctrl:.3f} V")

    # feedback path and vpark for the agreement
    path = dict(fb_delay_s=AGREE.path_delay(data, PATH_START_S, stop, vddl),
                vpark=float(np.mean(data["v(vpark)"][data["time"] > PATH_START_S])),
                ring_freq=f1 if v1 == SEARCH_VCTRL else f2)
    return band, vctrl, kvco, path


def pump_and_filter(header, cells, vddl, vctrl, folder):
    """Pump currents at the lock voltage, and R1, C1 and C2 from the filter's admittance."""
    output = run(lambda options: deck("* loop pump", header, cells,
                                      PUMP.format(vctrl=vctrl, vddl=vddl, options=options), ""),
                 folder, "pump")
    values = spice.figures(output)
    output = run(lambda options: deck("* loop filter", header, cells,
                                      FILTER.format(options=options), ""),
                 folder, "filter")
    low = re.search(r"^y_low\s*=\s*(\S+)\s+(\S+)", output, re.M)
    high = re.search(r"^y_high\s*=\s*(\S+)\s+(\S+)", output, re.M)
    if "icp_up" not in values or "icp_dn" not in values or not low or not high:
        raise RuntimeError("the pump run printed no current or filter admittance")
    if not (values["icp_up"] > 0 and values["icp_dn"] > 0):
        raise RuntimeError(f"pump currents up {values['icp_up']:.4g} A, dn {values['icp_dn']:.4g} A")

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
    return values["icp_up"], values["icp_dn"], r1, c1, c2


def detector_side(header, cells, vddl, vctrl, band, state, folder):
    """Operating point of the PLL outside the clock as the closed loop starts, under its names
    in the closed loop, or nothing when it does not converge."""
    bits = {f"b{i}": f"{vddl * ((band >> i) & 1):.5f}" for i in range(3)}
    body = DETECTOR.format(vctrl=vctrl, vddl=vddl, raw=DETECTOR_RAW, fb=state["fb"],
                           ib_cp=state["ib_cp"], vpark=state["vpark"], **bits)
    try:
        run(lambda options: deck("* loop detector side", header, cells,
                                 body.replace("{options}", options), ""), folder, "detector")
    except RuntimeError as error:
        print(f"  no seed for the probe's operating point: {error}", flush=True)
        return {}
    point = first_point(Path(folder) / DETECTOR_RAW)
    (Path(folder) / DETECTOR_RAW).unlink()
    return inside_loop(point)


def probe(header, cells, vddl, band, vctrl, clock, seed, folder):
    """First feedback edge with the reference held off, the reference path's delay, the start
    state that gave it and the node voltages of its operating point."""
    for index, state in enumerate(START_STATES):
        extra = state.format(vddl=vddl)
        body = top_level(40e-9, band, vctrl, extra, clock) + PROBE_EXTRA
        if seed:
            body += operating_point(seed, body, "operating point of the detector side")
        body += thermal_nodeset("\n".join([cells, spice.inline(ROOT / "ip" / "pll.spice"),
                                           body]))
        control = """{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary
save all
tran 10p {stop}
wrdata probe.txt v(clk_fb) v(src2) v(ref2p)
write {raw}
.endc""".replace("{stop}", f"{PROBE_S:.3g}").replace("{raw}", PROBE_RAW)
        name = f"probe{index}"
        run(lambda options: deck("* loop probe", header, cells, body,
                                 control.replace("{options}", options)), folder, name)
        data = measure.read_wrdata(folder / "probe.txt")
        fb = measure.crossings(data["time"], data["v(clk_fb)"], vddl / 2)
        if len(fb) == 0:
            raise RuntimeError("no feedback edge in the probe run")
        source = measure.crossings(data["time"], data["v(src2)"], vddl / 2)
        received = measure.crossings(data["time"], data["v(ref2p)"], vddl / 2)
        if len(source) == 0 or len(received) == 0:
            raise RuntimeError("no reference edge in the probe run")
        if fb[0] >= EARLIEST_FB_S:
            point = first_point(folder / PROBE_RAW)
            (folder / PROBE_RAW).unlink()
            return fb[0], received[0] - source[0], extra, point
        print(f"first feedback edge at {fb[0] * 1e9:.3f} ns is too early; trying another start",
              flush=True)
    raise RuntimeError("no start state gives a late enough first feedback edge")


def loop_stop(delay, cycles):
    """End of the closed loop, half a cycle after the last judged reference edge and its
    receiver's delay."""
    return delay + (cycles - 0.5) * T_REF + LOOP_TAIL_S


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/work/loop"))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    spice.require(args.corner)
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, vddl, temp = corner_inputs(args.corner)

    mark = cpu_seconds()
    state = clock_state(header, cells, temp, folder)
    clock = initial_conditions(inside_pll(state), "bias and clock after a cold start")
    mark = spent("cold start", mark)

    print("finding the preset band and control voltage on the open ring", flush=True)
    band, vctrl, kvco, path = preset(header, cells, vddl, state, folder)
    print(f"preset band {band}, vctrl {vctrl:.4f} V", flush=True)
    mark = spent("band and control reads", mark)

    print("measuring the pump and the filter at the lock voltage", flush=True)
    icp_up, icp_dn, r1, c1, c2 = pump_and_filter(header, cells, vddl, vctrl, folder)
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"icp_up_ua = {icp_up * 1e6:.2f}")
    print(f"icp_dn_ua = {icp_dn * 1e6:.2f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"c2_pf = {c2 * 1e12:.3f}", flush=True)

    # Unity gain from the pump's small-signal gain at lock, which the shifters' pulse-width
    # dependent delay puts well above the mean pump current
    mark = spent("pump and filter", mark)
    print("measuring the pump's gain at the lock voltage", flush=True)
    inputs = FIT.corner_inputs(args.corner)
    blocks = folder / "agree" / "blocks"
    try:
        charge = FIT.pump_charge(inputs, vctrl, blocks)
    except Exception as error:  # noqa: BLE001
        print(f"pump gain run failed: {error}", flush=True)
        charge = None
    else:
        equations = load("loop", "loop_equations")
        design = equations.Loop(icp=charge["pump_gain"], r1=r1, c1=c1, c2=c2, kvco=kvco,
                                n=DIVIDE, sampling_delay=0.5 * T_REF, vbp_pole=VBP_POLE)
        print(f"pump_gain_ua = {charge['pump_gain'] * 1e6:.2f}")
        print(f"ugb_mhz = {design.unity_gain() / 1e6:.2f}")
        print(f"pm_deg = {design.phase_margin():.1f}")
        print(f"zero_mhz = {design.f_zero / 1e6:.3f}", flush=True)

    mark = spent("pump gain", mark)
    print("probing the first feedback edge", flush=True)
    seed = detector_side(header, cells, vddl, vctrl, band, state, folder) if temp < 0 else {}
    first_fb, ref_delay, extra, probe_point = probe(header, cells, vddl, band, vctrl, clock,
                                                    seed, folder)
    delay = first_fb - STEP_S - ref_delay - 0.075e-9
    print(f"first feedback edge {first_fb * 1e9:.3f} ns, reference path {ref_delay * 1e12:.1f} ps",
          flush=True)
    mark = spent("probe", mark)

    # the netlist names every npn13G2, whose collector-emitter voltages are kept as maxima
    parents = spice.inline(ROOT / "ip" / "pll.spice")
    body = top_level(delay, band, vctrl, extra, clock)
    body += operating_point(probe_point, body, "operating point of the probe")
    pairs = measure.npn_terminals("\n".join([cells, parents, body]))
    nodes = sorted({node for _, c, e in pairs for node in (c, e) if node != "0"})
    stop = loop_stop(delay, args.cycles)
    lines = [".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames",
             "save v(clk_ref) v(clk_fb) v(ph0) v(late) v(xpll.vctrl) i(vdd) i(vddl) "
             + " ".join(f"v({node})" for node in nodes),
             f"tran 2p {stop:.6g} 0 {MAX_STEP}"]
    for index, (_, collector, emitter) in enumerate(pairs):
        emitter_v = "0" if emitter == "0" else f"v({emitter})"
        lines.append(f"let vce{index} = vecmax((v({collector}) - {emitter_v}) * (time ge {VCE_FROM_S:g}))")
        lines.append(f'echo "vce{index} = $&vce{index}"')
    lines += ["wrdata loop.txt v(clk_ref) v(clk_fb) v(ph0) v(late) v(xpll.vctrl) "
              "i(vdd) i(vddl)", ".endc"]
    print(f"running the closed loop for {stop * 1e9:.0f} ns with {len(pairs)} npn13G2",
          flush=True)
    output = run(lambda options: deck("* closed loop", header, cells, body,
                                      "\n".join([options] + lines)), folder, "loop")

    mark = spent("closed loop", mark)

    # phase error between the detector's clocks, read at the logic's clock ports
    data = measure.read_wrdata(folder / "loop.txt")
    time = data["time"]
    ref = measure.crossings(time, data["v(clk_ref)"], vddl / 2)
    fb = measure.crossings(time, data["v(clk_fb)"], vddl / 2)

    # judge only reference edges whose feedback edge can still fall inside the record
    ref = ref[ref < time[-1] - 0.5 * T_REF]
    fb = fb[(fb > ref[0] - 0.5 * T_REF) & (fb < ref[-1] + 0.5 * T_REF)]
    errors = measure.phase_errors(ref, fb)
    if len(errors) != args.cycles:
        raise RuntimeError(f"{len(errors)} reference cycles in the record, {args.cycles} run")
    window = (ref[-JUDGED - 1], ref[-1])
    np.savetxt(folder / "phase_error.csv",
               np.column_stack([ref[:len(errors)], errors]), delimiter=",",
               header="reference_edge_s,phase_error_s", comments="")
    print(f"init_err_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_err_ps = {measure.lock_error(errors, JUDGED) * 1e12:.2f}")

    # first reference edge after which the error stays within the lock limit
    outside = np.nonzero(np.abs(errors) > LOCK_LIMIT_S)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first < len(errors):
        print(f"settle_ns = {(ref[first] - ref[0]) * 1e9:.1f}")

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

    # model on the same step, anchored at the open-ring preset
    # A failure here leaves agree_pct unprinted, so that the transistor figures above still count
    print("running the model on the same step", flush=True)
    lock = AGREE.lock_vctrl(time, data["v(xpll.vctrl)"], *window)
    print(f"vctrl_offset_mv = {(lock - vctrl) * 1e3:.2f}")
    try:
        if charge is None:
            raise RuntimeError("no pump gain")
        figures = dict(band=band, vctrl=vctrl, kvco=kvco, icp_up=icp_up, icp_dn=icp_dn, r1=r1,
                       c1=c1, c2=c2, ref_delay=ref_delay)
        pct, _, _ = AGREE.loop_agreement(args.corner, figures, errors, lock, folder / "agree",
                                         charge=charge, path=path)
    except Exception as error:  # noqa: BLE001
        print(f"agreement run failed: {error}", flush=True)
    else:
        print(f"agree_pct = {pct:.1f}", flush=True)
    spent("agreement", mark)


if __name__ == "__main__":
    main()
