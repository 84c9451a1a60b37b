* phase buffer
.subckt phbuf inp inn out ib avl avr vdda vddl vss
XF inp inn c2n ib vdda vss phcml
XO c2n out avl avr vddl vss phcmos
.ends phbuf
