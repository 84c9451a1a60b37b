Corner crossings
================

The sign-off corners pair slow devices with heat and low supplies, and fast
devices with cold and high supplies. The specification's ranges also allow the
crossings below, at which every block's shortest bench is run once, outside CI,
by ``bench/crossings.py``. The passives (``res`` and ``cap``) and the bipolars
(``hbt``) follow the devices' own corner except in the last two rows, where
they are set against the transistors.

===============  ========  ====================  ===========  ======  ======
Crossing         Devices   Passives, bipolars    Temperature  vdda    vddl
===============  ========  ====================  ===========  ======  ======
``ss_cold``      ss        wcs                   -40 C        2.375   1.14
``ff_hot_low``   ff        bcs                   125 C        2.375   1.14
``ff_hot_high``  ff        bcs                   125 C        2.625   1.26
``ss_bcs_hot``   ss        bcs                   125 C        2.375   1.14
``ff_wcs_cold``  ff        wcs                   -40 C        2.625   1.26
===============  ========  ====================  ===========  ======  ======

Note that ``ss_cold`` is the ss corner at -40 C and ``ff_hot_high`` is the ff
corner at 125 C, which the ring rows of ``signoff/pirlane.toml`` already run
(``at = {temp = [-40, 125]}``). The other benches run only at each corner's own
temperature in CI, or by hand.

Running the crossings
---------------------

The script writes each deck with the kit's model lines of the crossing, the
leaf cells of ``ip/`` and the kit's standard cells that the bench uses, in the
same order as sign-off, and runs ngspice with one thread and seed 1 in a folder
of its own. A deck's own ``.lib``, ``.temp`` and supply lines are dropped, so
``bench/deadzone.spice`` runs unchanged. The ring bench is followed by
``bench/ring_post.py``. For each run the script prints whether it converged, the
bench's main figures and its wall time, and it keeps ``run.sp``, ``run.log``
and ``result.json`` in the run folder. You can run one bench at a few crossings
like this::

    build/venv/bin/python bench/crossings.py --work /tmp/crossings \
        --bench pump detector --crossing ff_hot_low ss_bcs_hot

Without ``--bench`` the seven short benches run, and without ``--crossing``
the five crossings. ``tt``, ``ss`` and ``ff`` are also accepted, which repeats
a bench at a sign-off corner for comparison. A run counts as converged when
ngspice exits normally and reports no aborted analysis, no failed transient
operating point and no step that became too small. An operating point that was
reached only by the transient op after gmin and source stepping is counted
and printed, but it does not fail the run.

Every figure below comes from the schematic with its estimated wire loads,
without mismatch. The wall times were taken on the shared machine with a load
average of 9 to 11 on 8 cores, with one ngspice thread a run. The seven short
benches take 12 to 22 minutes a crossing together, and the ring bench 25 to
34 minutes a crossing.

Results
-------

A result is "met" when the run converged and every figure with a limit below
holds. The limits are the specification's rows where a row exists and the
design targets of the block otherwise.

==========================  ====================================================
Bench                       Limits
==========================  ====================================================
``bias.spice``              vpark at 1 kohm or less, Vce 1.6 V or less
``ringbias.spice``          swing within 20 mV of 0.3 V from 0.7 to 1.7 V,
                            vbp loop 150 MHz or more
``divider.spice``           no band or start failure, ratios 4, 5, 8 and 10,
                            Vce 1.6 V or less
``buffer.spice``            pulse 250 ps or more at 1.75 GHz, duty 45 to 55 %,
                            Vce 1.6 V or less, lv devices 1.32 V or less
``deadzone.spice``          no dead zone (least 1 ps gain above zero)
``pump.spice``              static error within 60 ps, late never raised
``detector.spice``          late never raised in lock, 1.5 ns always flagged,
                            every step cleared, 1.0 ns flagged with ff devices
``ring.spice``              the ring rows of the specification (band_low,
                            band_high, band_overlap, no_runt, ring_hbt_vce,
                            lv_max, harmonic_start)
==========================  ====================================================

