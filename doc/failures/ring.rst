Ring and ring bias design failures
==================================

Each section gives a failure met while the ring, its bias and their benches were
designed, its cause and the fix.

Swing amplifier with no gain
----------------------------

The first swing amplifier compared the replica output with the swing reference on
an hv NMOS pair loaded by PMOS diodes. Both inputs sit at ``vdda - 0.3 V``, so the
pair's drains were only about 0.3 V above its sources and the pair ran in triode.
The loop gain was near 3, vbp stopped at its rails, and the swing reached 0.39 V at
the top of the control window, so the frequency followed the tail current only
weakly (20 % tuning for 60 % of current). The fix shifts both inputs down one Vgs
with matched NMOS followers and uses a symmetrical amplifier with 1:4 mirrors. The
swing now holds within 20 mV over the window at every corner, and a band tunes by
about 50 %.

vbp loop too slow
-----------------

With 0.6 um load devices the 16 load gates put about 1.3 pF on vbp, and the loop
from vctrl to vbp closed at 89 MHz at the typical corner, below the 150 MHz that
the phase margin needs. The load devices are now 0.45 um long with the same
conductance, and the amplifier's input pair is four times wider. The loop closes at
168 MHz at tt and 27 C, 238 MHz at ff and -40 C, and 107 MHz at ss and 125 C
(ring bias bench). The ss figure is still short of 150 MHz.

Bias filters at 400 kHz
-----------------------

The first filters of vsw and the tail reference used 100 kohm of rppd with 4 pF,
which is 400 kHz, not 200 kHz. The resistors are now 200 kohm. A 200 kHz filter
takes about 3.7 us to settle to 1 %, longer than the bias wait, so the block has an
input (fast) that bypasses both resistors while the bias settles. The resistors are now
260 kohm, which keeps the corner at about 190 kHz at ff.

Operating point that does not converge
--------------------------------------

The DC operating point of the whole oscillator (bias, ring bias, ring, buffers and
divider) failed at 27 C and at -40 C. The kit's rppd and npn13G2 carry thermal
nodes that are tied to ground only through about 1 Tohm, which leaves the matrix
nearly singular while gmin is stepped. A 1 Gohm shunt on every node
(``.option rshunt=1e9``) makes 27 C and 125 C converge for every band code. It
leaks at most 2 nA, which moves the static phase error by well under 1 ps. At
-40 C the operating point still failed (see the testbench section below).

Bench state lost across a reset
-------------------------------

The band search and the control-voltage trim of the spacing bench first kept their
state in vectors, which ngspice drops at each ``reset``, and ``option klu`` given in
the control section was dropped too. The search now keeps its state in control
variables, and the solver option is a netlist option.

One pair instance and the operating point
-----------------------------------------

Each side of the pair is now one npn13G2 with Nx=1, at 1 mA, about half of its peak-fT
current. With the kit's self-heating left on, the operating point of the ring bias
testbench stopped converging at every corner: the thermal node of the single instance
takes a NaN on the first Newton step, and gmin and source stepping never recover. Four
instances a side, or one instance with ``selft=0``, converge. The pair now carries
``selft=0``. Its temperature rise would be under 10 K (0.5 to 0.8 mW into about 11 K/mW),
which moves Vbe by less than 20 mV and the delay very little.

Operating point of the ring testbench
-------------------------------------

With the whole oscillator powered, the operating point still fails at -40 C. Ramping every
supply from zero converges but leaves the bias block several hundred ns from settled (its
reference current is at half value 100 ns after a 2 ns ramp), which costs more simulation
than the bench may take. The bias block therefore runs from its own source, and the ring's
rails (vdda and vddl) ramp from zero below 0 C. At 125 C the same arrangement fails
the other way (a powered bias with an unpowered ring), so above 0 C the rails start at the
full supply. A behavioural supply on ``temper`` picks the case. The filter bypass switch on
vsw now sits in its own well on vsw, so vsw never feeds an unpowered vdda through a junction.

KLU and the divider latch
-------------------------

With ``option klu`` the ramp at ff and -40 C stopped at 2.9 ns with a time step of
6e-24 s in a hold transistor of div2. Gear integration did not help. The sparse solver runs
through, so the ring testbench no longer uses KLU.

Tail transistor Vce
-------------------

