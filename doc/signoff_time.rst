Sign-off time
=============

Sign-off time is budgeted like power. The whole ``.ci/run`` must finish within
45 minutes on 8 cores, about 300 core-minutes, so every bench run has a budget
(ring 8, spacing 5, pump 2, loop 12, model 12, logic 6 minutes of CPU alone at
its slowest corner), and its ``minutes`` key in ``signoff/pirlane.toml`` is a
fuse at about twice its longest run under CI's load, never more than four
times its budget. This page records what each bench cost before and after its
cuts, and what every printed figure did.

Every figure below is from the schematic with estimated wire loads, or from
the loop model fitted to it. CPU is User plus System time of one ``signoff
sim`` run with one ngspice thread, measured with ``/usr/bin/time -v`` on a
machine that other runs shared, so a figure can read up to about 20 % high.
"Before" is the bench and cells of commit 2c74e4b. "After" names the commit of
its run.

Where the time went
-------------------

============  =================  ==========  ===========  =====================
Bench         Slowest corner     Before, s   After, s     After, run
============  =================  ==========  ===========  =====================
ring          ff, -40 C          1669        614          ring branch, e55f522
harmonic      ss, 125 C          (in ring)   221          ring branch, e55f522
spacing       ff, -40 C          786 (tt)    232          spacing branch, ff58b95
pump          ff, -40 C          135         127          pump branch, e9ee84b
loop          ff, -40 C          1892        969          loop branch, 8a3cc18
model         ff, -40 C          2997        about 1700   estimate, see below
logic         none               822         537          main, fdca00d
bufdelay      tt                 none        4            buffer branch, ad64ddc
============  =================  ==========  ===========  =====================

The logic bench's figures are one hand run of ``bench/logic.py`` each, with
its 30 cases one after another (the before figure on Icarus, the after figure
on the Verilator library). The model bench ran two ngspice processes at a time before, so its 2997 s of
CPU took 31.6 minutes of wall time. After the cuts it ran whole at tt only
(1410 s). Its run at ff was stopped in the bias wait, and the band table and
pump runs that it finished cost 630 and 127 s against 482 and 88 s at tt, so
the whole bench at ff is estimated at about 1700 s.

The cuts
--------

phbuf
   The buffer was split into its CML front end (``phcml``) and its CMOS output
   stage (``phcmos``), and the output stage now has two lv instances a device,
   the first two inverters at twice the minimum length: 192 lv instances in
   the clock against 768. The ring bench at ff and -40 C went from 1683 to
   728 s on the unchanged deck, with every printed figure within 2.5 ps and
   1.1 mV. Frequency-only runs use ``ip/oscillator.spice``, the clock with
   the front ends alone, each loaded by ``phload``.

ring
   The deck saves the 305 vectors that ``bench/ring_post.py`` reads (peak
   memory 3.0 GB to 0.24 GB), and the harmonic start left for its own bench.
   KLU took the table run from 609 to 463 s, but its operating point fails at
   ff and 125 C, so the deck keeps the default solver. No window was
   shortened.

harmonic
   Two copies of the oscillator with their own bias, held at rest by a clamp
   until 9 ns after the ramp, one kicked in the fundamental and one in the
   third harmonic, each read over its last four cycles.

spacing
   Search reads of 12 ns (the slowest band visited, band 4 at 0.773 GHz at
   ss, gives four periods after 6 ns), a trim that starts from the search's
   own reading and stops within 0.5 % of 1.25 GHz, a 10 ps record from 20 to
   36 ns, the read vectors only, and a stop at the first failed analysis.

pump
   A 20 ps step cap, runs stopped at 38.1 ns and the read vectors only, with
   a new walk of 5 ps a cycle from -20 to +20 ps that prints the least
   small-signal gain (about 20 s of the run).

loop
   One cold start a run, reused by the band read, the control read, the
   probe, the closed loop and the agreement; the band read on the oscillator
   parent; KLU in the closed loop. The closed loop costs 564 s for 231 ns, and
   the fixed phases about 400 s.

model
   The band table in one run on the oscillator parent at 50 steps a cycle,
   every simulation one after another. At tt the bench spends 482 s on the
   band table, 373 s on the bias wait, 293 s on the noise estimate, 173 s on
   the model runs and 88 s on the pump.

