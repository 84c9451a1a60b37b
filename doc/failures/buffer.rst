Phase buffer design failures
============================

Each section gives a failure met while ``phbuf`` and ``cml2cmos`` were designed,
its cause and the fix now in ``ip/phbuf.spice``, ``ip/cml2cmos.spice`` or
``bench/buffer.spice``. The last section is not fixed.

Folded cascode too slow at 0.95 mW
----------------------------------

The planned front end was an npn pair straight on the ring outputs, with hv
PMOS current sources on the collectors and a folded hv PMOS common-gate stage
into an rppd to vss. With the collectors held near vdda - 0.5 V, the current
sources had only 0.2 to 0.4 V across them, so they had to be 25 to 60 um wide.
Their capacitance, together with the low transconductance of a cascode carrying
only 20 to 50 uA on the conducting side, gave a collector node that settled in
150 to 300 ps, and the delay at 1.25 GHz and tt was 300 to 500 ps.

Replacing the current sources by rppd loads kept the collectors fast, but the
same 0.5 V of headroom left only 0.2 V of collector swing. The cascode could
not switch off, only about half of the tail current reached the low-voltage
node, and that node (10 to 20 fF behind 6 to 10 kohm) moved through the
inverter threshold at 3 to 5 mV/ps. The cascode gate had to be bypassed to
vdda as well, because its Cgs dragged it with the collector.

Both versions were dropped. The pair now sees the ring through 24 fF coupling
capacitors, and its bases sit 0.6 V below vdda, so its collectors can swing
0.66 V within the 1.6 V limit. The collector step reaches the first inverter
through a 97 fF capacitor, and a 150 kohm resistor from that inverter's output
sets its input bias.

Failure at ss and -40 C
-----------------------

With the pair still on the ring's common mode, the collector swing was 0.37 V
and the first inverter got only 0.17 V either side of its threshold. At ss and
-40 C (vddl 1.14 V, slow MOS) that is too little overdrive: the first stage
slewed over 200 ps and the buffer stopped toggling at 1.75 and 2.2 GHz. The
capacitive level shift doubled the collector swing, and an NMOS of 1.8 um
against the 5 um PMOS balanced the rise and fall delays at that corner. The
shortest pulse at 1.75 GHz is now 266 ps at ss and -40 C.

Duty cycle skewed by rhigh base resistors
-----------------------------------------

With 100 kohm rhigh resistors from vb to the bases, the duty cycle at ss and
-40 C fell to 33 % at 1.75 GHz for phbuf and to 40 % at 1.1 GHz for cml2cmos.
The same values of rppd (30 and 60 kohm) give 52 to 53 %, so both blocks now
use rppd there. rhigh is kept only for the inverter self-bias resistor.

Keeper and Schmitt first stages
-------------------------------

A weak cross-coupled keeper, a differential cascode-voltage switch and a
Schmitt trigger were each tried as the first low-voltage stage. Each added
hysteresis that the first stage could not overcome at small overdrive, and the
delay rose to 400 ps or more, or the output stopped.

Loops in the bench
------------------

In ngspice 45, ``$&`` is not expanded inside a ``foreach`` loop, and the vectors
of one plot are out of reach once the next ``tran`` has run. A failed measure
then kept an empty ``td``. The bench now passes every number through ``set``
variables, and prints each figure in the plot that made it.

Delay spread with the kit's mismatch
------------------------------------

The spread between buffers is measured in a scratch deck that holds 8 buffers
with the kit's mismatch libraries (``mos_tt_mismatch``, ``hbt_typ_mismatch``,
``res_typ_mismatch``, ``cap_typ_mismatch``). Each buffer is fed through 300 ohm
from one antiphase source (0.3 V a side, 100 ps edges, 1.25 GHz) and drives
50 fF. The rising delay of every buffer is averaged over 8 cycles, and the
sigma between the buffers of one run is pooled over seeds 1 to 4 (32 buffers).
Every figure is from the schematic with estimated wire loads, at tt and 27 C.
Mismatch can be switched off device by device with the kit's ``mm_ok=0``
instance parameter, which is how the parts below were separated.

