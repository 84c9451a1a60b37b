#!/usr/bin/env python3
"""Charge-pump loop equations."""

import argparse
import importlib.util
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# search range for the unity-gain frequency
F_LOW = 1e2
F_HIGH = 1e11
GRID_POINTS = 2001
BISECTIONS = 80


def _positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")


@dataclass(frozen=True)
class Loop:
    """Type-2 charge-pump loop with R1 in series with C1 and C2 across both.

    Units are SI, with kvco in Hz/V. The detector's sampling delay is in
    seconds (0 for the continuous-time loop) and vbp_pole in Hz (None for
    an oscillator without a bias loop).
    """

    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: float
    sampling_delay: float = 0.0
    vbp_pole: float | None = None

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "kvco", "n"):
            _positive(name, getattr(self, name))
        if not math.isfinite(self.sampling_delay) or self.sampling_delay < 0:
            raise ValueError(f"sampling_delay must be 0 or more, got {self.sampling_delay}")
        if self.vbp_pole is not None:
            _positive("vbp_pole", self.vbp_pole)

    # filter corners
    @property
    def f_zero(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    @property
    def f_pole(self):
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)

    def impedance(self, f):
        """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        c_series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r1 * self.c1) / (
            s * (self.c1 + self.c2) * (1 + s * self.r1 * c_series))

    def oscillator(self, f):
        """Phase out per volt of vctrl: 2 pi Kvco / s, through the vbp pole."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        h = 2 * np.pi * self.kvco / s
        if self.vbp_pole is not None:
            h = h / (1 + s / (2 * np.pi * self.vbp_pole))
        return h

    def open_loop(self, f):
        """G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N * exp(-s T_ref / 2)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        detector = self.icp / (2 * np.pi) * np.exp(-s * self.sampling_delay)
        return detector * self.impedance(f) * self.oscillator(f) / self.n

    def unity_gain(self):
        """First frequency where |G| falls through 1, in Hz."""
        grid = np.geomspace(F_LOW, F_HIGH, GRID_POINTS)
        magnitude = np.abs(self.open_loop(grid))
        if magnitude[0] <= 1:
            raise ValueError(f"|G| is below 1 already at {F_LOW:g} Hz")
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0:
            raise ValueError(f"|G| is above 1 up to {F_HIGH:g} Hz")

        # bisect in log f between the bracketing grid points
        low = math.log(grid[below[0] - 1])
        high = math.log(grid[below[0]])
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if abs(self.open_loop(math.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))

    def phase(self, f):
        """Unwrapped phase of G in degrees, followed up from F_LOW."""
        grid = np.geomspace(F_LOW, f, GRID_POINTS)
        phases = np.unwrap(np.angle(self.open_loop(grid)))

        # Both integrators put G near -180 degrees at F_LOW, which angle() can return as +180
        # when the phase there sits a hair past -180 degrees, so start the unwrap below zero.
        if phases[0] > 0:
            phases -= 2 * np.pi
        return math.degrees(phases[-1])

    def phase_margin(self):
        """180 degrees plus the phase of G at unity gain."""
        return 180 + self.phase(self.unity_gain())

    # closed-loop noise transfer
    def reference_to_output(self, f):
        """Reference (or detector-referred) phase to output phase, N G / (1 + G)."""
        g = self.open_loop(f)
        return self.n * g / (1 + g)

    def pump_to_output(self, f):
        """Pump noise current to output phase in rad/A, (2 pi / Icp) N G / (1 + G)."""
        return 2 * np.pi / self.icp * self.reference_to_output(f)

    def oscillator_to_output(self, f):
        """Free-running oscillator phase to output phase, a high-pass 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(f))

    # reference spur
    def spur_dbc(self, current_peak, f_ref):
        """Spur at f_ref for a pump current with this peak amplitude at f_ref.

        The ripple on vctrl phase-modulates the oscillator by
        beta = |I Z(f_ref) 2 pi Kvco / s|, and narrow-band FM puts each
        sideband at beta / 2.
        """
        _positive("f_ref", f_ref)
        beta = abs(current_peak * self.impedance(f_ref) * self.oscillator(f_ref))
        if beta == 0:
            return -math.inf
        return 20 * math.log10(beta / 2)

    def leakage_spur_dbc(self, leakage, f_ref):
        """Spur when the pump must replace a steady leakage from vctrl."""
        _positive("leakage", leakage)
        period = 1 / f_ref
        width = leakage * period / self.icp
        return self.spur_dbc(harmonic([(self.icp, 0.0, width)], period), f_ref)

    def mismatch_spur_dbc(self, i_up, i_down, t_on, f_ref):
        """Spur from unequal up and down currents that overlap for t_on."""
        _positive("f_ref", f_ref)
        weak, strong = sorted((i_up, i_down))
        offset = static_offset(t_on, i_up, i_down)

        # weaker source alone first, then the difference while both are on
        pulses = [(-weak, 0.0, offset), (strong - weak, offset, t_on)]
        return self.spur_dbc(harmonic(pulses, 1 / f_ref), f_ref)


