Logic failures
==============

These notes cover the logic in ``rtl/``, its lint and reset test, and the
logic bench ``bench/logic.py`` around the fitted loop model.

Lock shown at a 0.4% frequency offset
-------------------------------------

The first lock rule asked for late to stay low over the last 32 cycles of a
window that counts 64. At a 0.4% offset a window still counts 64 about three
times in four, and the phase drifts 32 ps a cycle, so 1.0 ns in 32 cycles.
lockchk lets through 0.8 ns on either side of zero, a 1.6 ns span, so a
window could end inside that span with 32 quiet cycles behind it and show
lock. The rule now asks for late to stay low over the whole 64-cycle window,
a drift of 2.0 ns at 0.4%, which never fits in 1.6 ns. Any offset above 0.31%
is then rejected by late, and any above 1.6% by the count. The longer history
adds at most one window (0.51 µs) to the lock time, inside the 1.1 µs that
the lock budget carries. This was found by working the case by hand before
the first run, which gives about one window end in twenty that would lock
with 32 cycles. The bench's ``offset_0p4pct`` case covers it, but its 16 µs
run holds only 16 windows before calibration failure, and a copy with 32
cycles also passed it (dev parameters), so the case alone does not show the
difference.

Park dropped before the sequencer saw the reference return
----------------------------------------------------------

The first watchdog in the clk_fb domain cleared its reference-lost flag as
soon as reference edges came back. The reference domain needs two of its own
cycles to see the flag and park the pump itself, so the pump would have been
released for a few nanoseconds between the two. The flag is now held until the
reference domain acknowledges it, and it is set again at once if the reference
stops during that handshake. This was found in the design, before any run.

$isunknown in Icarus
--------------------

The first reset test used ``$isunknown`` on the outputs inside an ``if``.
Icarus Verilog 13 takes that condition as true even when every bit is known,
so every check failed although ``$display`` of the same call printed 0. The
test now reduces the outputs with XOR and compares the result with ``1'bx``,
which catches both unknown and floating bits. A copy with one reset value
removed fails the test, as it must.

Reset not seen at time zero
---------------------------

A testbench that declares rst_n as 0 gives Icarus no falling edge, so the
asynchronous resets never fire and every flop stays unknown until its first
clock. The reset test starts rst_n unknown and drives it low at time zero,
which is what a supply ramp with reset held low looks like to the flops.

Port order of the d_cosim vectors
---------------------------------

ngspice's d_cosim takes the nodes of a vector port from its top bit down. A
node list written from bit 0 up ties the reference to reg_wdata[7] and leaves
the logic in reset, so every output stays low for the whole run. The first
cold-lock run of the logic in the loop model showed exactly this, and a
20-line deck with pulse clocks through adc_bridge and dac_bridge confirmed
the order. The bench lists the nodes from the top bit down, and
``rtl/README.md`` gives the working instance line.

Watchdog fooled by a slow feedback clock
----------------------------------------

The first watchdog synchronized a flop that toggled on every reference edge
into the clk_fb domain and reset its count on each change it saw. In the
logic bench's out-of-range case (reference 222.8 MHz, band 4 parked at about
108 MHz of feedback, dev parameters) the feedback clock sampled that toggle
near half its rate, so the sampled level stood still for many cycles. The
watchdog reported the reference lost in the middle of the first search step,
which restarted the search and set the reference-lost bit with the reference
running. The reference domain now sends a 3-bit Gray count of its edges, and
the watchdog resets on any change of it. That aliases only when the reference
runs at eight times the feedback or more, far outside any band.
``tests/logic/watchdog.sh`` checks six clock ratios from a feedback 2.5 times
faster than the reference to one at half its rate.

The same change moved the park point. The synchronizer and the flag take three
feedback cycles, so the watchdog now expires three counts early and parks 15
to 17 feedback cycles after the last reference edge, not 18 to 20.

Bench runs cut short at slow references
---------------------------------------

The first count cases stopped at a fixed 4.8 µs. At references under 100 MHz
the bias wait and the search take longer in time, so bands 5 to 7 had not
locked when the run ended, and the search length was read in 8 ns cycles
whatever the reference. At 160 MHz the loop also needs a third window to
settle. Every run length and cycle count in the bench is now taken from the
case's own reference period, with room for three lock windows.