=====================================================  =========  ==========
Attempt                                                Sigma, ps  Power, mW
=====================================================  =========  ==========
First cut, read at 12 ns (not settled)                 3.1        0.85
Two CML stages, 2.8 k second load                      2.5        1.39
The same, inverters split into 8 instances             about 2.0  1.39
Second load 1 k, two inverters                         3.8        1.36
Second load 1.6 k, three larger split inverters        1.5        1.44
=====================================================  =========  ==========

The last row is the present ``ip/phbuf.spice``, read at 24 ns. It misses the
1.0 ps budget.

The first cut's 3.1 ps split into 2.4 ps from the npn13G2 instances and 2.2 ps
from the lv inverters. Moving to one emitter a side and a second CML stage
that gives the inverters a 10 mV/ps edge left the npn part at 1.3 ps. Taking
the parts one at a time showed that the input pair then adds only 0.09 ps,
while the second pair adds 1.5 ps. An area factor 10 % larger on the second
stage transistor that drives the tapped collector moved the delay by 1.4 ps
at a 2.8 k load. The factor scales that transistor's own junction capacitance
and the input capacitance it puts on the first stage's load, and the delay
moves by that change times the load resistance. An emitter follower between
the collector and the coupling capacitor did not help (1.45 ps), because the
capacitance that moves is the transistor's own. A 1 k load cut it to 0.35 ps,
and a 1 k first-stage load together with 1.6 k on the second stage keeps it
near 0.5 ps within the power budget.

The inverters' part comes mostly from the kit's length offset. Each lv
instance draws a 2 nm length offset whatever its width, so a 0.13 um device
carries 1.5 % of current mismatch that a wider device does not average.
Splitting each inverter device into 8 separate instances took the inverters'
part from 2.3 ps to 1.35 ps, and larger split devices took it to 1.2 ps. With
only two inverters, the first one had to drive the output stage and its
output slewed at 6.5 mV/ps, so the output stage's threshold mismatch added
about 1 ps and the total rose to 3.8 ps. Three inverters are kept.

The inverter self-bias was 150 kohm against 110 fF (16 ns), and a spacing
read at 8 ns still drifted by 0.03 ps a cycle between ph0 and ph8 (spacing
bench, tt, 27 C). The resistor is now 50 kohm, so the bias settles in about
25 ns and the spacing bench reads from 22 to 40 ns.

The remaining spread is about equal parts npn13G2 area draw on the
collector loads and lv threshold and length mismatch at the first two
inverters. Reaching 1.0 ps needs lower collector loads (more current than
1.5 mW allows) or phase averaging between neighbouring buffers, which needs
ports that ``phbuf`` does not have.

Operating point of the spacing bench
------------------------------------

After the ring stage moved to one emitter a side, the spacing bench lost its
operating point with KLU at tt, and without KLU it still failed at some
control voltages of the trim (1.15 V in band 4). The bench now uses the
default solver, takes every operating point at 1.2 V and ramps vctrl to the
trimmed value from 0.5 to 1.5 ns. It starts the ring as the ring bench does
(bias on its own supply, rails ramped below 0 C, div2 latch offsets), with the
kick at 2.5 ns.

Frequency guard at ff
---------------------

At ff and -40 C the spacing bench trimmed the ring to 1.2504 GHz between 6 and
9 ns, but the ring ran at 1.2566 GHz between 22 and 40 ns, so the post
script's 0.2 % guard refused the record (err_ps was 0.021 ps). The ring is
still settling after the supply ramp at that corner, and the final run takes
5 ps steps against the trim's 10 ps. The guard now allows 1 %, which is
enough because T/16 is taken from the measured period of the same cycles.

Input pair above 1.6 V after a band switch
------------------------------------------

