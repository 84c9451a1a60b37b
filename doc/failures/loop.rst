Loop design failures
====================

Each section gives a failure met while the closed loop on transistors
(``bench/loop.py``, ``ip/pll.spice``) and its filter (``ip/lpf.spice``) were
brought up, its cause and the fix. Figures come from the schematic with
estimated wire loads.

Filter sized from the estimated ring gain
-----------------------------------------

The first filter (10 kohm, 16 pF, 0.4 pF) was sized for a ring gain of 25% of
1.25 GHz per volt (312.5 MHz/V) and 100 uA. The loop bench measured
550 MHz/V on the open ring (band 3, tt, 27 C) and 92.9 uA of pump current at
the lock voltage, which put the unity gain at 8.5 MHz with 56 degrees of
margin, outside the 3.5 to 7 MHz window. The filter is now 7.4 kohm, 21.6 pF
and 0.54 pF, which gives 5.9 MHz and 61 degrees with the sampling delay and a
150 MHz vbp pole, and a zero at 1.0 MHz.

Preset taken from another bench
-------------------------------

The loop bench first took its band and control voltage from the search in the
spacing bench's deck, so any change to that deck could break the loop bench or
move its start point. The loop bench now has its own preset step: it searches
the band at 1.2 V on the open ring, runs the chosen band once more at a second
control voltage, and interpolates to 1.25 GHz. The same two points give the
ring gain that the loop figures are computed from.

Control voltage lost in the preset deck
---------------------------------------

The first preset deck computed the second control voltage with ``let`` and
echoed it after the next ``reset``, which failed with "no such variable",
because ngspice drops vectors at a reset. The value is now copied into a
``set`` variable before the reset.

Transistor-count walk stopped at ``rhigh``
------------------------------------------

The first full run stopped before the closed loop, because the npn13G2 walk of
the netlist (``pirlane.measure.npn_terminals``) does not know the kit's
``rhigh`` resistor, which the phase buffers and ``cml2cmos`` use. The bench
now gives the walk empty definitions of ``rhigh`` and ``rsil``. The simulated
deck is unchanged.

Closed loop over its time budget
--------------------------------

The first complete run at tt locked (43 ps over the last 16 of 36 cycles), but
took 26 minutes, against 15 minutes a corner. The closed loop ran at 4.2 s of
CPU per ns, because an 8 ps step limit held every step, not the truncation
error. The limit is now 16 ps (50 steps a ring cycle), which halves the time
per ns, and the run is 28 reference cycles, since the error at tt is inside
100 ps after 32 ns and flat from the tenth cycle. The coarser step shifts the
ring frequency by about 0.1%, which the loop takes up through vctrl like any
other frequency error.

Operating point lost in the bias block
--------------------------------------

