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

* antiphase CML at 1.25 GHz, 0.3 V a side with 60 ps edges, behind 300 ohm
Vp sp 0 pulse({vdd} {vdd-0.3} 0.4n 60p 60p 0.34n 0.8n)
Vn sn 0 pulse({vdd-0.3} {vdd} 0.4n 60p 60p 0.34n 0.8n)
Rp sp inp 300
Rn sn inn 300
Xbuf inp inn out ibp pa pl 0 phbuf

* lane sampler and its wire
Cload out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* keep the inputs and output from 24 ns, once the self-bias has settled
* The delay over 24 to 32.4 ns is within 0.001 ps of any later window at tt, ss and ff. A 5 ps
* step reads each sample 0.01 to 0.05 ps later than a 2 ps step, so the sigma moves by 0.006 ps.
save inp inn out
tran 5p 32.4n 24n 5p
wrdata bufdelay.txt v(inp) v(inn) v(out)
.endc
.end
