Model fit failures
==================

Each section gives a failure met while the model bench (``bench/model.py``) and
its fit to the blocks (``model/fit.py``) were brought up, its cause and the fix.
Figures come from the schematic with estimated wire loads, through the bench's
own decks, unless a section says otherwise.

Band table read before the ring had settled
-------------------------------------------

The first band table stepped through the bands in code order at each control
voltage, 3.5 ns a band, and read the frequency over the last 2.3 ns. At tt and
27 C the half-period frequencies inside the reading window still moved by up to
2% after a switch of band bit 2 (band 3 to 4 and back), and by 0.3 to 0.7%
after a switch of bit 1, while a switch of bit 0 settled within a cycle. A
switch of four capacitor units kicks the bias lines, and the vbp loop takes
about 5 ns to recover. The bands are now visited in Gray order (0, 1, 3, 2, 6,
7, 5, 4, and back), so that bit 2 switches once a sweep, and each switch waits
by the bit that it moves (1.2, 2.7 and 5.2 ns) before its reading. The reading
is 2.6 ns, because band 7 at 0.7 V (0.62 GHz at tt after the ring was retuned)
gave only two crossings in 2 ns and stopped the fit.

Band table still drifting after a band switch
---------------------------------------------

With the Gray order the table still reads some bands while they drift. At
-40 C and tt, band 2 at 1.2 V falls from 1.42 to 1.39 GHz over its reading
after bit 2 switches off, and band 1 from 1.63 to 1.58 GHz after bit 1 switches
off, while a switch that turns capacitance on settles within its wait. These
entries can read 1 to 3% fast, which moves the lock voltage of those bands by
about 25 to 75 mV and their gain by less than 5%. The cause was not found. The
table no longer switches bands inside a run (see the next section), and each
reading now reports its drift, from the mean half period of its first
crossings against its last. At tt and 27 C the 1.2 V readings of bands 0 to 2
fall by 0.26 to 0.44% over 2.6 ns, the tail of the control step, and the 0.7 V
and 1.7 V readings move by less than 0.2%.

Filter bypass held through the table
------------------------------------

On the guess that a band switch kicked the filtered swing and tail references
in ``ring_bias``, which take microseconds to recover, the table was run with
the filter bypass (fast) held high. The drift above did not change, so the
bypass is high only for the first 8 ns again, as in the ring bench.

Time step collapse on a band switch
-----------------------------------

Once the reading was lengthened to 2.6 ns, every table run at tt stopped with
"timestep too small" (2e-23 s) at 131.4 ns, the last band switch (band 5 to 4
at 1.7 V), naming the tail or replica npn13G2 (``xck.xr.x0.xqt``,
``xck.xr.x3.xqt``, ``xck.xb.xqr``), at 27 C and 125 C, with the bypass high or
low and at gmin 1e-12 and 1e-10. Moving the schedule 3 ps off the 10 ps print
grid did not help with the ``ring_bias`` of that time. With the reworked
``ring_bias`` the transient at 27 C ran through the switch, but that run
stopped at its ``wrdata``, which still asked for the filter node ``vswf`` that
the rework had removed. The table no longer saves inner nodes of
``ring_bias``. The next run at tt and 27 C, with the ``ring_bias`` of that
hour, found no operating point ("timestep too small" at the initial time
point, in ``xbi.xqa1`` of the bias block) at gmin 1e-12 and 1e-10, which is
the failure that the loop bench also meets in its preset runs. It was stopped
there.

The table is now one run a band, with the band bits held by DC sources, so
that every band starts from its own operating point and no band bit ever
switches. Each run starts as before (bias bypass for 8 ns, a kick at 9 ns),
reads 0.7 V from 13 ns and then steps vctrl to 1.2 and 1.7 V, each reading
6 ns after its step, 33 ns in all. The feedback delay is pooled over the eight
runs of a temperature, each stage timed from the edge that triggers it. Two
band runs go at a time. At tt and 27 C each run takes about 150 s with a load
average near 15 on 8 cores. The operating point of band 1 failed at gmin
1e-12 and 1e-10 in ``xbi.xqa1`` of the bias block and was found at 3e-11,
which cost 160 s. A band run that finished cleanly is reused when its deck
has not changed, so a stopped fit resumes without repeating it.