Each run is named by its folder (bench and crossing) in the script's work folder.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Block and bench
     - Crossing
     - Result
     - Figures (run, wall time)

   * - bias (``bias.spice``)
     - ``ss_cold``
     - met
     - vbg 1.203 V, cp unit 10.15 uA, vsw 0.300 V below vdda, vpark 429 ohm, Vce 0.79 V (``bias_ss_cold``, 0.1 min)
   * - bias (``bias.spice``)
     - ``ff_hot_low``
     - met
     - vbg 1.193 V, cp unit 11.69 uA, vsw 0.298 V below vdda, vpark 498 ohm, Vce 0.59 V (``bias_ff_hot_low``, 0.2 min)
   * - bias (``bias.spice``)
     - ``ff_hot_high``
     - met
     - vbg 1.197 V, cp unit 11.85 uA, vsw 0.299 V below vdda, vpark 423 ohm, Vce 0.59 V (``bias_ff_hot_high``, 0.3 min)
   * - bias (``bias.spice``)
     - ``ss_bcs_hot``
     - met
     - vbg 1.190 V, cp unit 11.54 uA, vsw 0.297 V below vdda, vpark 575 ohm, Vce 0.59 V (``bias_ss_bcs_hot``, 0.1 min)
   * - bias (``bias.spice``)
     - ``ff_wcs_cold``
     - met
     - vbg 1.207 V, cp unit 10.50 uA, vsw 0.301 V below vdda, vpark 312 ohm, Vce 0.79 V (``bias_ff_wcs_cold``, 0.2 min)
   * - ring_bias (``ringbias.spice``)
     - ``ss_cold``
     - met
     - swing 288 mV at 0.7 V and 302 mV at 1.7 V, tail Vce 0.45 V at 1.7 V, vbp loop 212 MHz (its AC operating point needed the transient op) (``ringbias_ss_cold``, 0.1 min)
   * - ring_bias (``ringbias.spice``)
     - ``ff_hot_low``
     - no operating point
     - no point of 0.7, 1.2 or 1.7 V converged (``ringbias_ff_hot_low``, 0.3 min)
   * - ring_bias (``ringbias.spice``)
     - ``ff_hot_high``
     - no operating point
     - no point of 0.7, 1.2 or 1.7 V converged (``ringbias_ff_hot_high``, 0.6 min)
   * - ring_bias (``ringbias.spice``)
     - ``ss_bcs_hot``
     - no operating point at 0.7 and 1.2 V, swing missed at 1.7 V
     - swing 339 mV at 1.7 V with the replica 55 mV off, vbp 0.163 V, tail Vce 0.65 V (``ringbias_ss_bcs_hot``, 0.2 min)
   * - ring_bias (``ringbias.spice``)
     - ``ff_wcs_cold``
     - no operating point
     - no point of 0.7, 1.2 or 1.7 V converged (``ringbias_ff_wcs_cold``, 0.2 min)
   * - div2, cml2cmos, div45 (``divider.spice``)
     - ``ss_cold``
     - met
     - div2 to 3.5 GHz, 0 band fails, 0 start fails, ratios 8, 10, Vce 1.44 V (``divider_ss_cold``, 1.8 min)
   * - div2, cml2cmos, div45 (``divider.spice``)
     - ``ff_hot_low``
     - met
     - div2 to 3.5 GHz, 0 band fails, 0 start fails, ratios 8, 10, Vce 1.12 V (``divider_ff_hot_low``, 2.8 min)
   * - div2, cml2cmos, div45 (``divider.spice``)
     - ``ff_hot_high``
     - met
     - div2 to 3.5 GHz, 0 band fails, 0 start fails, ratios 8, 10, Vce 1.13 V (``divider_ff_hot_high``, 3.7 min)
   * - div2, cml2cmos, div45 (``divider.spice``)
     - ``ss_bcs_hot``
     - met
     - div2 to 3.5 GHz, 0 band fails, 0 start fails, ratios 8, 10, Vce 1.12 V (``divider_ss_bcs_hot``, 1.7 min)
   * - div2, cml2cmos, div45 (``divider.spice``)
     - ``ff_wcs_cold``
     - met
     - div2 to 3.5 GHz, 0 band fails, 0 start fails, ratios 8, 10, Vce 1.46 V (``divider_ff_wcs_cold``, 2.9 min)
   * - phbuf, cml2cmos (``buffer.spice``)
     - ``ss_cold``
     - met
     - pulse 275 ps at 1.75 GHz, duty 51.8 %, cml2cmos 52.6 %, Vce 1.49 V, lv 1.22 V (``buffer_ss_cold``, 1.2 min)
   * - phbuf, cml2cmos (``buffer.spice``)
     - ``ff_hot_low``
     - met
     - pulse 278 ps at 1.75 GHz, duty 51.4 %, cml2cmos 52.0 %, Vce 1.22 V, lv 1.17 V (``buffer_ff_hot_low``, 1.6 min)
   * - phbuf, cml2cmos (``buffer.spice``)
     - ``ff_hot_high``
     - met
     - pulse 279 ps at 1.75 GHz, duty 51.2 %, cml2cmos 52.0 %, Vce 1.22 V, lv 1.29 V (``buffer_ff_hot_high``, 3.1 min)
   * - phbuf, cml2cmos (``buffer.spice``)
     - ``ss_bcs_hot``
     - met
     - pulse 277 ps at 1.75 GHz, duty 51.4 %, cml2cmos 50.4 %, Vce 1.21 V, lv 1.19 V (``buffer_ss_bcs_hot``, 1.2 min)
   * - phbuf, cml2cmos (``buffer.spice``)
     - ``ff_wcs_cold``
     - met
     - pulse 278 ps at 1.75 GHz, duty 51.4 %, cml2cmos 53.4 %, Vce 1.51 V, lv 1.30 V (``buffer_ff_wcs_cold``, 1.4 min)
   * - lvlshift, cp (``deadzone.spice``)
     - ``ss_cold``
     - met
     - least 1 ps gain 144 uA, 166 uA over 4 ps (``deadzone_ss_cold``, 3.2 min)
   * - lvlshift, cp (``deadzone.spice``)
     - ``ff_hot_low``
     - met
     - least 1 ps gain 272 uA, 285 uA over 4 ps (``deadzone_ff_hot_low``, 4.1 min)
   * - lvlshift, cp (``deadzone.spice``)
     - ``ff_hot_high``
     - met
     - least 1 ps gain 260 uA, 292 uA over 4 ps (``deadzone_ff_hot_high``, 4.8 min)
   * - lvlshift, cp (``deadzone.spice``)
     - ``ss_bcs_hot``
     - met
     - least 1 ps gain 211 uA, 224 uA over 4 ps (``deadzone_ss_bcs_hot``, 3.0 min)
   * - lvlshift, cp (``deadzone.spice``)
     - ``ff_wcs_cold``
     - met
     - least 1 ps gain 130 uA, 157 uA over 4 ps (``deadzone_ff_wcs_cold``, 3.6 min)
   * - pfd, lvlshift, cp (``pump.spice``)
     - ``ss_cold``
     - met
     - static error -8.4 ps, gain 165 uA, overlap 783 ps, late 0 (``pump_ss_cold``, 4.0 min)
   * - pfd, lvlshift, cp (``pump.spice``)
     - ``ff_hot_low``
     - met
     - static error +19.7 ps, gain 275 uA, overlap 634 ps, late 0 (``pump_ff_hot_low``, 5.9 min)
   * - pfd, lvlshift, cp (``pump.spice``)
     - ``ff_hot_high``
     - met
     - static error +18.8 ps, gain 275 uA, overlap 564 ps, late 0 (``pump_ff_hot_high``, 6.1 min)
   * - pfd, lvlshift, cp (``pump.spice``)
     - ``ss_bcs_hot``
     - met
     - static error +11.1 ps, gain 219 uA, overlap 851 ps, late 0 (``pump_ss_bcs_hot``, 3.3 min)
   * - pfd, lvlshift, cp (``pump.spice``)
     - ``ff_wcs_cold``
     - met
     - static error -2.7 ps, gain 159 uA, overlap 498 ps, late 0 (``pump_ff_wcs_cold``, 6.2 min)
   * - refbuf, pfd, lockchk (``detector.spice``)
     - ``ss_cold``
     - met
     - overlap 659 ps, linearity 13.8 ps, missed at 1.0 ns 0, at 1.5 ns 0, cleared 4 of 4 (``detector_ss_cold``, 2.3 min)
   * - refbuf, pfd, lockchk (``detector.spice``)
     - ``ff_hot_low``
     - met
     - overlap 448 ps, linearity 8.3 ps, missed at 1.0 ns 0, at 1.5 ns 0, cleared 4 of 4 (``detector_ff_hot_low``, 3.7 min)
   * - refbuf, pfd, lockchk (``detector.spice``)
     - ``ff_hot_high``
     - met
     - overlap 381 ps, linearity 6.3 ps, missed at 1.0 ns 0, at 1.5 ns 0, cleared 4 of 4 (``detector_ff_hot_high``, 3.1 min)
   * - refbuf, pfd, lockchk (``detector.spice``)
     - ``ss_bcs_hot``
     - met (1.0 ns is not flagged with ss devices)
     - overlap 679 ps, linearity 13.9 ps, missed at 1.0 ns 6, at 1.5 ns 0, cleared 4 of 4 (``detector_ss_bcs_hot``, 2.7 min)
   * - refbuf, pfd, lockchk (``detector.spice``)
     - ``ff_wcs_cold``
     - met
     - overlap 350 ps, linearity 6.5 ps, missed at 1.0 ns 0, at 1.5 ns 0, cleared 4 of 4 (``detector_ff_wcs_cold``, 4.2 min)
   * - ring, ring_bias, phbuf, div2 (``ring.spice``)
     - ``ff_hot_low``
     - misses no_runt and lv_max
     - bands 0.755 to 2.060 GHz, overlap 18.4 %, pulse 241 ps, Vce 1.331 V, lv 1.3202 V (from the waveforms), start ratio 1.001 (``ring_ff_hot_low``, 33.6 min)
   * - ring, ring_bias, phbuf, div2 (``ring.spice``)
     - ``ss_bcs_hot``
     - misses lv_max
     - bands 0.734 to 1.844 GHz, overlap 11.0 %, pulse 254 ps, Vce 1.312 V, lv 1.372 V, start ratio 1.002 (``ring_ss_bcs_hot``, 25.5 min)
   * - ring, ring_bias, phbuf, div2 (``ring.spice``)
     - ``ff_wcs_cold``
     - misses ring_hbt_vce, no_runt and lv_max
     - bands 0.566 to 1.996 GHz, overlap 25.2 %, pulse 249 ps, Vce 1.671 V, lv 1.539 V, start ratio 0.997 (``ring_ff_wcs_cold``, 28.6 min)

