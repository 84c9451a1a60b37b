Design review
=============

The plan was reviewed before any design work by reading and hand calculation.
The first blocks were then read and run at tt, ss and ff, and a second reading
of the plan added five cases. Each finding is listed here with its failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. A test that is not built yet is named and marked as such, and its
row or part stands in ``signoff/pending``.

Severity is one of three grades. *Serious* means that a row of the
specification would be missed or the loop would not lock. *Minor* means a
missed margin, a missing check or a measurement that could pass a bad design.
*Held* means that the case was checked and is already handled.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Serious
     - The ring goes as 1/(R C) in rppd and cap_cmim, so a band plan set at
       typical without wire loads misses 0.95 to 1.3 GHz at the slow hot and
       fast cold corners.
     - Band targets set at the corners on the schematic with at least 50 fF of
       wire on each ring output. Band 7 carries about twice the node
       capacitance of band 0, and every band tunes at least 25 % across the
       control window.
     - Rows band_low, band_high and band_overlap (ring bench, -40 and 125 C at
       every corner). band_low is still open at ff and -40 C (0.995 GHz), and
       the bands reach 3.6 GHz, so the plan's 2 to 1 capacitance ratio is not
       met yet (2.7 to 1).
   * - S2
     - Serious
     - The band search can leave the lock point outside the control window,
       and three binary steps never count band 0.
     - Every step's count is kept, the bracketing band nearer 64 is chosen, an
       end band is counted once more.
     - Logic bench cases one count either side of each band and at bands 0
       and 7 (row logic_bench).
   * - S3
     - Serious
     - The lock detector accepts a slipping loop, since 64 plus or minus one
       count holds at a 0.4 % offset.
     - Windows close on the falling reference edge, exactly 64 counts to
       assert and hold, lockchk raises late, and a timeout leads to one more
       search and then calibration failure.
     - Row late_in_lock (loop bench) and the logic bench's 0.4 % case, which
       never shows lock. The logic requires late low over the whole 64-cycle
       window, not the last 32 cycles, because a loop 0.4 % off drifts only
       1.0 ns in 32 cycles.
   * - S4
     - Serious
     - A lost reference freezes lock high while vctrl runs to its limit.
     - A watchdog in the clk_fb domain parks the pump and clears lock.
     - Logic bench case with the reference stopped and restarted (row
       logic_bench).
   * - S5
     - Serious
     - The ring's jitter share did not follow from its own phase-noise
       target.
     - Ring at -95 dBc/Hz at 1 MHz at ss and 125 C, budget re-split to 3.0 ps.
     - Row random_jitter with each source printed (model bench, which runs
       ``model/noise.py``; pending at 6.16 ps at tt, and 2.71 ps in a hand
       run with a reworked ring_bias that is not in the cell yet).
   * - S6
     - Serious
     - vsw and the tail reference reach the ring 12 to 21 times more steeply
       than vctrl, unfiltered, and vpark shares their string.
     - Both are filtered to 200 kHz inside ring_bias, with a bypass while
       ``fast`` is high. vpark has its own follower in the bias block.
     - ring_bias schematic and the ring bias bench; the noise budget line is
       not built yet.
   * - S7
     - Serious
     - Tuning passes through the vbp loop, whose pole can take the phase
       margin.
     - The vbp amplifier is budgeted at 150 MHz or more and will be fitted
       into the model.
     - vbp step in the ring bias bench, 101 MHz at ss and 125 C, still short
       of 150 MHz (pending); the model bench fits the pole (183 MHz at tt)
       into row phase_margin.
   * - S8
     - Serious
     - The spacing budget ignored the kit's per-instance npn13G2 mismatch.
     - The first fix (four instances a side) doubled the spread of the
       junction capacitance and was replaced by B1.
     - Row spacing_mismatch.
   * - S9
     - Serious
     - An npn13G2 with its collector on vdda and its emitter low can exceed
       its 1.6 V rating.
     - Every npn13G2 held to 1.6 V at every corner and in start-up.
     - Row hbt_vce (loop bench) and the vce_max_v figure of the ring bench,
       which runs ff at 125 C and 2.625 V.
   * - M1
     - Minor
     - A fixed detector overlap at every corner cannot be built from kit
       cells.
     - A minimum overlap is set at ff and -40 C, and about 2.5 times that is
       carried at ss in the budgets.
     - Detector bench; row static_pe at every corner.
   * - M2
     - Minor
     - One shifter crossing cannot serve both steering pairs, so a source
       node floats at the low end of the window.
     - Make-before-break levels for each pair.
     - Pump bench at both ends and the middle of the window.
   * - M3
     - Minor
     - Eight high-gain stages can also oscillate near three times the
       fundamental.
     - The ring bench starts from a third-harmonic pattern.
     - Row harmonic_start (ring bench).
   * - M4
     - Minor
     - No bench ramps the supplies, so the bias wait is a guess.
     - A start-up bench of bias, ring_bias and ring from a supply ramp.
     - Start-up bench (``make startup``), whose bias wait the model bench's
       cold lock includes.
   * - M5
     - Minor
     - Kvco given in MHz/V puts the bandwidth outside its window in one mode.
     - Kvco is stated as relative tuning, so Kvco/N is the same in both
       modes.
     - Rows ugb_low and ugb_high (model bench at tt, ss and ff).
   * - M6
     - Minor
     - A whole CI run has no time margin.
     - The loop bench settles within 15 minutes a corner.
     - CI wall time in the README.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Held
     - At ss the detector's reset overlap is about 1.25 ns, so a lock checker
       that timed the overlap would raise late in perfect lock.
     - lockchk samples up XOR dn, so the overlap never raises late.
     - Row late_in_lock (loop bench) at every corner; detector bench.
   * - R2
     - Serious
     - 200 kHz bias filters cannot settle in a 1.0 us bias wait, so the band
       search would measure a drifting ring.
     - ring_bias bypasses its filter resistors while ``fast`` is high (B3).
     - Start-up bench (``model/startup.py``): the bias settles 0.49 to
       0.83 us after the supply ramp at tt, ss, ff and slow at -40 C, inside
       the logic's 1.2 us wait, which the model's cold lock checks.
   * - R3
     - Serious
     - The jitter estimate left out the V-to-I, replica and vbp amplifier,
       whose noise reaches vbn and vbp unfiltered.
     - Their own line in the jitter budget, from .noise of ring_bias.
     - ``model/noise.py`` prints the bias line on its own (5.71 ps at tt;
       npn followers and a filtered fixed part bring it to 2.18 ps in a
       hand run, but that cell is kept out of the clock, doc/failures/bias.rst).
   * - R4
     - Serious
     - A band chosen at one temperature extreme can run out of tuning at the
       other, and a lasting loss of lock only set a sticky bit.
     - Each band tunes over the search error plus the drift, and a loss
       lasting 8 windows reruns the search.
     - Ring bench band tuning at -40 and 125 C; the logic bench's lasting
       loss case reruns the search. The model's band_hold check runs with
       ``make band-hold`` (1 at tt), not in CI.
   * - R5
     - Serious
     - The corners never run 2.625 V at 125 C, where an HBT's collector to
       emitter voltage is highest.
     - The ring bench runs every process corner at both temperatures, so ff
       runs at 2.625 V and 125 C.
     - Figure vce_max_v of the ring bench.

