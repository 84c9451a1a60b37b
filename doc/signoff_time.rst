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
ring          ff, -40 C          1669        614          commit e55f522
harmonic      ss, 125 C          (in ring)   221          commit e55f522
spacing       ff, -40 C          786 (tt)    232          commit ff58b95
pump          ff, -40 C          135         127          commit e9ee84b
loop          ff, -40 C          1892        969          commit 8a3cc18
model         ff, -40 C          2997        about 1700   estimate, see below
logic         none               822         537          commit fdca00d
bufdelay      tt                 none        4            commit ad64ddc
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

Model bench cuts after the clean-clone CI run
---------------------------------------------

The filter fault reruns the model bench at tt after every row, so the bench
sets CI's wall time. Five cuts took it from 25.9 minutes at ff and 22.9 at tt
in the clean-clone CI run of commit 4f7f5ac to about 17.5 and 12.8 minutes of
CPU alone. Every before figure below is a part's seconds in that run's
command log, where each part ran on one core of a loaded machine. The after
figures at ff come from ``signoff sim`` at ff on commit 1c2c541
(1051 s of CPU alone), and at tt from ``make params`` on commit 4b378d3 (766 s
of CPU alone). A part's seconds are its wall time in the bench's own log.

=====================  ==========  ==========  ==========  ==========
Part                   ff before   ff after    tt before   tt after
=====================  ==========  ==========  ==========  ==========
band table             679         520         473         385
pump runs              129         100         91          62
vbp pole               4           4           1           1
bias wait              206         90          381         61
noise estimate         417         275         311         194
model runs             121         63          117         65
=====================  ==========  ==========  ==========  ==========

The same noise deck took 166 s in an earlier run at ff and 227 s in this one,
so a part's time can move by a third with the machine's load.

Band readings
   Each reading holds four periods of the corner's own slowest band (band 7
   at 0.7 V) instead of the ss floor. The floors are about 10 % below the CI
   run's band tables: 0.45 GHz at ss and 125 C, 0.56 GHz at tt and 27 C,
   0.73 GHz at ff and -40 C, and 0.45 GHz at any other temperature. The
   table runs 310 ns at ff (365 before) and 296 ns at tt (325). Read again
   from the CI run's own waveforms over the shorter windows, no reading moved
   by more than 0.03 %. The settles were kept: on the same waveforms a
   control step read 5 ns after it was still 0.32 % off at ss, and a band
   switch read 8 ns after it 0.37 % off.

