Pump design failures
====================

Each section gives a failure met while ``lvlshift``, ``cp`` and their benches
were designed, its cause and the fix now in ``ip/lvlshift.spice``,
``ip/cp.spice``, ``bench/pump.spice`` and ``bench/deadzone.spice``. The pump
gain above Icp is not fixed. The last sections record the pump bench's run
time and the dead-zone sweep at the present sizes. Every figure comes from the
schematic with its estimated wire loads.

Shifter too slow for detector pulses
------------------------------------

The first shifter was a plain cross-coupled pair with hv NMOS inputs, narrow
long PMOS loads and inverters on both latch nodes. An hv NMOS with its gate at
vddl carries only 26 uA/um at ss, so the loads had to be weak, and the rising
latch node took 0.6 to 1.5 ns. A 300 ps pulse at tt moved ``out`` but never
flipped the latch, so ``outb`` stayed high, the dn switch never turned on, and
the pump delivered 20 fC of up charge per aligned pulse pair.

The pull-ups are now cut by a series PMOS gated by the input (a fifth of its
current while the input is high), the input is buffered by two lv inverters,
and both outputs are timed from ``na`` alone through a NAND pair, so the latch
no longer needs to flip for a pulse to pass.

Bias resting at zero current
----------------------------

``vcn`` was first made by a PMOS on ``vpg`` into an NMOS diode. With no current
in the up reference, ``vpg`` sits at vdda, ``vcn`` at 0 V and the reference
cascode off, which is a stable point: the operating point failed at ff and
-40 C. ``vcn`` now comes from a copy of the ``vcp`` diode, which only needs
``ib``.

Make-before-break logic in the pump too slow
--------------------------------------------

Cross-coupled AOI/NOR3 gates, and later NAND and NOR pairs, in the pump made
each steering pair make before break, but they added two to four hv gate
delays. At ss a 600 ps pulse ended before the second gate of a pair had moved,
so one switch of the up pair never turned off and the up current split in two,
and a weak NAND pair hung at mid-rail when its inputs changed too soon. The
NAND pair now sits in the shifter, driven straight from ``na``, and the pump
keeps only one inverter pair on the up side.

Current split while both switches conduct
-----------------------------------------

While both switches of a pair conduct, the current divides by their
conductances and by the voltages on vctrl and dump. With the park switch in
series on the vctrl side only, the dn pump put 30 % rather than half of its
current into vctrl during each overlap. A five-transistor dump buffer with a
gain near 100 left dump 7 to 9 mV off vctrl at the window ends, and the charge
of the overlaps moved the 1.4 pF dump node by 20 mV during a pulse. Together
these gave 3 to 10 fC per aligned pulse pair, most at vctrl = 0.7 V.

Each vctrl-side series device now has a copy, always on, on the dump side, the
buffer is a folded cascode with both input pairs (under 3 mV over the window),
and dump carries 6 pF.

Balance of the up and dn drivers
--------------------------------

The up pair needs one inversion more than the dn pair, so ``up`` and ``upb``
drive two inverters in the pump while ``dn`` and ``dnb`` drive the switches.
The shifter's outputs set the handover on both pairs, so their loads must match:
inverters of 4/8 um gave -15 ps at tt and -21 ps at ss, 8/16 um gave +29 ps at
tt, and 6/12 um gave +6 ps at tt and +29 ps at ss. 5/10 um centres the three
corners within 12 ps. Wire loads on ``up``/``upb`` and ``dn``/``dnb`` must be
matched in layout for the same reason.

Pump gain above Icp near lock (open)
------------------------------------

The shifter's falling edge waits for ``na`` to rise, and ``na`` rises sooner
while ``nb`` has not yet risen. ``nb`` is pulled up by two 2 um PMOS and takes
about 0.7 ns at tt, so the falling delay grows with the pulse width up to
about 1 ns of pulse. Alone at tt, with a ``buf_1`` driving it and the pump's
gate load, the shifter gives 550 ps of falling delay for a 350 ps pulse and
986 ps for a 1 ns pulse, against 517 ps of rising delay. An up pulse that is
longer by a small step therefore reaches the switch longer by 1.5 to 2 times
that step.

