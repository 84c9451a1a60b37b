* oscillator and feedback divider, with the phase buffers' front ends only
* Benches that read only frequencies use this parent: the ring sees the front ends'
* inputs, and the output stages cost most of the clock's simulation time.
.include ring.spice
.subckt oscillator vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf div5
+ fb vdda vddl vss

* ring and its bias
XB vctrl ib_ring vsw fast vbn vbp vdda vss ring_bias
XR b0 b0b b1 b1b b2 b2b vbn vbp
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vdda vss ring

* phase buffer front ends, true phases from outp and complements from outn
XP0 r0p r0n c0 ib_buf vdda vss phcml
XO0 c0 vss phload
XP1 r1p r1n c1 ib_buf vdda vss phcml
XO1 c1 vss phload
XP2 r2p r2n c2 ib_buf vdda vss phcml
XO2 c2 vss phload
XP3 r3p r3n c3 ib_buf vdda vss phcml
XO3 c3 vss phload
XP4 r4p r4n c4 ib_buf vdda vss phcml
XO4 c4 vss phload
XP5 r5p r5n c5 ib_buf vdda vss phcml
XO5 c5 vss phload
XP6 r6p r6n c6 ib_buf vdda vss phcml
XO6 c6 vss phload
XP7 r7p r7n c7 ib_buf vdda vss phcml
XO7 c7 vss phload
XP8 r0n r0p c8 ib_buf vdda vss phcml
XO8 c8 vss phload
XP9 r1n r1p c9 ib_buf vdda vss phcml
XO9 c9 vss phload
XP10 r2n r2p c10 ib_buf vdda vss phcml
XO10 c10 vss phload
XP11 r3n r3p c11 ib_buf vdda vss phcml
XO11 c11 vss phload
XP12 r4n r4p c12 ib_buf vdda vss phcml
XO12 c12 vss phload
XP13 r5n r5p c13 ib_buf vdda vss phcml
XO13 c13 vss phload
XP14 r6n r6p c14 ib_buf vdda vss phcml
XO14 c14 vss phload
XP15 r7n r7p c15 ib_buf vdda vss phcml
XO15 c15 vss phload

* feedback divider on stage 0, the same input load on the other stages
XD2 r0p r0n q2p q2n ib_div vdda vss div2
XL1 r1p r1n ib_div vdda vss div2load
XL2 r2p r2n ib_div vdda vss div2load
XL3 r3p r3n ib_div vdda vss div2load
XL4 r4p r4n ib_div vdda vss div2load
XL5 r5p r5n ib_div vdda vss div2load
XL6 r6p r6n ib_div vdda vss div2load
XL7 r7p r7n ib_div vdda vss div2load
XC q2p q2n ck ib_div vdda vddl vss cml2cmos
XD45 ck div5 fb vddl vss div45
.ends oscillator