A check of the drift that split each reading in time stopped on band 2 at
0.7 V at 27 C, which had only two crossings in the second 1.3 ns. The drift is
now taken over crossings, not time, and a reading with fewer than five
crossings reports none.

Run time under load
-------------------

One band table (132 ns of the whole clock) took 1321 s at -40 C on a machine
with a load average near 12 on 8 cores, where each ngspice run got about 55%
of a core, and about 480 s when the machine was quiet. At tt the bench runs
three tables (27, -40 and 125 C), two at a time, so it cannot meet 20 minutes
a corner under load, and a failed operating point costs a whole table.

With one run a band, the first whole tt run stopped after its 24 band runs,
because the feedback delay was also timed at -40 C, where the divider had not
given three feedback edges inside the runs. Only the corner's own temperature
uses that delay, so the end tables no longer time it. The bias wait is now
resumed through the same reuse of finished decks. A resumed run then completed
at tt. With a load average near 15 on 8 cores the parts took, each on one
core: a band run 106 to 153 s at 27 C (308 s with two failed operating
points), 123 to 177 s at -40 C and 92 to 102 s at 125 C; the pump currents
18 s, the charge table 131 s, the vbp pole 7 s, the bias wait 820 s, each
model run 28 to 52 s and the noise estimate 288 s. That is about 77 minutes on
one core and 40 minutes two at a time, against 30 minutes, and the two end
tables are 2300 s of it. At ss and ff the corner is itself a temperature end,
so one end table is left and the corner comes to about 30 minutes.

Loop figures out of limits with the measured pump gain
------------------------------------------------------

The charge table through refbuf, pfd, lvlshift and cp at tt and 27 C gives a
small-signal gain of 170 uA near zero offset (1.65 fC at +10 ps, 3.36 fC at
+20 ps, 16.4 fC at +100 ps, 59.4 fC at +500 ps), against 92.9 uA up and
92.8 uA down from the static sweep, as the pump note already records for
``bench/pump.spice``. ``ip/lpf.spice`` was sized for 93 uA. With 170 uA, the
fitted filter (7.42 kohm, 21.6 pF, 0.547 pF), a 163 MHz vbp pole and the band
table of the same day at tt and 27 C, the loop equations give 7.8 to 11.2 MHz
and 49.3 to 57.9 degrees over the bands that can lock (band 1 in mode 1 sets
both the highest unity gain and the lowest margin), against 3 to 10 MHz and
55 degrees. These figures come from runs of the fit's decks made one at a time
(``pump_static``, ``pump_charge``, ``vbp_pole`` at 1.2 V, and the Gray-order
table before its reading was lengthened, with band 7 at 0.7 V missing), not
from one whole bench run. The filter or the shifter's pulse-width gain must
change, which is outside the model's files.

The filter was re-sized for the measured gain (4.3 kohm, 37.8 pF, 0.95 pF).
With the fit's decks at tt and 27 C (one run a band, pump and filter at the
lock voltage of band 2, 1.051 V) the fitted filter is 4.333 kohm, 37.87 pF and
0.943 pF, the pump gain 169.5 uA and the vbp pole 183 MHz, and the loop
equations give 4.94 to 6.12 MHz and 61.5 to 63.2 degrees over the seven band
and mode pairs that can lock (band 6 in mode 0 sets the lowest unity gain,
band 3 in mode 0 the highest unity gain and the lowest margin).

Random jitter over the limit (open)
-----------------------------------

The first complete run at tt (``bench/model.py``, 27 C, noise estimate in
band 2 at 1.051 V, the band that the search picks) gives 6.23 ps rms against
4 ps. The bias block's share is 86% (5.77 ps), the swing reference 8%
(1.78 ps), the ring 6% (1.49 ps), the pump 0.4 ps and the reference nothing
to speak of. The bias noise reaching the ring must come down by more than half
in power, which is a change to the bias or ``ring_bias`` filtering and lies
outside the model's files.

