Loop model failures
===================

Each section gives a failure met while the fitted loop model
(``model/pll_model.py``, ``model/ring.va``) was brought up, its cause and the
fix. Every figure comes from the model, run with a hand-made tt parameter set
(the loop bench's tt figures: 560 MHz/V in band 4, 93 uA, 7.4 kohm, 21.6 pF,
0.54 pF), not from a fitted one.

Ring 13% fast through max()
---------------------------

The first ring took its commanded frequency as ``max(V(freq) * 1e9, fmin)``
and ran at 1.414 GHz when told 1.25 GHz, at 16 ps and at 2 ps steps alike.
The same line with the frequency in Hz gave 1.2500 GHz, and a fourth-order
Runge-Kutta solution of the same equations in Python gave 1.2556 GHz at a
fine step, so the fault is in how OpenVAF compiles ``max()`` of a node
voltage, not in the equations. The clamp now sits in the B source that drives
``freq``, and the module reads ``V(freq)`` with no ``max()``. The open ring
then ran within 0.4% of its command from 0.7 to 1.8 GHz (ring calibration
deck, 16 ps step).

Logic stopped by a step rejection
---------------------------------

The first run with the logic through d_cosim stopped at 48 ns with "time
reversal in Icarus Shim VPI". ngspice cuts trtol to 1 when XSPICE devices are
present, so the truncation-error control rejected steps after the logic had
already been advanced to their end, and Icarus cannot step back. The
``irreversible`` model parameter did not help. The decks now set
``xtrtol=1000``, which leaves every step to the 16 ps limit and the
breakpoints of the digital events, and 9 us runs finish with no reversal.

Feedback edges on a 16 ps grid
------------------------------

With the truncation-error control off, the event bridge on the ring output
saw each crossing only at the next 16 ps point, and the phase errors of the
step response came out in steps of 16 ps (-15, -31 and -47 ps). A squared
copy of the ring output behind a 2 ps RC had fixed this while the control was
on, at 50% more run time, but needs the rejected steps that the logic cannot
take. The ring now calls ``$bound_step`` as ``s0`` nears a rising crossing,
which halves the step on the way in down to 0.5 ps, so the divider sees the
edge within a fraction of a ps. The 30-cycle step response is smooth again and
takes 0.7 s.

Ring frequency moved by the step control
----------------------------------------

The ring's constant was calibrated at 50 steps a cycle at 1.25 GHz. While
trtol was 1, the step control took finer steps and the ring ran 0.4% fast,
about 30 ps of extra phase a reference cycle, which put the step response's
undershoot at -60 ps instead of -45 ps. A fixed 16 ps limit then left band 0
at 2.48 GHz 1.05% slow, with 25 steps a cycle. The ring now bounds its own
step to a fiftieth of its cycle at every frequency, so the trapezoidal error
is the one it was calibrated with, and the open ring (``ring_frequency``)
matches its table within 0.01% from 0.77 to 2.48 GHz.

Logic ports all zero
--------------------

The first co-simulation gave constant outputs. ngspice lowers the case of the
model line, so a vvp in a folder whose name holds capitals was looked for
under the lower-case name and not found, and d_cosim takes the bits of a
vector most significant first.
The vvp is now copied beside each deck under a lower-case name, and the nodes
are listed from the top bit down.

Cold lock in mode 0 ran in mode 1
---------------------------------

The first cold lock in mode 0 kept div5 high. The stimulus writer sorted the
mode pin's changes on time and level together, so the default of 1 at time
zero came after the case's 0 at time zero. Changes are now sorted on time
alone, so a later entry at the same time wins, and a test covers it.

Step response compared with the ring at the open-ring preset
------------------------------------------------------------

The first comparison with the transistor loop (``model/agree.py`` on the tt
loop bench run of CI 44b2fe5, schematic with estimated wire loads, 27 C) put
the model's ring at 1.25 GHz at the preset control voltage, 1.0760 V in band
2, and gave 21.5%, above the 20% limit. The model undershot to -58 ps at the
fifth reference edge, where the transistors reached only -17 ps. In the
closed-loop deck the transistor ring settles at a mean vctrl of 1.0842 V over
the last 16 reference cycles, 8.2 mV above the preset. At 537 MHz/V it
therefore started 4.4 MHz slow, about 28 ps of phase in every reference cycle,
and the model had no such error. The model's band line now passes through
1.25 GHz at the loop's settled mean vctrl with the bench's Kvco, which gives
4.3%.

Pump gain over too short a span
-------------------------------

With the settled ring but the model's default gain span of 50 ps, the same
comparison gave 13.9%, with the model too slow from the third to the tenth
edge. The pump's charge table at 1.076 V (``fit.pump_charge``, tt, 27 C)
gives 60.2 fC at a 500 ps offset, counted from its charge at zero offset,
where a 50 ps span gives 50.5 fC, so the model lost a sixth of the first
cycle's charge. The span is now fitted by least squares to the same table
(170 ps at tt). Note that the default span with the ring at the preset gave
9.6%, because the two errors cancelled.

Feedback delay from a single band
---------------------------------

The agreement first timed the feedback path on the fit's band run of the
preset band alone. At ss (band 0, 125 C) it stopped with too few divider
edges, since the fit's reading span of about 20 ns holds only two feedback
edges. The band deck held at the preset vctrl for 45 ns then gave 1815 ps at
tt, against the fit's 621 ps. ``fit.feedback_delay`` tells the triggering
polarity of each stage by how little its delay spreads as the frequency
moves, and with the frequency held it took the wrong polarity at two stages,
half an input period each. A control step inside the run still gave 1615 ps
at ss, through the wrong cml2cmos edge, because that stage's delay moved by
90 ps within the run. Each stage now takes the polarity with the shorter
median delay, which holds while every stage is faster than half its input
period. This gives 621 ps at tt, as the fit does, and 858 ps at ss. The
agreement moves by at most 0.13% for 100 ps of this delay.

