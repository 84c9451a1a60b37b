* reference receiver
.subckt refbuf in out vddl vss

* squaring stage, inv_1 to keep the pad load small
Xsquare mid in vddl vss sg13g2_inv_1

* driver, inv_2 for the pfd and lockchk clock pins and their route
Xdrive out mid vddl vss sg13g2_inv_2

* route to detector
Cwire_out out vss 10f
.ends refbuf
