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
of commit e9ee84b. The CPU time is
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

The table comes from these runs, with the deck of commit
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

Pump switch driver without a latch
----------------------------------

This section and the ones that follow record one attempt on repairs C9 and
C10 of the design review ("Review of the closed loop"). It is kept in commit
6ea43f4 of main's history and is not in the product: the pump gain came to
1.15 to 1.29 times Icp, still over the 20 % asked for at ss, the source nodes
still step by 68 to 281 mV, and the static error with mismatch lost margin
(-54.9 to +54.3 ps against -51.5 to +37.3 ps), while the model's pump-charge
deck and every model and loop row would have needed a refit at three corners.
``ip/cp.spice``, ``ip/lvlshift.spice`` and ``ip/lpf.spice`` stay as the
earlier sections describe them.

The gain above Icp (see "Pump gain above Icp near lock" above) came from the
latch in ``lvlshift``, whose falling delay waited for ``nb`` to finish
rising. The up and dn paths now use their own cell, ``ip/cpshift.spice``,
and ``lvlshift`` keeps the band, park and fast controls.

``cpshift`` has no latch. Its hv node ``na`` is pulled down by a 32 um NMOS
against a 6 um PMOS, both gated by the buffered input, so ``na`` falls in one
stage at the start of a pulse and rises with the PMOS at full gate drive at its
end. Both edges start from the same settled state whatever the pulse width,
as long as the pulse outlasts the chain's own settling. The NAND pair of
``lvlshift`` follows, so ``out`` and ``outb`` are still never both low, and
``nai`` is an inverter of 3/6 um in place of 1/2 um. The pull-up and the
pull-down of ``na`` only fight while the input is high, which adds about
0.2 mW to the path at the bench's 8 ns reference period (``path_power_mw`` in
the table below).

The lv input inverters are 0.2 um long, with 3/6 um and 6/12 um widths, about
twice the gate area of the old 2/4 um and 4/8 um at 0.13 um. The first
inverter is the only load that the detector flop drives, and
``bench/detector.spice`` now carries that inverter as its load.

A scratch deck drove two shifters from ``buf_1`` cells into the pump with
vctrl held by a source, and varied the width of the lv pulse. At tt, with
``lvlshift``, the delay from the falling input to the falling ``dn`` grew by
120 ps from 400 to 900 ps of pulse, and to the rising ``gup`` by 121 ps from
400 to 600 ps. With ``cpshift`` (its first lv inverter then at 4/8 um) the
same delays grew by 10 ps and 15 ps from 400 to 700 ps.

Up and dn paths
---------------

The up switches are PMOS and the dn switches NMOS, so at the start of a pulse
the up gate must fall and the dn gate rise. From one polarity of detector
output the two paths therefore cannot have the same number of inversions:
every inverting stage flips the edge, so the counts differ by an odd number.
Only a detector output of the other polarity could change that, and the
detector's ports are fixed by ``ip/pll.spice``. Both paths now use the same
cell with the same sizes, the dn pair is driven by the NAND pair directly,
and the up pair through one inverter per gate in ``cp``, as before.

That inverter sets the balance between the two paths, mostly through its
PMOS, which ends the up pulse and turns the dump switch off. The table gives
``static_pe_lo_ps`` at ss (the worst point) from scratch copies of the
pump bench's deck, cut to the 0.7 V point, with the filter of commit 422c924
and ``cpshift`` as committed. Each is one ngspice run on the schematic.

=================  ===============  ================
Up inverter (um)   static_pe_lo_ps  pump_gain_lo_ua
=================  ===============  ================
4/8                -30.8            98.8
3/12               -29.0            100.2
6/12               -24.8            102.1
3/18               -21.3            104.9
5/20               -12.2            109.3
6/24               +6.4             119.2
10/20              +8.2             126.4
=================  ===============  ================

A larger inverter loads ``up`` and ``upb`` more, and the NAND pair then settles
later within the pulse, so the gain rises with it. ``ip/cp.spice`` uses
5/24 um, which centres the error at tt, ss and ff within 17 ps with the new
filter. Wire loads on the two pairs must still be matched in layout.

Source-node steps (open)
------------------------

