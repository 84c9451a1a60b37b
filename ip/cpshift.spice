* pump switch driver
.subckt cpshift in out outb vdda vddl vss
* junction areas and perimeters are estimates: as=ad=W*0.34u (lv), W*0.40u (hv)

* input buffer
* Long lv devices, so that their threshold mismatch moves the pulse edges less. The first
* inverter is all that the detector flop drives.
XMN0 inb in vss vss sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.6 um2, twice the old area
XMP0 inb in vddl vddl sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the nmos for a centred threshold
XMN7 ind inb vss vss sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ drives 38 um of hv gate
XMP7 ind inb vddl vddl sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as XMN7

* ratioed level shift
* No latch: na is pulled down by XMN1 against XMP3 for as long as the input is high, and
* settles within the shortest detector pulse, so both edges of a pulse leave with delays that
* do not depend on its width. The two only draw current while the input is high.
XMN1 na ind vss vss sg13_hv_nmos w=32u l=0.45u as=12.8p ad=12.8p ps=64.8u pd=64.8u $ five times XMP3, whose gate sees only vdda - vddl
XMP3 na ind vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ full gate drive while the input is low
XMN3 nai na vss vss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u $ drives the outb nand only
XMP5 nai na vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ twice the nmos

* outputs: a nand pair, so out and outb are never both low
XMP6 out na vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ 12 to 16 um of pump gate and the other nand
XMP8 out outb vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMP6
XMN4 out na n1 vss sg13_hv_nmos w=9u l=0.45u as=3.6p ad=3.6p ps=18.8u pd=18.8u $ two in series, about as strong as XMP6
XMN5 n1 outb vss vss sg13_hv_nmos w=9u l=0.45u as=3.6p ad=3.6p ps=18.8u pd=18.8u $ as XMN4; out falls only once outb is high
XMP9 outb nai vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMP6
XMP10 outb out vdda vdda sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u $ as XMP6
XMN6 outb nai n2 vss sg13_hv_nmos w=9u l=0.45u as=3.6p ad=3.6p ps=18.8u pd=18.8u $ as XMN4
XMN8 n2 out vss vss sg13_hv_nmos w=9u l=0.45u as=3.6p ad=3.6p ps=18.8u pd=18.8u $ as XMN4; outb falls only once out is high
.ends cpshift