Bias wait
   The model bench reads only the wait, so its held run stops where fast
   would fall (2 us instead of 8 us), the sample at the end of the run goes,
   and three proxy levels (4, 1 and 0.5 %) with the plateau replace four.
   Every run holds the ring, ``ring_bias`` and the buffers' CML front ends,
   with ``div2load`` in place of ``div2``, instead of the whole clock, so the
   sample runs have a held value for every node. The waits moved by -0.2,
   -0.1 and +0.9 ns at ff, tt and ss (the start-up bench's decks with the CI
   run's netlists), and the frequency wait ends 30 to 140 ns before the
   slowest node's, so the fewer samples leave it inside. ``make startup``
   keeps the whole clock and the run through the fall, with the same three
   levels.

Noise estimate
   The ring is kicked sixteen times instead of thirty. Recomputed from the
   CI run's kick waveforms, rj_ring_ps moved by -0.08, -0.03 and -0.04 ps at
   ss, tt and ff, and rj_ps by less than 0.02 ps.

Pump runs
   Each offset of the charge table is read in its single cycle instead of
   the second of two. On the CI run's charge waveforms the first cycle gave
   the second's charge within 0.7 %, and the loop figures recomputed from it
   moved by at most +0.04 MHz and -0.1 degree at ss, tt and ff.

Model runs
   The cold lock is read from each relock run before its mode change, where
   the relock run has the cold case's stimulus. In the CI run the two gave
   the same lock and fast-fall times to the picosecond at every corner and
   mode, so the two cold runs go.

================================  ==============  ==============
Figure                            Before          After
================================  ==============  ==============
model, ff: ugb_min_mhz            5.247           5.274
model, ff: ugb_max_mhz            6.268           6.275
model, ff: pm_min_deg             61.24           61.24
model, ff: rj_ps                  5.382           5.369
model, ff: lock_us                4.429           4.429
model, ff: relock_us              3.245           3.245
model, ff: bias_wait_us           0.487           0.487
model, tt: ugb_min_mhz            5.086           5.097
model, tt: ugb_max_mhz            6.249           6.268
model, tt: pm_min_deg             61.34           61.31
model, tt: rj_ps                  6.123           6.119
model, tt: lock_us                3.885           3.885
model, tt: relock_us              2.701           2.701
model, tt: bias_wait_us           0.640           0.640
model, ss: ugb_min_mhz            4.948           4.966
model, ss: ugb_max_mhz            6.874           6.899
model, ss: pm_min_deg             58.07           58.00
model, ss: rj_ps                  6.674           6.644
model, ss: lock_us                4.429           4.429
model, ss: relock_us              3.245           3.245
model, ss: bias_wait_us           1.112           1.113
================================  ==============  ==============

Every figure moved by less than a tenth of its row's margin. Against the
committed parameters of the old fit, the new tt fit differs by 0.232 %
(fb_delay_s), and ``model/params_tt.json`` was regenerated with ``make
params``. A ``signoff sim`` at tt on commit 98fc600 then took 793 s of CPU
alone, printed the same figures and params_diff_pct 0.000. The ss figures
come from ``signoff sim`` at ss on commit 03d21ce (921 s of CPU alone: band
table 375 s, pump runs 51 s, bias wait 219 s, noise estimate 210 s, model
runs 59 s, against 424, 80, 435, 317 and 101 s in the CI run).

The bench is still over its 12-minute budget at ff. The band table alone
takes about 520 s there: 310 ns of the oscillator at a 7.5 ps step cap,
which band 0 at 1.7 V (2.63 GHz) needs for 50 steps a cycle. The noise
estimate's kick run, two copies of the ring and its bias at a 4 ps cap for
200 steps a cycle, takes 170 to 230 s, and KLU finds no operating point of
that deck at ff and -40 C. Reaching 10 minutes needs a cheaper table deck.

The clean-clone CI run
----------------------

The clean-clone ``.ci/run`` of commit 4f7f5ac with an empty HOME, on an
otherwise idle 8-core machine, was green (SIGNOFF OPEN, every failure on the
pending list) in 59 minutes: 35 minutes for the 55 row runs (267 core-minutes)
and 23 for the three faults, of which the filter fault's model bench at tt
took the most. No run was stopped by its minutes key. The README lists each
bench's longest run in it.

The logic bench with the closed-loop repairs
--------------------------------------------

The repairs of the band search and the lock rule added four cases to the
logic bench (a 0 to 1 mode change in a search, a reference stop in a search,
a reference below band 7's range and a 0.3 % offset sweep), which then had to
fit its 360 s. Its cost follows the ring cycles that it simulates with the
fitted ring model, 2 to 3 ms of CPU a ring cycle against about a tenth of
that for an open-loop sine. Every case that only searches with the pump
parked, or whose loop can never lock, now runs on an open-loop stand-in
whose frequency is the fitted table's parked frequency for the band that the
logic drives, and stops just after the release. The cases that lock keep the
ring model. On three count cases the stand-in and the ring model gave the
same search length, released band and band count (bands 6, 1 and 0, one
``bench/logic.py`` run of each form on commit 49a11b0). The offset sweep runs
its open-loop ring as a square wave, whose edges fall on breakpoints.

The table gives CPU seconds alone by group of cases. "Before" is ``signoff
sim signoff/pirlane.toml logic`` on commit 422c924 (30 cases), "after" the
same command on commit 81c0196 (34 cases). The bench has no corner and runs
on the model's typical parameters.

=================================================  ========  ========
Cases                                              Before    After
=================================================  ========  ========
Lint, reset and watchdog tests                     1         0
Cold starts, mode changes, reset, band2_count65    115       119
Searches and unreachable references (19 after)     303       42
Offset cases                                       5         24
Reference stops and lasting loss                   75        83
Whole bench, User plus System time                 507       269
Wall time                                          8:28      4:30
=================================================  ========  ========

The printed figure is ``failures = 0`` in both runs. An earlier run of the
same cases on commit 49a11b0 took 264 s. The reset repair that followed added
one case (a reset in lock on band 3) and brought the whole bench to 298 s on
commit d6e6f29, 35 cases, with the same figures in every other case. The
minutes key is 18, about 3.5 times that run alone.

Spacing with one operating point a run
--------------------------------------

Every mismatch sample now starts from nodesets on every node of the clock
(``doc/failures/spacing.rst``, "Starts tried for the mismatch samples"), and
such an operating point costs 15 to 20 s at tt. The deck therefore runs its
band search, trim and record as one transient that pauses after each read, in
place of one transient and one operating point a read. No window changed: each
read still starts 6 ns after its step and lasts as long as before, and the
record is read from 20 to 36 ns after the last step. These are schematic runs
of ``signoff sim`` alone, one ngspice thread.

======  =========================  ==============  =======================  ==============
Corner  Before, s                  Before, err_ps  After, s (commit         After, err_ps
                                                   9cc6b38)
======  =========================  ==============  =======================  ==============
tt      174 (ff58b95)              0.039           178                      0.039
ss      213 (ff58b95)              0.078           183                      0.078
ff      232 (ff58b95)              0.018           188                      0.020
======  =========================  ==============  =======================  ==============

With the new start and a run for each read (commit 1777301), the nominal run at
tt took 223 s and sample 1 took 200 s. The longest nominal run alone is now ff
at 188 s, against the 210 s aimed at and the 5-minute budget. The ten mismatch
samples at tt take 152 to 204 s, except sample 8 at 270 s, whose operating
point needs true gmin stepping. The bench's ``minutes`` key is 15, about three
times that run.

Ring and harmonic benches within budget
---------------------------------------

The ring bench's table now holds one vctrl step instead of eight, reads each
segment from 3 ns after its step over at most four periods, and runs on KLU
below 0 C, where the rails ramp (doc/failures/ring.rst, "Table within the
budget"). The harmonic bench stops 11 ns after its kick instead of 31 ns, runs
on KLU below 0 C, and above 0 C, where the rails start at the full supply,
kicks 9 ns after time zero instead of waiting 20 ns for a ramp it does not
have.

Runs alone, one thread, on the schematic with estimated wire loads. Before is
commit 422c924 and after is commit 744990e, which made the change.
The harmonic runs after the change shared the machine with eight other
ngspice runs, so their CPU can read up to about 20 % high:

======================  ==========  =========  =========================================
Bench and corner        Before, s   After, s   Figures after (before)
======================  ==========  =========  =========================================
ring, ff, -40 C         557         394        see doc/failures/ring.rst
ring, ss, -40 C         494         382        see doc/failures/ring.rst
harmonic, ff, -40 C     204         139        start_ratio 1.0002 (0.9997),
                                               reference_ghz 2.6419 (2.6416)
harmonic, ss, -40 C     193         121        start_ratio 1.0000 (0.9999),
                                               reference_ghz 1.7729 (1.7731)
harmonic, ss, 125 C     221         66         start_ratio 1.0000 (1.0000),
                                               reference_ghz 1.4506 (1.4503)
======================  ==========  =========  =========================================

The ss and 125 C harmonic figure before is the run of commit e55f522 in
doc/failures/ring.rst. In every harmonic run both rings were within 0.1 % of
their final frequency 4 ns after the kick, and the ring started in the third
harmonic was back in the fundamental within 4 ns. A 10 ns rail ramp on KLU
stopped at 9 ns at ff and -40 C on a time step of 1e-23 s in cml2cmos, so the
harmonic bench keeps the 20 ns ramp.

The ring bench's walk now replays the band search at the run's corner
(doc/failures/ring.rst, "Walk that replays the band search"), which makes the
run at ff and -40 C 260 ns long against 218 ns. That run took 530 s, the one at
ss and -40 C 430 s and the one at tt and -40 C, whose searches change the band
at every trial, 547 s for 280 ns, all on a machine shared with seven other
ngspice runs. A second run at ff and -40 C with three to four runs beside it
took 554 s, so the ring bench is over its 480 s budget again, by about 50 to
75 s at ff. The harmonic bench of commit 744990e at ff and -40 C took 102 s
with fewer runs beside it, against 139 s for the same circuit above.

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

The clean-clone CI run after the closed-loop repairs
----------------------------------------------------

The clean-clone ``.ci/run`` of commit 0e1c488 with an empty HOME, on an
otherwise idle 8-core machine, was green (SIGNOFF OPEN) in 2648 s, 44.1
minutes: 29.1 minutes for the 55 row runs (226.8 core-minutes) and 13.6 for
the three faults, whose longest part is the filter fault's model bench at tt.
No run was stopped by its minutes key. Its longest runs, in minutes:

==========  ====  ===========================  ============
Bench       Runs  Longest run                  Core-minutes
==========  ====  ===========================  ============
model       3     18.4 (ff)                    48.4
loop        3     15.4 (ff)                    42.8
logic       1     5.7                          5.7
ring        6     10.2 (tt, -40 C)             53.2
harmonic    6     1.9 (ff, -40 C)              9.9
spacing     13    3.6 (tt, sample 6)           41.5
pump        13    1.9 (ff)                     22.9
bufdelay    10    0.3                          2.4
==========  ====  ===========================  ============

Against the run of commit 4f7f5ac, the model bench's longest run fell from
25.9 to 18.4 minutes and its fault run with it, the harmonic bench from 4.4
to 1.9 minutes and the logic bench from 9.1 to 5.7, while the ring bench now
replays the band search and the spacing bench reads all ten samples. The ring
runs at 125 C, which run without KLU, took 584 s (ff) and 684 s (ss) of CPU in
hand runs on commit 6f6d843 with seven other runs on the machine.

The clean-clone run of commit 91f74cc, whose decks render byte for byte as
those of 0e1c488, was green in 2807 s, 46.8 minutes (rows 1825 s, 238.6
core-minutes; faults 907 s), with the same verdict on every row. It is over
the 45-minute budget by its fault phase, which the filter fault's model bench
at tt holds. Its longest runs were model 18.5 minutes (ff), loop 14.0 (ff),
ring 10.9 (ff, -40 C), logic 5.2, spacing 4.4 (ff), harmonic 2.3 and pump 2.1.

Pump bench wired as the top level
---------------------------------

The pump bench now drives fb from ``div45`` and takes ``ib_cp`` and
``vpark`` from the bias block, as ``pll`` does, so that its static error is
that of the top level. Each of its ten transients solves the bias block's
operating point again, and div45's clock adds time points. A run took 111 s of
CPU at tt before and now takes 228 s at ss and 377 s at ff (hand runs of
``signoff sim`` on commit d47a5a9's cells, with other runs on the machine),
against a budget of 120 s. Its ``minutes`` key is 20, five times the old
budget, because a loaded CI run takes about 2.5 times the CPU alone. In the
clean-clone CI run of d47a5a9 its longest run took 7.0 minutes and its 13
runs 62.7 core-minutes, against 1.9 and 22.9 in the run of 0e1c488, and the
whole run took 55.9 minutes against the budget of 45.

With two flip-flops a side in ``pfd`` (commit 74a442c) a run took 357 s at
tt, 304 s at ss and 472 to 512 s at ff (hand runs of ``signoff sim``, with four
to seven other simulations on the machine), so the ff run costs about a
quarter more than before. The ``minutes`` key stays at 20.

The clean-clone CI run of commit 3f0a024 was green in 3407 s, 56.8 minutes
(rows 2410 s and 313.3 core-minutes, faults 909 s), with 23 of the 30 rows met
and every miss on the pending list. Its pump runs took 71.9 core-minutes and
at most 7.6 minutes (ff), against 62.7 and 7.0 in the run of d47a5a9, and no
run was stopped by its minutes key.