``xu`` and ``xd`` still move by 68 to 281 mV a cycle (``src_jump_mv``, the
largest of ``up_source_step_*_mv`` and ``dn_source_step_*_mv``). The steps
are not mainly injected charge. While the two gates of a pair cross, the pair
conducts either more or less than one fully on switch, and the crossing
point is fixed by the rail-to-rail gate swing while the switch threshold
follows vctrl across 1 V of window. The PMOS pair overlaps too long and
``xu`` falls by 70 to 115 mV; the NMOS pair crosses near 1.75 V, below what
it needs with ``xd`` near 1.1 to 1.6 V, so ``xd`` falls by up to 280 mV at the
top of the window. Dummies on the source side cancel gate charge only where
the complementary edge arrives at the same moment, and neither the NAND pair
nor the up inverters give that.

A capacitor on each node pins it, but then the static error follows the
window. In the scratch deck at tt with held vctrl and equal pulse widths,
0.5 pF from ``xu`` to vdda and from ``xd`` to vss kept both nodes within 21 to
47 mV, and the net charge at equal widths rose from 0.1 to 0.6 fC to 5.8 to
10 fC (60 to 100 ps of static error). The charge between the two switches is
then set by where each gate crosses its own threshold, which moves with
vctrl. Meeting the 30 mV of the plan needs gate levels that follow the source
nodes, for example a low-swing driver whose levels come from a replica of
``xu`` and ``xd``.

Loop filter for the new gain
----------------------------

The gain near lock fell from about 164 uA to about 105 uA at tt. R1 rises in
proportion, from 4.3 to 6.7 kohm (rppd 1 x 26 um), so Icp*R1 and the unity
gain stay where they were at tt. C1 falls from 37.8 to 24 pF (four 5.4 pF and
one 2.4 pF cap_cmim), so the zero stays at 1.0 MHz, and C2 from 0.95 to 0.6 pF,
so C1/C2 stays at 40. The gain no longer grows at ss as it did (about 210 uA
before, 113 to 122 uA now), so the unity gain at ss falls by about a fifth
against the old filter, and at ff (98 to 105 uA, 139 to 167 uA before) it
rises by about a tenth. The model bench fits the new gains and filter.

Pump bench with the new driver
------------------------------

The pump bench now also prints the gain against Icp and the largest
source-node step. ``pump_icp_ua`` is the slope of the net charge from no
offset to a 600 ps offset at the middle of the window, one extra run of three
cycles at a 50 ps step cap, where both pulse edges reach the pump settled.
``pump_gain_walk_ua`` is the mean slope of the 5 ps walk over -20 to +20 ps,
and ``pump_gain_max_ua`` its largest step. Each of the three walk figures is
also printed over ``pump_icp_ua``. The single 5 ps steps scatter by about 10 %
at the 20 ps cap (see "Pump bench run time" above), so read the walk's mean.

"Before" is commit 422c924: the tt run was made on that commit before any
change, and the ss and ff columns are the runs of commit e9ee84b in "Pump bench
run time" above, whose deck and cells are those of 422c924. "After" is commit
e1c5bd1. Each column is one ``signoff sim
signoff/pirlane.toml pump --corner CORNER --samples 0``, one ngspice thread, on
the schematic. The CPU time is user plus system time of the whole command.

