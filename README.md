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

The logic (`rtl/`, SystemVerilog) starts the loop, searches the band and watches lock. The
transistor benches drive its outputs (band, park, fast, div5) directly, and the loop model runs
the logic itself through ngspice's d_cosim, compiled by Verilator.

## Results

Every figure below comes from the schematic with its estimated wire loads (no block is drawn
yet), or from the loop model fitted to that schematic at the same corner, as the Source column
says. The Run column names the run that made each figure:

| Run | What it is |
|---|---|
| CI 44b2fe5 | `signoff run signoff/pirlane.toml` of commit 44b2fe5 in a clean clone with an empty HOME; the ring, pump and logic benches are unchanged since |
| sim 74a26c0 | `signoff sim` of one bench at one corner on commit 74a26c0, whose cells and benches equal the present ones for that bench |
| loop ff, sim 2b1f23d | `signoff sim` of the loop bench (with its cold start below 0 C and the agreement run) and of the spacing bench at ff, on the cells and benches of commit 2b1f23d |
| model tt | `bench/model.py` by hand at tt on commit 2b1f23d |
| model ss, model ff | `bench/model.py` by hand at ss and ff on the present fit and cells (at ss the ring noise run still on KLU); at ff the cold lock, relock and jitter figures come from reruns with the two model fixes named below |
| agree | `model/agree.py` by hand on the loop bench's runs at tt (CI 44b2fe5) and ss |

The ring rows give -40 / 125 C at each process corner. Bold figures miss their limit and stand
in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lock error over the last 16 cycles | 100 ps | 17.1 ps | 26.2 ps | **180.4 ps** | schematic | CI 44b2fe5, sim 74a26c0, loop ff |
| Reference spur | -32 dBc | -42.8 dBc | -51.8 dBc | -37.4 dBc | schematic | as above |
| Power, mode 1 | 60 mW | 50.5 mW | | | schematic | CI 44b2fe5 |
| Largest npn13G2 Vce in the loop | 1.6 V | 1.41 V | 1.35 V | 1.47 V | schematic | as above |
| late raised after settling | 0 cycles | 0 | 0 | 0 | schematic | as above |
| Period jitter, peak to peak (stretch) | 5 ps | 3.53 ps | 2.59 ps | **5.81 ps** | schematic | as above |
| Model against transistors, phase step | 20 % | 4.3 % | 9.9 % | **34.7 %** | model and schematic | agree, loop ff |
| Lowest band frequency | 0.95 GHz | 0.649 / 0.612 | 0.520 / 0.475 | 0.817 / 0.775 | schematic | CI 44b2fe5 |
| Highest band frequency | 1.3 GHz | 2.157 / 1.771 | 1.774 / 1.441 | 2.622 / 2.171 | schematic | CI 44b2fe5 |
| Least band overlap | 5 % | 25.0 / 19.6 | 22.0 / 19.2 | 27.3 / 20.8 | schematic | CI 44b2fe5 |
| Shortest pulse in the band walk | 250 ps | **227.2** / 283.6 | **240.7** / 341.5 | **194.0** / **234.3** | schematic | CI 44b2fe5 |
| Harmonic start, ratio to the fundamental | 0.97 to 1.03 | 0.996 / 1.004 | 0.995 / 1.007 | 0.998 / 1.004 | schematic | CI 44b2fe5 |
| Largest npn13G2 Vce in the ring bench | 1.6 V | 1.587 / 1.376 | **1.610** / 1.401 | 1.572 / 1.359 | schematic | CI 44b2fe5 |
| Largest voltage on an lv device in the ring bench | 1.32 V | **1.488** / **1.413** | **1.435** / **1.371** | **1.535** / **1.459** | schematic | CI 44b2fe5 |
| Phase spacing error at 1.25 GHz | 7 ps | 0.045 ps | 0.088 ps | 0.021 ps | schematic | sim 74a26c0 (tt, ss), sim 2b1f23d (ff) |
| Phase spacing error with mismatch, mean + 3 sigma | 7 ps | **3 of 10 samples lost their operating point** | | | schematic | CI 44b2fe5 |
| Static phase error, worst of 0.7, 1.2 and 1.7 V | 60 ps | -3.6 ps | 11.5 ps | -4.2 ps | schematic | CI 44b2fe5 |
| Static phase error with mismatch, mean -+ 3 sigma | 60 ps | -51.2 to +36.9 ps | | | schematic | CI 44b2fe5 |
| Unity-gain frequency, least over bands and modes | 3 MHz | 5.06 MHz | 4.78 MHz | 5.21 MHz | model | model tt, model ss, model ff |
| Unity-gain frequency, greatest over bands and modes | 10 MHz | 6.22 MHz | 6.91 MHz | 6.23 MHz | model | as above |
| Phase margin, least over bands and modes | 55 deg | 61.4 deg | 57.9 deg | 61.3 deg | model | as above |
| Cold lock, worse mode | 6 us | 3.89 us | 4.43 us | 4.43 us | model | as above |
| Mode-change relock, worse direction | 4 us | 2.70 us | 3.24 us | 3.25 us | model | as above |
| Random jitter, 100 kHz to 62.5 MHz (estimate) | 4 ps | **6.14 ps** | **6.76 ps** | **5.43 ps** | model | as above |
| Logic bench failures | 0 | 0 | | | model and RTL | CI 44b2fe5 |

