* phase buffer
.subckt phbuf inp inn out ib vdda vddl vss
XF inp inn c2n ib vdda vss phcml
XO c2n out vddl vss phcmos
.ends phbuf
