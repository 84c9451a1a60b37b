CI time failures
================

Each section gives a time or resource failure of the CI run (``.ci/run``, which
runs ``make check``), its cause and the fix.

Filter fault past the time limit
--------------------------------

The CI run of commit 91a5524 was stopped at its limit of 7200 s. The spec
check had finished, and the three faults were running. ``signoff run`` plants
its faults after every other check, and each fault's run gets the machine's
cores divided by the number of faults (8 // 3 = 2 here). The filter fault
(``lpf_c1_tenth``) reruns the model bench at tt, ss and ff, so two of those
runs went side by side and the third after them, 35 to 55 minutes each. The
CI run of commit 32c2cb5, with only the logic and pump faults, took 5361 s.

The model bench at tt took 38 minutes on its own (``signoff sim`` of the model
bench on commit 91a5524, schematic):

=====================================  ======  ==============================
Part                                   Time    Note
=====================================  ======  ==============================
band table, 8 band runs, 2 at a time   824 s   6 of 8 runs lost their
                                               operating point at gmin 1e-12
                                               after about 80 s and ran again
pump, charge table, vbp pole           107 s
bias wait                              926 s   held run, then six 12 ns
                                               sample runs of about 150 s,
                                               one after another
noise estimate                         430 s   the ring kick run takes 390 s
cold lock and relock, 4 model runs     49 to   beside the noise estimate
                                       70 s
=====================================  ======  ==============================

The sample runs of the bias wait now go two at a time, each in its own folder,
without changing a deck. From six runs of about 150 s that should save about
7 minutes a model bench; this is an estimate, not a timed comparison. With
the change, under a load of eight runs on eight cores, the bias wait took
688, 837 and 599 s at tt, ss and ff (run "sim 80k" in the README).

Other bench times read in the same session, under a load of eight runs on
eight cores (``signoff sim`` of the ring, spacing, loop and model benches on
commit 91a5524's cells with the 80 kohm phase buffer, schematic): the ring
bench took about 30 minutes a corner at 125 C (22 minutes of transient and 8
of start-up run; its post step takes seconds) and over 36 minutes at -40 C,
and the spacing bench about 20 minutes a corner.

From those wall times, the whole CI run uses an estimated 700 core-minutes
before the faults, and three more model benches would add an estimated 180
on the two cores each fault run gets. Neither figure was measured as CPU
time. So the filter fault is planted only by ``signoff run --release`` until
the benches are cheaper. The other two faults still run in CI.

Logic bench past its time-out
-----------------------------

In the clean-clone CI run of commit 903500a the spec check reported
logic_bench as an error: the logic bench had not finished after its 40
minutes. Its 30 cases ran one after another (20 to 140 s each in that run)
while the three loop and three model benches run beside it, and the model
benches' bias-wait samples now run two at a time, so it had less of the
machine than before. The bench itself is unchanged. The fix gives the
bench's command 90 minutes in ``signoff/pirlane.toml``. In the same run's
fault phase, with less beside it, its cases took 29 to 46 s each. In its spec
check the loop and model benches at ff, which run beside the logic bench, took
about 85 and 73 minutes, so the longer time-out should not lengthen the run.

Spec check past two hours
-------------------------

The clean-clone CI run of commit a16442f, on an otherwise idle machine, was
stopped at its limit of 7200 s before the spec check had reported. The CI
run of commit 903500a before it had used 1073 CPU minutes in 196 minutes of
wall time. Two things made the check that long. First, its runs are started
in the row order of the limits, so the six ring runs, the spacing bench with
its ten samples and the pump bench with its ten take the eight cores ahead of
the loop and model benches, which start some 50 minutes in. Second, the loop
and model benches at ff, which end the check, repeated their cold start in
every run. The loop bench at ff read each of its four or five preset points
65 ns after its own 2 ns rail ramp, ran the cold start once more for the
closed loop's state, and timed the model's blocks for the agreement only after
the closed loop. The model bench at ff started each of its eight band runs
from a 20 ns ramp and a 40 ns wait, and ran the bias wait only after the band
table. After the check, the logic fault's 30 cases ran one after another.

Every change below keeps each deck's circuit, corners and limits.

- Below 0 C the loop bench makes one cold state (band 4 at 1.2 V, 100 ns),
  starts each preset reading from it on full rails (16 ns a reading), and
  settles the clock at the preset for 20 ns from it before the probe. The
  model's block decks for the agreement run beside the probe and the closed
  loop, since they need only the preset band and control voltage.
- Below 0 C the model bench ramps the clock once (band 4, 40 ns) and starts
  every band's run from that state on full rails, on the schedule of a warm
  run. The bias wait runs beside the band table from the start.
- The spacing bench's trim starts from the search's reading of the chosen
  code at 1.2 V, which it used to repeat, with a first gain of 0.4 of the
  frequency a volt, and its record runs at a 10 ps step rather than 5 ps.
- The logic bench runs its cases three at a time.

These were checked one bench at one corner, each run side by side with three
to eight other runs on the eight cores (``signoff sim``, schematic with
estimated wire loads):

- Spacing at tt gave 0.051 ps, as before, in 17.6 minutes against 27.0. At ss
  and ff it gave 0.088 and 0.022 ps (0.088 and 0.021 ps in run "sim 80k" of the
  README).
- The model bench at tt gave every figure of run "sim 80k" again (5.05 to
  6.21 MHz, 61.4 deg, 3.885 and 2.701 us, 6.146 ps) in 39 minutes, its bias
  wait (732 s) inside the band table's 1404 s. At ff, from the one cold start
  and with the bias wait still after the table, it gave 5.21 to 6.21 MHz,
  61.31 deg, 4.429 and 3.245 us and 5.415 ps in 53 minutes.
- The loop bench at ff locked (53.61 ps) in 60 minutes, after the fix in
  ``doc/failures/loop.rst`` (attempt 8).
- The logic bench passed its 30 cases in 11.4 minutes.

Three of the model's eight band runs at tt still lose their first operating
point in the bandgap (``xbi.xqa1``) at one to three gmin values before one
converges, about 100 s a try, which the table's time above includes.

A smaller step limit was tried for the ring bench and not kept. With 16 ps in
place of 10 ps its run at ff and -40 C took 40 minutes against 57, but band 0
at 1.7 V read 1.7 % slow (2.577 against 2.622 GHz), the largest lv voltage
rose by 18 mV and the largest Vce fell by 5 mV (``signoff sim`` of the ring
bench at ff and -40 C, both runs side by side, schematic with estimated wire
loads).

The clean-clone CI run of commit 8b24b7d, which holds every change above,
started its spec check 2.5 minutes in, on an otherwise idle machine. The ring
runs took 43 to 46 minutes at 125 C and 52 to 57 minutes at -40 C, and the
spacing bench 20 to 24 minutes a corner. Six of its ten samples (2, 4, 5, 6, 7
and 10) failed an operating point in one or more of their runs, which voids
them, but ran on for 12 to 20 minutes each. The loop benches
started 74 to 77 minutes into the check and the model benches 78 minutes in,
with a load average of 12 to 20 from then on. The run was stopped 96 minutes
in, with the loop at ff still in its cold start, because it could no longer
end within 7200 s. By then pytest (343 tests), the rebuilt and lock checks and
the ring, spacing and pump benches had finished. Their figures equal those of
runs "sim 80k", "sim fast" and CI 44b2fe5 in the README, and the four spacing
samples that ran gave 2.928 to 5.847 ps. The logic bench had passed 25 of its
30 cases.

Three more changes followed it, each small, none run in CI yet:

- The spacing bench stops at its first failed run (``strict_errorhandling``),
  since a sample that fails there can give no figure. In the run above that
  would have saved some 75 minutes of one core over the six samples.
- The loop's cold state is taken at 70 ns rather than 100 ns
  (``doc/failures/loop.rst``, attempt 8).
- ``make check`` runs the tests beside the sign-off, and the logic bench runs
  four cases at a time.

These together should save some 15 minutes, which still leaves the CI run well
over 7200 s. The spec check is limited by the CPU time of its runs, not by
their order: the cores stay loaded from the first minute to the last. An
estimate from the wall times above puts its runs at about 900 CPU minutes,
about 270 of them in the ring bench, 250 in the model bench (its band tables,
bias waits and noise estimates), 200 in the loop bench with its agreement
blocks and 150 in the spacing bench. On eight cores that alone is near two
hours. CI therefore needs benches that cost about a third less. The candidates
seen so far are KLU in the ring, spacing and band decks (the spacing bench at
tt gave the same figure with KLU, and the ring bench's table run at ff
and -40 C ran through with it, but neither has been timed against the default solver
under the same load or run at every corner), an operating point that the
bandgap reaches without retries (three of the model's band runs at tt retried
it one to three times, about 100 s each), and no repeat of the 40 ns settling
wait at 125 C, where the ring bench does not ramp its rails.


Back to the last landing, then held to the budget
-------------------------------------------------

The changes of the section above (the shared cold start at ff, the spacing
trim and record, the logic cases four at a time) are in main's history as
commit 4a24076. Commit e5ee43f took them back, except the logic bench's four
workers, because their CI runs had passed the limit on every try.

The clean-clone CI run of commit 114eb9f, on the benches of the last landing
(32c2cb5) and otherwise idle, then needed 8170 s for its spec check alone and
had not finished its logic fault after 150 minutes. Its runs used 940
core-minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Budget a run
   * - ring
     - 6
     - 29.8 to 49.7
     - 8
   * - spacing
     - 13
     - 12.7 to 27.2
     - 5
   * - pump
     - 13
     - 4.7 to 5.7
     - 2
   * - loop
     - 3
     - 34.7 to 58.9
     - 12
   * - model
     - 3
     - 49.2 to 56.8
     - 12
   * - logic
     - 1
     - 27.7
     - 6

The ring run at ss and 125 C was killed by the kernel when the six ring runs,
about 4 GB each, filled the machine's 23 GB.

The fix so far is the budget itself. The ring, spacing, loop and model benches
now have minutes keys of twice their budget (16, 10, 24 and 24), so a run that
overruns stops there, and its rows stand in the pending list with the figures
that this run last read. The pump and logic benches keep longer keys (20 and
30), because the two faults in CI are caught on their rows, and a run stopped
under load would leave a fault uncaught. The cuts of the benches themselves are
still to be made. The first one tried, a split of phbuf into its CML front end
and its output stage as two leaf cells, with a clock that carries only the
front ends for the frequency benches, was taken back before any bench ran it.
The start-up bench builds its held clock from ``ip/clock.spice`` and refuses a
parent that includes another file.