Lasting loss counted from the step
----------------------------------

The lasting-loss case first expected the new search 8 to 10 windows after the
reference step, and saw it after 7.6. Lock falls within four cycles of the
step, through late, and the window running at that moment ends early and
counts as the first of the eight. The logic keeps that count, which
``rtl/README.md`` states, and the case accepts 7 to 9 windows.

Compiled logic not found from a path with capitals
--------------------------------------------------

ngspice lowercases the d_cosim model line, so ``sim_args`` naming the
compiled logic by an absolute path with capitals points at a file that does
not exist. Icarus then prints "Unable to open input file", d_cosim warns of
mismatched port counts, and the run goes on with every logic output low. This
was met when the bench ran from a copy of the project under a folder with a
capital in its name, where every case failed for that reason alone. The
bench now copies the compiled logic into each run folder as ``logic.vvp`` and
stops the case when the log shows either message.

Late stuck high in the loop model
---------------------------------

The band 0 count cases locked in one run and never in the next, with the
feedback within a few picoseconds of the reference. The loop model builds the
late check's 0.8 ns delay as one XSPICE buffer, which drops any pulse shorter
than its delay. A locked loop's up and dn pulses last only the 0.35 ns reset
overlap, so the sampling clock stopped and late kept whatever it had last
sampled before lock, high in these runs. lockchk's real gate chain passes such
pulses. Until the model changes, the bench replaces that buffer by eight
0.1 ns buffers in its own copy of the deck, and stops if the model's text no
longer matches.

Bench past its time budget
--------------------------

The bench once ran its cases four at a time, while sign-off counts one core
for a command bench. The cases now run one after another in one process, and
each case's line gives the CPU seconds that it took, ngspice and Icarus
included. Run alone this way, the whole bench takes 906 s of CPU (15.1
minutes), against a budget of 6 minutes a run. The figures in this section
come from ``signoff sim signoff/pirlane.toml logic`` with the model's typical
parameters, at commit 85eab6f, unless another run is named.
The same cases took 822 s one run earlier (commit 2c74e4b with the cases made
sequential, the offset case at 16 points a cycle), so you should expect one
run's CPU to move by about 10% with the load on the machine.

The cost follows the number of ring cycles that a case simulates, not its
length in time. The behavioural ring bounds its step to a fiftieth of its
cycle and closes in on every rising crossing of s0, which gives about 72 time
points a ring cycle (cold_mode1: 525,633 points over 7,320 ring cycles). Each
point costs about 53 µs of CPU. About 40% of that is d_cosim, which advances
Icarus at every accepted step through a thread handover: a 1.5 µs piece of
cold_mode1 took 9.0 s for 193,873 points with the logic and 4.4 s for 164,126
points with the d_cosim instance removed (single ngspice runs of that deck,
not sign-off). A reference cycle in mode 1 therefore costs about 37 ms.

The stop times leave little to cut. Every run through a cold start pays the
150-cycle bias wait, three or four search steps of 68 cycles and 64 to 128
cycles to the first clean window, and the count cases stop about one window
after lock so that the hold check still sees a window end. The sixteen count
cases alone take 442 s. Trimming every case to its last check and one
window after it saves under 10%, so the bench cannot meet 6 minutes by its
run lengths. At the present cost per point it needs 12 to 14 minutes.

To catch the logic_far_band fault you do not need the whole bench.
``--case NAME`` runs only the named cases and fails when any check fails. The
fault runs ``band2_count65``, which locks on band 3 under the flipped
comparison and prints ``lock on band 3, band 2 expected``, in 23 s of CPU.

Open-loop case stopped by its saved vector
------------------------------------------

ngspice runs no transient when no vector is saved, so the bench saves one
node. The first choice, vctrl, does not exist in the 0.4% offset case, whose
ring is an open-loop sine. ngspice printed "no data saved for Transient
analysis" and the case failed without a run (commit 7d66e68). The bench now
saves s0, which both forms of the deck have. The same case stepped its
1.245 GHz sine at the 50 ps cap, 16 points a cycle, and now takes 50 points a
cycle like the ring model.

