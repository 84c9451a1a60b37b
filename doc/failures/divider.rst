Divider design failures
=======================

Each section gives a failure met while div2, div2load and div45 were designed,
its cause and the fix now in ``ip/`` or ``bench/divider.spice``. The attempts
on the lv limit (row lv_max, 1.32 V across any two terminals of an sg13_lv
device) are numbered. Unless a section says otherwise, its figures come from the
schematic with estimated wire loads.

Divider chain over its power share
----------------------------------

The first div2 ran each latch at 0.4 mA, and div2 with seven div2load took
4.5 mW at tt against about 4 mW in the budget. It still divided at 3.5 GHz at
ss and 125 C, so the tails were cut to 0.3 mA (30 units) and the loads raised
to 4.2 squares to keep 0.34 V of swing. The chain now takes 4.0 mW at tt, and
div2 still divides at 3.5 GHz at every corner.

Glitch on the TSPC outputs
--------------------------

At each rising clock edge the third stage of a flop pulled its output low
before the second stage had discharged its precharged node. Outputs that
should stay high dipped to 0.49 V at ff and -40 C. No count was lost, because
the next first stage holds while the clock is high, but the dip reached the
modulus gate and cost power. The second-stage pull-down is now 2u over 1u and
the third-stage pull-down 0.3u over 0.3u, and the dip stops at 0.94 V at ff
and 0.86 V at ss.

Operating point lost at cold corners
------------------------------------

With the clock high, the first and second stages of every TSPC flop float, and
the three flops form a loop through these nodes. At ss and -40 C (and at ff
once the stages were resized) gmin and source stepping failed and the
transient never started. A ``.nodeset`` in the cell helped at ff but not at ss
and -40 C, so the TSPC cell carried a ``.ic`` on its three flop outputs, which
every deck that included it inherited. The static cell of lv attempt 4 has no
floating node and needs no start state. The divider bench sets its own start
states with a ``.ic`` on the slave node of each flop (``sa``, ``sb`` and
``sc``), which holds the complement of the flop output.

lv attempt 1: TSPC stacks resized and loaded
--------------------------------------------

Floating stack nodes of the TSPC flops are kicked by fast clock and data
edges, up to 0.25 V above vddl and 0.27 V below ground. At ff and -40 C (vddl 1.26 V) this puts up to 1.53 V across two
terminals of an lv device on the first clock edge after the preset, and
1.50 V in steady operation. The spikes last about 20 ps. Resizing and
reordering the stacks only moved the peak between 1.50 and 1.56 V. A 3 fF
capacitor on each of 20 nodes brought it to 1.44 V but cut the ss maximum
clock from 3 to 2 GHz. For comparison, the kit's ``sg13g2_dfrbp_1`` driven by
the same ``sg13g2_inv_4`` clock at ff and -40 C reaches 1.50 V across its own
clocked stacks. This attempt missed, and the ring bench read 1.535 V at ff and
-40 C with this cell.

Chain run stopped at ss
-----------------------

The whole-chain part of the bench (div2, cml2cmos and div45) stopped at ss and
125 C with "timestep too small" at 0.47 ns, on the div2 clock follower at the
first falling clock edge, when the step was capped at 1/50 of the ring
period. The same circuit ran at every other corner, and at ss it runs with the
cap at 1/100 of the period, as the div2 sweep already used. Note that ngspice
also reports NaN in the npn13G2 thermal node once per run, during the first
Newton steps of the operating point, which gmin stepping then completes.

Bench figures read as complex values
------------------------------------

In the ngspice control language ``vecmax(a, b)`` does not take the larger of
two values. The comma makes a complex number, so the first Vce and ratio
figures were wrong. The bench now takes the larger of two vectors point by
point, with ``a + (b - a)*(b gt a)``.

lv attempt 2: static transmission-gate divider
----------------------------------------------

div45 was rebuilt as a static divider of three transmission-gate flops with
no stacked devices, so that no storage node floats (repair B2). It removed the
floating-node overvoltage of the TSPC cell (1.47 to 1.55 V), but it still read
1.3212 V across an lv device at ff and -40 C in one start-state case of the
divider bench, against 1.32 V, and it divided correctly only up to a 1.0 GHz
clock at ss. With it, the loop bench's open-ring preset at tt stopped with
"timestep too small" on the divider's clock node. The TSPC cell therefore stayed
in ``ip/div45.spice``, with its .ic, until the static divider got a faster
count gate (attempt 4). Figures are from the divider bench on
the schematic with estimated wire loads (ff and tt at -40 C; ss at 125 and
-40 C). This first static cell is not in main's history; attempt 4, which
replaced it, is in commit dde058a.

Node and device behind the TSPC overvoltage
-------------------------------------------

No lv device of div45 sees vdda. The 1.54 V comes from the pull-up stack
node ``u2`` of the second flop's first stage, between XM4pa (gate ``a``, at
vddl) and XM4pk (gate ``ck``). In a chain deck at ff and -40 C (div2,
cml2cmos and div45 behind a 3 GHz ring stand-in), the clock rises and turns
XM4pk off, then ``a`` rises and turns XM4pa off. ``u2`` is left floating at
vddl, and the channel charge and overlap of XM4pa lift it from 1.27 to 1.540 V
while XM4na pulls ``x2`` to ground. XM4pk then holds 1.539 V for the rest of
the clock-high phase (1.535 V in the ring bench). The same mechanism acts on
every dynamic node of the cell: ``u3`` reached 1.51 V, the flop outputs
``a`` 1.45 V while it floats in the clock-low phase, and the
precharged nodes ``y1`` to ``y3`` fell to -0.24 V. A keeper or precharge on
one node class leaves the others, so the next attempts remove the dynamic
nodes altogether.

