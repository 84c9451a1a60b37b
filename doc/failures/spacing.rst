Spacing bench failures
======================

Time limit after the longer reading window
------------------------------------------

Commit 74a26c0 lengthened the spacing bench's band-search and trim runs from 10 ns
to 16 ns, so that three periods of the slow bands at ss fit. Its clean-clone CI
ended with the spec check failed after 87 minutes, and the part of that run's
output that was kept names only pending rows, so the failing item is not known
from the record. The loop bench at ss, which that run reached for the first time,
locked in a ``signoff sim`` run of the same commit (26.2 ps), so it is not the
cause. The spacing bench at tt then took 16.4 minutes of CPU on its own
(``signoff sim`` of 74a26c0 at tt, 0.045 ps), against a 30-minute limit, while CI
runs about forty benches on eight cores with the loop and model benches starting
ngspice runs of their own. The spacing bench's limit is now 60 minutes, and the
loop and model benches' limits 120 minutes, because the loop at ff and the model's
fit at ss and ff run longer than before.

Run time against the 5-minute budget
------------------------------------

The phase buffer split into phcml and phcmos (192 lv instances in the clock against
768) brought the unchanged deck from 786 s of CPU to 329 s at tt (``signoff sim``
at tt on commit 9b13321, 0.038 ps). Most of what was left went into six 16 ns search
and trim runs and a 40 ns record at 5 ps. The deck now spends its time as follows:

* Each band search read stops at 12 ns. The read starts at 6 ns and needs four
  periods of the slowest band that the search can visit, which is band 4 near
  0.77 GHz at ss.
* The trim starts from the search's own read of the chosen band at 1.2 V, so that
  point is never simulated twice. Its runs stop at 10 ns, and it ends within 0.5 %
  of 1.25 GHz, because the spacing is taken from the measured period.
* The record runs to 36 ns at a 10 ps step, and the post script reads it from
  20 ns, after phbuf's self-bias has settled.
* Only r0p, r0n and the sixteen phases are saved. Every run quits at the first
  failed analysis or missed crossing.

Each shortened window was checked at ss and at ff against the 40 ns record at 5 ps
read from 22 ns. These are schematic runs of ``signoff sim`` on the deck of this
section (at ss and ff the start below does not apply).

.. list-table::
   :header-rows: 1

   * - Corner and record
     - CPU
     - Band
     - vctrl_trim
     - freq_ghz
     - drift_ps
     - err_ps
   * - ss, 5 ps to 40 ns, read from 22 ns
     - 261 s
     - 1
     - 1.5278
     - 1.2527
     - 0.002
     - 0.078
   * - ss, the same run read 20 to 36 ns
     -
     -
     -
     - 1.2527
     - 0.002
     - 0.078
   * - ss, 10 ps to 36 ns
     - 213 s
     - 1
     - 1.5278
     - 1.2507
     - 0.002
     - 0.078
   * - ff, 5 ps to 40 ns, read from 22 ns
     - 346 s
     - 5
     - 1.1335
     - 1.2572
     - 0.001
     - 0.019
   * - ff, the same run read 20 to 36 ns
     -
     -
     -
     - 1.2575
     - 0.004
     - 0.019
   * - ff, 10 ps to 36 ns
     - 232 s
     - 5
     - 1.1335
     - 1.2555
     - 0.006
     - 0.018

At tt the deck takes 174 s of CPU (band 3, vctrl_trim 1.3629, freq_ghz 1.2531,
drift_ps 0.010, err_ps 0.039). The longest run alone is ff at 232 s, so the
bench's time limit is 15 minutes.

Every figure moves by far less than a tenth of its margin (0.7 ps on err_ps). The
10 ps step reads the frequency 0.14 % low, which the spacing does not see. Note
that the ring runs 0.6 to 0.8 % faster in the record than in the trim at ff, so a
trim that ends near +0.5 % there would meet the post script's 1 % guard.

Operating point of the mismatch samples
---------------------------------------

