* level shifter
.subckt lvlshift in out outb vdda vddl vss
* junction areas and perimeters are estimates: as=ad=W*0.34u (lv), W*0.40u (hv)

* input buffer
XMN0 inb in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, so a kit cell drives in
XMP0 inb in vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the nmos for a centred threshold
XMN7 ind inb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives XMN1 and XMP3, 50 fF of hv gate
XMP7 ind inb vddl vddl sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMN7

* latch
* Both outputs are timed from na, so a pulse passes even when it is too short to flip the latch.
XMN1 na ind vss vss sg13_hv_nmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u $ 26 uA/um at 1.14 V (ss), six times what XMP3 lets through
XMN2 nb inb vss vss sg13_hv_nmos w=10u l=0.45u as=4p ad=4p ps=20.8u pd=20.8u $ drops nb fast, so na rises as soon after long pulses as after short
XMP1 na nb pa vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ with XMP3 lifts na in 0.4 ns (tt)
XMP2 nb na pb vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ only holds nb and cuts XMP1 off
XMP3 pa ind vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ a high input cuts it to a sixth
XMP4 pb inb vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ as XMP2

* outputs: a nand pair, so out and outb are never both low
XMN3 nai na vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u $ drives two gates only
XMP5 nai na vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u $ twice the nmos
XMP6 out na vdda vdda sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 12 um of pump gate and the other nand
XMP8 out outb vdda vdda sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as XMP6
XMN4 out na n1 vss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ two in series, about as strong as XMP6
XMN5 n1 outb vss vss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMN4; out falls only once outb is high
XMP9 outb nai vdda vdda sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as XMP6
XMP10 outb out vdda vdda sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u $ as XMP6
XMN6 outb nai n2 vss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMN4
XMN8 n2 out vss vss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMN4; outb falls only once out is high
.ends lvlshift
