Work branches lost with a machine
=================================

Cause
-----

Cells that did not yet pass every sign-off bench were kept on work branches
beside main. The machine that held them was shut down during a session, and
the next checkout held main alone, so these branches are gone:

``int7``
    the 80 kohm phase buffer with the static div45 and its start state (lv_max
    attempts 5 and 6: a .ic with ``out`` low on the slave nodes, 12 fF on the
    count gate's output) and the first CI run that held them.

``wip-ring-bias-rework-v2`` and ``wip-ring-bias-rework-v3``
    the reworked ring_bias; v3 added the bias wait without the divider's .ic
    lines and the bandgap npn13G2 without self-heating.

``wip-static-div45`` and ``wip-static-div45-v2``
    the static divider, attempts 1 to 4.

What survives
-------------

Commit dde058a in main's history holds the reworked ring_bias as on v2, the
static div45 of attempt 4 (no start state, 6 fF on the count gate), the
phase buffer at 80 kohm and the buffer bench's common-mode dip run. The
next commit on main, 2b1f23d, took them back out. The figures that the other
notes give for the lost branches stay as they were read; they cannot be run
again from these commits alone.

Fix
---

Cells that wait are now committed on main's history (as a commit and its
revert, like dde058a and 2b1f23d) or on main behind a bench, not on a branch
of their own.
