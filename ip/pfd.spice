* phase-frequency detector
.subckt pfd ref fb up dn vddl vss

* edge flip-flops, two in parallel on each side
* Each output is driven by two dfrbp_1 with Q tied, so the clock-to-Q and reset-to-Q
* mismatch of the kit flip-flops averages. One flip-flop a side left about 12 ps of
* static error spread at tt.
Xup1 up up_n1 ref vddl reset_n vddl vss sg13g2_dfrbp_1
Xup2 up up_n2 ref vddl reset_n vddl vss sg13g2_dfrbp_1
Xdn1 dn dn_n1 fb vddl reset_n vddl vss sg13g2_dfrbp_1
Xdn2 dn dn_n2 fb vddl reset_n vddl vss sg13g2_dfrbp_1

* reset when both are high
* The nand2 drives RESET_B with no added delay cell. Its delay and the
* reset-to-Q of the paired flip-flops already hold both outputs high well past
* the shortest pulse that lvlshift passes, and a delay cell would only lengthen
* the ss overlap.
Xboth reset_n up dn vddl vss sg13g2_nand2_1

* routes to lvlshift and lockchk
Cwire_up up vss 10f
Cwire_dn dn vss 10f
.ends pfd