Pump gain span, lock window and park resistance fixed by hand
-------------------------------------------------------------

The model held three values fixed at every corner: a 50 ps span of the pump's
small-signal gain, a 0.8 ns window of the lock checker and 1 kohm for the
parked pump. The fit now measures each at the corner. The span is taken from
the pump charge table at the widest offsets (plus and minus 500 ps), where
the net charge is the pump current times the pulse width plus the gain in
excess of the current over the span. The window is the time from the earlier
of up and dn to the lock checker's sample, read on ``xlc.any`` and
``xlc.sample`` in the same run. The park resistance is the slope of the pump
current against vctrl, 50 mV either side of vpark, with park on.

=====================  ===============  ===============
Fitted value           tt, 27 C         ff, -40 C
=====================  ===============  ===============
pump_gain_span_ps      169.5            109.7
lock_window_ns         0.877            0.637
park_kohm              0.362            0.194
=====================  ===============  ===============

The tt column comes from ``make params`` on the code that commit a1bfb9b records, and the ff column
from the fit's own pump runs of a ``signoff sim`` at ff that was stopped in
its bias wait (see "Held bias-wait run without the buffers and the divider"
in the model fit failures). All three come from the schematic.

Filter fault
------------

The planted filter fault (``tests/faults/lpf_r1_nano.patch``) enters the
length of R1 in nanometres in place of micrometres. R1 falls from 4.3 kohm to
about 74 ohm as the fit reads it. A
hand run of the patched copy at tt (``bench/model.py --corner tt --loop-only``,
model figures from the schematic's fit) gave r1_kohm 0.0743, ugb_min_mhz 2.211
and ugb_max_mhz 2.464 against 5.086 and 6.249 unpatched, and printed
pm_min_deg 358.12.

That margin was wrapped. Both integrators put the open-loop phase near -180
degrees at the lowest frequency of the unwrap, and there ``angle()`` returned
+180 degrees, so a loop that had lost its margin read as having 358 degrees
of it. The unwrap in ``model/loop.py`` now starts below zero. The same run's
fit recomputed with it gives pm_min_deg -1.88, so the patched copy misses
phase_margin (at least 55 degrees) as well as ugb_low (at least 3 MHz).

Filter fault that stopped the bench
-----------------------------------

The fault is now caught on row params_match at tt, so that sign-off reruns the
model bench once and not at three corners. In the first sign-off run with it
(``signoff run`` of commit f6d6657 in the working checkout) the patched copy
printed params_diff_pct 98.286, ugb_min_mhz 2.211 and pm_min_deg -1.88, but
its model runs found no lock in mode 0 within 7.47 us and no relock within
5.0 us, the bench exited with 1, and sign-off counts a bench that exits with
an error as no catch. A loop model run that ends without lock is a measured
outcome, not a failed simulation. ``model/pll_model.py`` now raises
``NoLock`` with the span that the run covered, and the bench prints that span
as lock_us or relock_us, a lower bound past the row's limit, and exits
cleanly. A failed simulation still exits with 1. The CI run named in the
README is the first to plant the fault with this change.

Bias wait on the ring core
--------------------------

The held bias-wait run without the buffers and the divider (see the model fit
failures) lost the sample runs' operating point, because those runs restarted
the whole clock from a state that held no value for the buffers' and the
divider's nodes. The model bench now runs both the held run and the sample
runs on one reduced part of the oscillator: the ring, ``ring_bias`` and the
sixteen CML front ends, with ``div2load`` in place of ``div2`` and no
``cml2cmos`` or ``div45``. Every node of a sample run then has its held value,
and no sample run needed gmin stepping at tt, where the whole clock's fast-high
samples had. At ss and 125 C they still start through gmin stepping. With the CI run's netlists (start-up decks run by hand, schematic
with estimated wire loads) the bias wait read 486.8, 639.8 and 1112.7 ns at
ff, tt and ss, against 487.0, 639.9 and 1111.8 ns on the whole clock, in 89,
57 and 175 s of CPU against 206, 381 and 435 s for the whole bias wait in the
CI run.

At ff and -40 C the reduced held run failed with 1 Tohm node shunts and ran
with 1 Gohm, the next value the bench tries. The 1 Gohm shunts pull the
filtered swing reference about 2 mV low only once fast has fallen, and the
model bench's held run stops there. The failed run's log was overwritten by
its retry, as every retry of the fit, the bias wait and the noise estimate
then did. A retry now keeps the failed run's deck and log beside its own.

Filter fault after the model bench's cuts
-----------------------------------------

With the cuts of the sign-off time notes, a hand ``signoff sim`` at tt of a
copy of commit 98fc600 with ``tests/faults/lpf_r1_nano.patch`` applied
(schematic fit, loop figures from the model) printed r1_kohm 0.0743 and
params_diff_pct 98.286, so row params_match (at most 5 %) is missed, with
ugb_min_mhz 2.214, pm_min_deg -1.88, rj_ps 48.712 and relock_us 5.000 (the
span of its run). The bench exited cleanly. The cold lock is now read from the
relock runs before their mode change, so a loop that has not locked by then is
printed as at least 6.197 us, the time to the change, where the cold run
covered 7.47 us. Both lie past the row's 6 us.