Review of the first blocks
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - Serious
     - The delay sigma between phbuf copies was 3.3 to 3.7 ps, which gives 16
       to 18 ps on the spacing row with mismatch.
     - One npn13G2 a side in the ring pair and in each phbuf stage, and the
       inverters split into separate instances. The buffer sigma came down to
       1.5 ps against a 1.0 ps budget. Switching mismatch off block by block
       showed that the buffers carry almost all of the row and that their lv
       inverters now dominate. Resistor averaging of the CML outputs made the
       spread worse, and a 1.5 kohm ring between neighbouring phase outputs
       cut it by about 17 % in a scratch deck but is not in the clock yet, so
       the row is still open.
     - Row spacing_mismatch (pending, about 15 ps).
   * - B2
     - Serious
     - div45 held 1.54 V across lv devices at ff and -40 C.
     - A static divider of transmission-gate flops with one count gate
       (the fourth attempt in doc/failures/divider.rst) reads 1.304 V at ff
       and -40 C in the ring bench, but delays the loop's first counts, so
       the TSPC cell stays until the loop bench sets the divider's start.
     - Row lv_max of the ring bench.
   * - B3
     - Serious
     - vsw and the swing filter settle 0.9 to 2.3 us after the supply ramp.
     - ring_bias bypasses its filter resistors while ``fast`` is high.
     - Start-up bench (``model/startup.py``) at tt, ss, ff and slow at
       -40 C: 0.49 to 0.83 us.
   * - B4
     - Serious
     - A bias-line unit carries 10 to 12.6 % more at vdda, which moves the
       pump's match across the window.
     - The pump sources were already cascoded. Up and dn match within 0.4 %
       across 0.7 to 1.7 V at every corner (cpdev bench). Wider up-gate
       inverters moved the static error's mean and widened the mismatch
       row's margin from 1.2 to 3.6 ps (-56.4 to +33.3 ps at tt, 10
       samples).
     - Rows static_pe and static_pe_mismatch at both ends and the middle of
       the window (pump bench).
   * - B5
     - Minor
     - The lock error skipped unpaired reference edges.
     - One phase error per reference edge, and an unpaired, doubled, late or
       half-rate feedback edge fails.
     - Unit tests of the phase error.
   * - B6
     - Minor
     - The spacing error took T/16 from the nominal period.
     - T/16 from the measured period.
     - Unit test with a perfect ring 0.5, 1.0 and 1.9 % slow.
   * - M7
     - Minor
     - No dead-zone sweep through lvlshift and cp.
     - A sweep of -20 to +20 ps in 1 ps steps shows the net charge linear
       through zero at ff and -40 C and at ss and 125 C, so the pfd keeps no
       delay cell in its reset path.
     - Dead-zone deck in bench/ (a make-free run outside CI).
   * - M8
     - Minor
     - The detector bench lacks 1.0 ns at ff, late clearing and a mismatch
       run.
     - The detector bench now applies 1.0 and 1.5 ns steps and checks that
       late is raised and clears in the next cycle at tt, ss and ff. Its
       mismatch is covered through the pump bench's 10-sample row.
     - Detector bench (by hand, not in CI yet); row static_pe_mismatch.
   * - M9
     - Minor
     - Buffer delays read before the inverter self-bias settled.
     - A 50 kohm self-bias, and the spacing bench reads from 22 ns with a
       drift figure.
     - Spacing and buffer benches.
   * - M10
     - Minor
     - Tests that cannot fail.
     - Replaced by cases with known answers, including -78.98 dBc at 2 % and
       440.4 ps.
     - The tests.
   * - M11
     - Minor
     - No wire loads inside phbuf and cml2cmos, and a .ic in div45.
     - Wire loads added. The .ic in div45 is still in the leaf cell.
     - Buffer bench; div45 not repaired yet.
   * - M12
     - Minor
     - Two ways of running a bench.
     - Benches run through ``signoff sim`` and ``signoff run``. The kit runner
       keeps what the device sweeps and ``make lock`` need.
     - The benches' declarations in the sign-off configuration.

