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

The first cold start taken over from the earlier attempt (wip-loop-cold-start,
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
as at the warm corners. The cold start of the open clock keeps the
default solver.

Lock at ff, attempt 1: phase error held near 165 ps
---------------------------------------------------

The first complete run at ff and -40 C (``signoff sim`` of the loop bench,
schematic with estimated wire loads) found band 5 at 1.1638 V and 539 MHz/V,
and the loop held 1.25013 GHz, but the phase error stopped falling at 164.5 ps
after 18 reference cycles and then rose to 176.7 ps, so lock_err_ps was 180.28
against 100. Over the same time vctrl climbed at about 0.1 mV/ns, from
1.1866 V at 40 to 64 ns to 1.1985 V at 224 ns. The ring at a fixed vctrl was
therefore slowing down, and the loop tracked that ramp with a steady phase
error. At a pump gain near 170 uA the ramp needs about 3.4 uA of net pump
current into the 35 pF filter, which is what 160 ps of phase error gives.

Lock at ff, attempt 2: thermal nodes left free
----------------------------------------------

The ``.ic`` from the open clock pinned every thermal node at its 60 ns value
(9.17 K of self-heating in each ring tail, ``xqt``), so heating after the start
was suspected first. Thermal nodes (``.t`` of each npn13G2 and ``.dt`` of each
resistor) are now left out of the ``.ic`` and solved by the operating point, as
at the warm corners. The second run gave the same errors to within 0.2 ps
(lock_err_ps 180.40) and the same vctrl ramp, so heating is not the cause.

Lock at ff, attempt 3: slow bias nodes left free
------------------------------------------------

A drift that lasts 200 ns at a near-constant rate needs a node with a time
constant of a microsecond or more. The self-biased inputs of the phase buffers
and cml2cmos settle in about 6 ns (50 kohm and 0.1 pF), so they were ruled
out. The ring bias filters its swing reference (``vswf``) and its tail
reference (``ibf``) through 260 kohm and 4 pF, bypassed only while fast is
high, and the plates of the open band capacitors are held only by the
subthreshold current of their pull-up devices. The ``.ic`` pinned all of them
at their values 52 ns after the bypass fell, when they had not settled, and
each then relaxed through the whole loop. These nodes are now left out of the
``.ic``, so the operating point puts them at their DC values, as at the warm
corners.

Attempts 3 to 5 were made on a branch with the reworked ring bias (filtered
fixed part of the tail current with a precharge of its filter output ``fixf``,
and the swing reference filtered after its follower, in ``refl``), which is
not on main (``doc/failures/bias.rst``). Their figures come from that cell,
and the bench's list of slow nodes first named its three filter outputs
(``refl``, ``ibf`` and ``fixf``). On main's cell it left ``vswf`` pinned (see
attempt 6).

The first run with this change and the reworked cell was stopped in its
preset, because the ring had become much slower. Band 4 at 1.2 V read
0.688 GHz, against 1.408 GHz in a loop bench run at ff with main's ring bias,
and the search went down to band 0 at 1.236 GHz. A copy of that preset deck
(band 4, 1.2 V, 40 ns, hand run at ff and -40 C) showed the cause. When the
bypass fell at 8 ns, ``fixf`` was still being pulled down from where the
supply ramp had carried it and ended 350 mV above its diode node, and ``refl``
was 150 mV below its source, because the ramp pulls ``vsw`` down by about
90 mV through the swing follower and the bias brings it back with a time
constant near 16 ns. The 1 us filters then held both errors, and the ring ran
at 0.688 GHz at 14 ns and 0.692 GHz at 34 ns.

Lock at ff, attempt 4: bypass held as in the ring bench (not met)
-----------------------------------------------------------------

The cold open clock now holds the filter bypass and the divider's latch offset
until 48 ns, 46 ns after its 2 ns ramp, and kicks the ring at 49 ns, so each
preset point reads its three periods from 54 ns in a 65 ns run. The clock's
state is taken at 100 ns. With the reworked cell, every filter output was then
within 3.4 mV of its source (the switches' charge), and the ring was already
running without a kick. The slow nodes of attempt 3 stay out of the ``.ic``.

In the run at ff and -40 C with the reworked cell (``signoff sim`` of the loop
bench, schematic with estimated wire loads) band 4 at 1.2 V read 1.334 GHz,
and the preset chose band 5 at 1.2807 V with 596 MHz/V. The drift of attempts
1 and 2 was gone. Over the last 48 ns vctrl stayed within 0.5 mV of 1.3033 V,
and the phase error fell steadily to 0.5 ps at 204 ns and -3.5 ps at 220 ns.
The loop still missed its limit (lock_err_ps 341.37, settle_ns 144.0),
because it had to make up a large excursion first. The ring in the loop ran
at 1.25 GHz only at 1.3033 V, 23 mV above the preset, which is about 13 MHz
(1%) slow at the preset voltage. With the 0.5 ns step that made the phase
error grow to 1242 ps in the third reference cycle, and it stayed above 100 ps
until 144 ns after the first reference edge, while the judged window starts
near 100 ns. The run took 48 minutes under load (presets 6 minutes each,
closed loop 18 minutes).

Hand runs of the run's last preset deck (band 5 at 1.2963 V, ff and -40 C,
reworked cell) account for most of the offset. The deck read 1.25927 GHz. With
the loop's 16 ps step limit it read 1.25517 GHz (0.33% slower, not the 0.1%
found at tt), and with the bypass held to the end of the run 1.25164 GHz (0.6%
slower), because the loop starts from the operating point, where the filter
outputs sit at their DC values, while the preset reads the ring 6 to 17 ns
after the bypass falls. Together that is about 11.7 of the 13.5 MHz.

