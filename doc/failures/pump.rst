Pump design failures
====================

Each section gives a failure met while ``lvlshift`` and ``cp`` were designed,
its cause and the fix now in ``ip/lvlshift.spice`` and ``ip/cp.spice``. The
last section is not fixed.

Shifter too slow for detector pulses
------------------------------------

The first shifter was a plain cross-coupled pair with hv NMOS inputs, narrow
long PMOS loads and inverters on both latch nodes. An hv NMOS with its gate at
vddl carries only 26 uA/um at ss, so the loads had to be weak, and the rising
latch node took 0.6 to 1.5 ns. A 300 ps pulse at tt moved ``out`` but never
flipped the latch, so ``outb`` stayed high, the dn switch never turned on, and
the pump delivered 20 fC of up charge per aligned pulse pair.

The pull-ups are now cut by a series PMOS gated by the input (a fifth of its
current while the input is high), the input is buffered by two lv inverters,
and both outputs are timed from ``na`` alone through a NAND pair, so the latch
no longer needs to flip for a pulse to pass.

Bias resting at zero current
----------------------------

``vcn`` was first made by a PMOS on ``vpg`` into an NMOS diode. With no current
in the up reference, ``vpg`` sits at vdda, ``vcn`` at 0 V and the reference
cascode off, which is a stable point: the operating point failed at ff and
-40 C. ``vcn`` now comes from a copy of the ``vcp`` diode, which only needs
``ib``.

Make-before-break logic in the pump too slow
--------------------------------------------

Cross-coupled AOI/NOR3 gates, and later NAND and NOR pairs, in the pump made
each steering pair make before break, but they added two to four hv gate
delays. At ss a 600 ps pulse ended before the second gate of a pair had moved,
so one switch of the up pair never turned off and the up current split in two,
and a weak NAND pair hung at mid-rail when its inputs changed too soon. The
NAND pair now sits in the shifter, driven straight from ``na``, and the pump
keeps only one inverter pair on the up side.

Current split while both switches conduct
-----------------------------------------

While both switches of a pair conduct, the current divides by their
conductances and by the voltages on vctrl and dump. With the park switch in
series on the vctrl side only, the dn pump put 30 % rather than half of its
current into vctrl during each overlap. A five-transistor dump buffer with a
gain near 100 left dump 7 to 9 mV off vctrl at the window ends, and the charge
of the overlaps moved the 1.4 pF dump node by 20 mV during a pulse. Together
these gave 3 to 10 fC per aligned pulse pair, most at vctrl = 0.7 V.

Each vctrl-side series device now has a copy, always on, on the dump side, the
buffer is a folded cascode with both input pairs (under 3 mV over the window),
and dump carries 6 pF.

Balance of the up and dn drivers
--------------------------------

The up pair needs one inversion more than the dn pair, so ``up`` and ``upb``
drive two inverters in the pump while ``dn`` and ``dnb`` drive the switches.
The shifter's outputs set the handover on both pairs, so their loads must match:
inverters of 4/8 um gave -15 ps at tt and -21 ps at ss, 8/16 um gave +29 ps at
tt, and 6/12 um gave +6 ps at tt and +29 ps at ss. 5/10 um centres the three
corners within 12 ps. Wire loads on ``up``/``upb`` and ``dn``/``dnb`` must be
matched in layout for the same reason.

Pump gain above Icp near lock (open)
------------------------------------

The shifter's delay grows with pulse width until about 0.8 ns at tt, so the
charge grows faster than the pulse width there: a 50 ps longer up pulse gives
1.2 times the expected charge at tt with 600 ps pulses, and the pump bench
finds 1.6 to 2.1 times near the detector's own overlap (0.32 ns at ff and
-40 C, 0.44 ns at tt, 0.61 ns at ss). The loop model must take the pump gain
from the pump bench, not from Icp, or the detector overlap must grow so that
the pulses sit above 0.8 ns.