Wider ``XMP2`` and ``XMP4`` (4 and 6 um) let ``nb`` settle by 0.65 ns, but
``XMN2`` then fights them and every falling edge moved 60 to 200 ps later,
with no smaller slope at the widths met in lock. They were put back to 2 um.

``bench/pump.spice`` now prints the gain near lock at each point of the
window, as the slope of the net charge per cycle from no offset to the zero
(``pump_gain_*_ua``). The loop must take its pump gain from these figures,
not from Icp:

======  ============  ===============  ===============
Corner  Icp (cpdev)   Gain near lock   Gain over Icp
======  ============  ===============  ===============
tt      92.8 uA       155 to 158 uA    1.67 to 1.71
ss      94.2 uA       167 to 186 uA    1.78 to 1.97
ff      91.7 uA       142 to 148 uA    1.55 to 1.62
======  ============  ===============  ===============

These come from ``bench/pump.spice`` at each corner's own supply and
temperature, and Icp from ``bench/cpdev.spice`` at the same corners. Note
that the gain also divides the static error from current mismatch, so a
faster shifter would raise ``static_pe_mismatch``.

Static error with mismatch close to the limit
---------------------------------------------

The row holds, but with little margin. Ten draws of ``bench/pump.spice`` at tt
and 27 C give a mean of -17.0 ps and a sigma of 13.9 ps on the worst of the
three window points, so mean -+ 3 sigma spans -58.8 to +24.8 ps against
+-60 ps. The worst draw reads -39.3 ps at vctrl = 0.7 V. The nominal error is
-11.9 ps at the same point.

Scratch runs of the same bench at the middle of the window show where the
spread comes from. With mismatch on the hv devices alone, four draws spread by
about 4 ps, while mismatch on the kit cells alone, or on the shifters and the
pump alone, spread by about 14 ps each. Twelve DC draws of the pump give
1.3 % sigma between the up and dn currents, about 6 ps of error. Most of the
spread is therefore lv timing in the flops and in the shifters' input
inverters, not the pump currents. These scratch runs are not kept.

Charge read from summed current steps
-------------------------------------

The first dead-zone sweep summed ``i(vq)`` over each cycle with ``meas
integ``. At ff and -40 C the switch currents rise in about 20 ps, and with
10 ps steps the sum read up to 0.2 fC of noise a cycle, so the local gain
between 1 ps steps ranged from -125 to +490 uA. A current-controlled source
into 1 pF (``qsum``) now integrates the pump current under the simulator's
own error control, and the same sweep reads 132 to 176 uA. The pump bench
reads its charge the same way.

Static error read at the sources
--------------------------------

The bench set and read the fb offset at the two pulse sources, each of which
drives the pfd through its own refbuf copy. In the loop, fb reaches the pfd
from div45 with no refbuf, so the mismatch of the bench's second copy counted
as static error that the loop does not have. The bench still searches the
offset at the sources, but now reads the error between ``refclk`` and
``fbclk`` at the pfd inputs.

Charge meter charged at the operating point
-------------------------------------------

``qsum`` has 1 Gohm to ground so that it has a DC path. At the operating point
with vctrl held at 1.2 V by ``.ic``, about 1.9 uA flowed through ``vq``, the
meter started at 1.9 kV and the secant search divided by zero. ``qsum`` is now
held at 0 V by ``.ic`` as well.

Corner set by ``.if`` in a plain deck
-------------------------------------

The dead-zone deck first chose its corner with ``.if`` around two sets of
``.lib`` lines. ngspice reads every ``.lib`` before it resolves ``.if`` and
keeps the first definition of each model, so both settings ran the same
corner. The deck now holds the ff lines with the ss set commented out.