At the typical corner, Newton from the default start loses the operating point of
the whole deck at samples 4, 5 and 6 (NaN at a thermal node, then "timestep too
small" in xbi.xqa1), after 147 to 173 s of gmin and source stepping. The bias block
alone converges at every seed. Two starts were tried on the operating point alone:

* Ring rails ramped from zero at 27 and 125 C, as below 0 C: the nominal operating
  point itself fails at tt and at ss.
* Nodesets on the bias nodes from the nominal solution: samples 1, 2, 3, 4 and 6
  converge and 5 does not.
* Nodesets on the bias nodes and on all 152 npn13G2 thermal nodes: samples 2 to 7,
  9 and 10 converge, and 1 and 8 do not.

The deck keeps the last start at the typical corner only, where it leaves the
nominal figures unchanged. In the whole bench it moves the failures rather than
removing them, because each band code and control voltage starts a new operating
point. ``signoff sim`` at tt with ten samples on commit ff58b95 (schematic, the ten
samples side by side, 2118 s of CPU in all) read these:

.. list-table::
   :header-rows: 1

   * - Sample
     - Band
     - vctrl_trim
     - freq_ghz
     - err_ps
   * - 1
     - 3
     - 1.3269
     - 1.2517
     - 6.559
   * - 2
     - 3
     - 1.3385
     - 1.2501
     - 3.808
   * - 3
     -
     -
     -
     - operating point lost in the search run of band 3
   * - 4
     -
     -
     -
     - operating point lost in the first search run
   * - 5
     - 3
     - 1.3556
     - 1.2483
     - 6.591
   * - 6
     - 2
     - 1.0916
     - 1.2488
     - 4.238
   * - 7
     - 2
     - 1.1120
     - 1.2494
     - 6.063
   * - 8
     - 3
     - 1.2894
     - 1.2501
     - 5.885
   * - 9
     - 3
     - 1.3229
     - 1.2513
     - 4.774
   * - 10
     - 2
     - 1.0975
     - 1.2478
     - 7.121

The eight samples that ran give a mean of 5.63 ps and a sample sigma of 1.21 ps,
about 9.3 ps at mean + 3 sigma, so the row spacing_mismatch is unread and would
miss 7 ps. The start of the mismatch samples is still open.

Starts tried for the mismatch samples
-------------------------------------

The bias block alone converges at every seed in 0.3 s, but inside the whole deck
its operating point depends on how the clock starts. These starts were run by
hand with ngspice on the deck that ``signoff sim`` wrote for commit 422c924 at
tt, with the sample's seed set in its header (schematic, one short transient or
operating point each):

* Every supply, band bit and input ramped from zero in 2 ns with ``uic``: the
  first time point fails in xbi.xqa1 at the nominal corner. Without ``uic`` the
  operating point at zero converges, but the bandgap does not start: vbg peaks
  at 0.46 V at 2 ns and falls back to 0 by 10 ns. The start-up bench ramps
  over 100 ns and waits microseconds, which no spacing run can afford.
* The clock's rails and inputs at zero behind the powered bias, at 27 C as
  below 0 C: the operating point fails at the nominal corner. With nodesets of
  0 on the clock's 144 thermal nodes it converges, but the clock then starts
  cold. Its thermal nodes take about 5 ns, and ib_ring is still 5.6 mV high
  when the bypass is released at 4 ns, so ring_bias's filter keeps 7 mV for
  microseconds. Band 4 at 1.2 V then reads 1.0820 GHz against 1.0406 GHz from
  the powered start.
* The same with the bias lines opened during the operating point: the filter
  nodes start at zero and the ring does not oscillate.
* The bias block's own solution as a nodeset, taken from an operating point
  with the clock unpowered: that operating point itself fails at the nominal
  corner (166 s of gmin and source stepping).
* ``.ic`` on every node of the clock from the nominal solution, with the bias
  free: it converges at the nominal corner and at sample 4, but the operating
  point costs 65 to 83 s, because ngspice's work for each held node grows with
  the number of nodes in every iteration.
