* ring bench
.include ../ip/clock.spice

.param sweep=1 start=0 mode=1
.param pi=3.14159265 kick=0.4m

* bias supply
Vddb vddb 0 {vdd}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vddb 0 bias

* ring rails
* Below 0 C the ring's rails ramp from zero in 20 ns behind a settled bias, because the operating
* point of the powered ring fails at -40 C. Above it they start at the full supply, because the
* operating point with a powered bias and an unpowered ring fails at 125 C. A real start-up
* ramps the bias with the rails, but its bandgap then stays off for more than 50 ns after a
* 20 ns ramp, which is the start-up bench's case. The coupling nodes of cml2cmos and phbuf
* settle for about 30 ns after this ramp, so the run waits 40 ns before the table and the post
* script reads terminal voltages from the table on.
.param ramp=20n settle=40n
Bdd vdda 0 v = temper < 0 ? vdd*min(time/ramp, 1) : vdd
Bddl vddl 0 v = temper < 0 ? vddl*min(time/ramp, 1) : vddl

* filter bypass until 8 ns after the wait, as in the bias wait
Vfast fastl 0 dc 0 pwl(0 {vddl} {settle+8n} {vddl} {settle+8.06n} 0)
XLF fastl fast fastb vdda vddl 0 lvlshift

* control voltage: band ends for the table, then the walk as in a mode change
* Every table, walk and kick time below is counted from the end of the wait.
Vhold vhold 0 {1.7*start}
Vtable vctrl vhold pwl(0n {0.7*sweep} 20n {0.7*sweep} 20.5n {1.7*sweep} 36n {1.7*sweep}
+ 36.5n {0.7*sweep} 52n {0.7*sweep} 52.5n {1.7*sweep} 68n {1.7*sweep} 68.5n {0.7*sweep}
+ 84n {0.7*sweep} 84.5n {1.7*sweep} 100n {1.7*sweep} 100.5n {0.7*sweep} 116n {0.7*sweep}
+ 116.5n {1.7*sweep} 132n {1.7*sweep} 132.5n {0.7*sweep} 140n {0.7*sweep} 141n {1.55*sweep}
+ 149.5n {1.55*sweep} 160n {1.2*sweep} 184n {1.2*sweep} 200n {0.85*sweep}) td={settle}

* band code: 0 to 7 every 16 ns from 12 ns, then 2 4 2 3 4 6 7 3 0 1 0 4 5 4 5 4 every 4 ns
Vb0 band0 0 pwl(0n 0 28n 0 28.06n {vddl*sweep} 44n {vddl*sweep} 44.06n 0 60n 0
+ 60.06n {vddl*sweep} 76n {vddl*sweep} 76.06n 0 92n 0 92.06n {vddl*sweep}
+ 108n {vddl*sweep} 108.06n 0 124n 0 124.06n {vddl*sweep} 140n {vddl*sweep} 140.06n 0
+ 152n 0 152.06n {vddl*sweep} 156n {vddl*sweep} 156.06n 0 164n 0 164.06n {vddl*sweep}
+ 172n {vddl*sweep} 172.06n 0 176n 0 176.06n {vddl*sweep} 180n {vddl*sweep} 180.06n 0
+ 188n 0 188.06n {vddl*sweep} 192n {vddl*sweep} 192.06n 0 196n 0 196.06n {vddl*sweep}
+ 200n {vddl*sweep} 200.06n 0) td={settle}
Vb1 band1 0 pwl(0n 0 44n 0 44.06n {vddl*sweep} 76n {vddl*sweep} 76.06n 0 108n 0
+ 108.06n {vddl*sweep} 144n {vddl*sweep} 144.06n 0 148n 0 148.06n {vddl*sweep}
+ 156n {vddl*sweep} 156.06n 0 160n 0 160.06n {vddl*sweep} 172n {vddl*sweep} 172.06n 0) td={settle}
Vb2 band2 0 pwl(0n 0 76n 0 76.06n {vddl*sweep} 140n {vddl*sweep} 140.06n 0 144n 0
+ 144.06n {vddl*sweep} 148n {vddl*sweep} 148.06n 0 156n 0 156.06n {vddl*sweep}
+ 168n {vddl*sweep} 168.06n 0 184n 0 184.06n {vddl*sweep}) td={settle}
XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift

* ring, buffers and divider in mode 1, each phase into a 50 fF sampler
Vdiv5 div5 0 dc 0 pwl(0 0 {ramp} {vddl})
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw fast ib_div ib_buf div5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb vdda vddl 0 clock
Cs0 ph0 0 50f
Cs1 ph1 0 50f
Cs2 ph2 0 50f
Cs3 ph3 0 50f
Cs4 ph4 0 50f
Cs5 ph5 0 50f
Cs6 ph6 0 50f
Cs7 ph7 0 50f
Cs8 ph8 0 50f
Cs9 ph9 0 50f
Cs10 ph10 0 50f
Cs11 ph11 0 50f
Cs12 ph12 0 50f
Cs13 ph13 0 50f
Cs14 ph14 0 50f
Cs15 ph15 0 50f

* divider latch offset
* A 2 uA offset on each latch of div2 starts it from a resolved state rather than its balanced
* point after the ramp. It moves the latch levels by about 2 mV.
Ioffm 0 xck.xd2.mp 2u
Ioffs 0 xck.q2p 2u

* start kick at 9 ns along the ring, the fundamental (mode 1) or the third harmonic (mode 3)
Ik0 xck.r0n xck.r0p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*0.5/8)} {settle+9.25n} {kick*sin(mode*pi*0.5/8)} {settle+9.3n} 0)
Ik1 xck.r1n xck.r1p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*1.5/8)} {settle+9.25n} {kick*sin(mode*pi*1.5/8)} {settle+9.3n} 0)
Ik2 xck.r2n xck.r2p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*2.5/8)} {settle+9.25n} {kick*sin(mode*pi*2.5/8)} {settle+9.3n} 0)
Ik3 xck.r3n xck.r3p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*3.5/8)} {settle+9.25n} {kick*sin(mode*pi*3.5/8)} {settle+9.3n} 0)
Ik4 xck.r4n xck.r4p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*4.5/8)} {settle+9.25n} {kick*sin(mode*pi*4.5/8)} {settle+9.3n} 0)
Ik5 xck.r5n xck.r5p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*5.5/8)} {settle+9.25n} {kick*sin(mode*pi*5.5/8)} {settle+9.3n} 0)
Ik6 xck.r6n xck.r6p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*6.5/8)} {settle+9.25n} {kick*sin(mode*pi*6.5/8)} {settle+9.3n} 0)
Ik7 xck.r7n xck.r7p pwl(0 0 {settle+9.05n} {kick*sin(mode*pi*7.5/8)} {settle+9.25n} {kick*sin(mode*pi*7.5/8)} {settle+9.3n} 0)

* A 1 Gohm shunt on every node ties the kit's thermal nodes, which otherwise see 1 Tohm. KLU
* is left out because its time step collapses in the divider latch at -40 C.
.option rshunt=1e9

* keep node voltages only, for the Vce and terminal-voltage scans
.save allv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary

* band table and walk from a fundamental start
tran 10p 244n
write table.raw
rusage

* third-harmonic start in band 0 at the top of the window
alterparam sweep=0
alterparam start=1
alterparam mode=3
reset
tran 10p 80n
wrdata start.txt v(xck.r0p) v(xck.r0n)
.endc
.end