Lock at ff, attempt 5: preset read with the bypass held
-------------------------------------------------------

Below 0 C each preset point now reads the ring with the bypass still held and
at the loop's 16 ps step limit. The warm decks are unchanged. In a hand run of
the last preset deck with both changes (band 5 at 1.2963 V, ff and -40 C,
reworked cell) the ring read 1.24743 GHz, which puts the preset at 1.3006 V
with the gain of attempt 4, 2.7 mV from the loop's lock voltage. The bench's
steps after the preset were then run by hand from that preset, with the pump
and filter figures of attempt 4 (``bench/loop.py`` with its preset and pump
steps replaced, ff and -40 C, schematic with estimated wire loads). The phase
error peaked at 994 ps, crossed zero near 100 ns and stayed inside 74 ps from
there, so lock_err_ps was 74.28 and settle_ns 88.0, with freq_ghz 1.25088.

Lock at ff, attempt 6: main's ring bias
---------------------------------------

Main's ring bias has two 1 us filters, and its ``refl`` is the output of the
follower after ``vswf``, which tracks ``vswf`` within nanoseconds. The list of
slow nodes now names ``vswf`` and ``ibf``, checked against
``ip/ring_bias.spice``, and the band capacitor plates (``c0p`` to ``c2n`` of
each ``ring_stage``).

The first whole bench run with this list at ff and -40 C (``signoff sim`` of
the loop bench, schematic with estimated wire loads) found band 5 at 1.2530 V
with 539 MHz/V (band 4 at 1.2 V read 1.35429 GHz), and 103.04 and 102.86 uA of
pump current. It then stopped in the cold start of the open clock, before the
probe. That run lost its time step at every gmin, the last at 1.95 ns, near
the end of the supply ramp (``xck.xc.xqn4`` named, 50 ps step limit, default
solver). A hand run of the same deck with KLU and gmin 1e-12 lost it at
1.74 ns (``xck.xb.xqr``). The preset runs, which hold the same ramp at the
loop's 16 ps step limit, had all converged, so the cold start now runs at
16 ps as well. In the second run it converged at the first gmin and took
6 minutes under load.

The state that run wrote still held both filter outputs. The kit's
``cap_cmim`` places 55 mohm between its terminal and the capacitor, and the
inner nodes of the filter capacitors (``xcfs.1`` and ``xcfi.1``) were pinned,
so the operating point kept ``vswf`` at its 100 ns value, 1.85 mV above
``vsw``, and ``ibf`` 0.53 mV below ``ib``. Those two inner nodes were then
left free as well. The run was stopped in its probe. Because the list of slow nodes
changes neither the preset nor the open clock's state, the rest of the bench
was run by hand from that run's four preset frequencies and open-clock state
(``bench/loop.py`` with its preset and cold-start runs replaced by their
results, ff and -40 C, schematic with estimated wire loads). Its pump,
probe and closed-loop decks are the ones the whole bench writes.

The loop missed again (lock_err_ps 310.32, settle_ns 176.0, init_err_ps
510.9, freq_ghz 1.25300 in the judged window). Nothing drifted, but the ring in
the loop was slow at the preset. The phase error grew to 543 ps in the first
two cycles and then fell steadily to 32 ps at 217 ns, without overshoot,
while vctrl climbed from the preset 1.2530 V to 1.2912 V at 88 ns and came back
to 1.2845 V at 224 ns. Over 80 to 96 ns the ring ran at 1.25449 GHz with vctrl
near 1.2912 V, where the preset's gain puts 1.2705 GHz, so the loop's ring is
about 16 MHz (1.3%) slower than the preset reads it. This is the offset of
attempt 4, and holding the bypass in the preset did not remove it with main's
cell. The loop corrects it only through C1 at a unity gain of 3.52 MHz, which
takes longer than the 100 ns before the judged window.

