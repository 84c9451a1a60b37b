phase buffer delay with mismatch
.include ../ip/phbuf.spice

* supplies
Vpa pa 0 {vdd}
Vpl pl 0 {vddl}

* bias line: a unit diode fed by an ideal 10 uA a unit
* The diode draws no mismatch, because every buffer of the clock shares one bias line and its
* draw is common to all of them.
Ibp 0 ibp 40u
XMbp ibp ibp 0 0 sg13_hv_nmos w=2u l=1u m=4 mm_ok=0 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* five neighbouring phases, 1/16 of a period apart
* Each phase is antiphase CML at 1.25 GHz, 0.3 V a side with 60 ps edges, behind 300 ohm. The
* middle buffer is read, and its neighbours carry the averaging links on either side as in the
* clock; the links past the outer two are left open.
Vp2l sp2l 0 pulse({vdd} {vdd-0.3} 0.3n 60p 60p 0.34n 0.8n)
Vn2l sn2l 0 pulse({vdd-0.3} {vdd} 0.3n 60p 60p 0.34n 0.8n)
Vp1l sp1l 0 pulse({vdd} {vdd-0.3} 0.35n 60p 60p 0.34n 0.8n)
Vn1l sn1l 0 pulse({vdd-0.3} {vdd} 0.35n 60p 60p 0.34n 0.8n)
Vp sp 0 pulse({vdd} {vdd-0.3} 0.4n 60p 60p 0.34n 0.8n)
Vn sn 0 pulse({vdd-0.3} {vdd} 0.4n 60p 60p 0.34n 0.8n)
Vp1r sp1r 0 pulse({vdd} {vdd-0.3} 0.45n 60p 60p 0.34n 0.8n)
Vn1r sn1r 0 pulse({vdd-0.3} {vdd} 0.45n 60p 60p 0.34n 0.8n)
Vp2r sp2r 0 pulse({vdd} {vdd-0.3} 0.5n 60p 60p 0.34n 0.8n)
Vn2r sn2r 0 pulse({vdd-0.3} {vdd} 0.5n 60p 60p 0.34n 0.8n)
Rp2l sp2l inp2l 300
Rn2l sn2l inn2l 300
Rp1l sp1l inp1l 300
Rn1l sn1l inn1l 300
Rp sp inp 300
Rn sn inn 300
Rp1r sp1r inp1r 300
Rn1r sn1r inn1r 300
Rp2r sp2r inp2r 300
Rn2r sn2r inn2r 300
X2l inp2l inn2l out2l ibp end2l av2l pa pl 0 phbuf
X1l inp1l inn1l out1l ibp av2l av1l pa pl 0 phbuf
Xbuf inp inn out ibp av1l av1r pa pl 0 phbuf
X1r inp1r inn1r out1r ibp av1r av2r pa pl 0 phbuf
X2r inp2r inn2r out2r ibp av2r end2r pa pl 0 phbuf

* lane samplers and their wire
Cload2l out2l 0 50f
Cload1l out1l 0 50f
Cload out 0 50f
Cload1r out1r 0 50f
Cload2r out2r 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* keep the middle buffer's inputs and output from 24 ns, once the self-bias has settled
* The delay over 24 to 32.4 ns reads 0.05, 0.05 and 0.03 ps short of the 49.2 to 57.6 ns window
* at tt, ss and ff (nominal runs). A 5 ps step reads each sample of a single buffer 0.01 to
* 0.05 ps later than a 2 ps step, so the sigma moves by 0.006 ps.
save inp inn out
tran 5p 32.4n 24n 5p
wrdata bufdelay.txt v(inp) v(inn) v(out)
.endc
.end