The tail transistor's collector sits one Vbe below the top of the swing, about 1.9 V at ff,
125 C and 2.625 V, and the 0.6 kohm emitter resistor dropped only about 0.6 V, which put
its Vce near 1.3 to 1.5 V at the bottom of the control window. The emitter resistor is now
0.9 kohm (l=3.4u), the replica tail and the reference diode's resistor scale with it, and
at ss and 125 C the tail Vce reads 0.67 to 1.0 V across the window in the ring bias
testbench.

Runt pulses at ff and -40 C
---------------------------

With one pair instance a side the node capacitance fell, and the bands now reach 0.90 to
3.03 GHz at ff and -40 C and 0.52 to 1.66 GHz at ss and 125 C (ring testbench, schematic
with estimated wire loads). Coverage and overlap hold, but the band walk visits band 0 at
1.2 V, where the ring runs at 2.46 GHz at ff and -40 C (203 ps half period), and the step
from band 1 into band 0 shortens one pulse at every phase to 174 ps. The spread between
these two corners is 1.73 to 1.82 times, not the 1.47 of the resistor and capacitor corners
alone, so no single shift of the node capacitance meets both the 250 ps pulse at ff and
-40 C and 1.3 GHz at ss and 125 C. The spread has to come down (the V-to-I's MOS share of
the tail current moves with process and temperature), or the walk has to follow the codes
that a search visits at that corner, which never include band 0 at ff.

Frequency windows at the slow corner
------------------------------------

The first post script took each frequency from the rising crossings in the last 3.5 ns of
its segment and asked for three of them. At ss and 125 C band 4 runs at 0.71 GHz and only
two fell inside the window. It now counts crossings of both signs.

Short pulses at the buffer outputs at ss and -40 C
--------------------------------------------------

At ss and -40 C the band walk gave pulses of 33 to 55 ps at several phase outputs (ph1 at
157.7 ns, ph13 and ph0 at 145.6 ns, ph10 at 174.2 ns), 1.5 to 2 ns after a band step. The
ring's own differential outputs cross cleanly at those times, 230 ps or more apart, so the
pulses are made in the phase buffers. Two things meet there (table run of that sign-off run,
read again). In the step from code 3 to code 4, b0 and b1 fall 0.95 to 1.25 ns after their
inputs, while b2 starts to rise after 0.45 ns but is only at 1.2 V when they have fallen, as it
charges the gates of its 16 switches. For about 0.5 ns the ring then runs close to band 0 at
1.3 V (230 ps between crossings, 2.2 GHz), and at ss and -40 C the phase buffer cannot follow
that: its coupling node xa swings only 0.41 to 0.78 V, the first inverter output x1 turns
back at 0.92 V, and the output crosses vddl/2 for 33 ps. With the
fixed node capacitance below, band 0 runs at about 1.8 GHz at ss and -40 C at the top of the
window. A band step that passes through code 0 is also what the logic and lvlshift do in the
loop, so a code change that switches capacitance on before it switches any off would remove
the case at its source (lvlshift and the logic are other blocks).

Fixed node capacitance
----------------------

The ring runs with the two-stage phase buffers of the final design reached 0.995 GHz at ff and
-40 C in band 7 at 0.7 V, against 0.905 GHz with the earlier buffers (ring testbench, schematic
with estimated wire loads). The new buffers load each ring output less, so every band moved
up, and the bands spanned about 2.7 to 1 in frequency at a fixed vctrl. Each output now carries
a fixed 40 fF cap_cmim, and the band unit is 31 fF. A scratch deck of the ring testbench's
circuit at one corner (schematic with estimated wire loads, 6 ns a point) set the two values:

========================  ==============  ==============  ==============
Fixed / unit (fF)         58 / 29         70 / 26.5       40 / 31
========================  ==============  ==============  ==============
ss, 125 C, band 0, 1.7 V  1.283 GHz       1.196 GHz       1.450 GHz
ff, -40 C, band 7, 0.7 V  0.821 GHz       0.830 GHz       0.855 GHz
ff, -40 C, band 0, 1.2 V  2.030 GHz       1.903 GHz       2.330 GHz
========================  ==============  ==============  ==============