The ring bench at ss and -40 C read 1.610 V from collector to emitter on the
input npn13G2 (``xq1``) of the buffer on phase 8, and 1.587 V at tt and
1.572 V at ff, both at -40 C. The buffer bench read only 1.488 V at ss and
-40 C. The peak came 0.6 ns after the band code stepped from 3 to 4 with vctrl
at 0.7 V. That step pulls the common mode of every ring output down by 0.2 V
(2.24 to 2.04 V) for about 1 ns, and the coupling capacitors pass most of it
to both bases. The tail node fell from 0.65 to 0.52 V. Its capacitance
discharged into the tail devices as it fell, so the pair drew about 40 uA less
for that moment and the load node ``top`` rose by 80 mV. With vb 0.9 V below
vdda and a cold Vbe near 1.0 V, the collector already sat 1.44 to 1.53 V above
the emitter between band switches, which left no room for the dip. Every
figure in this section is from the schematic with estimated wire loads.

The buffer bench now repeats the dip. Eight common-mode dips of 0.2 V (0.65 ns
down, 0.4 ns back) fall at every eighth of a 0.72 GHz period, and the largest
collector-emitter voltage of the four npn13G2 in the two CML stages is printed
as ``phbuf_vce_dip_v``. With the previous buffer it read 1.616 V at ss and
-40 C, within 6 mV of the ring bench.

``XRx`` was cut from 90 to 80 kohm, so vb sits 0.8 V below vdda and the
emitters of the pair 0.1 V higher. The price is base-collector margin in the
pair, printed by the buffer bench as ``phbuf_vbc_max_v`` (settled cycles) and
``phbuf_vbc_dip_v`` (the dip run). The delay, duty cycle and power moved by
less than 0.4 ps, 0.03 % and 5 uW at every corner, and the second stage is
unchanged.

A cut to 75 kohm read 1.472 V in the ring bench at ss and -40 C and 1.467 V in
the buffer bench, with the delay sigma unchanged. The spacing bench at tt then
lost its operating point, because the first operating point after ``reset``
failed in gmin and source stepping (trouble in ``xbi.xqa1``, the bandgap of
``bias``). That operating point converged with 80 and 85 kohm, and the whole
spacing run with 80 kohm, so 80 kohm is kept. The failure belongs to the whole
clock deck and can come back with any change to it.

=============================================  ==========  =========
Figure, run                                    90 kohm     80 kohm
=============================================  ==========  =========
vce_max_v, ring bench, ss, -40 C               1.610 V     1.521 V
Pair base-collector, ring bench, ss, -40 C     -0.26 V     -0.17 V
phbuf_vce_dip_v, buffer bench, ss, -40 C       1.616 V     1.519 V
phbuf_vce_dip_v, buffer bench, tt, -40 C       1.550 V     1.460 V
phbuf_vce_dip_v, buffer bench, ff, -40 C       1.490 V     1.406 V
phbuf_vce_dip_v, buffer bench, tt, 27 C        1.498 V     1.405 V
phbuf_vbc_max_v, buffer bench, tt, 27 C        -0.19 V     -0.10 V
phbuf_vbc_dip_v, buffer bench, tt, 27 C        -0.02 V     0.07 V
Delay sigma, seeds 1 to 4, tt, 27 C            1.49 ps     1.49 ps
err_ps, spacing bench, tt, 27 C                0.045 ps    0.051 ps
=============================================  ==========  =========

The delay sigma comes from a scratch deck rebuilt as described under the
delay spread above. It draws the same mismatch for both buffers, so the two
columns differ only by the resistor. The spacing bench chose band 3 at
1.353 V before and band 2 at 1.060 V after. Its search found the two bands
equally far from 1.25 GHz (1.1732 and 1.3266 GHz), and the small change in
the buffer's input capacitance tipped the choice, so the two err_ps figures
are not from the same operating point.

Spacing with mismatch (not met)
-------------------------------

With the present buffer, the spacing mismatch case (spacing bench, tt, 27 C,
10 fixed-seed samples, schematic with estimated wire loads) gave err_ps of
2.3 to 12.0 ps in the 8 samples that ran, a mean of 5.8 ps and a mean + 3
sigma of 15 ps against 7 ps. Samples 6 and 10 lost the operating point of the
very first run (band 4, vctrl 1.2 V), so the row was not measured. The
buffer spread (1.5 ps) is the larger part of that figure. The lost operating
points are a property of the whole clock deck under mismatch and still need
a fix in the bench's start-up.