==========================  =========  =========  =========  =========  =========  =========
Figure                      tt before  tt after   ss before  ss after   ff before  ff after
==========================  =========  =========  =========  =========  =========  =========
CPU (s)                     102.8      112.1      89.2       94.3       127.4      119.6
static_pe_ps                -3.85      -11.51     11.36      16.08      -4.28      -16.41
static_pe_lo_ps             -3.85      -11.51     1.32       -8.47      -4.28      -16.41
static_pe_mid_ps            -0.48      -1.55      9.89       14.74      -1.36      -5.69
static_pe_hi_ps             2.02       3.42       11.36      16.08      0.39       -2.05
pump_gain_lo_ua             151.7      103.1      206.2      113.6      151.9      98.2
pump_gain_mid_ua            163.4      125.2      219.8      125.3      166.6      105.1
pump_gain_hi_ua             168.7      98.8       210.8      116.7      180.5      104.3
pump_gain_min_ua            163.6      100.3      210.7      112.8      139.0      97.5
pump_gain_max_ua                       115.6                 128.7                 113.5
pump_gain_walk_ua                      110.4                 121.8                 105.2
pump_icp_ua                            88.7                  94.9                  85.7
pump_gain_walk_over_icp                1.24                  1.28                  1.23
switch_overlap_lo_ps        663.3      553.3      868.6      760.4      509.5      415.8
switch_overlap_mid_ps       650.6      547.8      852.1      758.1      499.3      411.5
switch_overlap_hi_ps        644.1      545.0      846.8      753.2      492.5      407.6
up_source_step_lo_mv        125.5      73.3       136.0      68.2       124.4      73.7
up_source_step_mid_mv       128.6      74.4       137.9      74.1       127.5      76.8
up_source_step_hi_mv        183.6      112.4      155.6      97.0       198.8      113.8
dn_source_step_lo_mv        88.2       99.6       82.5       94.2       83.1       96.7
dn_source_step_mid_mv       219.5      224.7      238.5      237.9      189.4      197.6
dn_source_step_hi_mv        287.2      280.6      281.8      271.8      278.8      276.0
src_jump_mv                            280.6                 271.8                 276.0
late_in_lock (lo, mid, hi)  0, 0, 0    0, 0, 0    0, 0, 0    0, 0, 0    0, 0, 0    0, 0, 0
cp_power_mw                 0.754      0.772      0.712      0.727      0.804      0.827
path_power_mw               1.255      1.447      1.148      1.321      1.382      1.605
==========================  =========  =========  =========  =========  =========  =========

The DC currents of ``bench/cpdev.spice`` (its operating point and sweeps
alone, with the committed cells) are 92.8 uA at tt, 94.4 uA at ss and 91.7 uA
at ff at 1.2 V, with 0.3 to 0.4 % of up/dn mismatch over the window. The
walk's mean is then 1.19 (tt), 1.29 (ss) and 1.15 (ff) times the DC Icp. The
gain near lock fell from 1.6 to 2.2 times Icp to 1.15 to 1.29 times, but at ss
it is still above the 20 % that the plan asks for. What is left comes from the
chain's settling within the pulse. In the scratch deck at ss and 125 C,
with the up inverters still at 4/8 um, a pass from the lv input through
``cpshift`` and the up inverter took about 0.8 ns for the leading edge and
1.1 ns for the trailing one, against pulses of 0.6 to 0.7 ns in lock.

The bench at ff, its slowest corner, takes 119.6 s of CPU, within its 2
minutes, with the extra run included. No window was shortened.

Static error with mismatch at the new gain
------------------------------------------

Ten draws at tt and 27 C (``signoff sim signoff/pirlane.toml pump --corner
tt --samples 10 -j 1`` on commit e1c5bd1, schematic) give for
``static_pe_mismatch`` a mean of -0.3 ps and a sigma of 18.2 ps, so mean -+ 3
sigma spans -54.9 to +54.3 ps against +-60 ps. The row holds, with 5.1 ps of
margin where the last clean-clone run of 422c924 left 8.5 ps.

=========  ===========  ==============
Point      Mean         Sigma
=========  ===========  ==============
0.7 V      -8.6 ps      11.3 ps
1.2 V      +1.0 ps      11.1 ps
1.7 V      +6.9 ps      11.6 ps
=========  ===========  ==============

Before, the worst point was nearly always 0.7 V and its sigma was 14 to
15 ps. Now each point has a sigma of about 11 ps, though the gain that
divides the charge error fell by a third, so in charge the spread is about
half of what it was. The row's figure is the worst of the
three points with its sign, and the points now lie on both sides of zero
(-8.6 ps at 0.7 V, +6.9 ps at 1.7 V), so a draw picks either end and the
sigma of the worst is 18 ps. The slope over the window is not the DC current
match (0.3 %), which gives under 2 ps over a 550 ps overlap. It comes from the
source-node steps, whose charge returns through one switch or the other
depending on where the gates cross their threshold, so the open item above
also sets the margin of this row.

