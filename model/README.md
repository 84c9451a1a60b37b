# Loop model

The loop is a type-2 charge-pump PLL. The pump (Icp) drives a second-order passive filter, in which
R1 is in series with C1 and C2 is across both. The ring follows vctrl with a gain Kvco in Hz/V,
through the pole of its own vbp loop, and the feedback divides by N. The detector samples the
phase once per reference cycle, which is modelled as a delay of half a reference period.

`loop.py` holds the small-signal equations. The fitted loop model (`pll_model.py` with the ring
of `ring.va`) closes the same loop in ngspice, with the logic of `rtl/` co-simulated, on
parameters that `fit.py` takes from the transistor blocks at one corner. `noise.py` estimates the
random jitter and `startup.py` measures the bias wait. `behavioural.spice` is the first hand-set
loop, kept as a quick reference.

## Loop equations

`loop.py` gives the filter impedance, the open-loop gain, the unity-gain frequency and the phase
margin, the static offset from pump mismatch, the reference spur from leakage or mismatch, and the
closed-loop noise transfer from the reference, the pump and the oscillator to the output.

Run it from the repository root:

```
build/venv/bin/python model/loop.py
build/venv/bin/python model/loop.py --t-on-ps 440 --mismatch-pct 2
```

It prints the published design as a known answer and the Pirlane design point. The second form
also prints the static offset and spur for a pump whose up source is stronger by the given percent
over the given overlap.

| Case | Icp | R1 | C1 | C2 | Kvco | N | Extras |
|---|---|---|---|---|---|---|---|
| Published design | 50 µA | 10 kΩ | 30 pF | 1.5 pF | 120 MHz/V | 5 | none |
| Pirlane, mode 1, tt | 100 µA | 10 kΩ | 16 pF | 0.4 pF | 312.5 MHz/V | 10 | 4 ns sampling delay, vbp pole at 150 MHz |

The published design comes from "A 3.3 V Low-Jitter Frequency Synthesizer for a Fast Ethernet
Transceiver" (section 3.3), which states 65° of margin for these values. In its continuous-time
form the script gives 1.87 MHz and 64.6°. The static offset is t_on·(Imax/Imin − 1), where Imax is
the larger of the two pump currents (section 3.1 of the same paper). The spur estimate treats the
ripple on vctrl as narrow-band FM, so each sideband is at β/2.

The tests are in `tests/test_loop.py`:

```
build/venv/bin/python -m pytest -v tests/test_loop.py
```

## Fitted loop model

`pll_model.py` writes and runs ngspice decks of the loop from a dictionary of fitted parameters
(JSON). The ring is `ring.va`, eight behavioural differential stages written as `ddt` states and
compiled by OpenVAF into `build/model/ring.osdi`. Its frequency follows a band table (frequency
against control voltage for each band code) through the vbp pole. The pump is a pair of
currents with the measured small-signal gain near zero offset, R1, C1 and C2 are the measured
filter, and the detector, lock checker and dividers are XSPICE gates with the fitted delays. The
logic runs through `d_cosim` as a Verilator library, `build/model/logic_cosim.so`, which ngspice's
`vlnggen` script builds from `rtl/` and `logic_cosim.sv`. Icarus, run in its own thread, cost
about 40 % more CPU a case; it still runs the reset and watchdog tests.

| Function | Result |
|---|---|
| `step_response` | Phase error at each reference edge after a reference step, fixed band, pump released |
| `run_case` | Lock, band, park, fast, div5, register and vctrl at each reference edge, logic in the loop |
| `cold_lock_us` | Reset release to lock, including the logic's bias wait, which must cover the measured one |
| `relock_us` | Mode pin change to lock |

```
build/venv/bin/python model/pll_model.py model/params_tt.json --relock
```

`fit.py` measures the blocks at a corner through the netlist that sign-off supplies: the band
table at 0.7, 1.2 and 1.7 V, the pump currents and its net charge against phase offset, the
filter's admittance, the vbp pole, vpark, the reference and feedback delays and the bias wait.
`bench/model.py` is the model bench that runs the fit, the loop figures over every band and mode
that can lock, the model's cold lock and relock and the noise estimate. `make params` writes
`params_tt.json`, which the logic bench uses.

## Agreement with the transistor loop