After the ring bias was reworked, the operating point of decks that hold the
whole clock failed in some bands and at some control voltages ("timestep too
small", with ``xbi.xqa1`` named), at tt and 27 C. Which runs failed moved with
gmin, and node sets taken from an operating point of the bias block alone did
not help. Each preset point is now its own ngspice run, and a failed run of any
deck is tried again at the next gmin (1e-12, 1e-10, 3e-11, 3e-10 S). At
1e-10 S the junction leakage added on vctrl stays under 1 nA.

Preset window too short for slow bands
--------------------------------------

To save time the preset runs were cut to 8 ns, with three ring periods measured
after 5 ns. At ss, and at tt once the ring had been retuned, the search
visited a band near 1.0 GHz whose third period ended after 8 ns, so the
measurement failed, and the retry took it for an operating-point failure. The
runs are 10 ns again, enough for rings down to 0.8 GHz, and a run is tried
again only when its log shows an operating-point failure.

Wall time under load
--------------------

With 28 cycles the bench is still over 15 minutes when the machine is busy and
operating points fail. At ss it took 19.5 minutes, and at tt (``make lock``,
run beside it) 21 minutes, with a load average near 10 on 8 cores and one to
three failed operating points a run, each costing 30 to 50 s. This is not
fixed. The retries would go if the clock's operating point converged at the
first try, and a supply ramp on the ring rails (as in the ring bench) is the
likely way there.

No operating point at ff and -40 C
----------------------------------

At ff (-40 C, 2.625 V and 1.26 V) the first preset run found no operating point
at any of the four gmin values, so the bench stopped before the loop ran. The
bandgap has a single operating point at ff and -40 C (vbg 1.1997 V with the
clock unpowered), and the bias block alone converges there, so the failure is
the whole clock's operating point, not the bias block.

Below 0 C the bench now starts the open clock cold. Its rails
(``vdda_clock`` and ``vddl_clock``) ramp from zero in 2 ns behind a powered
bias, fast is held high until 8 ns and the kick comes at 9 ns, so each preset
point reads its three periods from 14 ns in a 25 ns run. The probe and the
closed loop are not ramped. The open clock is started cold once more at the
preset band and control voltage, left unkicked until 60 ns, and its last point
is given to the probe and the loop as a ``.ic`` on every bias and clock node
(``xpll.`` added to each name). Those runs then start powered and kicked at
50 ps, as at the warm corners. At 0 C and above the decks are exactly those of
before, because the operating point with an unpowered clock fails at 125 C,
and ``ip/pll.spice`` is unchanged.

Inputs driven into the unpowered clock
--------------------------------------

The first cold start taken over from the earlier attempt (commit
8fdb89f) ramped only the clock's rails. Its band shifters and the fast shifter
stayed on the full supplies and drove 2.625 V into the gates and bases of the
unpowered clock. On main's clock that deck had no operating point at ff and
-40 C, with the default solver as well as with KLU ("timestep too small" after
gmin and source stepping, ``xbi.xqa1`` named), while the same deck without the
clock converged. The shifters of the open clock now sit on the clock's rails
and the band and fast inputs rise from 0 V with them, as in the ring bench.
The operating point then converges at once, under KLU too, so the earlier
default-solver starting point for each cold deck was dropped. One preset run
takes 2 to 3 minutes at ff under load.

Closed loop without KLU at -40 C
--------------------------------

The earlier attempt ran the probe and the closed loop with the default solver
at -40 C, because KLU had needed 36 Newton iterations a time point there. From
the state above, 3 ns of the ff probe took 61 s of transient time with the
default solver and 6 ns took 79 s with KLU (5 Newton iterations a point), and
the first 12 ns of the closed loop took 143 s with KLU (6 a point), on a
machine with a load average of 13 (ff probe and loop decks cut short, run by
hand). A bench run with the default solver had spent 29 minutes in the 227 ns
loop, 18 of them on the CPU, when it was stopped, which put the whole bench
near its 90 minutes. The probe and the loop now keep KLU below 0 C as well,
as at the warm corners. The 60 ns cold start of the open clock keeps the
default solver.

Phase error held at ff (not fixed)
----------------------------------

The first complete run at ff and -40 C (``signoff sim`` of the loop bench,
schematic with estimated wire loads) found band 5 at 1.1638 V and 539 MHz/V,
and the loop held 1.25013 GHz, but the phase error stopped falling at 164.5 ps
after 18 reference cycles and then rose to 176.7 ps, so lock_err_ps was 180.28
against 100. Over the same time vctrl climbed at about 0.1 mV/ns, from
1.1866 V at 40 to 64 ns to 1.1985 V at 224 ns. The ring at a fixed vctrl was
therefore slowing down, and the loop tracked that ramp with a steady phase
error. At a pump gain near 170 uA the ramp needs about 3.4 uA of net pump
current into the 35 pF filter, which is what 160 ps of phase error gives.

The ``.ic`` from the open clock pinned every thermal node at its 60 ns value
(9.17 K of self-heating in each ring tail, ``xqt``), so heating after the start
was suspected first. Thermal nodes (``.t`` of each npn13G2 and ``.dt`` of each
resistor) are now left out of the ``.ic`` and solved by the operating point, as
at the warm corners. The second run gave the same errors to within 0.2 ps
(lock_err_ps 180.40) and the same vctrl ramp, so heating is not the cause.

This is not fixed. The open clock's state is taken with the ring at rest,
and the loop's ring starts from it with a kick at 50 ps. The self-biased inputs
of the phase buffers and cml2cmos then settle with a full swing on them
for the whole run, which is the likely drift. The next step is to kick the open
clock at 9 ns and take its state with the ring running at the preset vctrl.

Filter re-sized for the pump's gain
-----------------------------------

The filter was sized from the pump current (93 uA), but the pump's net charge
near zero offset grows at about 170 uA (1.8 times Icp) because the shifters'
delay grows with the pulse width. The model then gave 7.8 to 11.2 MHz and a
least phase margin of 49 degrees over the bands and modes. R1 is now 4.3 kohm
and C1 37.8 pF (zero kept near 1.0 MHz), with C2 at C1/40, which gives 4.9 to
6.1 MHz and 61.6 degrees in the model bench at tt.

Reading window too short at ss
------------------------------

After the ring stage got its fixed band capacitance, band 4 at 1.2 V runs at
about 0.77 GHz at ss and 125 C. The loop bench's open-ring preset and the
spacing bench's band search read three periods after 5 or 6 ns in a 10 ns run,
which holds no fourth crossing below about 0.8 GHz, so both stopped at ss in CI
44b2fe5. Both runs now last 16 ns, room for 0.5 GHz. The spacing bench at ss
then gave 0.088 ps (``signoff sim`` of the spacing bench at ss, schematic with
estimated wire loads); the loop bench at ss has not run with the longer window.

Tail reference drifting under the closed loop at ff
---------------------------------------------------

The two runs above (``Phase error held at ff``) and a third of the same bench
on the phase buffer of 768 instances (``signoff sim`` of the loop bench at ff
and -40 C, before the split, schematic with estimated
wire loads, lock_err_ps 180.40) all show the same ramp of vctrl. The loop was handed the open clock's state 60 ns after a
cold start. ring_bias's swing and tail filters (260 kohm and 4 pF each) had
been bypassed until 8 ns, and the charge that the bypass switches release when
they open left the filter nodes 4.1 mV (``vswf``) and 5.4 mV (``ibf``) above
their inputs. Those nodes decay over microseconds, so the tail reference fell
by about 0.56 % during the closed loop and the loop tracked a slowing ring.
The pump matched within 0.2 % and Kvco was as at tt, so neither was the cause.

The bench now starts once from zero rails at every corner and keeps that
state for every later run, with each filter node (and the internal node of
its capacitor) set to its input voltage, as on a chip that has waited out its
bias wait. The band reads, the control reads, the probe and the closed loop
all start from it, so the preset is read on the same settled tail that the
loop runs on. In the runs below band 5 at 1.2 V runs at 1.2218 GHz, against
1.2695 GHz in that third run, and the preset moves from 1.1638 V to 1.2526 V.

This is the third attempt at lock at ff. Its first run (bench commit 7138df9)
read lock_err_ps 240.36. The phase error fell to -18.9 ps by the 24th
reference edge and then stayed within 6 ps, so the drift was gone, but the
judged window still held the slow start: vctrl fell from 1.2526 V to 0.97 V
before the first reference edge. The detector's flip-flops lie outside the
clock state, and with only up and dn held low the operating point left dn's
flip-flop set, so the pump discharged the filter for the first 6 ns. The
detector's reset node is now held low at the operating point too, so both
flip-flops start cleared.

With both changes (bench commit 8a3cc18, ``signoff sim`` of the loop bench at
ff and -40 C, schematic with estimated wire loads) the loop locks at ff. The
phase error is inside 100 ps from 64 ns and lock_err_ps is 9.40 over the last
16 cycles, against 180.40 before. vctrl settles at 1.2636 V, 10.95 mV above
the open-ring preset, and the ring holds 1.25012 GHz. The same run gives
spur_dbc -47.92, pj_pp_ps 3.71 and agree_pct 22.4 (the model against the
schematic, with the model anchored at the open-ring preset).

The bench's time at ff fell from 31.6 minutes of CPU (that third run) to 13.9
and 16.1 minutes in the two runs of this attempt, which differ only in the
detector's reset, the spread coming from the load on the machine. The closed loop (231 ns)
takes 564 s, the cold start 83 s, the band and control reads 149 s, the pump's
gain 73 s, the probe 74 s and the pump and filter 20 s. The 12-minute budget
would need a shorter closed loop, which has not been confirmed at ss and ff.

Clock state lost at tt
----------------------

The first tt run of the new start (``signoff sim`` of the loop bench at tt)
lost its time step at 2.3 ns in ``cml2cmos`` (``xck.xc.xqn4``) at all four
gmin values, as the rails arrived. Started powered in place of the ramp, the
same deck found its operating point but lost its time step in the bias block
(``xbi.xqa1``) at 2.8 to 14 ns, again at every gmin. Below 0 C the state run
keeps the default solver and a 50 ps step limit. At 0 C and above it now takes
KLU and the closed loop's 16 ps limit, as the model bench's band runs do, and
the ramp then converges at tt. Every failed run's deck and log are kept beside
the run under the gmin they failed at.

With that start (bench commit 3a4d239, ``signoff sim`` of the loop bench at
tt, schematic with estimated wire loads) the loop locks at tt with
lock_err_ps 22.37, agree_pct 8.9 and 53.681 mW in 12.3 minutes of CPU, but
vce_max_v reads 1.7558 V in ``xck.xp7.xf.xq1``, the split phase buffer's front
end, against 1.6 V. The ff run above read 1.5665 V in the same device of
another buffer. Whether the peak comes from the start out of the clock state
or from the front end itself has not been read.

The peak comes from the start. A 20 ns rerun of the same closed-loop deck at
tt, by hand with ngspice, put the front end's 1.7558 V at 74 ps into the run,
and read 1.392 V at most from 0.2 ns on. The closed loop starts from the open
clock's state in the search band (band 4) with the preset band switched in at
time zero, and its first 0.2 ns carry that step from ``.ic`` values. The bench
now reads collector-emitter voltages from 1 ns on (``VCE_FROM_S``); band steps
on a running ring are the ring bench's case.

Clock state lost at ss
----------------------

In the first sign-off run of this start (``signoff run`` of commit f6d6657 in
the working checkout) the loop bench at ss stopped in its cold start: the
operating point of the powered bias with the clock's rails at zero failed at
125 C at every gmin, with KLU, and gmin and source stepping failed too. The
ring bench met the same operating point at 125 C and starts powered there.
The cold start now holds the clock's rails at the full supply above 100 C
(``powered_clock``), and the hand runs of that deck converged with KLU
(73 s of CPU) and with the default solver (83 s). ``signoff sim`` of the loop
bench at ss with it (schematic with estimated wire loads, 749 s of CPU) locks
with lock_err_ps 68.4 (preset band 0 at 1.146 V; the error is still falling,
from 68.4 to 35.4 ps over the last 16 cycles), spur_dbc -49.93, vce_max_v
1.3176, late_count 0, pj_pp_ps 2.65 and agree_pct 42.1.

Band search on one side of 1.25 GHz
-----------------------------------

To cut the bench's CPU, the band search was split in two runs: band 4 alone,
then only the codes on the side of 1.25 GHz that band 4 falls short of (5 to
7 at ff, 3 to 0 at tt and ss), since the ring slows with every code. The
chosen band was the same at every corner, and at ff the band and control
reads took 126 s of CPU against 162 s with the eight-band run (``signoff
sim`` of the loop bench at ff on commits c96591c and 7587897). At ss, though,
the chosen band's search read moved from 1.28164 to 1.28334 GHz, because
band 0 was now read after a different history of band steps. The second
control point is set from that read, so it moved from 1.1367 to 1.1333 V, the
interpolated preset from 1.1464 to 1.1459 V, and lock_err_ps at ss from 68.44
to 72.99 (``signoff sim`` of the loop bench at ss on commit c96591c,
schematic with estimated wire loads). That is more than a tenth of the row's
margin, so the eight-band run is back unchanged.

The lock figure at ss follows the preset by about 9 ps a millivolt. The loop
settles 17 to 18 mV above the open-ring preset there, and the last 16 cycles
still hold the tail of that offset (the error falls from 68 to 35 ps over
them). Any change to the band or control reads that moves the preset by a few
tenths of a millivolt moves the row by more than 3 ps, so such cuts need the
preset itself made insensitive first.

Closed loop held at 28 cycles
-----------------------------

The closed loop reads lock_err_ps over its last 16 reference cycles, and the
spur, jitter, power and late windows over the same cycles. Lock is reached
(the error inside 100 ps from then on) after 7 cycles at tt, 10 at ss and 8
at ff, so settling plus 16 cycles would be 23 to 26 cycles. The phase errors
of the clean-clone CI run of 4f7f5ac (schematic with estimated wire loads)
give what a shorter run would read, since the cycles before the cut are the
same:

=======  ========  ========  ========  ========  ========
Cycles   24        25        26        27        28
=======  ========  ========  ========  ========  ========
tt, ps   39.7      18.5      14.5      14.5      14.5
ss, ps   141.1     115.7     95.2      79.7      68.4
ff, ps   93.1      61.9      38.1      19.7      10.0
=======  ========  ========  ========  ========  ========

One cycle fewer moves ss by 11.3 ps and ff by 9.7 ps, against a tenth of the
margins of 3.2 and 9.0 ps, so the run stays at 28 cycles. Only the tail after
the last judged reference edge was cut (``LOOP_TAIL_S``): the run now ends
half a cycle and 0.5 ns after that edge, 4.5 ns earlier than before, and the
same 28 errors are read.

Detector side in the pump deck
------------------------------

The whole PLL's operating point needs dynamic gmin stepping at ff and -40 C
(35 s of CPU in the probe and again in the closed loop), because the clock
state holds every clock node but nothing outside the clock. Seeded with the
converged node voltages of the detector, lock checker, shifters, pump and
filter, it converges directly. The first attempt took those voltages from the
pump deck, with the reference receiver, detector, lock checker, band shifters
and filter added to it and both switch sweeps folded into one nested sweep.
That sweep failed at gmin 1e-12 and 1e-10 at ff, at its point with both
switches on, which the bench never reads ("trouble with node xbi.vref"), and
at gmin 3e-11 icp_up_ua read 101.87 against 103.04 (``signoff sim`` of the
loop bench at ff on commit 7587897, stopped after the pump). The pump deck is
back to its two sweeps, and the detector side has a deck of its own with the
bias and the clock's outputs as sources at the clock state.

That deck's operating point seeds the probe's at ff and -40 C, where the
probe's operating point then converges without gmin stepping (5 s of CPU
against 38 s in a hand run of the probe deck, the same state within 25 uV).
At ss and 125 C the same seed made the probe's dynamic gmin stepping fail,
and true gmin stepping took the probe from 71 to 195 s of CPU (``signoff
sim`` of the loop bench at ss on commit 550cc29, stopped in the closed loop).
The seed is therefore used below 0 C only. At 125 C the closed loop needs
dynamic gmin stepping even from the probe's own operating point, so the seed
saves nothing there.

Logic clocks inside pll
-----------------------

The logic counts the feedback clock against the reference, but ``pll`` kept
both as internal nets (``refc`` and ``fb``), so the logic could not be
connected to the PLL as shipped and the band search and lock flag had nothing
to count. No bench connected the logic's clocks to ``pll``: the transistor
benches drive band, park, fast and div5 from sources and read ``xpll.fb``
inside the instance, and the model bench runs the logic around the loop model.
The loop bench was changed first to read the detector's clocks from two ports
of ``pll`` only, and stopped at tt on a port count of 29 against 27. ``pll``
now has the ports ``clk_ref`` and ``clk_fb``, each driven by its own
``sg13g2_inv_1`` and ``sg13g2_inv_2`` pair from ``refc`` and ``fb`` into 20 fF
of route, so that the detector's nets carry only one added inv_1 input each.
A ``sg13g2_buf_2`` was tried first, but sign-off's cell netlist holds only the
kit cells that the listed blocks use, and ``pll`` is a parent, so ngspice
stopped on an unknown subcircuit.