The planted fault ``tests/faults/cp_dn_half.patch`` is still caught. On a
patched copy of commit e1c5bd1 the bench at tt reads 3547 ps, 4224 ps and
4998 ps at the three window points (``static_pe_ps`` = 4997.9 ps against
+-60 ps) and takes 134.7 s of CPU, over the 2 minutes of a run, as the search
walks far off.

Closed loop at tt
-----------------

One run of ``signoff sim signoff/pirlane.toml loop --corner tt --samples 0``
on commit e1c5bd1 (schematic, 794 s of CPU) locks with ``lock_err_ps`` =
19.4 ps, ``spur_dbc`` = -46.6 dBc, ``pj_pp_ps`` = 2.6 ps, ``power_mw`` =
53.9 mW and no late cycle. Its filter reads 6.75 kohm, 24.05 pF and 0.605 pF,
and its DC pump currents 92.9 uA up and 92.8 uA dn.

The same run misses ``model_agreement`` (42.7 % against 20 %). The pump gain
that the loop bench prints and hands to the model (``pump_gain_ua`` = 435 uA,
so ``ugb_mhz`` = 18.4 and ``pm_deg`` = 28.6) comes from the model's own
pump-charge deck, which still drives the pump through ``lvlshift``, now into
the larger up inverters. The closed loop itself runs ``ip/pll.spice`` with
``cpshift``. That deck must use ``cpshift`` on the up and dn paths, as
``ip/pll.spice`` does, before the model's figures and the agreement mean
anything for this pump.

Feedback from div45 and the bias block
--------------------------------------

Until commit 94dcacd the pump bench drove ``fbclk`` from a second ``refbuf`` on
its own 50 ohm source, so the fb edge at the pfd was as fast as the
reference's, and it took ``ib_cp`` and ``vpark`` from ideal sources. In
``pll`` fb comes from div45's output stage with 50 fF of wire. The bench now
drives fb from ``div45`` in divide-by-5, clocked at 625 MHz through a copy of
the output inverter of ``cml2cmos``, and takes ``ib_cp`` and ``vpark`` from
``bias`` on its own supply. The reference reaches ``refbuf`` through 50 ohm
onto a 100 fF pad with 125 ps edges, park passes through its own
``lvlshift``, and ``refclk`` and ``fbclk`` each carry the logic's clock port
of ``pll``. At tt the fb edge at the pfd takes 58 ps from 20 to 80 %, against
41 ps for the reference.

The ck source leads the reference by ``lead`` (1.786 ns), so that at no offset
fb meets ``refclk`` at the pfd at tt. ``offset`` and ``walk`` move the ck
source, so the secant search and the 5 ps walk work as before, and the error
is still read at the pfd pins.

With this bench the row misses. Ten draws at tt (seeds 1 to 10, run
``pump4_miss10`` of commit 94dcacd, schematic) give:

==============  =========  =========  ===============
Point           Mean       Sigma      Mean - 3 sigma
==============  =========  =========  ===============
0.7 V           -11.3 ps   20.7 ps    -73.5 ps
1.2 V           -8.1 ps    19.3 ps    -66.0 ps
1.7 V           -4.4 ps    19.9 ps    -64.2 ps
Worst (row)     -8.7 ps    23.6 ps    -79.6 ps
==============  =========  =========  ===============

The nominal error at tt is -9.4, -6.6 and -3.4 ps at the three points, and
the gains near lock are 161, 157 and 149 uA (``pump_gain_min_ua`` 160.6 uA).
Each draw errs by about the same amount at all three points, which is what
timing mismatch ahead of the pump gives. A run takes 274 s of CPU at tt
against 111 s before, most of it in the extra time points of div45's clock
edges and in the bias block.

Operating point with the bias block
-----------------------------------

Each of the ten transients of a run solves its own operating point, and the
bias block's npn13G2 made that fail three ways:

- At vctrl = 1.7 V at tt the solver lost the operating point in ``xbi.xqa1``.
  ``rshunt=1e9`` fixed it. At the filter's 1.7 V it leaks 1.7 nA, under 0.1 ps
  of static error.
- Sample 1 at tt failed at 0.7 V with NaN at the thermal nodes. A ``.nodeset``
  of 0 on the eight thermal nodes of the bandgap fixed it, and the bias lines
  came out as at 1.2 and 1.7 V (``ib_cp`` 0.9113 V).