The first two missed the top band (band_high needs 1.3 GHz, the plan 1.45 GHz so that a drawn
ring at 0.9 of the schematic still passes). Band 7 carries about 2.4 times band 0's node
capacitance, not the planned 2, because band 0 at the top of the window moves by 1.86 times
from ss and 125 C to ff and -40 C (the plan assumed 1.47 from rppd and cap_cmim alone).
The larger fixed capacitance lowers the relative tuning. At tt and 27 C band 3 holds 1.25 GHz
near 1.36 V and tunes 0.955 to 1.399 GHz across the window (scratch deck), so the ring's gain
there is 444 MHz/V, 36 % of 1.25 GHz a volt against about 44 % before. The loop filter was
sized from the earlier figure.

Band 0 in the band walk against the top band
--------------------------------------------

The walk visits band 0 at 1.2 V (vpark). At ff and -40 C that point runs at 1.58 to 1.61 times
band 0 at 1.7 V at ss and 125 C for each of the three capacitances above. A pulse of 250 ps
needs band 0 at 1.2 V under 2.0 GHz at ff and -40 C, and band_high needs 1.3 GHz at ss and
125 C, which allows at most 1.54. No choice of node capacitance meets both, so the top band is
kept near 1.45 GHz and no_runt stays missed at ff and -40 C. The ring bench with the final
capacitance read 194 ps there (ph9 at 213.2 ns, in the step from band 3 into band 0 at 1.2 V,
where band 0 runs at 2.33 GHz), with band_high at 1.44 GHz at ss and 125 C. A search at ff and
-40 C never visits band 0, because band 4 runs near 1.37 GHz and band 7 near 1.0 GHz at vpark
there, so a walk that follows the codes of a search at each corner would remove the case.
Otherwise the spread has to come down in ring_bias, where the V-to-I's MOS share of the tail
current moves with process and temperature.

Rail ramp and the terminal voltages of cml2cmos at -40 C
--------------------------------------------------------

Below 0 C the bench ramped the ring's rails from zero in 2 ns behind a settled bias. At ss and
-40 C that run read 1.881 V collector to emitter on cml2cmos XQn4 at 2.2 ns and 2.088 V across
XMi1n at 2.9 ns, while the rails were still rising. Its coupling node xa was pushed to about
2 V and took about 30 ns to settle through the self-bias. From 30 ns on the same run read 1.414
and 1.248 V, and during the walk 1.397 and 1.158 V. The excess is the stimulus, not a fault of
cml2cmos in operation.

A real start-up ramps the bias with the rails. A scratch run at tt and -40 C with every supply
ramped together from zero in 20 ns (DC value zero) left vbg below 0.08 V up to 77 ns, the ring
current near zero and the ring at 0.5 GHz with 0.25 V of differential swing. The bandgap needs
several hundred ns to come up, at 5 s of one core a ns of this circuit, so the ring bench cannot
carry a real start-up. That case belongs to the start-up bench. The bench now ramps the ring's
rails in 20 ns, waits 40 ns before the table, and reads terminal voltages from the table on.
With a 20 ns ramp at ss and -40 C the peaks fell to 1.696 V (cml2cmos XQn at 19 ns) and 1.449 V
(XMi1n at 31 ns), and they were 1.453 and 1.246 V by 40 ns (scratch run). The ring bench at
ff and -40 C then read 1.572 V (phbuf XQ1) and 1.311 V (div45) from the table on. The slow
bandgap start at tt and -40 C is for the bias block's own start-up check.

Open items
----------

The vbp loop still closes near 101 MHz at ss and 125 C with the one-instance pair (ring
bias testbench), short of 150 MHz. With the 40 ns wait the table run is 244 ns and the
harmonic start 80 ns. On a shared machine, where each run got about 55 % of a core, the table
run took 39 minutes at ss and 125 C and 54 minutes at ff and -40 C, and the ff run was stopped
at the bench's 60-minute limit during the harmonic start. That is roughly 22 and 30 minutes of
one core for the table, over the 15-minute aim. The table run writes about 1.1 GB of node
voltages for the Vce and terminal-voltage scans.

Voltage maxima rounded into the limit
-------------------------------------

The ring bench's post script printed vce_max_v and lv_max_v to three places, so a
crossing run at ff devices, 125 C and 2.375 V that reached 1.32024 V across an lv
device printed 1.320 V and would have met the 1.32 V row (``bench/crossings.py``,
doc/crossings.rst). Both figures are now printed to four places.

