Phase buffer design failures
============================

Each section gives a failure met while ``phbuf`` and ``cml2cmos`` were designed,
its cause and the fix now in ``ip/phbuf.spice``, ``ip/cml2cmos.spice`` or
``bench/buffer.spice``. The last section is not fixed.

Folded cascode too slow at 0.95 mW
----------------------------------

The planned front end was an npn pair straight on the ring outputs, with hv
PMOS current sources on the collectors and a folded hv PMOS common-gate stage
into an rppd to vss. With the collectors held near vdda - 0.5 V, the current
sources had only 0.2 to 0.4 V across them, so they had to be 25 to 60 um wide.
Their capacitance, together with the low transconductance of a cascode carrying
only 20 to 50 uA on the conducting side, gave a collector node that settled in
150 to 300 ps, and the delay at 1.25 GHz and tt was 300 to 500 ps.

Replacing the current sources by rppd loads kept the collectors fast, but the
same 0.5 V of headroom left only 0.2 V of collector swing. The cascode could
not switch off, only about half of the tail current reached the low-voltage
node, and that node (10 to 20 fF behind 6 to 10 kohm) moved through the
inverter threshold at 3 to 5 mV/ps. The cascode gate had to be bypassed to
vdda as well, because its Cgs dragged it with the collector.

Both versions were dropped. The pair now sees the ring through 24 fF coupling
capacitors, and its bases sit 0.6 V below vdda, so its collectors can swing
0.66 V within the 1.6 V limit. The collector step reaches the first inverter
through a 97 fF capacitor, and a 150 kohm resistor from that inverter's output
sets its input bias.

Failure at ss and -40 C
-----------------------

With the pair still on the ring's common mode, the collector swing was 0.37 V
and the first inverter got only 0.17 V either side of its threshold. At ss and
-40 C (vddl 1.14 V, slow MOS) that is too little overdrive: the first stage
slewed over 200 ps and the buffer stopped toggling at 1.75 and 2.2 GHz. The
capacitive level shift doubled the collector swing, and an NMOS of 1.8 um
against the 5 um PMOS balanced the rise and fall delays at that corner. The
shortest pulse at 1.75 GHz is now 266 ps at ss and -40 C.

Duty cycle skewed by rhigh base resistors
-----------------------------------------

With 100 kohm rhigh resistors from vb to the bases, the duty cycle at ss and
-40 C fell to 33 % at 1.75 GHz for phbuf and to 40 % at 1.1 GHz for cml2cmos.
The same values of rppd (30 and 60 kohm) give 52 to 53 %, so both blocks now
use rppd there. rhigh is kept only for the inverter self-bias resistor.

Keeper and Schmitt first stages
-------------------------------

A weak cross-coupled keeper, a differential cascode-voltage switch and a
Schmitt trigger were each tried as the first low-voltage stage. Each added
hysteresis that the first stage could not overcome at small overdrive, and the
delay rose to 400 ps or more, or the output stopped.

Loops in the bench
------------------

In ngspice 45, ``$&`` is not expanded inside a ``foreach`` loop, and the vectors
of one plot are out of reach once the next ``tran`` has run. A failed measure
then kept an empty ``td``. The bench now passes every number through ``set``
variables, and prints each figure in the plot that made it.

Delay spread with the kit's mismatch (not fixed)
------------------------------------------------

You can estimate the spread by running 4 buffers in one deck with the kit's
mismatch libraries (``mos_tt_mismatch``, ``hbt_typ_mismatch``,
``res_typ_mismatch``, ``cap_typ_mismatch``). Over 10 seeds at tt and 1.25 GHz
with 60 ps input edges, the rising delay varies by 4.8 ps (one sigma, between
buffers in the same run).

=======================================  ===========
Mismatch left on                         Sigma (ps)
=======================================  ===========
Everything                               4.8
npn13G2 only                             2.3
sg13_lv inverters only                   2.5
=======================================  ===========

The npn part is not a Vbe effect. A 2.5 mV input offset moves the delay by
0.26 ps (0.63 ps with 150 ps input edges), but the kit draws one area factor an
instance, and that factor also scales the junction capacitances. One input
instance made 10 % larger (Nx = 1.1) moves the rising delay by 1.2 ps, because
the collector node is slow (2.6 kohm into about 20 fF, most of it the pair's own junctions). The inverter part comes from
threshold and drive mismatch of 0.13 um devices on inputs that move at 5 to
10 mV/ps.

Taken as 4.8 ps a buffer, the spread alone would put the mean + 3 sigma of the
worst of 16 spacings at about 20 ps, against the specification's 7 ps. Meeting
that row needs faster internal nodes (several times the current) or a
different way to align the phases.
