* whole pll
.include clock.spice
.subckt pll ref band0 band1 band2 park div5 fast
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 late clk_ref clk_fb
+ vdda vddl vss

* bias
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda vss bias

* detector
XRB ref refc vddl vss refbuf
XPD refc fb up dn vddl vss pfd
XLC refc fb up dn late vddl vss lockchk

* logic clocks, each on its own inverter pair so that the logic's pins and route stay off the
* detector; inv_1 loads the detector net, inv_2 drives the route
XBR1 refc_n refc vddl vss sg13g2_inv_1
XBR2 clk_ref refc_n vddl vss sg13g2_inv_2
XBF1 fb_n fb vddl vss sg13g2_inv_1
XBF2 clk_fb fb_n vddl vss sg13g2_inv_2
Cwire_clk_ref clk_ref vss 20f $ route to the logic's counters and watchdog, estimate
Cwire_clk_fb clk_fb vss 20f $ as Cwire_clk_ref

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