Readings too short for the slow bands at ss
-------------------------------------------

The clean-clone CI run of commit 44b2fe5 stopped the fit at ss and 125 C with
"2 ring crossings between 13.00 and 15.60 ns, 3 needed". Every reading was
2.6 ns long, and band 7 at 0.7 V runs near 0.475 GHz there (ring bench,
schematic with estimated wire loads), so a reading held little more than one
period. Each reading now holds three periods of a floor frequency for its band
and control point. The floor is 0.45 GHz for band 7 at 0.7 V, and the other
bands and control points scale it by the ratios of the tt table, each taken
10% low. No reading is shorter than 2.6 ns. Band 7 reads for 6.7, 6.1 and
5.0 ns and band 0 for 3.3, 3.0 and 2.6 ns, so a band run above 0 C lasts 33.8
to 42.7 ns instead of 32.8 ns.

The frequency of a reading is now taken over an even number of half periods.
With an odd count, a 40/60 duty cycle reads up to 4% off in a window of six
crossings, which the longer 2.6 ns readings of the fast bands had hidden. A
reading needs five crossings.

Time step collapse in the rail ramp at ff and -40 C
---------------------------------------------------

At ff and -40 C the band 2 run stopped with "Timestep too small" at 1.43 ns,
in the cml2cmos transistor ``xck.xc.xqn4``, while the ring's rails were still
in their 2 ns ramp. Below 0 C a band run now ramps the rails in 20 ns and
starts its schedule 40 ns later, as the ring bench does. The filter bypass,
the start kick and the control steps move with it. All eight band runs at ff
and -40 C then ran through, each 74 to 83 ns long.

The pump currents, the charge table and the vbp pole found their operating
points at ff and -40 C without a ramp (model bench at ff), so those decks keep
their start. The charge table is the only transient among them, and a ramp
would add 60 ns to it.

Divider offset on a port name
-----------------------------

The band run put one of the two 2 uA latch offsets of div2 on
``xck.xd2.qp``, the name of the port inside div2. ngspice replaces a port by
the net outside, so the source made a new node of its own, which the 1 Gohm
shunt held near 2 kV, and div2 started from its balanced point as before the
offset was added. The offset now drives ``xck.q2p``, as in the ring bench.

Model bench at ss and ff
------------------------

With the changes above the fit completes at both corners (``bench/model.py``,
band tables from the schematic with estimated wire loads, loop figures from
the model).

=====================  ===============  ===============
Figure                 ss, 125 C        ff, -40 C
=====================  ===============  ===============
Band 7 at 0.7 V        0.4685 GHz       0.8187 GHz
Band 0 at 1.7 V        1.4393 GHz       2.5675 GHz
Largest drift          0.45%            0.14%
Pump gain              198.5 uA         178.7 uA
vbp pole               110.1 MHz        218.1 MHz
ugb_min_mhz            4.779            5.210
ugb_max_mhz            6.906            6.227
pm_min_deg             57.94            61.29
lock_us                4.428            not run
relock_us              3.244            not run
rj_ps (estimate)       6.755            not run
Wall time              33 min           52 min
=====================  ===============  ===============

At ss the lowest margin is band 1 in mode 0, and the bias line carries 89% of
the jitter estimate (6.39 ps), as at tt. The ss run reused two band runs
(bands 6 and 7, 280 s each) made beforehand with the same decks, so a run from
nothing takes about 38 minutes.