The detector bench misses 1.0 ns in six cycles at ``ss_bcs_hot`` and raises
``late`` in two of the four steps, as it does at the ss corner. Its window
(1.05 to 1.15 ns with slow devices) is sized so that 1.0 ns is flagged only
with typical and fast devices, so this is met. The detector bench holds MOS
devices only, so it gives the same figures at ``ss_bcs_hot`` as the detector
note gives at ss, and at ``ff_wcs_cold`` as at ff. Run by the script at tt
(``detector_tt``), it repeats the note's typical figures (-0.52 ps of skew,
482 ps of overlap, 9.1 ps of linearity error), which checks the script's model
and cell lines.

Failures and margins
--------------------

Ring bias bench without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/ringbias.spice`` finds no DC operating point at any of the three
control voltages at ``ff_hot_low``, ``ff_hot_high`` and ``ff_wcs_cold``, and
none at 0.7 and 1.2 V at ``ss_bcs_hot``, so its AC run has no bias point
either. gmin stepping, source stepping and the transient op all fail, with NaN
in the bias block's nodes or singular-matrix warnings on internal nodes of the
hv MOS and rppd models. The same deck also fails at 1.7 V at the ss corner and
at every point at the ff corner (``ringbias_ss``, ``ringbias_ff``), so the
fault lies in the bench's start, not in the crossings. None of the following converged at ``ff_hot_low`` in scratch
copies of the deck: ``rshunt=1e9``, no KLU, 200 gmin and source steps, and
``selft=0`` on the ring tail ``XQt``. With ``selft=0`` on every npn13G2, only
the 0.7 V point converged. The ring bench, which ramps its rails, covers
ring_bias at the crossings that it ran. The line to change is the bench's
``Vdd vdda 0 {vdd}``, which would need a start that converges (such as a
``.nodeset`` taken from a settled transient) before the AC run can be read.
No such start was tried.