Band steps through faster bands
-------------------------------

The first search moved the band code in one reference cycle, so a step such
as 3 to 4 or 4 to 2 set one bit and cleared another at the same edge. The
three bits reach the ring through level shifters and switch up to 1.25 ns
apart, and when bits 0 and 1 fall before bit 2 rises, a step from 3 to 4
passes through band 0 for about 0.5 ns. The band also reset to 0, so the
ring ran in its fastest band at vpark through the whole bias wait and after
any reset in lock.

Every band change is now make-before-break. The new trial drives the OR of
the old and new codes for one reference cycle, and the new code follows on
the next, so a step only adds capacitance and then only removes it. The band
resets to 4, the search's first trial. The logic bench checks, in every case,
that no band step sets one bit and clears another and that the band reads 4
at the end of the bias wait. The same bench on the previous logic fails both
checks (``band 4 to 2 in one step``, ``band 0 in the bias wait``).

This first repair still moved the band to 4 at once on the asynchronous
reset, so from bands 1 to 3 it set bit 2 and cleared bits 1:0 in the same
instant, and the bench left that step out of its check. The next section
closes that exception.

Reset through a faster band
---------------------------

The reset was left as the one band step that could set a bit and clear
another. It moved the band to 4 at once, so a reset in lock on band 3 (011)
could pass through band 0 (000) for about a nanosecond while the level
shifters switched. The reset now sets all three bits, band 7, which from any
band only adds capacitance, and the first reference edge after the reset
release clears bits 1:0. A reset in lock on band 3 goes 3, 7, 4. With the
reference stopped the band stays at 7 until the reference runs again, which
is slower than any band it came from. The bias-wait timer no longer restarts
on that clear, so the wait stays 150 cycles and the lock times of the other
cases are unchanged (``cold_mode1`` 3.941 µs, ``mode_in_lock`` 2.761 and
2.741 µs, ``reset_in_search`` 3.977 µs, loop model at tt, ``signoff sim``
of the logic bench on commits 83bcfa7 and d6e6f29).

Setting bit 2 at once and clearing bits 1:0 on the first reference edge in
reset was rejected in the design, before any run, for two reasons. Bits 1:0
would have no reset of their own, so they would be unknown from power-up
until the reference's first edge, and the Icarus reset test fails on any
unknown output. That first edge can also follow the fall of rst_n by any
time, less than the 1.25 ns between the shifters. Band 7 is the one reset
value that only sets bits from every band. The clear after the release comes more
than two reference periods after the fall, because the reset synchronizer
holds the sequencer for two edges after rst_n rises.

The logic bench now checks reset steps like any other band step, in every
case, and allows a band move during the bias wait only to 7 in reset or from
7 to 4 within three reference edges of the release. A new case,
``reset_in_lock_band3``, locks on band 3 at 115.534 MHz (band 3 counts 65
parked), resets the logic for 40 ns and locks again on band 3 4.300 µs after
the reset, in 27 s of CPU. With the sequencer of commit 83bcfa7 the same
case fails (loop model at tt) with ``band 3 to 4 in one step at 5.1450 us`` and ``band went 3
to 4 at the reset``. The Icarus reset test requires band 7 in reset, also in
a third reset held 200 ns with the reference stopped, and band 4 eight
cycles after each release. The previous logic fails four of those checks
(``band=100 in reset, 111 expected``). A yosys synthesis (read_slang, synth)
of the new logic infers no latch, and 12 of its 204 flops have an
asynchronous set.

The whole bench takes 273 s of CPU alone before (``signoff sim`` on commit
83bcfa7, 34 cases) and 298 s after (commit d6e6f29, 35 cases), with
``failures = 0`` in both. The new case accounts for the difference.

Mode read 1, 0, 1 after reset
-----------------------------

The mode pin's synchronizer reset to 0 and the pin's last value to 1. With
the pin held high, the first synchronized sample differed from the last
value, so the mode bit read 1, 0, 1 and div5 toggled for two reference cycles
during the bias wait. Both now reset to 1. The Icarus reset test runs with
the pin held high and held low, with clk_fb running and stopped, and requires
div5 to take the pin's value in one move at most after each reset release
and to hold it. The previous logic fails it with the pin high (div5 falls
at 68 ns and rises at 84 ns).

