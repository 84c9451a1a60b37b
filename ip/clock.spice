* oscillator, phase buffers and feedback divider
.include ring.spice
.include phbuf.spice
.subckt clock vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf div5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb vdda vddl vss

* ring and its bias
XB vctrl ib_ring vsw fast vbn vbp vdda vss ring_bias
XR b0 b0b b1 b1b b2 b2b vbn vbp
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vdda vss ring

* phase buffers, true phases from outp and complements from outn
* Link k joins the first-inverter inputs of phases k and k + 1, and link 15 closes the ring.
XP0 r0p r0n ph0 ib_buf av15 av0 vdda vddl vss phbuf
XP1 r1p r1n ph1 ib_buf av0 av1 vdda vddl vss phbuf
XP2 r2p r2n ph2 ib_buf av1 av2 vdda vddl vss phbuf
XP3 r3p r3n ph3 ib_buf av2 av3 vdda vddl vss phbuf
XP4 r4p r4n ph4 ib_buf av3 av4 vdda vddl vss phbuf
XP5 r5p r5n ph5 ib_buf av4 av5 vdda vddl vss phbuf
XP6 r6p r6n ph6 ib_buf av5 av6 vdda vddl vss phbuf
XP7 r7p r7n ph7 ib_buf av6 av7 vdda vddl vss phbuf
XP8 r0n r0p ph8 ib_buf av7 av8 vdda vddl vss phbuf
XP9 r1n r1p ph9 ib_buf av8 av9 vdda vddl vss phbuf
XP10 r2n r2p ph10 ib_buf av9 av10 vdda vddl vss phbuf
XP11 r3n r3p ph11 ib_buf av10 av11 vdda vddl vss phbuf
XP12 r4n r4p ph12 ib_buf av11 av12 vdda vddl vss phbuf
XP13 r5n r5p ph13 ib_buf av12 av13 vdda vddl vss phbuf
XP14 r6n r6p ph14 ib_buf av13 av14 vdda vddl vss phbuf
XP15 r7n r7p ph15 ib_buf av14 av15 vdda vddl vss phbuf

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
.ends clock