Swing out of regulation with slow devices and fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_bcs_hot`` and 1.7 V the one point that converged gives a stage swing of
339 mV, with the replica 55 mV away from the swing reference, against 20 mV.
vbp sits at 0.163 V, so the swing amplifier has run out of range with the
load PMOS devices fully on (``ringbias_ss_bcs_hot``). The slow hv PMOS at
125 C cannot carry the larger tail current that the fast rppd resistors give.
The line that would change is the load pair of ``ip/ring_stage.spice``
(``XMp`` and ``XMn``, ``m=3`` to ``m=4``), with the replica load ``XMrl`` of
``ip/ring_bias.spice`` in proportion. A scratch copy of the bench with these
three changes gives 305.7 mV at 1.7 V (19.9 mV off) with vbp at 0.351 V, and
its 1.2 V point converges too (290.9 mV). The extra gate load brings the vbp
loop to 84 MHz at this crossing, against 150 MHz and the 101 MHz that the ss
corner gives with the present cells (``ringbias_ss``), so the change is not
made here. The scratch runs are of the schematic with its estimated wire loads.

Static phase error at fast devices and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch the pump bench reads +19.7 ps at ``ff_hot_low`` and +18.8 ps
at ``ff_hot_high`` (the worst of the three window points). The same script at
the sign-off corners gives -3.6 ps at tt, +11.5 ps at ss and -4.2 ps at ff
(``pump_tt``, ``pump_ss``, ``pump_ff``), so heat moves the error up and cold
moves it down with either device corner. The mismatch row is drawn at tt only.
If the spread of the pump note (sigma 15.0 ps over ten draws at tt) held at
fast devices and 125 C, the upper end would come near +65 ps, over the 60 ps
limit. This is an estimate from the nominal run and the typical spread, not a
mismatch run at the crossing.