Bench cost with the split phase buffer
--------------------------------------

The ring bench carried the band table, the band walk and a second start-up for the harmonic
start, and saved every node voltage. At ff and -40 C, its slowest corner, one run took 1683 s
of one core with the eight-instance buffers and 728 s with the split buffer (phcml and phcmos,
two lv instances a device), against a budget of 8 minutes a run. The bench now saves only what
its post script reads and leaves the harmonic start to its own bench:

==========================================  =========  ==========  ==============
Run at ff and -40 C, one thread, alone      CPU (s)    Peak RSS    Table file
==========================================  =========  ==========  ==============
Old cells, old deck (table and start)       1683       4.0 GB      1.3 GB
Split buffer, old deck (table and start)    728        3.0 GB      1.0 GB
Split buffer, table only, 305 vectors, KLU  467        0.24 GB     60 MB
Split buffer, table only, 305 vectors       614        0.24 GB     60 MB
==========================================  =========  ==========  ==============

Of the 728 s, the table tran took 536 s, and the harmonic start and the post script the rest.
If a cell changes, regenerate the save card with ``bench/ring_post.py --saves FOLDER`` on a run
folder, because the post script stops on any terminal that was not saved.

KLU took the table tran from 609 s to 463 s and ran through the 20 ns ramp and the table at
ff and -40 C with every printed figure equal to the last digit. The earlier collapse of its time
step (section above) was met with a 2 ns rail ramp and the old cells. At ff and 125 C, where the
rails start at the full supply, the operating point failed with KLU after dynamic and true gmin
stepping, source stepping and the transient operating point, so the bench keeps the default
solver. With the rails ramped at 125 C as well, KLU found the operating point at ff and 125 C
and the run took 382 s, against 431 s for the present deck there. That run moved the band ends by
up to 1.5 % (fmin_ghz 0.7846 against 0.7752 GHz, overlap_pct 19.45 against 20.86 %) and
min_pulse_ps from 230.3 to 228.1 ps, more than a tenth of its margin, so the ramp at 125 C is not
taken until the bias settling behind it is understood and tt and ss at 125 C are shown to start.

The CPU figures vary by several percent with the load that other jobs put on the machine, so
the 536 s of the table tran with every vector saved and the 609 s with 305 are not a fair
comparison. The runs with and without KLU were made about 20 minutes apart on the same machine.

Without KLU the bench takes 614 s at ff and -40 C, 134 s (28 %) over its budget. The table and
walk windows are unchanged. The table's band steps set the highest Vce (1.5734 V on a phbuf
front end 0.66 ns after the step from band 1 into band 2, in the split-buffer run of the old
deck at ff and -40 C), and the scans must see every step after the coupling nodes of cml2cmos
and phbuf have settled, so a table that ran inside the 40 ns wait would have to visit those
states again. Also, while the bias filters are bypassed the ring's frequency is not the
settled one. In the old deck's harmonic run at ff and -40 C (band 0, 1.7 V) the ring drifted
from 2.88 to 2.18 GHz during the bypass and ran at 2.617 GHz from its release on. A shorter
table segment reads closer to the band switch, where the period still moves by 0.5 % at ff,
and needs a run at ss and one at ff against the present windows before it counts.

Harmonic start on a running ring
--------------------------------

Below 0 C the rail ramp starts the free ring in its fundamental: in the old deck's harmonic run
the ring's differential output reached 0.18 V by 10 ns and kept running, so the mode-3 kick at
49 ns struck a running ring and did not test a start from a harmonic pattern. The harmonic
bench (``bench/harmonic.spice``) now runs two copies of the oscillator parent, each with its own
bias block, at band 0 and 1.7 V. A 100 ohm differential shunt on every stage holds both rings at
rest until 9 ns after the ramp. One is then kicked in the fundamental and the other in the
third-harmonic pattern, and the figure is the frequency of the second over the first, each read
over its last four cycles. A ring stuck in the harmonic reads near 3. The post script refuses a
run in which a ring moved by more than 50 mV in the 2 ns before its kick, or in which stage 4 of
the reference does not lag stage 0 by a quarter period.
The bench prints the two frequencies and their ratio. In its first runs both rings ran at the
same frequency within 0.03 %, and the ring started in the harmonic pattern was back in the
fundamental within its first two cycles:

==================  ===========  ===========  =======  =========  ========================
Corner              Reference    Start        Ratio    CPU (s)    Run
==================  ===========  ===========  =======  =========  ========================
ff, -40 C           2.6416 GHz   2.6408 GHz   0.9997   217        default solver          
ss, 125 C           1.4503 GHz   1.4504 GHz   1.0000   221        default solver
==================  ===========  ===========  =======  =========  ========================

Both are signoff sim runs of the harmonic bench of commit e55f522 on the schematic. With KLU the
ff run took 166 s for the same figures. The old deck read 0.9976 at ff and -40 C on the split
buffer (signoff sim of commit 9b13321).

Table within the budget
-----------------------

The table stepped vctrl by 1 V at every other segment, and that step, not the band step, set
how long a segment had to be. Read one period at a time, a band step settles within about
1.5 ns at ss and ff, while a step of vctrl rings for more than 8 ns: down steps by 2 to 4 % at
4 to 6 ns, up steps by about 0.5 %. The old table read every bottom end 4.5 to 8 ns after such a
down step. The table now steps the band from 0 to 7 at 0.7 V (6.5 ns a band), moves vctrl to
1.7 V once, holds band 7 there for 8 ns and steps back from 6 to 0 (6 ns a band). Each segment
is read from 3 ns after its step, over at most its last four periods. The table is 102 ns long
against 128 ns, and KLU runs below 0 C, where the rails ramp. At 125 C the rails start at the
full supply and the operating point fails with KLU, so that case keeps the default solver.

