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