Ring at fast devices, 125 C and the low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench at ``ff_hot_low`` misses two rows, both of which stand in
``signoff/pending`` for the sign-off corners as well (``ring_ff_hot_low``).
The shortest pulse in the band walk is 240.8 ps against 250 ps, at ph3 to ph6,
1.7 ns after the walk steps from code 3 to code 0 at 1.2 V. As in ``no_runt``,
the fixed walk visits band 0, which a band search at this crossing would not
choose. ``div45`` puts 1.3202 V across ``xm1nb`` (1.3181 V across ``xm4pk``)
against 1.32 V, although vddl is only 1.14 V here. The post script prints
1.320, which reads as met, so the figure above was read again from the run's
waveforms. This is the clock feedthrough of the TSPC stack described in the
divider note (1.37 to 1.54 V at the sign-off corners, ``lv_max`` in
``signoff/pending``). The bands cover 0.755 to 2.060 GHz with
18.4 % overlap, the highest Vce is 1.331 V (``phbuf`` input), and the harmonic
start ends at the fundamental (ratio 1.0007).

Ring at slow devices with fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_bcs_hot`` the ring bench meets every ring row but ``lv_max``
(``ring_ss_bcs_hot``). ``div45`` puts 1.372 V across ``xm4pk`` against
1.32 V, the same TSPC feedthrough as above. The bands cover 0.734 to
1.844 GHz with 11.0 % overlap, the shortest pulse is 254.5 ps, the highest Vce
is 1.312 V and the harmonic start ends at the fundamental (ratio 1.0021).
Bands 0 and 1 tune by only 24.0 and 22.8 % across the control window, against
the 25 % that the band plan assumes, which fits the swing loop running out of
range at the top of the window (see the ring bias section). The overlap row
still holds, with bands 2 to 7 tuning by 26 to 31 %.

Ring at fast devices with slow passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ff_wcs_cold`` the ring bench misses three rows (``ring_ff_wcs_cold``).
The phbuf input transistor ``xq1`` reaches 1.671 V from collector to emitter
(``xck.xp9``, 1.670 V on ``xck.xp1.xq2``) against 1.6 V, 44.7 ns after the
wait, in band 3 at 0.7 V, and it stays above 1.6 V for 0.13 ns in all of the
run. This is the case of ``ring_hbt_vce`` in ``signoff/pending`` (1.610 V at ss
and -40 C), made worse by the high supply of the fast corner together with the
cold. The line that would change is the phbuf collector load or its base bias
in ``ip/phbuf.spice``, which was not traced further here. ``div45`` puts
1.539 V across ``xm4pk``, as at the ff corner (1.535 V). The shortest pulse is
248.9 ps at ph15, 1.3 ns after the walk steps from code 3 to code 0 at 1.2 V,
as at ``ff_hot_low``. The bands cover 0.566 to 1.996 GHz with 25.2 % overlap
and tune by 44 to 52 %, and the harmonic start ends at the fundamental (ratio
0.9968).

Runs not made
~~~~~~~~~~~~~

The ring bench takes 25 to 34 minutes a crossing on one core, so it was run
at the three crossings that sign-off never reaches (``ff_hot_low``,
``ss_bcs_hot`` and ``ff_wcs_cold``). It was not run by the script at
``ss_cold`` and ``ff_hot_high``, which are the ss corner at -40 C and the ff
corner at 125 C of the ring rows in ``signoff/pirlane.toml``. Their figures
stand in ``signoff/pending``: 1.610 V collector to emitter on the phbuf input
(``ring_hbt_vce``) and a 240.7 ps pulse at ss and -40 C, and a 234.3 ps pulse
at ff and 125 C.
The ring bias bench has no figure at four of the five crossings (see above). No
bench was run with mismatch at a crossing.