80 kohm kept out of main
------------------------

The 80 kohm base resistor went into the clean-clone CI run of commit 9f32a6c
together with the reworked ring_bias. There the ring bench read 1.528 V at
most on any npn13G2 (ss and -40 C, phbuf ``xq1``) in the five cases that
converged, but the ring bench at ss and 125 C and the spacing bench at ss and
ff lost their operating point with the new ring_bias. Because the two changes were not run apart,
and the 75 kohm step showed that the clock's operating point reacts to this
resistor, the buffer keeps 90 kohm on main, and the 80 kohm cell stays in
commit dde058a of main's history.

Delay sigma over ten seeds (not met)
------------------------------------

The buffer delay bench (``bench/bufdelay.spice``) holds one ``phbuf`` fed
through 300 ohm from antiphase CML (0.3 V a side, 60 ps edges, 1.25 GHz), with
a bias-unit diode on ``ib`` and 50 fF on the output. Its post script averages
the rising delay from the differential input crossing to the output crossing
at vddl/2 over the 11 cycles between 24 and 32.4 ns, and the row
``buffer_sigma`` takes the sigma of that delay over ten fixed seeds at tt. The
diode draws no mismatch, because every buffer of the clock shares one bias
line. The delay over 24 to 32.4 ns is within 0.001 ps of every later window up
to 64 ns at tt, ss and ff. A 2 ps step moves each of the ten samples by 0.05 ps
at most and the sigma by 0.006 ps, so the bench keeps 5 ps. One run takes
about 2.5 s of CPU.

Both cells were run with ``signoff sim signoff/pirlane.toml bufdelay --corner
tt --samples 10``. The split cells are those of commit 9b13321, run with the
bench of commit ad64ddc. The cell of commit 2c74e4b (eight instances a device)
was run with the same bench in a copy of the project that lists ``phbuf`` as
its leaf cell. Every figure here is from the schematic with estimated wire
loads, at tt and 27 C. The two cells hold different numbers of instances, so
a seed draws different values in each, and the rows below are not paired.

=================  ===========  ===========
Seed               Split cell   2c74e4b
=================  ===========  ===========
1                  315.90 ps    216.37 ps
2                  314.72 ps    217.69 ps
3                  314.89 ps    216.13 ps
4                  313.27 ps    216.67 ps
5                  315.60 ps    216.38 ps
6                  314.58 ps    215.85 ps
7                  311.65 ps    217.08 ps
8                  313.05 ps    217.58 ps
9                  315.26 ps    218.48 ps
10                 314.87 ps    216.93 ps
Mean               314.38 ps    216.92 ps
Sigma, seeds 1-10  1.32 ps      0.81 ps
Sigma, seeds 1-30  2.31 ps      1.49 ps
Sigma, seeds 1-60  2.05 ps      1.78 ps
=================  ===========  ===========

The split cell misses the 1.0 ps budget with 1.32 ps. The old cell reads
0.81 ps over the same ten seeds, but ten samples give a sigma only to about
25 %, so both cells were also run over seeds 1 to 30 and 1 to 60 (the same
command with ``--samples 30`` and ``--samples 60``). Over 60 seeds the split
cell reads 2.05 ps and the old cell 1.78 ps, each known to about 9 %. The
split leaves the spread where it was, within that error, adds 97 ps of delay,
and does not bring the buffer near 1.0 ps.

The parts were separated with the kit's ``mm_ok=0`` in copies of the cells,
over seeds 1 to 30 with the same command. The passives draw in both columns.

==========================================  ===========  ===========
Mismatch left on                            Split cell   2c74e4b
==========================================  ===========  ===========
Front end (npn13G2, hv tails, passives)     0.75 ps      0.66 ps
Inverters (lv devices, passives)            1.99 ps      1.88 ps
==========================================  ===========  ===========

The lv inverters set the spread in both cells, and their part did not fall
with the split, as two instances at twice the minimum length match eight at
the minimum on every mismatch term. Phase averaging between neighbouring
buffers is the repair that the row waits for.

Phase averaging between neighbouring buffers (not met)
------------------------------------------------------