Review of the closed loop
-------------------------

The closed loop at tt, the logic, the model, the noise estimate and the corners
were read and run beside a clean-clone CI run of commit 32c2cb5. Every case
below is still open unless its Fix column says otherwise. Each row's Covered
by column is read in the clean-clone CI run of commit 0e1c488 (green, 44.1
minutes), which made the figures below unless another run is named. C1, C3, C4, C7, C11,
C14, C15 and C16 are bench and sign-off repairs. The rest are circuit and logic
repairs that come with the next change of those blocks, marked "circuit
repair" below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Serious
     - CI takes 89 to 94 minutes, and the next submission passed the
       two-hour limit on every try.
     - Every bench saves only what it reads, runs its simulations one after
       another and starts each deck once; frequency reads run on the
       oscillator parent with the buffers' front ends alone. The spacing and
       logic benches fit their budgets; the ring (530 to 554 s at ff and
       -40 C), loop (771 to 890 s), model (793 s at tt to 1051 s at ff) and
       pump (127 s at ff) benches still miss theirs (``doc/signoff_time.rst``).
       CI takes 44.1 minutes (rows 29.1, faults 13.6).
     - CI wall time and each bench's longest run in the README.
   * - C2
     - Serious
     - Random jitter 6.1 ps at tt against 4 ps, mostly from ring_bias.
     - Open. The third rework (npn followers, degenerated mirror, filtered
       fixed part) reaches 3.30 ps at tt in the noise estimate and a 165 MHz
       vbp loop at ss and 125 C, but leaves its fixed-part filter unsettled
       after the spacing bench's 2 ns bias wait, so it is recorded in
       ``doc/failures/bias.rst`` (commit e82999f) and not in the clock.
     - Row random_jitter.
   * - C3
     - Serious
     - Lock at ff missed while ring_bias's filter nodes settle.
     - The loop bench starts the closed loop with ring_bias's filter nodes at
       their inputs and the detector's reset held, and locks at ff (9.4 ps).
       The chip-side kick of the bypass switches is a circuit repair.
     - Row lock at ff; the start-up bench.
   * - C4
     - Serious
     - Spacing samples with mismatch lose their operating point.
     - Every clock node starts from the nominal operating point at tt (the
       bias block, the band capacitors and ring_bias's filter nodes find
       their own), Newton gets 500 iterations there, and the search, trim
       and record run as one transient. All ten samples read, none needing
       gmin stepping (signoff sim at tt with ten samples, commit 07bf90e).
     - Row spacing_mismatch with every sample read.
   * - C5
     - Serious
     - The band walk makes codes that the logic never makes, and misses
       make-before-break hazards.
     - Band changes drive the OR of the old and new codes for one reference
       cycle. A reset sets band 7, which only adds capacitance from any band,
       and the first reference edge after the release clears it to band 4,
       the search's first trial, so the bias wait still runs on band 4. The
       ring bench's walk replays the search at its corner from the lock band
       of each mode, with those steps, on the band table the same run has
       measured.
     - Row no_runt; logic bench check.
   * - C6
     - Serious
     - phbuf delay sigma 1.45 ps against 1.0 ps.
     - Made in part. 500 ohm rppd links join neighbouring buffers at the
       second inverter's output (new ports avl and avr, a closed ring of
       sixteen). At the first inverter's input, as planned, the links made
       the spread worse (2.50 against 2.36 ps), because each self-biased
       input trip point then turns into delay on the slow edge
       (``doc/failures/buffer.rst``). The buffer reads 1.61 ps (1.27 ps in a
       hand run at commit 614f8c5), its output inverter about 1 ps of that;
       spacing_mismatch is met at 6.32 ps.
     - Buffer sigma over ten seeds; row spacing_mismatch.
   * - C7
     - Minor
     - The pump-gain span, the lock checker's window and the park resistance
       are fixed figures in the model, and model/params_tt.json comes from a
       hand run.
     - The model bench fits the pump-gain span, the lock checker's window and
       the park resistance at its corner, and prints at tt the largest
       difference from the committed ``model/params_tt.json``, which
       ``make params`` regenerates.
     - Row params_match.
   * - C8
     - Minor
     - Mode synchroniser and the pin's last value reset to different values.
     - Both reset to 1. The Icarus reset test holds the pin high and low and
       fails on the previous logic with the pin high.
     - Icarus reset test with the pin high and low.
   * - C9
     - Serious
     - Static phase error with mismatch near its limit, from unequal up and
       dn paths.
     - Open. One attempt, a latch-free pump shifter with both paths alike
       and a re-sized filter, left the static error with mismatch at -54.9
       to +54.3 ps, less margin than before; it is kept in commit 6ea43f4
       of main's history (``doc/failures/pump.rst``).
     - Row static_pe_mismatch.
   * - C10
     - Minor
     - The pump's source nodes jump 124 to 279 mV an edge, and its gain is
       1.6 to 1.9 times Icp.
     - Open. The same attempt brought the gain to 1.15 to 1.29 times Icp,
       but the source nodes still stepped by 68 to 281 mV, because the
       switch pairs conduct too much or too little while their gates cross.
     - Pump bench.
   * - C11
     - Minor
     - The dead-zone sweep predates the present sizes and runs at 1.2 V only.
     - Rerun at ff -40, ss 125 and ss -40 C at 0.7, 1.2 and 1.7 V
       (``doc/failures/pump.rst``): no dead zone, least gain 109 uA. The
       pump bench prints pump_gain_min_ua.
     - Recorded run; the pump bench's least gain within 20 ps.
   * - C12
     - Minor
     - The 0.4 % offset case would pass a 32-cycle late rule.
     - The case checks its longest late-low stretch against the lock rule,
       and a 0.3 % case runs a sweep over every phase of the window's end.
     - Logic bench.
   * - C13
     - Minor
     - Search timing differs from the plan, and three cases are missing.
     - The settle counts four cycles from the sampled count, the last trial
       changes the band only when the search ends on band 0, band 7 is not
       counted again, and the bench runs a 0 to 1 mode change in a search, a
       reference below band 7's range and a reference stop in a search.
     - Logic bench.
   * - C14
     - Minor
     - The filter fault changes seven capacitors and reruns the model bench
       at three corners.
     - One slip, R1's length in nanometres, declared as ``lpf_r1_nano`` and
       caught on row params_match at tt, so the model bench reruns once.
     - Faults in CI.
   * - C15
     - Minor
     - Stale constants in the noise plot, the loop model, the loop bench's
       unity gain and the agreement's anchor.
     - ``make noise`` and ``model/loop.py`` take the fitted parameter file;
       the loop bench prints its unity gain from the measured pump gain and
       anchors the agreement at the open-ring preset with the vctrl offset
       printed.
     - Plots and figures from one run.
   * - C16
     - Minor
     - The README and the pending list name a branch.
     - Every file names the commit of main's history that keeps an attempt,
       never a branch.
     - Reading the docs.