- At ss and 125 C the operating point failed at 0.7 and 1.7 V while vctrl was
  set by ``.ic``. A plain ``op`` of the same deck converged, and so did the
  transient without the ``.ic`` on vctrl. vctrl is now held by a source at the
  window point through 100 kohm. The pump's leakage moves vctrl by 11 to 28 mV
  through 1 Mohm at ss and 125 C, so 100 kohm leaves it within 3 mV, and the
  holder's current never passes the charge meter.

Attempt 1: paired detector flip-flops and wider shifter inputs
--------------------------------------------------------------

Each pfd output is now driven by two ``dfrbp_1`` with Q tied, so that the
clock-to-Q and reset-to-Q mismatch of the flip-flops averages. In ``lvlshift``
the lv input inverters are twice as wide (4/8 um and 8/16 um at 0.13 um), for
0.7 of the threshold spread and a faster edge on the hv latch's inputs. The up
and dn paths stay identical, and ``cp`` is unchanged.

The mismatch runs used the bench of this change with ``sg13g2_buf_2`` clock
ports on ``refclk`` and ``fbclk`` (input 0.64/1.0 um), before ``pll`` took an
``inv_1`` and ``inv_2`` pair (input 0.74/1.12 um), about 0.2 fF more on each
detector net. Seeds 1 to 10 come from ``signoff sim`` (run ``pump4_att1/mc10``)
and seeds 11 to 20 from the same sample deck with ``.option seed`` set by hand
to 11 to 20, one ngspice run each, since ``signoff sim`` numbers its samples
from 1.

==============  ================  ================  ================
Seeds           Mean              Sigma             Mean -+ 3 sigma
==============  ================  ================  ================
1 to 10         -1.6 ps           17.6 ps           -54.3 to +51.0 ps
11 to 20        -7.2 ps           23.7 ps           -78.2 to +63.8 ps
1 to 20         -4.4 ps           20.5 ps           -65.9 to +57.0 ps
==============  ================  ================  ================

Per point over seeds 1 to 10 the sigma fell from 19 to 21 ps to 14 to 16 ps,
and the mean moved from -8.7 ps to -1.6 ps. The row holds over seeds 1 to 10
with 5.7 ps of margin, and misses over seeds 11 to 20 and over all twenty, so
the repair is not enough. Seed 12 reads -61.7 ps
at 0.7 V and -51.3 ps at 1.2 V. At its operating point ``dump`` sits 20 mV
above vctrl: the dump buffer must absorb the DC difference between the up
and dn currents between pulses, and its offset tilts the current split during
each overlap. Doubling the buffer's currents (tail, mirror and fold devices
at twice their multipliers) brought that offset to 15 mV in a single
operating point, so the buffer's own device mismatch carries most of it. That
change was not run through the bench.

The attempt costs pump gain. At tt the gains near lock fell from 161, 157 and
149 uA to 146, 147 and 131 uA, and ``pump_gain_min_ua`` from 161 to 135 uA.
The switch overlap grew from 650 to 745 ps, since the nand2 now resets two
flip-flops on each side.

With the clock ports of ``pll`` in the bench (commit 4975820), the nominal
figures of attempt 1 are:

==========================  ==========  ==========  ==========
Figure                      tt          ss, 125 C   ff, -40 C
==========================  ==========  ==========  ==========
static_pe_ps                -8.38       -10.36      -9.40
pump_gain (lo, mid, hi)     142, 134,   140, 144,   132, 138,
                            115 uA      137 uA      135 uA
pump_gain_min_ua            127.2       129.9       117.5
switch_overlap_mid_ps       744.9       984.9       567.1
late_in_lock (lo, mid, hi)  0, 0, 0     0, 0, 0     0, 0, 0
cp_power_mw                 0.756       0.644       0.894
path_power_mw               1.341       1.156       1.569
CPU (s)                     328         268         409
==========================  ==========  ==========  ==========

Each column is one ``signoff sim signoff/pirlane.toml pump --corner CORNER
--samples 0`` (runs ``pump4_final_tt``, ``pump4_final_ss`` and
``pump4_final_ff``), one ngspice thread, user time of the whole command with
other runs on the machine. A run at ff takes 6.8 minutes of CPU against its
budget of 2 minutes. The loop bench was not run on this change.