Each ``phbuf`` has two averaging ports, ``avl`` and ``avr``, and holds half
of the rppd link to either neighbour. In ``ip/clock.spice`` link k joins the
buffers of phases k and k + 1, and link 15 closes the ring of sixteen, so every
buffer sees its two neighbours 1/16 of a period either side. The clock still
holds 192 lv instances, because the links are rppd.

The buffer delay bench now holds five buffers, each fed by antiphase CML at
1.25 GHz through 300 ohm and loaded by 50 fF, 1/16 of a period apart. The
middle buffer is read, and the links past the outer two are left open. Its
sigma is that of a buffer between averaging neighbours, and a seed draws other
values than in the single-buffer bench of the section above. A run takes
about 14 s of CPU alone at tt.

The sigma and delay columns below come from ``signoff sim
signoff/pirlane.toml bufdelay --corner tt --samples 10`` at commit 614f8c5,
seeds 1 to 10, tt and 27 C, on the schematic with estimated wire loads. The
variants hold the same instances, so the draws are paired. The delay column
gives the range over the ten seeds. Power is one fifth of both supplies in a
nominal run of the same five-buffer deck (the outer buffers' missing links
make it slightly low).

=======================================================  =========  ===============  =========
Attempt                                                  Sigma, ps  Delay, ps        Power, mW
=======================================================  =========  ===============  =========
Links open (no averaging)                                2.36       314.0 to 321.0   1.451
2 kohm links at the first inverter's input (``xa``)      2.50       317.5 to 326.6
2 kohm links at the second inverter's output (``x2``)    1.57       312.1 to 317.0
1 kohm links at ``x2``                                   1.39       312.0 to 316.7   1.458
1 kohm links, output inverter drawn without mismatch     0.88       313.4 to 316.0
1 kohm links, output inverter at 0.26 um and twice W     1.05       382.1 to 385.2
500 ohm links at ``x2`` (kept)                           1.27       313.7 to 318.1   1.463
500 ohm links, second inverter 1.5 times wider           1.63       331.6 to 336.6   1.494
500 ohm links, first inverter 2/3 wide, output at 0.26   1.29       395.5 to 398.8   1.512
=======================================================  =========  ===============  =========

Links at the first inverter's input made the spread worse. Each first
inverter is held at its own trip point by the 50 kohm self-bias from its
output. A link of a few kohm ties these inputs together at dc, so each
inverter's trip-point offset turns into delay on an input edge of only
3.1 mV/ps (nominal run, tt). The links were therefore moved to the second
inverter's output, where the random delays of the front end and of the first
two inverters have all arrived.

At ``x2`` the links take the spread from 2.36 to 1.27 ps. With the output
inverter's mismatch switched off (``mm_ok=0`` on its four instances) 0.88 ps
is left, so the unaveraged output inverter is now the larger part, about
1 ps. Its input edge is slow because the links join edges 50 ps apart. In the
nominal runs ``x2`` crosses at 12.1 mV/ps without links, 8.3 mV/ps with
1 kohm and 7.8 mV/ps with 500 ohm, and the output at 17.1, 14.4 and
14.6 mV/ps. An output inverter at twice the minimum length and twice the
width reached 1.05 ps, but it added 70 ps of delay and drew 1.572 mW at
1.25 GHz in the buffer bench (tt, 27 C), over the 1.5 mW budget. A wider
second inverter slowed the first inverter's edge (3.3 mV/ps at ``x1``) and
widened the spread. A first inverter two thirds as wide, to pay for an output
inverter at 0.26 um and 1.5 times the width, left the spread at 1.29 ps with
80 ps more delay and 1.512 mW. None of these was kept.

The 500 ohm links cost 16 uW a link at tt. In the buffer bench (one buffer,
links open, tt, 27 C) the rise delay went from 314.8 to 318.3 ps and the power
at 1.25 GHz from 1.452 to 1.451 mW against the cells of commit 422c924.

The row still misses by 0.27 ps. What remains is the output inverter's
threshold and length terms on its slowed input edge, and the part of the
first stages that the links leave. A faster edge into the output inverter, or
a lower-mismatch output inverter paid for by power saved elsewhere in the
buffer, is the next step.

