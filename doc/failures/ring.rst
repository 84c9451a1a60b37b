Ring and ring bias design failures
==================================

Each section gives a failure met while the ring, its bias and their benches were
designed, its cause and the fix.

Swing amplifier with no gain
----------------------------

The first swing amplifier compared the replica output with the swing reference on
an hv NMOS pair loaded by PMOS diodes. Both inputs sit at ``vdda - 0.3 V``, so the
pair's drains were only about 0.3 V above its sources and the pair ran in triode.
The loop gain was near 3, vbp stopped at its rails, and the swing reached 0.39 V at
the top of the control window, so the frequency followed the tail current only
weakly (20 % tuning for 60 % of current). The fix shifts both inputs down one Vgs
with matched NMOS followers and uses a symmetrical amplifier with 1:4 mirrors. The
swing now holds within 20 mV over the window at every corner, and a band tunes by
about 50 %.

vbp loop too slow
-----------------

With 0.6 um load devices the 16 load gates put about 1.3 pF on vbp, and the loop
from vctrl to vbp closed at 89 MHz at the typical corner, below the 150 MHz that
the phase margin needs. The load devices are now 0.45 um long with the same
conductance, and the amplifier's input pair is four times wider. The loop closes at
168 MHz at tt and 27 C, 238 MHz at ff and -40 C, and 107 MHz at ss and 125 C
(ring bias bench). The ss figure is still short of 150 MHz.

Bias filters at 400 kHz
-----------------------

The first filters of vsw and the tail reference used 100 kohm of rppd with 4 pF,
which is 400 kHz, not 200 kHz. The resistors are now 200 kohm. A 200 kHz filter
takes about 3.7 us to settle to 1 %, longer than the bias wait, so the block has an
input (fast) that bypasses both resistors while the bias settles. The resistors are now
260 kohm, which keeps the corner at about 190 kHz at ff.

Operating point that does not converge
--------------------------------------

The DC operating point of the whole oscillator (bias, ring bias, ring, buffers and
divider) failed at 27 C and at -40 C. The kit's rppd and npn13G2 carry thermal
nodes that are tied to ground only through about 1 Tohm, which leaves the matrix
nearly singular while gmin is stepped. A 1 Gohm shunt on every node
(``.option rshunt=1e9``) makes 27 C and 125 C converge for every band code. It
leaks at most 2 nA, which moves the static phase error by well under 1 ps. At
-40 C the operating point still failed (see the testbench section below).

Bench state lost across a reset
-------------------------------

The band search and the control-voltage trim of the spacing bench first kept their
state in vectors, which ngspice drops at each ``reset``, and ``option klu`` given in
the control section was dropped too. The search now keeps its state in control
variables, and the solver option is a netlist option.

One pair instance and the operating point
-----------------------------------------

Each side of the pair is now one npn13G2 with Nx=1, at 1 mA, about half of its peak-fT
current. With the kit's self-heating left on, the operating point of the ring bias
testbench stopped converging at every corner: the thermal node of the single instance
takes a NaN on the first Newton step, and gmin and source stepping never recover. Four
instances a side, or one instance with ``selft=0``, converge. The pair now carries
``selft=0``. Its temperature rise would be under 10 K (0.5 to 0.8 mW into about 11 K/mW),
which moves Vbe by less than 20 mV and the delay very little.

Operating point of the ring testbench
-------------------------------------

With the whole oscillator powered, the operating point still fails at -40 C. Ramping every
supply from zero converges but leaves the bias block several hundred ns from settled (its
reference current is at half value 100 ns after a 2 ns ramp), which costs more simulation
than the bench may take. The bias block therefore runs from its own source, and the ring's
rails (vdda and vddl) ramp from zero in 2 ns below 0 C. At 125 C the same arrangement fails
the other way (a powered bias with an unpowered ring), so above 0 C the rails start at the
full supply. A behavioural supply on ``temper`` picks the case. The filter bypass switch on
vsw now sits in its own well on vsw, so vsw never feeds an unpowered vdda through a junction.