Attempt 1 is kept out of the product. It passes seeds 1 to 10 by only 5.7 ps,
misses seeds 11 to 20, and takes up to a fifth of the pump gain, which the
model bench's fit and the closed loop would follow. ``pfd`` and ``lvlshift``
are back to their earlier sizes, and the attempt stays in commit 4975820 of
main's history.

Where the spread comes from
---------------------------

Scratch runs split the spread by block. Each is the pump bench's deck at tt
with vctrl at 0.7 V and no offset, one transient a draw, with the error read
as the fb offset at the pfd pins less the net charge per cycle over 160 uA.
Mismatch stays on in one group of devices and is switched off everywhere else
with the kit's ``mm_ok=0`` instance parameter. The seeds are 1 to 16 unless
the table says otherwise. The decks are not kept.

=====================================================  ============
Devices with mismatch                                  Sigma
=====================================================  ============
All                                                    18.7 ps
pfd flip-flops and nand2 (kit cells)                   12.3 ps
lvlshift lv input inverters                            3.6 ps
lvlshift hv devices                                    6.2 ps
lvlshift hv latch alone                                4.5 ps
lvlshift hv output nand pair alone                     4.1 ps
cp, every device                                       12.6 ps
cp current sources, cascodes and cascode bias          11.5 ps
cp XMR1 and XMD1 alone (seeds 1 to 11)                 8.8 ps
cp XMR4 and XMU1 alone (seeds 1 to 12)                 5.1 ps
cp cascodes and cascode bias (seeds 1 to 12)           0.4 ps
cp dump buffer                                         2.4 ps
cp steering switches, dummies and park                 2.2 ps
cp up-gate inverters                                   0.5 ps
=====================================================  ============

The groups add in power to the whole (19.0 ps against 18.7 ps). The pump's
current sources carry as much of the spread as the detector's flip-flops, and
the dump buffer little of it, so the dump offset that attempt 1 found at
seed 12 is not the main source of the spread (seed 12 alone was not split). The up current is a copy of XMR1 through the XMR4 to XMU1 mirror
and the dn current a copy of XMD1, and over the 650 ps overlap each 1 % of
difference between them gives about 4 ps of static error. XMR1 and XMD1 were
ib units of 2u/1u (20 um2 each) and XMR4 and XMU1 120 um2 each.

Attempt 2: larger pump mirrors and paired detector flip-flops
-------------------------------------------------------------

XMR1 and XMD1 are now 8u/4u, the ib unit's W/L at 16 times its area, and XMR4
and XMU1 24u/2u, the same W/L at 4 times their area. The pfd takes two
``dfrbp_1`` a side with Q tied, as in attempt 1, with ``lvlshift`` unchanged.
In the scratch runs above the cp group falls from 12.6 to 5.1 ps and the
kit-cell group from 12.3 to 6.7 ps. Four flip-flops a side with a ``nand2_2``
gave 4.6 ps but moved the nominal error at 0.7 V from -9.4 to +4.9 ps, and two
a side are enough.

The longer channels move the pump current. The model bench's fit at tt reads
97.0 uA up and 96.9 uA dn, against 92.9 and 92.8 uA before, and its pump gain
near lock 172.5 uA against 173.3 uA (``make params`` on commit 74a442c).

Ten draws at tt on the cells of commit 74a442c (run ``att2_mc10``, ``signoff
sim signoff/pirlane.toml pump --corner tt --samples 10``) and seeds 11 to 20 from the same sample deck with
``.option seed`` set by hand, one ngspice run each:

==============  ===============  ===============  ===================
Seeds           Mean (row)       Sigma (row)      Mean -+ 3 sigma
==============  ===============  ===============  ===================
1 to 10         +0.6 ps          12.9 ps          -38.0 to +39.3 ps
11 to 20        -3.6 ps          14.2 ps          -46.3 to +39.1 ps
1 to 20         -1.5 ps          13.4 ps          -41.7 to +38.7 ps
==============  ===============  ===============  ===================