logic
   The 30 cases run one after another, and the logic runs in ``d_cosim`` as
   a Verilator library instead of Icarus in its own thread, which cut one
   count case from 22 to 14 s of CPU.

Printed figures before and after
--------------------------------

A figure counts as unchanged when it moved by less than a tenth of its margin.

================================  ==============  ==============  ==========================
Figure                            Before          After           Note
================================  ==============  ==============  ==========================
ring, ff -40 C: fmin_ghz          0.8170          0.8171          cells only; the cut deck
                                                                  gave the same to the last
                                                                  digit
ring, ff -40 C: fmax_ghz          2.6222          2.6222
ring, ff -40 C: overlap_pct       27.33           27.33
ring, ff -40 C: min_pulse_ps      194.0           191.5           row missed either way
ring, ff -40 C: vce_max_v         1.5723          1.5734
ring, ff -40 C: lv_max_v          1.5346          1.5348          row missed either way
harmonic, ff -40 C: start_ratio   0.9977          0.9997          started from rest now
spacing, tt: err_ps               0.045           0.039
spacing, ss: err_ps               0.078           0.078           5 ps against 10 ps record
spacing, ff -40 C: err_ps         0.019           0.018           5 ps against 10 ps record
pump, tt: static_pe_ps            -3.620          -3.851
pump, ss: static_pe_ps            11.503          11.364
pump, ff: static_pe_ps            -4.247          -4.283
loop, ff: lock_err_ps             180.40          9.40            filter nodes settled
loop, ff: spur_dbc                -37.44          -47.92
loop, ff: pj_pp_ps                5.81            3.71
loop, ff: vce_max_v               1.4656          1.5665          see the loop note
loop, ff: agree_pct               34.7            22.4            model anchored at the
                                                                  open-ring preset
model, ff: ugb_min_mhz            5.210           5.247           band, pump and vbp outputs
                                                                  of the stopped run
model, ff: ugb_max_mhz            6.227           6.268
model, ff: pm_min_deg             61.29           61.24
================================  ==============  ==============  ==========================

The loop bench's start changed: the closed loop now starts from the cold
start's state, taken in the search band, with the preset band switched in at
time zero. At tt the first 0.2 ns of that start held 1.756 V on phbuf's input
npn13G2 (74 ps into the run), against 1.39 V at most from 0.2 ns on, so the
bench reads collector-emitter voltages from 1 ns on. Band steps on a running
ring are the ring bench's case.

The pump's printed gains moved by up to 5.4 % at tt and ff. Each is a slope
over the last secant step, only 1 to 4 ps there, where the 20 ps cap's read
noise of about 0.04 fC a cycle is 5 to 10 % of the charge. No row reads them.

What is still over budget
-------------------------

The ring bench (614 s against 480 s), the loop bench (833 to 969 s against
720 s), the model bench (1410 s at tt against 720 s) and the logic bench miss
their budgets. The ring would fit with KLU if the rails also ramped at 125 C,
which moved min_pulse_ps by 2.2 ps in one run. The loop's closed loop alone is
564 s. The model bench's bias wait, noise estimate and model runs come to
about 840 s at tt even without the band table. The logic bench's cost follows
the ring model's time points, about 72 a ring cycle.

The clean-clone CI run
----------------------

The clean-clone ``.ci/run`` of commit 4f7f5ac with an empty HOME, on an
otherwise idle 8-core machine, was green (SIGNOFF OPEN, every failure on the
pending list) in 59 minutes: 35 minutes for the 55 row runs (267 core-minutes)
and 23 for the three faults, of which the filter fault's model bench at tt
took the most. No run was stopped by its minutes key. The README lists each
bench's longest run in it.

The loop bench's operating points
---------------------------------

The loop bench's reads cannot be cut without moving its figures. The lock
figure at ss and ff still falls over the 16 judged cycles, so the closed loop
keeps 28 cycles, and the lock figure at ss follows the open-ring preset by
about 9 ps a millivolt, so the band and control reads stay as they were
(``doc/failures/loop.rst``, sections "Closed loop held at 28 cycles" and
"Band search on one side of 1.25 GHz"). The cuts below leave every read and
every printed figure unchanged.