Runs alone, one thread, ``signoff sim`` of the ring bench at -40 C on the schematic. The
before runs are of commit 422c924 (at ss, its figures were read again from the run's
``table.raw`` with that commit's post script), and the after runs are of the commit that made
this change:

=========================  ===========  ===========  ===========  ===========
Figure                     ff, before   ff, after    ss, before   ss, after
=========================  ===========  ===========  ===========  ===========
CPU (s)                    557          394          494          382
fmin_ghz                   0.8171       0.8197       0.5201       0.5258
fmax_ghz                   2.6222       2.6071       1.7738       1.7645
overlap_pct                27.33        27.35        21.98        22.80
min_pulse_ps               191.5        179.1        260.8        260.7
vce_max_v                  1.5734       1.5872       1.6056       1.6185
lv_max_v                   1.5348       1.5346       1.4349       1.4350
=========================  ===========  ===========  ===========  ===========

The band ends moved by up to 1.1 %, less than a tenth of each row's margin. The bottom ends
now read higher because the old reads still held the ringing of the vctrl step (at ss and
-40 C band 7 at 0.7 V read its periods at -2.7, -0.9 and +1.4 % of the old figure). Inside the
new read windows no single period lies more than 1.2 % from the figure read (1.0 % at ff).

Two figures moved by more than a tenth of their margin, and neither is a change of the
circuit. The highest Vce comes from the same event in both decks, a phbuf front end 0.7 ns
after the step from band 1 into band 2 at ff and 1.55 ns after the step from band 3 into band 4
at ss, both at 0.7 V. Those steps switch b0 and b1 (and b2) apart, so the ring passes through a
faster code for about a nanosecond, and the peak depends on where in its cycle the ring is at
the step, which the shorter segments moved. The logic never makes such a step once a band
change is make-before-break. The shortest pulse at ff (179.1 ps) lies at the first step of the
walk, which now starts from band 0 at 1.7 V, where the table ends, and no longer from band 7 at
0.7 V. Band 0 runs at 2.61 GHz there (192 ps half period). The walk's own shortest pulse, in
the step from band 3 into band 0 at 1.2 V, reads 191.4 ps against 191.5 ps before.

Walk that replays the band search
---------------------------------

The fixed walk visited codes that the logic never makes (3 to 0, 7 to 3, 0 to 4), and at ff
and -40 C band 0 at vpark, whose half period is under 250 ps. The walk now replays the logic's
own search at the corner of the run, from the lock band of each mode, with make-before-break
band steps. It stays inside the table's run: the deck stops the transient at the end of the
table, its control block builds the walk from what the table has just measured, changes the
band and vctrl sources and resumes, so the run still has one start-up.

The control block reads the sixteen band ends as the post script does (from 3 ns after each
step, over at most the last four periods of the segment), reads vpark from the bias block, and
takes each band's frequency at vpark by linear interpolation between its two ends. A band's
count is 64 times that frequency over the target, rounded down, as a 64-cycle window counts
clk_fb against the reference (1.25 GHz in mode 1, 1.0 GHz in mode 0). The search is the one in
``rtl/pirlane_sequencer.sv``: band 4 first, then the kept code with bit 1 and with bit 0 set,
where a trial is kept if it counts 64 or more, then the kept code, and last the nearer of the two
bands that bracket the target. The lock voltage of a mode is where its band reaches the target
between its two ends.

The walk starts in mode 0, in its lock band at its lock voltage, and changes to mode 1 and back.
At each mode change vctrl moves to vpark in 8 ns, as the pump is parked, and the search starts
one reference cycle later. Every band change drives the OR of the old and new codes for 8 ns
and then the new code, which is held for 2 ns before the next change. The logic settles each
trial for 4 cycles and counts for 64, but a short pulse can only come within about a
nanosecond of a step, while the band lines switch up to 1.25 ns apart, so the bench holds a
trial no longer. At the end of a search vctrl moves to the new mode's lock voltage in 4 ns. The
post script repeats the search from its own table and stops with an error unless the band lines
drove exactly those codes in that order, and it reads min_pulse_ps from the first mode change
on.

Each search, with the codes that the band lines held in order (a code in parentheses is the OR
of a step, where it differs from both codes). Runs with one thread, ``signoff sim`` of the ring
bench at -40 C on the schematic, of the commit that made this change:

=======  =======  ===================  ===================  ====================================
Corner   vpark    Mode 0 lock          Mode 1 lock          Codes from mode 0 to 1, then back
=======  =======  ===================  ===================  ====================================
ff       1.200 V  band 7 at 1.128 V    band 5 at 1.219 V    4 6 (7) 5 4 5, then 4 6 7
ss       1.203 V  band 3 at 1.175 V    band 1 at 1.051 V    (7) 4 (6) 2 (3) 1, then (5) 4 (6) 2 3
tt       1.200 V  band 5 at 1.233 V    band 3 at 1.207 V    4 (6) 2 3 2 3, then (7) 4 6 (7) 5 4 5
=======  =======  ===================  ===================  ====================================

The fastest band that a walk visits is band 4 at vpark, about 1.38 GHz at ff and -40 C, against
band 0 at vpark in the fixed walk. The walk's length follows the number of band changes, and
at ff and -40 C, with eight, the run is 260 ns long against 218 ns. The figures of the same runs
are given against commit 744990e (the fixed walk, section "Table within the budget"):

=========================  ===========  ===========  ===========  ===========  ===========
Figure                     ff, before   ff, after    ss, before   ss, after    tt, after
=========================  ===========  ===========  ===========  ===========  ===========
CPU (s)                    394          530          382          430          547
fmin_ghz                   0.8197       0.8197       0.5258       0.5258       0.6523
fmax_ghz                   2.6071       2.6071       1.7645       1.7645       2.1430
overlap_pct                27.35        27.35        22.80        22.80        25.35
min_pulse_ps               179.1        340.1        260.7        336.6        317.4
vce_max_v                  1.5872       1.5872       1.6185       1.6185       1.5962
lv_max_v                   1.5346       1.5342       1.4350       1.4350       1.4873
=========================  ===========  ===========  ===========  ===========  ===========

No tt run was made before this change. The clean-clone CI run of commit 4f7f5ac read 0.650 and
2.156 GHz, 228.1 ps and 1.5861 V there. The tt run's highest Vce lies 1.2 ns after the table's
step from band 3 into band 4 at 0.7 V, as at ss. The table is unchanged, so its band figures at
ss and ff are equal to the last digit, and the highest Vce and lv voltage still come from its
band steps. The shortest pulse at ff and -40 C is 340.1 ps at ph15, 1.45 ns after the step from band
7 into band 4 at vpark, the first trial of the search. The after runs shared the machine with
seven other ngspice runs (load average about 7). A second run of the same commit at ff and
-40 C, with three to four beside it, took 554 s for the same figures. The bench is therefore
over its 480 s budget at ff by about 50 to 75 s, and a walk whose every trial changes the band
(ten changes, as at tt and -40 C) makes the run 280 ns long against 260 ns at ff.