Over seeds 1 to 10 the sigma at each of the three window points is 10.5 to
11.1 ps, against 19 to 21 ps before. Seed 12 is still the worst draw
(-30.0 ps at 0.7 V).

The nominal figures, one ``signoff sim signoff/pirlane.toml pump --corner
CORNER --samples 0`` each (runs ``att2_tt``, ``att2_ss`` and ``att2_ff``),
with other simulations on the machine:

==========================  ==========  ==========  ==========
Figure                      tt          ss, 125 C   ff, -40 C
==========================  ==========  ==========  ==========
static_pe (lo, mid, hi)     -4.0, -1.8, +0.1, +6.6, -3.8, -2.3,
                            +1.2 ps     +8.8 ps     +0.0 ps
pump_gain (lo, mid, hi)     179, 209,   181, 189,   135, 139,
                            182 uA      179 uA      138 uA
pump_gain_min_ua            155.8       160.4       115.7
switch_overlap_mid_ps       656.6       854.9       508.0
late_in_lock (lo, mid, hi)  0, 0, 0     0, 0, 0     0, 0, 0
cp_power_mw                 0.803       0.739       0.867
path_power_mw               1.359       1.221       1.509
CPU (s)                     357         304         512
==========================  ==========  ==========  ==========

At ff the least 5 ps slope fell from 144 to 116 uA. A hand run of the bench's
walk alone at ff printed every slope over -20 to +20 ps: 116 to 146 uA, against
144 to 164 uA on the cells before this change. The gain falls across the whole
walk with no dip near zero, so no dead zone has formed.

The closed loop on the cells of commit 74a442c, one ``signoff sim
signoff/pirlane.toml loop --corner CORNER --samples 0`` each, schematic:

==========================  ==============  ==============  ==============
Figure                      tt              ss, 125 C       ff, -40 C
==========================  ==============  ==============  ==============
icp_up_ua, icp_dn_ua        97.0, 97.0      97.5, 97.4      94.7, 94.7
pump_gain_ua                173.9           221.8           155.5
lock_err_ps                 16.7 (13.0)     64.1 (81.7)     39.5 (14.8)
spur_dbc                    -50.8 (-51.6)   -48.6 (-50.7)   -48.0 (-48.2)
pj_pp_ps                    2.02 (2.01)     2.08 (2.32)     4.40 (3.92)
agree_pct                   11.8 (11.3)     40.7 (43.6)     23.3 (22.6)
late_count                  0               0               0
CPU (s)                     784             806             1082
==========================  ==============  ==============  ==============

The figures in parentheses are those of CI d47a5a9 on the cells before this
change. Every row that held still holds. The model agreement, a listed miss,
moves by under a tenth at each corner (up 4 % at tt and 3 % at ff, down 7 % at
ss). The lock error at ff rises from 14.8 to 39.5 ps against 100 ps, and the
pump bench above reads a lower gain at ff than before (least 5 ps slope 116 uA
against 144 uA).

The model bench on the same cells (``signoff sim signoff/pirlane.toml model``,
one run at ss and one at ff, and ``make params`` at tt, model) reads:

==========================  ==============  ==============  ==============
Figure                      tt              ss, 125 C       ff, -40 C
==========================  ==============  ==============  ==============
pump_gain_ua                172.5           221.6           155.5
ugb_min_mhz                 5.07 (5.10)     5.50 (4.97)     4.64 (5.27)
ugb_max_mhz                 6.24 (6.27)     7.63 (6.90)     5.48 (6.27)
pm_min_deg                  61.4 (61.3)     56.0 (58.0)     62.0 (61.2)
lock_us                     3.94 (3.94)     4.52 (4.52)     3.94 (3.94)
relock_us                   2.77 (2.77)     3.34 (3.34)     2.77 (2.77)
rj_ps                       6.13 (6.12)     6.32 (6.65)     5.83 (5.37)
CPU (s)                     855             1003            1176
==========================  ==============  ==============  ==============

The figures in parentheses are those of CI d47a5a9. The gain near lock rises
at ss and falls at ff, so the unity gain moves up at ss and down at ff, and the
least phase margin at ss (mode 0, band 1) falls to 56.0 degrees against 55.
The random-jitter estimate at ff rises by 8.6 %, under a tenth of its figure.
