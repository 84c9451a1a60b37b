Block interfaces
================

Every block is one subcircuit in ``ip/``, with the ports in the order below.
The analog blocks run from ``vdda`` (2.5 V) and the detector, dividers, buffers'
output stages and logic from ``vddl`` (1.2 V), each within 5 %, from -40 to
125 C.  No npn13G2 may see more than 1.6 V from collector to emitter, and no
sg13_lv device more than ``vddl`` across any two terminals, at any corner,
during start-up too.

Signal levels
-------------

=============  ===========================================================
Kind           Levels
=============  ===========================================================
CML            Each side swings from ``vdda`` down to ``vdda - 0.3 V``;
               common mode ``vdda - 0.15 V``; source resistance near 300 ohm
CMOS 1.2 V     0 to ``vddl``
CMOS 2.5 V     0 to ``vdda`` (outputs of ``lvlshift``)
=============  ===========================================================

Bias lines
----------

``bias`` hands out its reference currents as gate voltages.  Each ``ib``
line is the gate of a diode-connected reference in ``bias`` that carries
10 uA in every unit device ``sg13_hv_nmos w=2u l=1u``.  A block takes its
current from a mirror of such unit devices with its source on ``vss``; a
current of N times 10 uA is N units (``m=N``).  The lines carry no DC current.
The up and dn mirrors of cp are the exception: they keep the unit's W/L at 16
times its area, so that the two currents match, and carry about 4 % more than
ten units.

=========  ==================  ==============================================
Line       Users               Notes
=========  ==================  ==============================================
ib_cp      cp                  97 uA at tt (icp_up in model/params_tt.json), schematic
ib_ring    ring_bias           Tail reference; filtered inside ring_bias
ib_div     div2, div2load,     Divider and converter currents
           cml2cmos
ib_buf     phbuf (16)          Buffer currents
vsw        ring_bias           ``vdda - 0.30 V``, the swing reference;
                               filtered inside ring_bias
vpark      cp                  1.2 V through a follower of 1 kohm or less;
                               vctrl is parked here
vbg        (bias)              Bandgap voltage, near 1.2 V
=========  ==================  ==============================================

The currents are ``vbg/R`` in rppd, so they move with the resistor corner
(about 10 %), and ``Icp * R1`` stays constant.

Blocks
------

==========  ==============================================  =====================================
Block       Ports                                           Levels and loads
==========  ==============================================  =====================================
refbuf      in out vddl vss                                 ``in`` is the 125 MHz reference through
                                                            50 ohm; ``out`` drives pfd and lockchk
pfd         ref fb up dn vddl vss                           CMOS 1.2 V; up and dn drive two
                                                            lvlshift inputs and lockchk
lockchk     ref fb up dn late vddl vss                      CMOS 1.2 V; late goes to the logic
lvlshift    in out outb vdda vddl vss                       ``in`` CMOS 1.2 V; ``out`` follows
                                                            ``in`` and ``outb`` is its
                                                            complement, both CMOS 2.5 V
cp          up upb dn dnb park ib vpark vctrl vdda vss      up, dn, park CMOS 2.5 V (high is
                                                            active); Icp about 97 uA into vctrl
lpf         vctrl vss                                       R1 in series with C1, C2 across them
ring_stage  inp inn outp outn vbn vbp b0 b0b b1 b1b b2      CML in and out; band bits CMOS 2.5 V,
            b2b vdda vss                                    b0 is the least significant
ring_bias   vctrl ib vsw fast vbn vbp vdda vss              vctrl 0.7 to 1.7 V, MOS gate only;
                                                            fast (CMOS 2.5 V) bypasses the
                                                            bias filters during the bias wait
div2        ckp ckn qp qn ib vdda vss                       CML in from stage 0, CML out at half
                                                            the ring frequency
div2load    ckp ckn ib vdda vss                             The input stage of div2 alone, a dummy
                                                            load on stages 1 to 7
cml2cmos    inp inn out ib vdda vddl vss                    CML in from div2, CMOS 1.2 V out to
                                                            div45
div45       ck div5 out vddl vss                            Divides by 5 when div5 is high, else
                                                            by 4; out is the feedback clock
phbuf       inp inn out ib avl avr vdda vddl vss            Parent of phcml and phcmos; CML in
                                                            from a ring stage, out drives 50 fF
                                                            (a lane sampler and its wire)
phcml       inp inn out ib vdda vss                         Front end of phbuf: level shift and
                                                            two CML stages, out into phcmos
phcmos      in out avl avr vddl vss                         Output stage of phbuf: coupling,
                                                            self-bias and three 1.2 V inverters;
                                                            avl and avr link the second
                                                            inverter's output to the neighbours'
                                                            through 250 ohm each
phload      in vss                                          15 fF stand-in for phcmos where a
                                                            bench reads only frequencies
bias        vbg ib_cp ib_ring ib_div ib_buf vsw vpark       Feeds every analog block
            vdda vss
==========  ==============================================  =====================================

Top level
---------

``pll`` holds every block above and has these ports, in this order:

=====================  ======  ==================================================
Port                   Dir     Description
=====================  ======  ==================================================
ref                    in      125 MHz reference through 50 ohm
band0, band1, band2    in      Band code from the logic, CMOS 1.2 V
park                   in      Parks vctrl at vpark while high
div5                   in      Divides by 10 (1.25 GHz) when high, else by 8
fast                   in      Bypasses ring_bias's filters while high
ph0 to ph15            out     The sixteen phases, CMOS 1.2 V
late                   out     Late flag of lockchk, to the logic
clk_ref                out     Reference clock for the logic (refbuf output
                               through an inv_1 and inv_2 pair, 20 fF of route)
clk_fb                 out     Feedback clock for the logic (div45 output
                               through an inv_1 and inv_2 pair, 20 fF of route)
vdda, vddl, vss        supply  2.5 V, 1.2 V and ground
=====================  ======  ==================================================

The inverter pairs on clk_ref and clk_fb keep the logic's clock pins and their route
off the nets that drive the detector.

Wire loads
----------

Schematics carry the estimated wire loads of a floorplan of ring_stage as
marked capacitors named ``Cwire_*``: at least 50 fF on each ring and divider
output and 10 fF on other ring nets.  A drawn block drops them.  MOS devices
carry junction areas and perimeters (``as ad ps pd``).
