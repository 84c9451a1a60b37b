# Pirlane

Pirlane is a 16-phase 1.25 GHz clock PLL for the receive side of a 10 Gb/s serial lane, designed
at transistor level on the IHP SG13G2 kit. Its sixteen phases, 50 ps apart, come straight from the
eight stages of an emitter-coupled npn13G2 ring, so no delay-locked loop follows the oscillator.
The same idea was published for a CMOS fast-Ethernet synthesizer ("A 3.3 V Low-Jitter Frequency
Synthesizer for a Fast Ethernet Transceiver", Chinese Journal of Semiconductors, 2005, section 2).
A 125 MHz reference drives the loop, which divides by 10 (1.25 GHz) or by 8 (1.0 GHz).

```
 ref ─50 Ω─► refbuf ─ refclk ──┬──► pfd ─ up, dn ─► lvlshift ─► cp ─ vctrl ─┬─ lpf
                               │     ▲ fbclk  └► lockchk ─ late   ▲ park    ▼
 rst_n, mode, reg bus ──► logic ◄────┤        band ─► lvlshift ─┴──► ring_bias ─ vbn, vbp ─► ring (8 × ring_stage)
 lock, reg_rdata ◄──────────┘        │                                                      │ 8 differential outputs
                                     └── div45 (TSPC ÷4/÷5) ◄─ cml2cmos ◄─ div2 (CML ÷2) ◄─┤ stage 0
                                               ph[15:0] ◄─ 16 × phbuf ◄───────────────────┘
                         bias (bandgap, reference currents, vsw, vpark) feeds every analog block
```

The logic block is not built yet; the benches drive its outputs (band, park, mode) directly.

## Results

No row is met yet on transistors in CI. The benches of the ring, the spacing, the pump and the
closed loop are being brought up, and each row stands in `signoff/pending` until its bench
prints it.

Every figure above comes from the schematic with its estimated wire loads; no block is drawn
yet. The rows that are not met, and the parts that are not built, stand in `signoff/pending`,
which CI prints.

## Running it

The main job runs the whole transistor PLL in mode 1 at the typical corner, from a preset band and
control voltage with a 0.5 ns phase error, prints the lock figures and writes the lock transient
plot to `doc/plots/lock_transient.png`:

    make lock

The test command runs the project's tests and the sign-off, and prints the pending list:

    make check

## Tools

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45 with
the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list. Python packages (numpy, matplotlib,
pytest) are installed from PyPI into `build/venv` by `make venv`.

CI (`.ci/run`) builds the environment and runs `make check`. Its wall time is not recorded yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block; `ring.spice`, `clock.spice` and `pll.spice` are the parents that benches include |
| bench/ | ngspice decks and the Python drivers of the ring, spacing, pump and loop benches, and block benches |
| model/ | Loop equations and the behavioural closed loop |
| sizing/ | Kit device sweeps and the tables that the circuits are sized from |
| pirlane/ | Kit runner and waveform measurements |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block interfaces, design review, design-failure notes, plots |
| tests/ | Tests of the measurements and the loop equations |
| rtl/ | The logic (not built yet) |