Every script that takes a corner also refuses an unknown corner, a missing kit
or a missing ngspice in one line and exits non-zero, and ``make`` refuses an
unknown ``CORNER``. ``tests/test_setup.py`` runs the made-up corner nokit.

Review of the budget landing
----------------------------

The landing after the closed-loop review kept CI at 72 minutes by giving the
ring, spacing, loop and model benches minutes keys shorter than their runs.
Every bench was then timed at its slowest corner alone, and the cases below
came from that reading. ``doc/signoff_time.rst`` has each bench's CPU before
and after its cuts, with every printed figure, and the README names the
clean-clone CI run that reads every row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - Serious
     - Fifteen rows met before stood pending because minutes keys stopped
       their runs, so CI read only the pump and logic rows.
     - Every pending row whose reason was a stopped run is gone, and each
       minutes key is a fuse at about twice a loaded run, at most four times
       the budget.
     - The clean-clone CI run in the README.
   * - D2
     - Serious
     - phbuf's 768 lv instances were 54 % of the clock's CPU.
     - phbuf split into phcml and phcmos, with two lv instances a device and
       the first two inverters at twice the minimum length (192 in the
       clock); one netlist for every run.
     - Row buffer_sigma (ten seeds at tt); the ring bench before and after
       (``doc/signoff_time.rst``).
   * - D3
     - Minor
     - The ring deck saved 6823 vectors and read 305.
     - It saves the 305 (peak memory 3.0 GB to 0.24 GB).
     - Ring bench run at ff and -40 C.
   * - D4
     - Serious
     - Start-ups were repeated in the ring, loop, model and spacing benches.
     - The harmonic start has its own bench; the loop bench starts once and
       reuses that state; the model's band table is one run; the spacing
       trim reuses the search's reading.
     - Bench CPU in ``doc/signoff_time.rst``.
   * - D5
     - Minor
     - Windows were longer than what is read.
     - The spacing search reads 12 ns and its record runs at 10 ps from 20 to
       36 ns, confirmed at ss and ff. The ring's table has one control step
       and reads at most four periods from 3 ns after each step; the harmonic
       start stops 11 ns after its kick; the model's band reads hold four
       periods of the corner's slowest band.
     - Spacing runs at tt, ss and ff.
   * - D6
     - Minor
     - The pump's step sat at its 10 ps cap.
     - A 20 ps cap and a stop at 38.1 ns; static_pe within 0.24 ps.
     - Pump bench at tt, ss and ff.
   * - D7
     - Minor
     - The model and logic benches ran several ngspice processes at once.
     - Both run one simulation at a time.
     - Load of the CI run.
   * - D8
     - Serious
     - The loop at ff never settled.
     - As C3: the filter nodes start at their inputs; the loop locks at ff.
     - Row lock at ff.
   * - D9
     - Minor
     - gmin retries overwrote the failed run's log.
     - The loop bench keeps each failed run as ``NAME.gminG.log``, and the
       model fit, bias wait and noise estimate keep a failed run's deck and
       log beside the retry.
     - Loop bench logs.
   * - D10
     - Minor
     - Pending rows named issues, and the README called the stopped runs the
       fix.
     - No project file names an issue; the README records the run that reads
       every row.
     - Reading the docs.
   * - D11
     - Serious
     - The longest benches started last.
     - The locked rows start the model, loop and logic benches first.
     - CI wall time with each bench's longest run, in the README.
   * - D12
     - Serious
     - A fuse at twice the time alone stops normal runs under load.
     - Every minutes key is set from the loaded run, at most four times the
       budget.
     - No run stopped in the CI run.
   * - D13
     - Serious
     - A 10 ns spacing search read voided the ss runs.
     - Search reads last 12 ns, four periods of band 4 at ss after 6 ns.
     - Spacing at ss.
   * - D14
     - Serious
     - A model-row fault planted only at a release was never planted.
     - The filter fault runs in CI on row params_match, at tt only.
     - Faults in CI.
   * - D15
     - Minor
     - 256 instances fit neither the eight-instance rule nor two a device.
     - Two instances a device in every stage.
     - Row buffer_sigma.

Review of the top level and the detector
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - Serious
     - ``pll`` kept the logic's two clocks internal, so the logic could not
       be connected.
     - Ports clk_ref and clk_fb, each through its own inverter pair.
     - The loop bench reads its phase errors at those ports.
   * - E2
     - Serious
     - The pump bench drove fb from a refbuf with ideal bias, which hid a
       static error with mismatch of -80 ps.
     - Larger cp current mirrors and two flip-flops a side in pfd.
     - Row static_pe_mismatch.
   * - E3
     - Minor
     - The README gave the closed-loop figures at tt with no band named, and
       they come from the preset band 3, not from band 2, which the search
       picks.
     - The results table names each corner's preset band and voltage.
     - Reading the docs.
