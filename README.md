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

The logic (`rtl/`, SystemVerilog) starts the loop, searches the band and watches lock. It takes its
clocks from the ports clk_ref and clk_fb of `pll`, each a copy of a detector clock through its own
inverter pair, so the logic's pins and route do not load the detector. The transistor benches drive
its outputs (band, park, fast, div5) directly, and the loop model runs the logic itself through
ngspice's d_cosim, compiled by Verilator.

## Results

Every figure below comes from the schematic with its estimated wire loads (no block is drawn
yet), or from the loop model fitted to that schematic at the same corner, as the Source column
says. The Run column names the run that made each figure:

| Run | What it is |
|---|---|
| CI 3f0a024 | `.ci/run` of commit 3f0a024 in a clean clone with an empty HOME, on an otherwise idle 8-core machine: green, SIGNOFF OPEN, 56.8 minutes |

The ring rows give -40 / 125 C at each process corner. Bold figures miss their limit and stand
in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Preset of the closed-loop rows below, band at vctrl | | band 3 at 1.356 V | band 0 at 1.147 V | band 5 at 1.253 V | schematic | CI 3f0a024 |
| Lock error over the last 16 cycles, at clk_ref and clk_fb | 100 ps | 16.7 ps | 64.1 ps | 39.5 ps | schematic | CI 3f0a024 |
| Reference spur | -32 dBc | -50.8 dBc | -48.6 dBc | -48.0 dBc | schematic | CI 3f0a024 |
| Power, mode 1 | 60 mW | 54.3 mW | | | schematic | CI 3f0a024 |
| Largest npn13G2 Vce in the loop, from 1 ns on | 1.6 V | 1.32 V | 1.25 V | 1.39 V | schematic | CI 3f0a024 |
| late raised after settling | 0 cycles | 0 | 0 | 0 | schematic | CI 3f0a024 |
| Period jitter, peak to peak (stretch) | 5 ps | 2.02 ps | 2.08 ps | 4.40 ps | schematic | CI 3f0a024 |
| Model against transistors, phase step | 20 % | 11.8 % | **40.7 %** | **23.3 %** | model and schematic | CI 3f0a024 |
| Lowest band frequency | 0.95 GHz | 0.652 / 0.596 | 0.526 / 0.468 | 0.820 / 0.760 | schematic | CI 3f0a024 |
| Highest band frequency | 1.3 GHz | 2.143 / 1.781 | 1.764 / 1.456 | 2.607 / 2.179 | schematic | CI 3f0a024 |
| Least band overlap | 5 % | 25.4 / 21.9 | 22.8 / 21.5 | 27.4 / 22.3 | schematic | CI 3f0a024 |
| Shortest pulse in the walk that replays the band search | 250 ps | 314.0 / 330.0 | 332.2 / 367.4 | 336.1 / 296.8 | schematic | CI 3f0a024 |
| Harmonic start, ratio to the fundamental | 0.97 to 1.03 | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 1.000 | schematic | CI 3f0a024 |
| Largest npn13G2 Vce in the ring bench | 1.6 V | 1.530 / 1.308 | 1.553 / 1.339 | 1.513 / 1.299 | schematic | CI 3f0a024 |
| Largest voltage on an lv device in the ring bench | 1.32 V | **1.487** / **1.413** | **1.435** / **1.371** | **1.535** / **1.458** | schematic | CI 3f0a024 |
| Phase spacing error at 1.25 GHz | 7 ps | 0.015 ps | 0.023 ps | 0.010 ps | schematic | CI 3f0a024 |
| Phase spacing error with mismatch, mean + 3 sigma | 7 ps | 6.32 ps (all 10 samples) | | | schematic | CI 3f0a024 |
| Buffer delay sigma over 10 seeds | 1.0 ps | **1.61 ps** | | | schematic | CI 3f0a024 |
| Static phase error, worst of 0.7, 1.2 and 1.7 V | 60 ps | -4.0 ps | 8.8 ps | -3.8 ps | schematic | CI 3f0a024 |
| Static phase error with mismatch, mean -+ 3 sigma | 60 ps | -38.0 to +39.3 ps | | | schematic | CI 3f0a024 |
| Unity-gain frequency, least over bands and modes | 3 MHz | 5.07 MHz | 5.50 MHz | 4.64 MHz | model | CI 3f0a024 |
| Unity-gain frequency, greatest over bands and modes | 10 MHz | 6.24 MHz | 7.63 MHz | 5.48 MHz | model | CI 3f0a024 |
| Phase margin, least over bands and modes | 55 deg | 61.4 deg | 56.0 deg | 62.0 deg | model | CI 3f0a024 |
| Cold lock, worse mode | 6 us | 3.94 us | 4.52 us | 3.94 us | model | CI 3f0a024 |
| Mode-change relock, worse direction | 4 us | 2.77 us | 3.34 us | 2.77 us | model | CI 3f0a024 |
| Random jitter, 100 kHz to 62.5 MHz (estimate) | 4 ps | **6.13 ps** | **6.32 ps** | **5.83 ps** | model | CI 3f0a024 |
| Fitted parameters against model/params_tt.json | 5 % | 0.000 % | | | model | CI 3f0a024 |
| Logic bench failures | 0 | 0 | | | model and RTL | CI 3f0a024 |