The loop at ff starts from a cold clock (its rails ramp from zero behind a powered bias), holds
frequency, and keeps a phase error near 165 to 180 ps while vctrl creeps up, so the lock row is
missed there. The model bench's figures at ff for cold lock and relock and its jitter estimate
come from runs with the reference's first edge 1 ns into the run and the ring noise run on the
default solver, both now in the model. A reworked ring_bias brought the jitter estimate to 2.71 ps
at tt in a hand run, but the sign-off benches lost their operating point at ss and ff with it, so
it was kept off main; its cells stay in commit dde058a of main's history (`doc/failures/bias.rst`).

At tt the loop bench's preset found band 2 at 1.076 V with a ring gain of 537 MHz/V and a pump
current of 93 uA. The model bench fits the pump's small-signal gain near zero offset at 173 uA,
about 1.9 times the pump current, because the shifters' delay grows with the pulse width, and the
filter (4.3 kohm, 37.8 pF, 0.95 pF) is sized from that gain. The loop bench ends by running the
model on its own phase step (`model/agree.py`), with the model's ring set to the transistor
loop's settled control voltage.

The random-jitter figure is an estimate: ngspice has no periodic noise analysis, so
`model/noise.py` takes the ring's impulse sensitivity from charge kicks in one transient and the
device noise from `.noise` at points of the cycle. Most of the 6.14 ps at tt comes from the V-to-I,
replica and vbp amplifier of ring_bias (5.72 ps; ring 1.31, vsw and tail reference 1.75, pump and
R1 0.41, reference 0.02; model tt). The phase-noise plot (`doc/plots/phase_noise.png`) comes from `make
noise` at tt before the filter was re-sized, which gave 4.92 ps in total.

Every block's shortest bench was also run once at the corner crossings (slow and cold, fast and
hot at both supplies, passives against transistors); `doc/crossings.rst` has the results.

The tuning curves (`doc/plots/tuning_curves.png`) and the lock transient
(`doc/plots/lock_transient.png`) come from the ring and loop benches of CI 44b2fe5 at tt.
`make plots` and `make lock` make them again.

The rows that are not met, and the parts that are not built, stand in `signoff/pending`, which CI
prints with its reasons. Design failures, their fixes and the attempts that missed are in
`doc/failures/`, and the review findings with their state are in `doc/design_review.rst`.

## Running it

The main job runs the whole transistor PLL in mode 1 at the typical corner, from a preset band and
control voltage with a 0.5 ns phase error, prints the lock figures and writes the lock transient
plot to `doc/plots/lock_transient.png`:

    make lock

The test command runs the project's tests and the sign-off, and prints the pending list:

    make check

Other targets run one part at one corner (`CORNER=tt`, `ss` or `ff`):

| Target | Runs |
|---|---|
| `make model` | The model bench: fit at the corner, loop figures over every band and mode, cold lock, relock and the jitter estimate |
| `make band-hold` | The model bench with the band tables at -40 and 125 C, and the band-hold check |
| `make params` | The model bench at tt, writing `model/params_tt.json` for the logic bench |
| `make logic`, `make logic-lint`, `make logic-reset` | The logic bench around the model, the Verilator lint, and the Icarus reset and watchdog tests |
| `make noise` | The jitter estimate and `doc/plots/phase_noise.png` |
| `make startup` | The start-up bench of bias, ring_bias and the clock from a supply ramp |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, and ngspice 45 with
the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list. The logic and the model also need
Icarus Verilog, Verilator and OpenVAF. Python packages (numpy, matplotlib, pytest) are installed
from PyPI into `build/venv` by `make venv`.

CI (`.ci/run`) builds the environment and runs `make check`. The clean-clone CI run of commit
114eb9f on an 8-core machine used 940 core-minutes and needed 136 minutes for the spec check
alone, past CI's limit of 120 (`doc/failures/ci.rst`). The ring, spacing, loop and model benches
are therefore held to twice their budgets by their minutes keys, and the rows of a run that
overruns stand in `signoff/pending` with the figures last read. The figures above come from the
runs that the Run column names, not from CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block; `ring.spice`, `phbuf.spice`, `clock.spice`, `oscillator.spice` (the clock with the buffers' front ends alone, for frequency reads) and `pll.spice` are the parents that benches include |
| bench/ | ngspice decks and the Python drivers of the ring, spacing, pump and loop benches, and block benches |
| model/ | Loop equations, the fitted loop model with its Verilog-A ring, the fit, the noise estimate and the start-up bench |
| sizing/ | Kit device sweeps and the tables that the circuits are sized from |
| pirlane/ | Kit runner and waveform measurements |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block interfaces, design review, design-failure notes, plots |
| tests/ | Tests of the measurements, the loop equations and the model, the logic's lint and reset tests, and the planted faults |
| rtl/ | The logic, with its register map and sequences in `rtl/README.md` |