Search timing against the plan
------------------------------

The plan asks for a settle of 4 cycles before each window. The window opened
on a count that was sampled on a falling edge and read 1.5 cycles later, so
the ring had settled only 2.5 cycles when the window's first sample was
taken. A window now opens 6 cycles after the band's last change, which puts
its first sample 4.5 cycles after the change. The last trial also switched
the band to the bracket's faster end and then, at the choice, often back
again, two changes on the running ring just before the release. After the
last trial the band now stays until the choice. Band 7 was counted once more
when every trial was kept, although its own trial's count already decides
the choice, so that recount is gone. Band 0 is still counted in a fourth
step, since no trial counts it.

The search takes these numbers of reference cycles from the fall of fast to
the release. They come from the logic bench at tt on the model's parameters,
before on commit 422c924 and after on commit 81c0196.

=============================  ======  ==========
Search                         Before  After
=============================  ======  ==========
Three steps                    206     212 to 215
Ending on band 0, four steps   274     285
Ending on band 7               274     212
=============================  ======  ==========

A step takes 70 cycles, and 71 when its change clears a bit. The cold lock
of ``cold_mode1`` moved from 3.885 to 3.941 µs, and the mode changes of
``mode_in_lock`` from 2.697 and 2.685 µs to 2.761 and 2.741 µs (loop model at
tt, logic bench). The model's own lock_us and relock_us runs
(``cold_lock_us`` and ``relock_us`` of ``model/pll_model.py`` with
``model/params_tt.json``, both modes, before on commit 422c924 and after on
commit 49a11b0) moved from 3.885 to 3.941 µs and from 2.701 to 2.765 µs,
seven and eight reference cycles more.

Lock rule not shown by the offset case
--------------------------------------

The 0.4% offset case showed no lock, but a logic that asked for only 32
quiet cycles would have passed it too, because its 16 windows ended in a
long late-low stretch only by chance. The case now reads the longest run of
reference cycles with late low, as the logic samples it, and requires it to
stay under the 64 cycles of the lock rule. It reads 42 cycles. A second case
runs the ring 0.3% slow on a manual band and restarts the sequencer with a
relock write after each calibration failure, nine rounds 1093 cycles apart,
so its 144 window ends fall at every phase of the 333-cycle slip with no gap
over 3.7 cycles. Its longest stretch is 57 cycles and lock never shows.
Some window ends within 3.7 cycles of the end of every stretch, so a rule of
about 53 cycles or less would be tested there whenever that window counts 64. The quiet stretch
is asymmetric in the model (late rises 0.41 ns before the reference and 0.91
ns after it), which is why it is shorter than the 1.75 ns that the lock
window alone gives.

Released band read at the nominal period
----------------------------------------

The first run of the search cases on the parked stand-in reported
``band6_count65`` released on band 7. The bench read the band 1.5 nominal
reference periods (12 ns) after the release, while that case's reference
runs at 83.2 MHz, so the read fell just before the make-before-break step
from 7 to 6. The logic had chosen band 6. The bench now reads the band 1.5 of
the case's own periods after the release.

Bench held to its budget
------------------------

The bench cost 507 s of CPU alone (``signoff sim`` on commit 422c924, 30
cases), against 360 s, and the repairs add four cases. It now takes 269 s
(commit 81c0196, 34 cases, ``doc/signoff_time.rst``). Each case's cost
follows the ring cycles that it simulates with the fitted ring model, about
2 to 3 ms a ring cycle, while an open-loop sine costs about a tenth of that.
The sixteen count cases, the two end-band cases and the out-of-range case
took 318 s, and all of that time is a parked search or a loop that can never
lock. These cases now run on an open-loop stand-in, a sine whose frequency is
the fitted table's parked frequency for the band that the logic drives. A
search keeps the pump parked, so it reads nothing of the loop but those
frequencies, and the stand-in gives them exactly. The count cases now stop
just after the release and check the released band, the search length and
the band's count. ``band2_count65`` keeps the closed loop and its lock
check, because the logic_far_band fault runs it alone. The cases that lock
(cold start, mode changes, reset, reference stops, lasting loss) keep the
ring model.