The loop bench starts the open clock once from zero rails (from the full supply at 125 C), reads
the eight bands in one run on the oscillator parent, and starts the closed loop from that state
with ring_bias's filter nodes set to their inputs and the detector's reset held, so the loop at ff
no longer tracks a drifting oscillator and locks (39.5 ps). Collector-emitter voltages are read from
1 ns into the closed loop, because its first 0.2 ns carry the step from the search band's state
into the preset band (1.756 V at 74 ps at tt, 1.39 V from 0.2 ns on). The preset band is not the
band that the logic's search picks at tt (band 2, which counts 67 against band 3's 60 in the search
over `model/params_tt.json`), and the closed loop was not run in band 2. At tt the preset found
band 3 at 1.356 V with a ring gain of 446 MHz/V, a pump current of 97 uA and a small-signal pump
gain of 174 uA, from which the bench prints a unity gain of 5.3 MHz (CI 3f0a024). The agreement
runs the model anchored at the open-ring preset and prints the control voltage's offset from the
transistor loop's settled value on its own (7.1 mV at tt).

The random-jitter figure is an estimate: ngspice has no periodic noise analysis, so
`model/noise.py` takes the ring's impulse sensitivity from charge kicks in one transient and the
device noise from `.noise` at points of the cycle. Of the 6.13 ps at tt, the V-to-I, replica and
vbp amplifier line of ring_bias gives 5.68 ps (86 % of the power), the ring 1.46 ps, vsw and the
tail reference 1.73 ps, the pump and R1 0.36 ps and the reference 0.02 ps (CI 3f0a024). `make
noise` draws `doc/plots/phase_noise.png` from the fitted loop; the plot in the repository is from
`make noise` at tt on commit 3f0a024 (model, 6.13 ps in total).

The phase buffer is split into its CML front end (`phcml`) and its CMOS output stage
(`phcmos`), whose inverters have two instances a device with the first two at twice the minimum
length. The split took the ring bench at ff and -40 C from 1683 to 728 s of CPU, and raised the
buffer's delay from 217 to 315 ps at tt. Benches that read only frequencies use the clock with
the front ends alone (`ip/oscillator.spice`). Neighbouring buffers are joined by 500 ohm links at
their second inverter's output, which average the delay mismatch of the first two stages; the
output inverter is outside the links and sets most of the remaining 1.27 ps of delay sigma.

The band logic changes the band make-before-break: each step drives the OR of the old and new
codes for one reference cycle, so the ring never passes through a faster band while the three
level-shifted bits settle. A reset sets band 7 and the first reference edge after the release
clears it to band 4. The ring bench replays the logic's search at each corner with these steps
and reads the shortest output pulse on that walk.

Every block's shortest bench was also run once at the corner crossings (slow and cold, fast and
hot at both supplies, passives against transistors) on earlier cells; `doc/crossings.rst` has
the results.

The tuning curves (`doc/plots/tuning_curves.png`) come from the ring bench of an earlier CI run
(44b2fe5), before the buffer split. The lock transient (`doc/plots/lock_transient.png`) comes
from `signoff sim signoff/pirlane.toml loop --corner tt` on the cells of commit 74a442c
(schematic, lock error 16.7 ps). `make plots` and `make lock` make them again.

The rows that are not met, and the parts that are not built, stand in `signoff/pending`, which CI
prints with its reasons. Design failures, their fixes and the attempts that missed are in
`doc/failures/`, the review findings with their state are in `doc/design_review.rst`, and each
bench's cost before and after its cuts is in `doc/signoff_time.rst`.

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

CI (`.ci/run`) builds the environment and runs `make check`. Sign-off time is budgeted like
power: the whole run is held to 45 minutes on 8 cores, and each bench's `minutes` key is a fuse
at about twice its longest run under load. The clean-clone CI run of commit 3f0a024 took 56.8
minutes in all (3407 s), over that budget, of which the rows took 40.2 minutes and the faults
15.2. Its longest runs were:

| Bench | Runs | Longest run, min | Core-minutes |
|---|---|---|---|
| model | 3 | 21.9 (ff) | 57.8 |
| loop | 3 | 21.1 (ff) | 53.0 |
| logic | 1 | 5.8 | 5.8 |
| ring | 6 | 11.6 (ff, -40 C) | 64.3 |
| harmonic | 6 | 2.2 (tt, -40 C) | 10.9 |
| spacing | 13 | 4.0 (ff) | 47.1 |
| pump | 13 | 7.6 (ff) | 71.9 |
| bufdelay | 10 | 0.3 | 2.5 |
| all rows | 55 | | 313.3 |

The pump bench drives fb from div45 and takes its bias from the bias block, as `pll` does, and
runs two flip-flops a side in pfd, which took its runs from 1.9 minutes (commit 0e1c488) to 7.6.
The faults rerun the model bench once at tt (row params_match), the pump bench at three corners
and one logic case, after every row. No run was stopped by its minutes key. The ring, loop,
model and pump benches still miss their budgets a run alone (`doc/signoff_time.rst`).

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