At ff every model run stopped with "no reference edge in the case run". The
fitted reference delay is 92.0 ps there, and the model's first reference edge
comes at that delay after time zero. In scratch runs of the model's case deck
with the ff parameters, no event followed the logic's first outputs at 6 ps
whenever that edge came at 100 ps or earlier. The runs passed with the edge at
101 ps or later, and with the reference started at 1 ns. With the reference
started at 1 ns in a copy of ``model/pll_model.py``, the ff parameters gave a
cold lock of 3.885 us (mode 1) and 4.429 us (mode 0) and a relock of 3.245 us
(from mode 1) and 2.701 us (from mode 0). The noise estimate at ff stopped in
its ring run, whose operating point at -40 C failed in ``xk.xbi.xqa1`` of the
bias block at all three gmin values. The same deck run without the KLU option
found its operating point by source stepping and ran through at gmin 1e-12
(scratch run, 6 minutes on one core). With that change in a copy of
``model/noise.py``, the estimate at ff in band 5 at 1.254 V gave 5.43 ps rms
(bias 4.97 ps, swing reference 1.81 ps, ring 1.19 ps, pump 0.35 ps), again
over 4 ps. Both fixes belong to the model and noise scripts.

Band table in one run on the oscillator
---------------------------------------

The band table ran as eight transients, one a band, each with its own ramp and
wait, on the whole clock, and took 1635 s of the model bench's 45.8 minutes at
ff. It now runs as one transient on ``ip/oscillator.spice``, which holds the
ring, its bias and the divider with the phase buffers' CML front ends alone.
After one ramp and wait the band code is stepped from 0 to 7, and vctrl is
taken through 0.7, 1.2 and 1.7 V in each band. A band switch, which also steps
vctrl back by 1 V, waits 10 ns before its first reading, and a control step
waits 6 ns. Each reading holds four periods of the slowest frequency that its
band reaches at its control point at any corner.

The first run on this schedule kept the 16 ps step cap of the eight runs and
took 335 s at ff and -40 C. Its fastest reading, band 0 at 1.7 V
(2.57 GHz), held only 24 time steps a cycle, as the eight runs had. With a
7.5 ps cap every reading holds at least 50 steps a cycle (the fit now fails
below 50), and the run takes 630 s. That run read band 0 at 1.7 V at
2.6287 GHz against 2.5668 GHz at 16 ps, so the coarse step had read the
fastest entry 2.4% slow. Both runs used KLU and drifted by at most 0.12%
inside a reading.

At tt and 27 C the operating point of the table run with KLU failed at gmin
1e-12 in the bias block (``xbi.xqa1``), and the run was repeated at the next
gmin value. The failed run's log is kept beside the repeated run's.

The loop figures of the first fit at ff on this table (the stopped
``signoff sim`` at ff of the section below, loop figures recomputed from its
band table and pump runs) were ugb_min_mhz 5.247, ugb_max_mhz 6.268 and
pm_min_deg 61.24, against 5.210, 6.227 and 61.29 from the eight runs on the
cells before the phase buffer split. Each moved by less than a tenth of its
margin to its limit.

Held bias-wait run without the buffers and the divider
------------------------------------------------------

The bias wait's held run was tried with the clock reduced to the ring and
``ring_bias``. The held run itself then took seconds at ff and -40 C, but the
sample runs, which restart the whole clock from the held state, no longer had
a held value for any node of the buffers or the divider. Their operating point
failed dynamic and true gmin stepping and passed only by source stepping, and
each sample took about 3.5 minutes against the 366 s of the whole bias wait
before. The change was taken back. It needs sample runs that also hold the
buffers' and the divider's nodes, or a held run that keeps them.

Model bench over its budget after the cuts
------------------------------------------

The model bench must take about 10 minutes of CPU alone at ff. With the band
table in one run and every simulation one after another, ``make params`` at tt
on the code that commit a1bfb9b records took 1410 s of CPU (23.5 minutes, one core) in these parts:

=====================  ==========
Part                   Seconds
=====================  ==========
band table             482
pump runs              88
vbp pole               1
bias wait              373
noise estimate         293
model runs             173
=====================  ==========

The band table includes one failed operating point at gmin 1e-12. At ff and
-40 C the band table took 630 s and the pump runs 127 s. Even without the band
table, the bias wait, the noise estimate and the model runs (about 840 s at tt)
exceed 10 minutes, so the budget needs cuts in those parts as well. The held
bias-wait run without the buffers (see above) and the noise estimate's kick
run are the largest of them.