`agree.py` compares the model's step response with the phase errors of a transistor loop run
(`bench/loop.py`). The figure is the largest difference between the two over every reference
edge, as a percentage of the transistors' first phase error. The model takes its filter, pump
currents, Kvco and preset band from the loop bench's own figures. Three short block decks of
`fit.py` at the preset band and vctrl supply the rest: the pump's charge table (the small-signal
gain and the span of offsets over which it holds), the vbp pole, and the band deck held at the
preset vctrl for 45 ns, which times the feedback path. The model's ring runs at 1.25 GHz at the
loop's mean vctrl over its last 16 reference cycles, because the transistor ring in the
closed-loop deck runs slower at the preset vctrl than the open ring that gave the preset. The
model's step is the transistors' first phase error.

You can run it on a finished loop run folder, which must hold `command.log`, `phase_error.csv`
and `loop.txt`:

```
build/venv/bin/python model/agree.py build/work/loop --work build/work/agree
```

It takes 3 to 6 minutes on one core at tt or ss, nearly all of it in the band deck and the pump
charge table. The model's own run takes under a second. A second run in the same work folder
reuses the finished block decks.

## Random jitter and start-up

`noise.py` is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the ring's impulse sensitivity comes from charge kicks in one transient, and the
device noise from `.noise` at points of the cycle. The bias lines, the pump with R1 and the
reference path come from `.noise` of their blocks, and each source is taken through the loop's
transfer functions and integrated from 100 kHz to 62.5 MHz. `make noise` runs it at one corner
and draws `doc/plots/phase_noise.png`.

`startup.py` ramps the supplies of bias, ring_bias and the clock from zero with the filters
bypassed, and gives the time at which the bias, the swing and the ring frequency have settled.
`make startup` runs it at one corner.

## Behavioural loop

`behavioural.spice` is a plain ngspice deck of the closed loop in mode 1 at typical. It needs no
PDK and runs in about 12 s:

```
ngspice -b model/behavioural.spice
```

Each behavioural block has the ports of the transistor block it stands for, so that you can swap
the blocks one at a time for the cells in `ip/`.

| Subcircuit | Ports | Model |
|---|---|---|
| pfd_model | ref fb up dn vddl vss | Two XSPICE reset flops. The AND reset delay (treset, 400 ps) gives an up and dn overlap of about 440 ps |
| lvl_model | in out outb vdda vddl vss | Complementary 2.5 V outputs with 30 ps edges |
| cp_model | up upb dn dnb park ib vpark vctrl vdda vss | Steered sources of icp (93 µA), the up source scaled by 1 + mismatch. Park ties vctrl to vpark through 1 kΩ |
| lpf_model | vctrl vss | Ideal R1, C1 and C2 (7.4 kΩ, 21.6 pF, 0.54 pF), the values of `ip/lpf.spice` |
| vco_model | vctrl ph0 vdda vss | Phase integrator, 1.25 GHz at 1.14 V with 44% of that (550 MHz/V) per volt, through the 150 MHz vbp pole. ph0 is a rail-to-rail square |
| div_model | ck div5 out vddl vss | XSPICE divide by 2, then by 5 (div5 high) or 4 (div5 low) |

The pump current, the ring gain and the lock voltage are those that the loop bench
(`bench/loop.py`) measures on the transistors at tt, 27 C: 92.9 µA up and 92.8 µA down at the lock
voltage, and 550 MHz/V in band 3 at 1.14 V. Update them here when the bench reports new values.

The reference is a 125 MHz pulse from 0 to 1.2 V through 50 Ω. The run starts with vctrl and C1
at their lock value (1.14 V) and the reference 0.5 ns ahead of the first feedback edge, and lasts
1 µs. Edges are taken where ref and fb cross 0.6 V at the detector.

| Figure | Meaning |
|---|---|
| init_err_ps | t_fb − t_ref at the first edge |
| settle_ns | Time of the first reference edge after which every \|t_fb − t_ref\| stays within 20 ps |
| lock_err_ps | Largest \|t_fb − t_ref\| over the last 16 reference cycles |
| static_pe_ps | Mean t_fb − t_ref over the last 16 cycles |
| up_on_ps, dn_on_ps | Mean time that each pump switch is on per cycle, over the same cycles |

The deck stops with an error when the phase error is still outside 20 ps in the last 16 cycles.

The pump mismatch is set to 2%, the pump's limit, so that the settled offset has a known value.
Because the up source is the stronger one, its pulse is the shorter, and the feedback edge must
lead the reference by t_on·0.02. You can check static_pe_ps against `loop.py --t-on-ps` with
up_on_ps as the overlap. Note that XSPICE bridges see a crossing only at the next time point, so
the detector and divider square up their inputs into 2 ps edges first. With a matched pump
(`mismatch=0`) the settled error is about +0.3 ps, which is the size of the error that remains.
