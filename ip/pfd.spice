* phase-frequency detector
.subckt pfd ref fb up dn vddl vss

* edge flip-flops, dfrbp_1 drives one lvlshift input and lockchk
Xup up up_n ref vddl reset_n vddl vss sg13g2_dfrbp_1
Xdn dn dn_n fb vddl reset_n vddl vss sg13g2_dfrbp_1

* reset when both are high
* The nand2 drives RESET_B with no added delay cell. Its delay and the
* flip-flop reset-to-Q already hold both outputs high for 350 ps at ff and
* -40 C, and a delay cell would only lengthen the ss overlap.
Xboth reset_n up dn vddl vss sg13g2_nand2_1

* routes to lvlshift and lockchk
Cwire_up up vss 10f
Cwire_dn dn vss 10f
.ends pfd