Two causes were found. The open ring still slows after the preset reads it. A
hand run of the preset deck at 1.2530 V with the bypass held to 150 ns (band
5, ff and -40 C) read 1.24983 GHz from 54 ns, 1.24615 GHz from 90 ns and
1.24528 GHz from 145 ns, while vsw fell 0.58 mV and ib 0.28 mV, which is 0.36%
of the offset. The rest comes from the filter outputs. The operating point of
the closed loop put ``vswf`` 2.1 mV below ``vsw`` (2.32277 V against
2.32487 V) and ``ibf`` 0.8 mV below ``ib`` (0.8767 V against 0.8775 V),
because leakage at those nodes, of which the 1 Gohm ``rshunt`` alone gives
0.6 and 0.2 mV, flows through the 260 kohm resistors. The preset, with the bypass held, reads
the ring with both outputs at their sources. The warm corners do not see this,
because there the preset also starts from the operating point with the bypass
open.

Lock at ff, attempt 7: filter outputs started at their sources
--------------------------------------------------------------

Below 0 C the loop's ``.ic`` now sets ``vswf`` and ``xcfs.1`` to the open
clock's ``vsw``, and ``ibf`` and ``xcfi.1`` to its ``ib_ring``, so the loop
starts with the filter outputs where the preset read them. From there they
relax by 2.1 and 0.8 mV with the filters' 1 us time constant, a fifth of
that over the 226 ns run, which the loop tracks. The band capacitor
plates stay free. The warm decks are unchanged.

Run from the preset and open-clock state of attempt 6 in the same way (ff and
-40 C, schematic with estimated wire loads), the loop locked. The phase error
fell from 511 ps without overshoot, stayed under 100 ps from 72 ns and
settled between 3 and 13 ps, so lock_err_ps was 28.52 (settle_ns 72.0,
freq_ghz 1.25028, spur_dbc -47.29, pj_pp_ps 4.32, late_count 0). The slow
rise from 3 to 13 ps over the last 80 ns is most likely the filter outputs
relaxing. The model on the same step gave agree_pct 6.1. The probe and closed
loop took 20 minutes under load and the model 7 minutes. The whole bench with
this change then ran at ff (``signoff sim`` of the loop bench on commit
8f5a110 with this script, schematic with estimated wire loads): lock_err_ps
26.89, settle_ns 72.0, spur_dbc -47.96, pj_pp_ps 4.31, freq_ghz 1.25032,
late_count 0, vce_max_v 1.3893 and agree_pct 6.1, so the lock and agreement
rows are met at ff.

Lock at ff, attempt 8: one cold start for the preset and the loop
-----------------------------------------------------------------

To shorten CI (``doc/failures/ci.rst``), the bench below 0 C now ramps the open
clock once, in band 4 at 1.2 V, and takes its state at 100 ns. Each preset
reading starts from that state on full rails, with the band and bypass
shifters, the band plates and the thermal nodes left to the operating point
and the filter outputs at their sources, and reads three periods after 5 ns
of a 16 ns run. A 20 ns run from the same state then settles the clock at the
preset band and control voltage, and its state starts the probe and the loop.

The first run (``signoff sim`` of the loop bench at ff, schematic with
estimated wire loads) found band 5 at 1.2618 V with 537 MHz/V (band 4 at
1.2 V read 1.34961 GHz) and missed the lock row. The settled clock's state had
been taken at a fixed 20 ns, where the feedback happened to be high, so the
detector's dn flop came up set at the operating point. Its current pulled
vctrl from 1.262 to 0.932 V before the first reference edge at 8 ns, the phase
error grew from 531 to 1300 ps, and it stayed above 100 ps until 112 ns
(lock_err_ps 203.94). The state is now taken 1 ns after the last falling
feedback edge in the run's last 9 ns. In the second run (same bench and
corner) the state was taken at 17.26 ns, the first feedback edge came at
2.31 ns, and the phase error fell from 514 ps, undershot to -53.6 ps at 114 ns
and came back to -7.1 ps by the end: lock_err_ps 53.61, settle_ns 48.0,
spur_dbc -48.07, pj_pp_ps 3.76, freq_ghz 1.24962, power_mw 63.62, late_count 0,
vce_max_v 1.3888 and agree_pct 3.7. The whole bench took 60 minutes against
about 85 before, beside three to seven other runs.

The cold start now runs with KLU first. On the deck of the second run it
converged in 12.3 minutes against about 17 with the default solver, and
``vsw``, ``ib_ring``, ``vswf`` and ``ibf`` in its state were within 5 uV of
the default solver's (a hand run of that run's cold-start deck). The ring's phase in the state differs, which the
quiet point and the probe take up.

The cold state is now taken at 70 ns. In a hand run of the cold start at ff
(100 ns, default solver) the bypass release at 48 ns kicked vsw by 2.6 mV,
and by 70 ns vsw and ib_ring were back within 0.02 mV of their values at
100 ns. The whole bench then ran at ff on commit 6ee7f3c, with KLU and the
70 ns state (``signoff sim``, schematic with estimated wire loads): band 5
at 1.2622 V, lock_err_ps 57.69, settle_ns 48.0, spur_dbc -47.75, pj_pp_ps
3.59, vce_max_v 1.3888, late_count 0 and agree_pct 3.9. Its cold start took
7 minutes with little else running.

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