Operating points
   The whole PLL's operating point needed dynamic gmin stepping at ff and
   -40 C, 35 to 38 s of CPU in the probe and again in the closed loop. The
   probe now keeps its operating point, and the closed loop starts Newton
   from it: 1.6 s against 35 s in hand runs of the closed-loop deck at ff,
   the same state within 0.4 uV. Below 0 C the probe's own operating point
   is seeded in the same way from a deck of the PLL outside the clock, with
   the bias and the clock's outputs as sources at the clock state (1.3 s):
   5 s against 38 s, the same state within 25 uV.

Pump and filter
   The filter's two ac analyses run on the filter alone, so the bias block's
   operating point is paid by the two pump sweeps only.

Closed-loop tail
   The closed loop ends half a cycle and 0.5 ns after its last judged
   reference edge, 4.5 ns earlier than before. It reads the same 28 errors.

CPU by phase at ff and -40 C, before in the clean-clone CI run of 4f7f5ac
(eight runs at once) and after in ``signoff sim`` of the loop bench on commit
550cc29, whose ff path is that of 9ae6e29 (load average 7 to 8 on 8 cores):

========================  ==========  ==========
Phase                     Before, s   After, s
========================  ==========  ==========
cold start                87          75
band and control reads    198         177
pump and filter           18          15
pump gain                 73          72
probe                     73          37
closed loop               524         487
agreement                 6           5
whole bench               979         870
========================  ==========  ==========

The unchanged decks show how far the machine's load moves a figure: the cold
start took 63 to 87 s and the band and control reads 162 to 198 s in runs of
the same decks. Taken phase by phase, the cuts save about 75 s at ff, against
the 13.9 and 16.1 minutes of CPU that the bench took at ff before (section
"Tail reference drifting under the closed loop at ff" of
``doc/failures/loop.rst``), so it still misses its 12 minutes. Most of the
rest is the closed loop (about 2 s of CPU a ns for 226 ns) and the pump-gain
run of the fit (72 s), which the loop bench calls unchanged.

Every printed figure of the loop bench, before in the clean-clone CI run of
4f7f5ac and after in ``signoff sim`` of the loop bench (ff on commit 550cc29,
ss on 9ae6e29; the ss run took 771 s of CPU), all from the schematic with
estimated wire loads, agree_pct from the model against it:

=================  ==========  ==========  ==========  ==========
Figure             ff before   ff after    ss before   ss after
=================  ==========  ==========  ==========  ==========
kvco_mhz_v         535.4       535.4       505.1       505.1
icp_up_ua          103.04      103.04      84.25       84.25
icp_dn_ua          102.86      102.86      84.15       84.15
r1_kohm            3.875       3.875       4.849       4.849
c1_pf              34.08       34.08       41.66       41.66
c2_pf              0.849       0.849       1.037       1.037
pump_gain_ua       178.71      178.71      198.48      198.48
ugb_mhz            5.83        5.83        7.39        7.39
pm_deg             61.0        61.0        57.6        57.6
init_err_ps        527.5       527.5       533.0       533.0
lock_err_ps        9.98        9.98        68.44       68.44
settle_ns          64.0        64.0        80.0        80.0
spur_dbc           -48.01      -48.01      -49.93      -49.93
pj_pp_ps           3.67        3.67        2.65        2.65
freq_ghz           1.25011     1.25011     1.25043     1.25043
power_mw           64.164      64.164      42.260      42.260
late_count         0           0           0           0
vce_max_v          1.4427      1.4427      1.3176      1.3176
vctrl_offset_mv    10.81       10.81       17.31       17.31
agree_pct          22.0        22.0        42.1        42.1
=================  ==========  ==========  ==========  ==========

At tt the same bench on commit 9ae6e29 printed every figure as in the CI run
(lock_err_ps 14.50, spur_dbc -52.50, pj_pp_ps 2.62, power_mw 53.683,
late_count 0, vce_max_v 1.3932, vctrl_offset_mv 7.56, agree_pct 10.0) in
890 s of CPU, the longest of the three runs with the machine's load. There
the closed loop converged from the probe's operating point without gmin
stepping, while the probe itself, unseeded above 0 C, still needed it. At
125 C the closed loop needs dynamic gmin stepping even from the probe's
operating point.