First dead-zone sweep
---------------------

The first ``bench/deadzone.spice`` ran refbuf, pfd, lockchk, lvlshift and cp
with vctrl held at 1.2 V by a source, before the up inverters were set to
6/12 um. The fb source runs 1 ps a cycle slower than ref, so one transient of
43 cycles steps the offset from -20 to +20 ps, and the deck prints the net
charge of each cycle.

=====================  ===============  ===============  ================
Corner                 Least 1 ps gain  Gain over 4 ps   Gain over 40 ps
=====================  ===============  ===============  ================
ff, 2.625 V, -40 C     132 uA           155 uA           155 uA
ss, 2.375 V, 125 C     182 uA           192 uA           190 uA
=====================  ===============  ===============  ================

The charge is linear through zero at both corners, with no step of low gain,
so the pfd keeps no delay cell in its reset path: the nand2 and the flops'
reset-to-Q set the overlap. What bounds the overlap from below is the
shortest pulse that the shifter passes, with a ``buf_1`` driving it and the
pump's gate load:

=================  ==============  ================================
Corner             Shortest pulse  Overlap at the pump switches
=================  ==============  ================================
ff, -40 C          225 ps          503 to 520 ps
tt, 27 C           325 ps          658 to 677 ps
ss, 125 C          500 ps          864 to 889 ps
ss, -40 C          425 ps          797 to 814 ps
ff, 125 C          275 ps          567 to 590 ps
=================  ==============  ================================

The overlap is read by ``bench/pump.spice`` (``switch_overlap_*_ps``) at the
offset that gives zero net charge. The pfd pulses themselves are 350 ps at ff
and -40 C against a shortest pulse of 225 ps, and 610 to 680 ps at ss and
125 C against 500 ps, so the margin is smallest at ss (1.2 times). A delay cell
in the reset path would widen it, at the cost of a longer overlap and more
static error from current mismatch. The shortest pulses come from a scratch
sweep of pulse widths in 25 ps steps, which is not kept.

Test fault: dn sink at half its multiplier
------------------------------------------

``tests/faults/cp_dn_half.patch`` is a deliberate test bug. It enters the dn
sink mirror ``XMD1`` at ``m=5`` in place of ``m=10``, a slip that leaves the
comment and every other device as they were. The up current then flows into
dump between pulses at twice the rate that the dn sink takes out, which the
20 uA dump buffer cannot absorb, and the pump delivers about 150 fC of net up
charge per cycle at no offset (tt). The secant search of ``bench/pump.spice``
ends 2.5 to 5.7 ns off, far outside the +-60 ps of ``static_pe``:

======  ============  ============  ============  ============
Corner  static_pe_lo  static_pe_mid static_pe_hi  Wall time
======  ============  ============  ============  ============
tt      3143 ps       3724 ps       4624 ps       4.8 min
ss      2526 ps       5369 ps       5733 ps       4.7 min
ff      2972 ps       3689 ps       4511 ps       3.7 min
======  ============  ============  ============  ============

These come from ``signoff sim signoff/pirlane.toml pump`` on a patched copy of
the repository, one run a corner, on the schematic with its estimated wire
loads and the up inverters at 5/10 um. The times are wall times on a shared
machine, with about 3 minutes of CPU a corner. With the up inverters at
6/12 um the fault reads 5911 ps at ss.

Mismatch margin widened by the up drivers
-----------------------------------------

Every corner read a negative static error with the up inverters at 5/10 um,
and the worst point was always vctrl = 0.7 V. The mean of the ten mismatch
draws sat 17 ps below zero, so the lower bound of ``static_pe_mismatch`` was
the one at the limit. The spread comes from lv timing in the flops and the
shifters (see above), which the pump cannot change, but the mean moves with
the load on ``up`` and ``upb``. Larger up inverters delay the up handover and
move the error up:

=========  =============  =============  =============
Up (um)    tt, 27 C       ss, 125 C      ff, -40 C
=========  =============  =============  =============
5/10       -11.9 ps       -18.2 ps       -11.2 ps
5.5/11     -10.0 ps
6/12       -7.6 ps        +9.8 ps        -8.2 ps
=========  =============  =============  =============

Each figure is the worst of the three window points from ``bench/pump.spice``
at the corner's own supply and temperature, on the schematic with its
estimated wire loads. ss moves about six times as far as tt for the same step, so
6/12 um is as far as the inverters can go before ss runs high. ``ip/cp.spice``
now uses 6/12 um. The pump gain at tt is unchanged (155 to 158 uA).

Ten draws of ``bench/pump.spice`` at tt and 27 C with 6/12 um give a mean of
-11.6 ps and a sigma of 15.0 ps, so the row reads -56.4 to +33.3 ps against
+-60 ps, 3.6 ps of margin in place of 1.2 ps. The sigma did not shrink, so
more margin needs faster or larger lv devices in the shifters' input stage
and the detector flops. The dead-zone sweep at the present sizes (below) runs
with 6/12 um.

Pump bench run time
-------------------

The pump bench ran nine 40 ns transients at the 10 ps step cap, and its step
sat at the cap through the quiet part of every cycle. It took 2.0 to 2.3
minutes of CPU a run, over its budget of 2 minutes. Each transient now has a
20 ps cap and stops at 38.1 ns, 4 ns after the last edge that it reads, and
the deck saves only the vectors that its measures read. A 50 ps cap moved the
printed gain by 21 %, so the cap stays at 20 ps.

The table gives every printed figure before and after the cut. Each column is
one ``signoff sim signoff/pirlane.toml pump --corner CORNER --samples 0``, one
ngspice thread, on the schematic. "Before" is the deck of commit 2c74e4b (the
tt run was made from another checkout of the same deck) and "after" the deck
of commit e9ee84b on branch ``pump``. The CPU time is
user plus system time of the whole command, ngspice included, on the shared
machine. The before runs at tt and ss kept only their summary line, so their
power figures were not read.

==========================  =========  =========  =========  =========  =========  =========
Figure                      tt before  tt after   ss before  ss after   ff before  ff after
==========================  =========  =========  =========  =========  =========  =========
CPU (s)                     122.5      97.1       135.0      89.2       134.5      127.4
static_pe_ps                -3.620     -3.851     11.503     11.364     -4.247     -4.283
static_pe_lo_ps             -3.620     -3.851     1.560      1.316      -4.247     -4.283
static_pe_mid_ps            -0.272     -0.481     9.864      9.885      -1.266     -1.364
static_pe_hi_ps             2.087      2.023      11.503     11.364     0.495      0.389
pump_gain_lo_ua             159.9      151.7      206.2      206.2      146.3      151.9
pump_gain_mid_ua            163.1      163.4      218.8      219.8      158.4      166.6
pump_gain_hi_ua             160.1      168.7      209.2      210.8      171.4      180.5
pump_gain_min_ua                       163.6                 210.7                 139.0
switch_overlap_lo_ps        661.3      663.3      867.2      868.6      508.0      509.5
switch_overlap_mid_ps       648.8      650.6      850.6      852.1      498.2      499.3
switch_overlap_hi_ps        642.3      644.1      845.4      846.8      491.3      492.5
up_source_step_lo_mv        126.7      125.5      136.1      136.0      124.0      124.4
up_source_step_mid_mv       129.2      128.6      138.1      137.9      127.3      127.5
up_source_step_hi_mv        184.3      183.6      156.2      155.6      198.7      198.8
dn_source_step_lo_mv        88.7       88.2       83.5       82.5       82.8       83.1
dn_source_step_mid_mv       220.8      219.5      239.5      238.5      189.0      189.4
dn_source_step_hi_mv        289.0      287.2      282.7      281.8      279.4      278.8
late_in_lock (lo, mid, hi)  0, 0, -    0, 0, 0    0, 0, -    0, 0, 0    0, 0, 0    0, 0, 0
cp_power_mw                            0.754                 0.712      0.804      0.804
path_power_mw                          1.255                 1.148      1.382      1.382
==========================  =========  =========  =========  =========  =========  =========