* ``.nodeset`` on every node of the clock from the nominal solution at band 4
  and 1.2 V, leaving the bias block, the band capacitor nodes and ring_bias's
  filter nodes to find their own values: the operating point converges at the
  nominal corner and at samples 1, 3, 4, 5 and 8, in 17 to 21 s with dynamic
  gmin stepping, and in 130 s at sample 8, where true gmin stepping follows.
  The start on the bias and thermal nodes alone took 8.5 s at the nominal
  corner.

The deck uses the last start at tt, where the samples run. ss and ff start as
before. Because an operating point now costs 15 to 20 s, the band search, the
trim and the record run as one transient from one operating point. The run
pauses at the end of each read, the control block sets the next band code or
control voltage, and the run resumes. The band bits reach the shifters through
0.1 ns and the control voltage through 0.5 ns, each read starts 6 ns after its
step as before, and the record is read from 20 to 36 ns after the last step,
from the time that the deck writes to ``record.txt``.

``signoff sim`` at tt with ten samples on commit 9cc6b38 (schematic, the runs
one after another, 2063 s of CPU for the nominal run and the ten samples) read
every sample:

.. list-table::
   :header-rows: 1

   * - Sample
     - CPU
     - Operating point
     - Band
     - vctrl_trim
     - freq_ghz
     - err_ps
   * - 1
     - 204 s
     - dynamic gmin stepping
     - 3
     - 1.3240
     - 1.2500
     - 6.580
   * - 2
     - 163 s
     - dynamic gmin stepping
     - 3
     - 1.3356
     - 1.2484
     - 3.791
   * - 3
     - 176 s
     - dynamic gmin stepping
     - 3
     - 1.3333
     - 1.2458
     - 3.823
   * - 4
     - 183 s
     - dynamic gmin stepping
     - 3
     - 1.2586
     - 1.2491
     - 4.429
   * - 5
     - 152 s
     - direct
     - 3
     - 1.3527
     - 1.2467
     - 6.612
   * - 6
     - 186 s
     - dynamic gmin stepping
     - 2
     - 1.0893
     - 1.2471
     - 4.260
   * - 7
     - 184 s
     - dynamic gmin stepping
     - 2
     - 1.1078
     - 1.2468
     - 6.052
   * - 8
     - 270 s
     - true gmin stepping
     - 3
     - 1.2863
     - 1.2483
     - 5.870
   * - 9
     - 175 s
     - dynamic gmin stepping
     - 3
     - 1.3201
     - 1.2496
     - 4.760
   * - 10
     - 173 s
     - dynamic gmin stepping
     - 2
     - 1.0971
     - 1.2471
     - 7.122

The ten samples give a mean of 5.330 ps and a sample sigma of 1.254 ps, so
9.092 ps at mean + 3 sigma against 7 ps. The row spacing_mismatch is now read
and missed. The eight samples that ran before moved by 0.022 ps at most. The
spread is the buffer's delay mismatch, which the buffer's own repair
addresses. The nominal run in the same batch took 183 s and gave 0.039 ps.

Operating point of sample 2 with the averaged buffers
-----------------------------------------------------

The phase-averaging links between neighbouring buffers changed the clock's
nodes, so the nodeset list was regenerated from an op of the nominal deck at
tt (984 clock nodes, commit e0e5d01). With it, nine samples found their
operating point at once, but sample 2 failed in the transient's operating
point: Newton stopped at its default 100 iterations after a NaN at an npn13G2
thermal node, and gmin and source stepping then failed. An op of the same
deck alone converged, and so did the transient's operating point once Newton
had 500 iterations (18 s of CPU). The typical block of the deck therefore
sets ``itl1=500`` beside its nodesets. It does not apply at ss and ff, whose
runs start without nodesets.

With it, all ten samples read and none needed gmin stepping. Over seeds 1 to
10 at tt (signoff sim with ten samples, commit 07bf90e, six runs at a time):

======  ========
Sample  err_ps
======  ========
1       4.334
2       2.808
3       4.744
4       4.505
5       3.248
6       3.249
7       4.198
8       4.459
9       2.405
10      2.570
======  ========

The mean is 3.652 ps and mean + 3 sigma 6.32 ps against 7 ps, so the row
spacing_mismatch is met on the schematic. The nominal run gave 0.015 ps.