KLU and the divider latch
-------------------------

With ``option klu`` the ramp at ff and -40 C stopped at 2.9 ns with a time step of
6e-24 s in a hold transistor of div2. Gear integration did not help. The sparse solver runs
through, so the ring testbench no longer uses KLU.

Tail transistor Vce
-------------------

The tail transistor's collector sits one Vbe below the top of the swing, about 1.9 V at ff,
125 C and 2.625 V, and the 0.6 kohm emitter resistor dropped only about 0.6 V, which put
its Vce near 1.3 to 1.5 V at the bottom of the control window. The emitter resistor is now
0.9 kohm (l=3.4u), the replica tail and the reference diode's resistor scale with it, and
at ss and 125 C the tail Vce reads 0.67 to 1.0 V across the window in the ring bias
testbench.

Runt pulses at ff and -40 C
---------------------------

With one pair instance a side the node capacitance fell, and the bands now reach 0.90 to
3.03 GHz at ff and -40 C and 0.52 to 1.66 GHz at ss and 125 C (ring testbench, schematic
with estimated wire loads). Coverage and overlap hold, but the band walk visits band 0 at
1.2 V, where the ring runs at 2.46 GHz at ff and -40 C (203 ps half period), and the step
from band 1 into band 0 shortens one pulse at every phase to 174 ps. The spread between
these two corners is 1.73 to 1.82 times, not the 1.47 of the resistor and capacitor corners
alone, so no single shift of the node capacitance meets both the 250 ps pulse at ff and
-40 C and 1.3 GHz at ss and 125 C. The spread has to come down (the V-to-I's MOS share of
the tail current moves with process and temperature), or the walk has to follow the codes
that a search visits at that corner, which never include band 0 at ff.

Frequency windows at the slow corner
------------------------------------

The first post script took each frequency from the rising crossings in the last 3.5 ns of
its segment and asked for three of them. At ss and 125 C band 4 runs at 0.71 GHz and only
two fell inside the window. It now counts crossings of both signs.

Short pulses at the buffer outputs at ss and -40 C
--------------------------------------------------

At ss and -40 C the band walk gave pulses of 33 to 55 ps at several phase outputs (ph1 at
157.7 ns, ph13 and ph0 at 145.6 ns, ph10 at 174.2 ns), 1.5 to 2 ns after a band step. The
ring's own differential outputs cross cleanly at those times, 236 ps or more apart, so the
pulses are made in the phase buffers. That run used a phase buffer that changed while the
ring runs were in progress (152 npn13G2 and 829 sg13_lv devices in the deck, against 216
and 157 in the ff and -40 C run), so the two results are not on the same buffer.

Lowest band above 0.95 GHz at ff and -40 C (open)
-------------------------------------------------

The ring runs with the two-stage phase buffers of the final design reached 0.995 GHz at ff and
-40 C in band 7 at 0.7 V, against 0.905 GHz with the earlier buffers (ring testbench, schematic
with estimated wire loads, sign-off run of commit 9c59036). The new buffers load each ring output
less, so every band moved up. The same runs reach 3.56 GHz in band 0, so the bands span about 2.7
to 1 in frequency at a fixed vctrl, where the planned 2 to 1 capacitance ratio gives about 2 to 1. The fix is a fixed cap_cmim on every
output and smaller band units, set so that band 7 reaches 0.88 GHz at ff and band 0 stays near
1.75 GHz at typical, which also keeps the band walk's pulses over 250 ps. It is not made yet.

Open items
----------

The vbp loop still closes near 101 MHz at ss and 125 C with the one-instance pair (ring
bias testbench), short of 150 MHz. The testbench takes 17 to 29 minutes of one core for
each corner and temperature (14 to 24 minutes for the table and walk, the rest for the
harmonic start), over its 15-minute aim, and the table run writes 0.8 to 1.1 GB of node
voltages for the Vce and terminal-voltage scans.