def static_offset(t_on, i_up, i_down):
    """Static phase offset in seconds, t_on (Imax / Imin - 1).

    Imax is the larger current, whether it is up or down ("A 3.3 V Low-Jitter
    Frequency Synthesizer for a Fast Ethernet Transceiver", section 3.1, gives
    the same offset as a fraction of the reference period).
    """
    _positive("t_on", t_on)
    _positive("i_up", i_up)
    _positive("i_down", i_down)
    return t_on * (max(i_up, i_down) / min(i_up, i_down) - 1)


def harmonic(pulses, period):
    """Peak amplitude at 1 / period of a train of rectangular current pulses.

    Each pulse is (amplitude, start, width), repeated every period.
    """
    _positive("period", period)
    omega = 2 * math.pi / period
    total = 0j
    for amplitude, start, width in pulses:
        if width < 0:
            raise ValueError(f"pulse width must be 0 or more, got {width}")
        total += amplitude * (np.exp(-1j * omega * start)
                              - np.exp(-1j * omega * (start + width))) / (1j * omega)
    return abs(2 / period * total)


# "A 3.3 V Low-Jitter Frequency Synthesizer for a Fast Ethernet Transceiver",
# section 3.3, in continuous time without the sampling delay
PUBLISHED = Loop(icp=50e-6, r1=10e3, c1=30e-12, c2=1.5e-12, kvco=120e6, n=5)

F_REF = 125e6
ROOT = Path(__file__).resolve().parent.parent


def fitted(path):
    """Mode 1 loop of a fitted parameter file, from model/fit.py."""
    spec = importlib.util.spec_from_file_location("model_fit", ROOT / "model" / "fit.py")
    fit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fit)
    params = json.loads(Path(path).read_text())
    loop, band, vctrl = fit.fitted_loop(params, sys.modules[__name__])
    return loop, params, band, vctrl


def report(title, loop):
    print(title)
    print(f"  ugb_mhz = {loop.unity_gain() / 1e6:.3f}")
    print(f"  pm_deg = {loop.phase_margin():.2f}")
    print(f"  zero_mhz = {loop.f_zero / 1e6:.3f}")
    print(f"  pole_mhz = {loop.f_pole / 1e6:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t-on-ps", type=float,
                        help="pump overlap for a static offset estimate, in ps")
    parser.add_argument("--mismatch-pct", type=float, default=2.0,
                        help="up current above down, in percent (default 2)")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.json"),
                        help="fitted parameters (default model/params_tt.json)")
    args = parser.parse_args()

    report("published design, continuous time", PUBLISHED)
    pirlane, params, band, vctrl = fitted(args.params)
    report(f"pirlane mode 1, {params['corner']}, band {band} at {vctrl:.3f} V, fitted in "
           f"{args.params}, with sampling delay and vbp pole", pirlane)
    print(f"  leakage_spur_dbc_1na = {pirlane.leakage_spur_dbc(1e-9, F_REF):.1f}")

    if args.t_on_ps is not None:
        t_on = args.t_on_ps * 1e-12
        i_dn = 0.5 * (params["icp_up"] + params["icp_dn"])
        i_up = i_dn * (1 + args.mismatch_pct / 100)
        offset = static_offset(t_on, i_up, i_dn)
        spur = pirlane.mismatch_spur_dbc(i_up, i_dn, t_on, F_REF)
        print(f"pump mismatch of {args.mismatch_pct:g} % over {args.t_on_ps:g} ps")
        print(f"  static_pe_ps = {offset * 1e12:.2f}")
        print(f"  spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    main()