The spacing bench at tt (``signoff sim signoff/pirlane.toml spacing --corner
tt --samples 0``, commit 614f8c5) reads err_ps = 0.019 ps with the links in
place (band 2, vctrl 1.0556 V, 1.2491 GHz), so the closed ring of links adds
no systematic spacing error.

Because the links tie neighbouring phases together, the spacing between them
spreads less than the buffer's own delay. The spacing mismatch case
(``signoff sim signoff/pirlane.toml spacing --corner tt --samples 10 -j 1``,
commit 614f8c5, schematic with estimated wire loads) read err_ps of 2.40 to
4.74 ps in the 8 samples that ran, a mean of 3.65 ps and 6.37 ps at mean + 3
sigma against 7 ps. The clean-clone CI run of commit 4f7f5ac read 3.81 to
7.12 ps and about 9.3 ps there. Samples 2 and 8 lost the operating point of
the whole deck (timestep too small in the transient operating point), so the
row is still unread.

============  =========
Sample        err_ps
============  =========
1             4.346 ps
3             4.736 ps
4             4.498 ps
5             3.246 ps
6             3.240 ps
7             4.177 ps
9             2.397 ps
10            2.568 ps
============  =========

The delay bench reads its 11 cycles from 24 to 32.4 ns. With five buffers
that window reads 0.05, 0.05 and 0.03 ps short of the 49.2 to 57.6 ns window
at tt, ss and ff (nominal runs to 64 ns of the same deck), against 0.001 ps
for one buffer.

Larger common load for the input pair
-------------------------------------

``XRcm``, the rppd from vdda to the first stage's load node ``top``, went from
2 to 2.5 kohm. With the 150 uA tail it drops ``top`` by 0.38 V in place of
0.3 V, so the collector of the cut-off input npn13G2 sits 75 mV lower at the
same base bias. The base bias keeps its 90 kohm, which leaves the operating
point of the spacing bench as it was. The common-mode dip of the ring now
lifts ``top`` by 100 mV in place of 80 mV, which gives back 20 mV. The second
stage's bases sit 75 mV lower as well, which widens its base-collector margin.

Every figure in this table is from the schematic with estimated wire loads.
The 2 kohm column is from the clean-clone CI run of commit 4f7f5ac, the
2.5 kohm column from ``signoff sim signoff/pirlane.toml ring --corner CORNER
--at temp=-40 --samples 0`` at commit 614f8c5 with the averaging links in
place.

=====================================  ===========  ===========
Figure, ring bench                     2 kohm       2.5 kohm
=====================================  ===========  ===========
vce_max_v, ss, -40 C                   1.6056 V     1.5459 V
vce_max_v, tt, -40 C                   1.5861 V     1.5216 V
vce_max_v, ff, -40 C                   1.5734 V     1.5065 V
min_pulse_ps, tt, -40 C                228.1 ps     226.6 ps
min_pulse_ps, ff, -40 C                191.5 ps     189.9 ps
=====================================  ===========  ===========

The worst device is still ``xck.xp7.xf.xq1``. A run at ss and -40 C before
the links were added read 1.5455 V, so the links do not bear on it. The buffer
bench at tt and 27 C reads vce_max_v = 1.326 V in place of 1.381 V. The ring
frequencies at ss and -40 C moved by 0.0001 GHz at most, and min_pulse_ps by
0.3 ps, when the links were added.

Buffer sigma in CI
------------------

The clean-clone CI run of commit 0e1c488 read the five-buffer delay bench at
1.61 ps over seeds 1 to 10 at tt (delays 313.1 to 317.9 ps), against 1.27 ps
in the hand run of commit 614f8c5 above. The cells and the bench are the same
in both, and the cause of the difference was not found in this work: it was
not checked whether the two runs drew the same values for each seed. The
row buffer_sigma stays pending on the CI figure. The whole ring's
spacing_mismatch, which the averaging is for, reads 6.32 ps at mean + 3 sigma
in that CI run, against about 9.3 ps before the links.