lv attempt 3: static divider on filtered local rails
----------------------------------------------------

With every node static, what is left is the overshoot of driven nodes, 30 to
50 mV beyond either rail at ff and -40 C. The core of the attempt 2 divider
was put on local rails, one rppd square from vddl and one from ground with
0.6 pF of cap_cmim between them, so that its nodes sit 25 to 60 mV inside the
supply. The local rails bounced by ±40 mV with every clock edge, and because
only the resistors tie their common mode, ``vcore`` rose to 1.284 V and the
local ground fell to -27 mV. The chain deck at ff and -40 C read 1.300 to
1.305 V, no better than without the rails. From the charge drawn per clock, a
ripple below 5 mV would need about 15 pF, so the attempt was dropped.

lv attempt 4: static divider with one count gate (not landed)
-------------------------------------------------------------

The cell keeps the transmission-gate flops of attempt 2 and its aligned clock
phases, and changes three things.

* The count logic is one gate, ``da = not(sb and (c or nm))``, driven by the
  slave node ``sb`` of the second flop, which has the polarity of ``bb`` two
  stages earlier. The two transmission gates and their 6 and 10 fF loads of
  attempt 2 are gone. Both stack nodes of the gate have a path to a driven
  node through the count cycle, and ``p`` has its own pull-up (XMhd) in the
  divide-by-4 mode.
* The output driver takes ``sb`` directly, two stages earlier than ``b``.
* Wire loads were set where the chain deck found the overshoot: 5 fF on each
  master node (channel charge of the input gate as it opens), 6 fF on each
  ``qb`` (overlap kick of the fast ``q`` edge), 9 fF on ``ckx`` and 6 fF on
  ``nm``.

Two failures were met on the way. The count gate's ``p`` floats for a moment
when div5 rises, between XMhd turning off and XMhm turning on, and the div5
edge lifted it to 1.327 V at ff and -40 C in the 1.5 GHz modulus-step case of
the divider bench with 2 fF on ``p``. 8 fF brought that case to 1.306 V and
the 1.1 GHz case to 1.316 V. A stronger modulus inverter closes the gap when
div5 rises but opens a kick on ``da`` when it falls (1.326 V), so the inverter
stays at 0.5u/1u. The first divider-bench runs also read 1.369 V at a
0.275 GHz clock, where a step of a fiftieth of the clock is 73 ps. With the
step held to 10 ps the same case reads 1.304 V, as attempt 2 had found.

The ring bench at ff and -40 C reads 1.304 V with this cell, so the row is met
there, and its feedback output divides the fastest band (band 0 at 1.7 V,
2.622 GHz) by 10. The other corners of the row were not run on the ring bench
with this cell.

========================================  ==========  =====================
Run (ff and -40 C unless noted)           lv max (V)  Device
========================================  ==========  =====================
Ring bench, TSPC cell                     1.535       xm4pk
Ring bench, attempt 4                     1.304       xfb.xmmn
Divider bench, attempt 4                  1.316       xmhm (modulus step)
Chain deck, 3.0 GHz ring, mode 1          1.303       xfb.xmmn
Chain deck, 2.0 GHz ring, mode 0          1.305       xfb.xmmn
Chain deck, 1.2 GHz ring, mode 1          1.305       xfb.xmmn
Chain deck, ff and 125 C, 3.0 GHz ring    1.302       xfb.xmmn
========================================  ==========  =====================

The chain deck is a scratch deck outside the project (div2, cml2cmos and
div45 behind a ring stand-in through 300 ohm, as in the divider bench).

The divider counts 4, 5 and 4 in the divider bench up to a 1.5 GHz clock at
ff and -40 C and up to 1.1 GHz at ss and 125 C, where it counts 5, 5 and 5 at
1.5 GHz. In the chain deck it divides by 10 and by 8 up to a 2.8 GHz ring at
ss, at 125 C and at -40 C, above the 2.49 GHz that the ring reached at ss and
-40 C with the band plan of attempt 2. The open-ring preset run of the loop
bench, which stopped with attempt 2, ran at tt (band 4 at 1.2 V, 1.032 GHz).
At ff and -40 C it still stops in the operating point of the bias block
(``xbi.xqa1``), which is the loop failure that the pending list already holds.

The static flops cost delay. From the rising clock edge to the rising output
edge, the chain deck at a 2.5 GHz ring reads 454 ps at tt (TSPC 281 ps) and
654 ps at ss and 125 C (TSPC 398 ps). The chain of the divider bench at
1.25 GHz reads 327 ps at ff and -40 C and 643 ps at ss and 125 C. The loop
model takes this delay from its own fit (fb_delay_s). Two ways of recovering
it were tried and dropped. A clock buffer of 1.5u/3u instead of 1u/2u saved
35 ps at tt but raised the chain deck's figure to 1.307 V. Taking ckp from ck
through the matched transmission gate, one stage earlier, saved 85 ps at ss
but lost the divide-by-5 at a 2.8 GHz ring at ss.

Attempt 4 kept out of the loop
------------------------------

With attempt 4 in the clock, the loop bench's phase error first grew from
518 ps to 842 ps over the first three reference edges at tt (737 to 863 ps at
ss) before the loop pulled it in, where the TSPC cell's error fell from the
first edge on. The lock error over the last 16 cycles rose from 17.1 to
46.4 ps at tt and from 26.2 to 105.1 ps at ss (``signoff sim`` of the loop
bench with attempt 4, schematic with estimated wire loads), so the loop at ss
no longer met its lock row. The divider's first count after the start is the
likely cause, because the static flops start from the operating point and the
TSPC cell did not. The cell stays in commit dde058a of main's history, and the
TSPC cell stays until the loop bench gives the static divider its start
state.
