* late-edge check
.subckt lockchk ref fb up dn late vddl vss

* Ports ref and fb are not used. The check reads up and dn only, so it sees
* the edges as the pfd does and ignores the reset overlap, in which both are high.

* one pulse high, the other not yet
Xmismatch mismatch up dn vddl vss sg13g2_xor2_1

* earlier edge, delayed
* The window is about 0.8 ns at tt, 0.6 ns at ff and 1.1 ns at ss. It must stay
* under 1.5 ns at ss and well over the 100 ps lock window at ff.
Xany any up dn vddl vss sg13g2_or2_1
Xwait1 wait1 any vddl vss sg13g2_dlygate4sd3_1
Xwait2 wait2 wait1 vddl vss sg13g2_dlygate4sd3_1
Xwait3 sample wait2 vddl vss sg13g2_dlygate4sd1_1

* sample once a cycle
Xlate late late_n sample mismatch vddl vddl vss sg13g2_dfrbp_1
.ends lockchk
