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

The logic block is not built yet, so the benches drive its outputs (band, park, fast, div5) directly.

## Results

The whole PLL locks on transistors at the typical corner. Every figure below comes from the
schematic with its estimated wire loads (no block is drawn yet), and names the run that made it.
"CI 9c59036" is the ring and spacing part of `signoff run signoff/pirlane.toml` on commit 9c59036
in a clean clone (that run was stopped after those two benches). "loop tt" is `make lock`, and
"loop ss", "pump", "spacing" and "cpdev" are `signoff sim` runs of those benches, all on the
circuits of that commit.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lock_tt, lock error over the last 16 cycles | 100 ps | 21.9 ps | 23.8 ps | no operating point | loop tt, loop ss |
| Reference spur | -32 dBc | -40.3 dBc | -43.9 dBc | no operating point | loop tt, loop ss |
| Power, mode 1 | 60 mW | 51.0 mW | 41.4 mW | | loop tt, loop ss |
| Largest npn13G2 Vce in the loop | 1.6 V | 1.40 V | 1.35 V | no operating point | loop tt, loop ss |
| late raised after settling | 0 cycles | 0 | 0 | no operating point | loop tt, loop ss |
| Period jitter, peak to peak (stretch) | 5 ps | 3.46 ps | 2.98 ps | | loop tt, loop ss |
| Lowest band frequency, -40 / 125 C | 0.95 GHz | 0.787 / 0.729 | 0.630 / 0.567 | **0.995** / 0.917 | CI 9c59036 |
| Highest band frequency, -40 / 125 C | 1.3 GHz | 2.97 / 2.40 | 2.49 / 1.99 | 3.56 / 2.88 | CI 9c59036 |
| Least band overlap, -40 / 125 C | 5 % | 19.7 / 17.7 | 16.7 / 16.8 | 22.0 / 19.3 | CI 9c59036 |
| Shortest pulse in the band walk, -40 / 125 C | 250 ps | **137.8** / **203.2** | **33.0** / **228.2** | **134.7** / **173.4** | CI 9c59036 |
| Harmonic start, ratio to the fundamental, -40 / 125 C | 0.97 to 1.03 | 0.996 / 1.005 | 0.995 / 1.008 | 0.997 / 1.003 | CI 9c59036 |
| Phase spacing error at 1.25 GHz | 7 ps | 0.049 ps | 0.103 ps | 0.021 ps | CI 9c59036 |
| Phase spacing error with mismatch | 7 ps | about 15 ps (8 of 10 samples) | | | spacing, tt |
| Static phase error, worst of 0.7, 1.2 and 1.7 V | 60 ps | -11.9 ps | -18.2 ps | -11.2 ps | pump |
| Static phase error with mismatch, mean -+ 3 sigma | 60 ps | -58.8 to +24.8 ps | | | pump, tt |

Bold figures miss their limit. The loop at ff and -40 C stops in its preset runs, which find no
DC operating point for the whole clock. The measured loop parameters at tt are a ring gain of
562 MHz/V (44 % a volt) near 1.25 GHz in band 4, a pump current of 93 uA (cpdev) with a
small-signal pump gain near lock of about 155 uA (pump), R1 = 7.4 kohm, C1 = 21.6 pF and
C2 = 0.55 pF, which gives 6.0 MHz and 61 degrees from Icp. Because the pump's gain near lock is
about 1.7 times Icp, the real unity-gain frequency is higher; the fitted model will take it from
the pump bench. The tuning curves and the lock transient are in `doc/plots/`.

The rows that are not met, and the parts that are not built, stand in `signoff/pending`, which CI
prints with its reasons. Design failures and their fixes are in `doc/failures/`, and the review
findings with their state are in `doc/design_review.rst`.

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
