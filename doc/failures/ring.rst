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
takes about 3.7 us to settle to 1 %, longer than the bias wait, so the block has a
settle input that bypasses both resistors while the bias settles.

Operating point that does not converge
--------------------------------------

The DC operating point of the whole oscillator (bias, ring bias, ring, buffers and
divider) failed at 27 C and at -40 C. The kit's rppd and npn13G2 carry thermal
nodes that are tied to ground only through about 1 Tohm, which leaves the matrix
nearly singular while gmin is stepped. A 1 Gohm shunt on every node
(``.option rshunt=1e9``) makes 27 C and 125 C converge for every band code. It
leaks at most 2 nA, which moves the static phase error by well under 1 ps. At
-40 C the operating point still fails; see the pending list.

Bench state lost across a reset
-------------------------------

The band search and the control-voltage trim of the spacing bench first kept their
state in vectors, which ngspice drops at each ``reset``, and ``option klu`` given in
the control section was dropped too. The search now keeps its state in control
variables, and the solver option is a netlist option.