The static error moves by 0.24 ps at most (ss, low end of the window). The
tightest margin on it is that of ``static_pe_mismatch``, 3.6 ps below -60 ps,
so a tenth of it is 0.36 ps and the cut holds. The overlaps move by 2 ps or
less, the source-node steps by 1.8 mV or less and the power by under 0.1 %.

The gains near lock move by up to 5.4 % at tt and ff but by under 1 % at ss.
Each is the slope of the net charge from no offset to the last point of the
secant search, which lies 1 to 4 ps away at tt and ff and about 10 ps away at
ss. At 20 ps the charge read scatters by about 0.04 fC a cycle (see the
dead-zone sweep below), which is 5 to 10 % of the charge over 3 ps, so the
tt and ff gains move with the read and the ss gains do not. No row reads these
gains, and the model bench fits its own pump gain, so the cut stands. Read the
pump gain from ``pump_gain_min_ua`` or from the dead-zone sweep rather than
from these three figures.

Least gain near lock
--------------------

``pump_gain_min_ua`` is the least small-signal gain within 20 ps of zero
offset, at the middle of the control window. One more transient runs with fb
5 ps a cycle slower than ref, so its cycles 3 to 11 see offsets of -20 to
+20 ps, and the figure is the least slope of the net charge per cycle between
neighbouring cycles. A dead zone flattens the charge around its zero, so this
slope collapses towards zero where a plain two-point gain would only dip.

The extra run costs about 20 s of CPU at ff, which is now the slowest corner.
A hand run of the same ff deck (``run.sp`` from the signoff sim folder,
ngspice alone, ``rusage`` after each part, 99 % CPU) spent 84 s on the nine
search runs and 20 s on the walk, 104.5 s in all. Two signoff sim runs at ff
with more load on the shared machine took 127.4 s and 127.2 s, with the same
figures, so the bench at ff sits at or just over its 2 minutes. The same
hand run walked 10 ps a cycle as well, which took 13.8 s and read 141 to
159 uA, but a 10 ps step cannot tell a narrow dead zone from a shallow
slope, so the 5 ps walk stays.

================  =================  ======================
Corner            pump_gain_min_ua   5 ps slopes
================  =================  ======================
tt, 27 C          163.6 uA           163.6 to 174.6 uA
ss, 125 C         210.7 uA           210.7 to 227.4 uA
ff, -40 C         139.0 uA           139.0 to 166.6 uA
================  =================  ======================

These come from the after runs in the table above. The charge is linear
through zero at every corner.

The planted fault ``tests/faults/cp_dn_half.patch`` is still caught. On a
patched copy of commit e9ee84b the bench at tt reads a static error of
3207 ps, 3681 ps and 4586 ps at the three window points (``static_pe_ps`` =
4585.5 ps against +-60 ps) and takes 123.9 s of CPU.

Dead-zone sweep at the present sizes
------------------------------------

``bench/deadzone.spice`` now drives the pump into the loop filter, with vctrl
and the filter's middle node started at 0.7, 1.2 and 1.7 V in turn, and with
the bias and park stand-ins and the late inverter of the pump bench. As
before, fb runs 1 ps a cycle slower than ref, so each transient of 43 cycles
steps the offset from -20 to +20 ps through refbuf, pfd, lockchk, lvlshift and
cp (up inverters at 6/12 um), and the deck prints the net charge of every
cycle and the gains between cycles. The deck holds no corner of its own. It is
outside CI and not declared to sign-off, so you run it by hand from a folder
that holds the kit's ``.spiceinit``, one corner after another. For ss at
125 C, from the project's root:

.. code-block:: sh

   root=$(pwd)
   mkdir -p build/deadzone/ss_hot && cd build/deadzone/ss_hot
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   cat > ss_hot.spice <<EOF
   * pump dead-zone sweep, ss at 125 C
   .lib cornerMOSlv.lib mos_ss
   .lib cornerMOShv.lib mos_ss
   .lib cornerRES.lib res_wcs
   .lib cornerCAP.lib cap_wcs
   .temp 125
   .param vdd=2.375 vddl=1.14
   .include $root/bench/deadzone.spice
   .end
   EOF
   PDK=ihp-sg13g2 ngspice -b ss_hot.spice > ss_hot.log 2>&1

For ss at -40 C change only ``.temp``. For ff at -40 C use ``mos_ff``,
``res_bcs``, ``cap_bcs``, ``.temp -40`` and ``vdd=2.625 vddl=1.26``. Note
that ngspice writes its notes to stderr, which can split a charge line in
the log.

The table comes from these runs on branch ``pump``, with the deck of commit
a5f308e (only its comments changed after the runs) and ``ip/`` of commit
07a943d, on the schematic with its estimated wire loads. A 1 ps gain is the change of net charge between neighbouring cycles,
in uA (fC per ps times 1000). The gain over 4 ps spans -2 to +2 ps and the
gain over 40 ps the whole sweep.

==========  ======  ===============  ===============  ========  =========  ======
Corner      vctrl   Least 1 ps gain  1 ps gains from  Gain      Gain       vctrl
                                     -18.5 ps on      over      over       drift
                                                      4 ps      40 ps
==========  ======  ===============  ===============  ========  =========  ======
ff, -40 C   0.7 V   129 uA           129 to 179 uA    148 uA    150 uA     2.7 mV
ff, -40 C   1.2 V   128 uA           128 to 178 uA    154 uA    153 uA     1.7 mV
ff, -40 C   1.7 V   140 uA           140 to 164 uA    152 uA    151 uA     0.8 mV
ss, 125 C   0.7 V   191 uA           191 to 226 uA    205 uA    205 uA     4.1 mV
ss, 125 C   1.2 V   205 uA           209 to 225 uA    221 uA    217 uA     0.6 mV
ss, 125 C   1.7 V   181 uA           198 to 215 uA    211 uA    207 uA     -1.2 mV
ss, -40 C   0.7 V   139 uA           139 to 173 uA    159 uA    158 uA     5.3 mV
ss, -40 C   1.2 V   143 uA           143 to 177 uA    164 uA    161 uA     4.4 mV
ss, -40 C   1.7 V   109 uA           136 to 163 uA    154 uA    149 uA     2.5 mV
==========  ======  ===============  ===============  ========  =========  ======

The net charge rises with every 1 ps step at every corner and window point,
and it is linear through zero, so the pump has no dead zone within 20 ps of
zero offset. The least 1 ps gain is 109 uA, at ss, -40 C and 1.7 V, and it
comes from the first step of the sweep (-19.5 ps), the first cycle read after
two cycles of settling. That step also gives the least gain at ss and 125 C
(1.2 and 1.7 V) and the largest at ss and 0.7 V (both temperatures). From
-18.5 ps on, the least 1 ps gain is 128 uA (ff, -40 C, 1.2 V, at -6.5 ps),
0.83 of the gain over 40 ps at that point. The gain near lock is about
150 uA at ff and at ss and -40 C, and 205 to 217 uA at ss and 125 C.

The three runs took 329 s (ff, -40 C), 326 s (ss, 125 C) and 375 s (ss,
-40 C) of CPU, one ngspice thread each. A first ff run at the pump bench's
20 ps cap took 231 s, but its 1 ps gains scattered from 69 to 219 uA with the
charge still rising at every step. The scatter fell at the same offsets at all
three window points, so it came from the step lattice against the edges and
not from the circuit, and the deck keeps the 10 ps cap. Over 5 ps steps, as
in the pump bench's ``pump_gain_min_ua``, the same scatter is 5 to 10 %.
