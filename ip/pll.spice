* whole pll
.include clock.spice
.subckt pll ref band0 band1 band2 park div5 fast
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 late vdda vddl vss

* bias
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda vss bias

* detector
XRB ref refc vddl vss refbuf
XPD refc fb up dn vddl vss pfd
XLC refc fb up dn late vddl vss lockchk

* level shifters, make-before-break for each steering pair
XLU up upo upob vdda vddl vss lvlshift
XLD dn dno dnob vdda vddl vss lvlshift
XLP park pk pkb vdda vddl vss lvlshift
XLB0 band0 b0 b0b vdda vddl vss lvlshift
XLB1 band1 b1 b1b vdda vddl vss lvlshift
XLB2 band2 b2 b2b vdda vddl vss lvlshift
XLS fast st stb vdda vddl vss lvlshift

* pump and filter
XCP upo upob dno dnob pk ib_cp vpark vctrl vdda vss cp
XF vctrl vss lpf

* oscillator and divider
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw st ib_div ib_buf div5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb vdda vddl vss clock
.ends pll
