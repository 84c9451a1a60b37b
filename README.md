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
the logic itself through ngspice's d_cosim and Icarus.

## Results

Every figure below comes from the schematic with its estimated wire loads (no block is drawn
yet), or from the loop model fitted to that schematic at the same corner, as the Source column
says. The Run column names the run that made each figure:

| Run | What it is |
|---|---|
| CI 44b2fe5 | `signoff run signoff/pirlane.toml` of commit 44b2fe5 in a clean clone with an empty HOME; the pump and logic benches are unchanged since, and its spacing run with mismatch had the earlier 90 kohm phase buffer |
| CI 903500a | `.ci/run` of commit 903500a in a clean clone with an empty HOME, beside other runs for its first hour |
| sim 80k | `signoff sim` of the ring, spacing, loop and model benches at tt, ss and ff on commit 91a5524 with the 80 kohm phase buffer and the bias-wait change of the commit that landed them, whose cells equal the present ones; the ring and pump benches and the loop and model benches' warm steps are unchanged since |
| sim fast | `signoff sim` of one bench at one corner each, beside other runs, with the faster benches of `doc/failures/ci.rst`: the spacing bench at tt, ss and ff (commit 989294e, before it stopped at a first failed run), the model bench at tt (commit 03d343a) and ff (its cold start, with the bias wait still after the band table), and the loop bench at ff (commit 563939f, whose cold state was taken at 100 ns with the default solver; the present bench, at 70 ns with KLU, gave 57.7 ps, -47.75 dBc and 3.9 % at ff on commit 6ee7f3c) |
| model tt | `bench/model.py` by hand at tt on commit 2b1f23d (the jitter estimate's split by source) |

The ring rows give -40 / 125 C at each process corner. Bold figures miss their limit and stand
in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lock error over the last 16 cycles | 100 ps | 17.2 ps | 25.3 ps | 53.6 ps | schematic | sim 80k (tt, ss), sim fast (ff) |
| Reference spur | -32 dBc | -42.8 dBc | -51.8 dBc | -48.1 dBc | schematic | sim 80k (tt, ss), sim fast (ff) |
| Power, mode 1 | 60 mW | 50.6 mW | | | schematic | sim 80k |
| Largest npn13G2 Vce in the loop | 1.6 V | 1.31 V | 1.25 V | 1.39 V | schematic | sim 80k (tt, ss), sim fast (ff) |
| late raised after settling | 0 cycles | 0 | 0 | 0 | schematic | sim 80k (tt, ss), sim fast (ff) |
| Period jitter, peak to peak (stretch) | 5 ps | 3.50 ps | 2.55 ps | 3.76 ps | schematic | sim 80k (tt, ss), sim fast (ff) |
| Model against transistors, phase step | 20 % | 4.3 % | 9.7 % | 3.7 % | model and schematic | sim 80k (tt, ss), sim fast (ff) |
| Lowest band frequency | 0.95 GHz | 0.650 / 0.611 | 0.521 / 0.486 | 0.817 / 0.774 | schematic | sim 80k |
| Highest band frequency | 1.3 GHz | 2.156 / 1.771 | 1.773 / 1.440 | 2.622 / 2.170 | schematic | sim 80k |
| Least band overlap | 5 % | 25.0 / 19.7 | 22.0 / 19.2 | 27.3 / 20.9 | schematic | sim 80k |
| Shortest pulse in the band walk | 250 ps | **227.2** / 283.6 | **240.8** / 341.3 | **194.1** / **234.4** | schematic | sim 80k |
| Harmonic start, ratio to the fundamental | 0.97 to 1.03 | 0.996 / 1.005 | 0.995 / 1.007 | 0.998 / 1.004 | schematic | sim 80k |
| Largest npn13G2 Vce in the ring bench | 1.6 V | 1.495 / 1.278 | 1.521 / 1.303 | 1.482 / 1.263 | schematic | sim 80k |
| Largest voltage on an lv device in the ring bench | 1.32 V | **1.488** / **1.413** | **1.435** / **1.371** | **1.535** / **1.458** | schematic | sim 80k |
| Phase spacing error at 1.25 GHz | 7 ps | 0.051 ps | 0.088 ps | 0.022 ps | schematic | sim fast |
| Phase spacing error with mismatch, mean + 3 sigma | 7 ps | **6 of 10 samples lost their operating point** (4 gave 2.93 to 5.86 ps) | | | schematic | CI 903500a |
| Static phase error, worst of 0.7, 1.2 and 1.7 V | 60 ps | -3.6 ps | 11.5 ps | -4.2 ps | schematic | CI 44b2fe5 |
| Static phase error with mismatch, mean -+ 3 sigma | 60 ps | -51.2 to +36.9 ps | | | schematic | CI 44b2fe5 |
| Unity-gain frequency, least over bands and modes | 3 MHz | 5.05 MHz | 4.78 MHz | 5.21 MHz | model | sim fast (tt, ff), sim 80k (ss) |
| Unity-gain frequency, greatest over bands and modes | 10 MHz | 6.21 MHz | 6.90 MHz | 6.21 MHz | model | sim fast (tt, ff), sim 80k (ss) |
| Phase margin, least over bands and modes | 55 deg | 61.4 deg | 58.0 deg | 61.3 deg | model | sim fast (tt, ff), sim 80k (ss) |
| Cold lock, worse mode | 6 us | 3.89 us | 4.43 us | 4.43 us | model | sim fast (tt, ff), sim 80k (ss) |
| Mode-change relock, worse direction | 4 us | 2.70 us | 3.25 us | 3.25 us | model | sim fast (tt, ff), sim 80k (ss) |
| Random jitter, 100 kHz to 62.5 MHz (estimate) | 4 ps | **6.15 ps** | **6.75 ps** | **5.42 ps** | model | sim fast (tt, ff), sim 80k (ss) |
| Logic bench failures | 0 | 0 | | | model and RTL | CI 44b2fe5 |

Below 0 C the powered clock has no operating point, so the loop bench at ff ramps the open clock
once from zero rails behind a powered bias, with the filter bypass held, and starts every preset
reading and the closed loop's clock state from that state, with the ring bias filter outputs at
their sources. The clock state is taken just after a falling feedback edge, so that the detector
starts quiet (`doc/failures/loop.rst`, attempt 8). The model bench's figures at ff for cold lock and relock and its jitter estimate
come from runs with the reference's first edge 1 ns into the run and the ring noise run on the
default solver, both now in the model. A reworked ring_bias brought the model bench's jitter
estimate to 3.30 ps at tt (`signoff sim` of the model bench on branch wip-ring-bias-rework-v3), but
the spacing bench at ff did not yet read it after its cold rail ramp and the other corners had
not run with it (`doc/failures/bias.rst`). The phase buffer's 80 kohm base resistor is on main and
holds every npn13G2 of the ring bench to 1.521 V at most (ss and -40 C, sim 80k). The static div45
with its start state met lv_max in the ring bench, but the CI run of branch int7 that held it lost
the bandgap's operating point in two benches. Branches int7 and wip-ring-bias-rework-v3 were lost
with a machine; the reworked ring_bias and attempt 4 of the static divider survive in commit
dde058a of main's history (`doc/failures/branches.rst`).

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

Three faults are planted in a copy of the project, each a patch that a designer could have made,
and each must turn a met row into a missed one. `signoff run` plants the first two in CI. The
filter fault is planted only by `signoff run --release`: it reruns the model bench at all three
corners after every other check, and in the CI run of commit 91a5524 that took CI past its limit
of 7200 s. Its figures below come from hand runs.

| Fault | Patch | Caught by | Run |
|---|---|---|---|
| The band search keeps the bracketing band farther from its target count | `tests/faults/logic_far_band.patch` | logic bench failures | caught in CI 32c2cb5 |
| The pump's dn sink at half its current | `tests/faults/cp_dn_half.patch` | static phase error | caught in CI 32c2cb5 |
| C1 of the filter at a tenth of its value | `tests/faults/lpf_c1_tenth.patch` | phase margin | 15.5 deg at tt, 17.3 deg at ss and 12.4 deg at ff (model bench, `signoff sim` on a patched copy of 32c2cb5) |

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

CI (`.ci/run`) builds the environment and runs `make check`. On an 8-core machine the CI run of
commit 32c2cb5 took 5361 s (89 minutes), far over the 30 minutes that CI aims at. The CI runs of
commits 91a5524 and a16442f were stopped at the limit of 7200 s, and the filter fault has since
been planted only at a release. The loop and model benches now reuse one cold start at ff, the
spacing bench trims and records faster and stops at its first failed run, and the logic bench and
the tests run beside other work (`doc/failures/ci.rst`). The CI run of commit 8b24b7d, which held
most of these changes, had started the loop and model benches only 77 minutes into its spec
check, and it was stopped at 96 minutes because it could no longer end within 7200 s. Estimated
from their wall times, the check's runs need about 900 CPU minutes, near two hours on eight cores,
so CI will not pass until the ring, model, loop and spacing benches cost about a third less.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block; `ring.spice`, `clock.spice` and `pll.spice` are the parents that benches include |
| bench/ | ngspice decks and the Python drivers of the ring, spacing, pump and loop benches, and block benches |
| model/ | Loop equations, the fitted loop model with its Verilog-A ring, the fit, the noise estimate and the start-up bench |
| sizing/ | Kit device sweeps and the tables that the circuits are sized from |
| pirlane/ | Kit runner and waveform measurements |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block interfaces, design review, design-failure notes, plots |
| tests/ | Tests of the measurements, the loop equations and the model, the logic's lint and reset tests, and the planted faults |
| rtl/ | The logic, with its register map and sequences in `rtl/README.md` |
