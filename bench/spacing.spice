* phase spacing bench
.include ../ip/clock.spice

.param pi=3.14159265 kick=0.4m

* bias supply
Vddb vddb 0 {vdd}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vddb 0 bias

* ring rails
* Below 0 C the rails ramp from zero in 2 ns behind a settled bias, because the operating point
* of the powered ring fails at -40 C, as in the ring bench. The unpowered ring's fails at 27 and
* 125 C.
Bdd vdda 0 v = temper < 0 ? vdd*min(time/2n, 1) : vdd
Bddl vddl 0 v = temper < 0 ? vddl*min(time/2n, 1) : vddl

* filter bypass until 2 ns
Vfast fastl 0 dc 0 pwl(0 {vddl} 2n {vddl} 2.06n 0)
XLF fastl fast fastb vdda vddl 0 lvlshift

* control voltage, set by the control block between reads
* The run starts from the operating point at 1.2 V, because the operating point fails at some
* control voltages, and each new value arrives through 0.5 ns.
Vc vset 0 dc 1.2
Rc vset vctrl 1k
Cc vctrl 0 0.5p

* band code, set by the control block between reads, starting at code 4
Vc0 bit0s 0 dc 0
Vc1 bit1s 0 dc 0
Vc2 bit2s 0 dc 1
Rc0 bit0s bit0 1k
Rc1 bit1s bit1 1k
Rc2 bit2s bit2 1k
Cc0 bit0 0 0.1p
Cc1 bit1 0 0.1p
Cc2 bit2 0 0.1p
Bb0 band0 0 v = vddl*v(bit0)
Bb1 band1 0 v = vddl*v(bit1)
Bb2 band2 0 v = vddl*v(bit2)
XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift

* ring, buffers and divider in mode 1, each phase into a 50 fF sampler
Vdiv5 div5 0 dc 0 pwl(0 0 2n {vddl})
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

* divider latch offset, so that div2 starts resolved
Ioffm 0 xck.xd2.mp 2u
Ioffs 0 xck.q2p 2u

* start kick at 2.5 ns along the ring, the fundamental
Ik0 xck.r0n xck.r0p pwl(0 0 2.55n {kick*sin(pi*0.5/8)} 2.75n {kick*sin(pi*0.5/8)} 2.8n 0)
Ik1 xck.r1n xck.r1p pwl(0 0 2.55n {kick*sin(pi*1.5/8)} 2.75n {kick*sin(pi*1.5/8)} 2.8n 0)
Ik2 xck.r2n xck.r2p pwl(0 0 2.55n {kick*sin(pi*2.5/8)} 2.75n {kick*sin(pi*2.5/8)} 2.8n 0)
Ik3 xck.r3n xck.r3p pwl(0 0 2.55n {kick*sin(pi*3.5/8)} 2.75n {kick*sin(pi*3.5/8)} 2.8n 0)
Ik4 xck.r4n xck.r4p pwl(0 0 2.55n {kick*sin(pi*4.5/8)} 2.75n {kick*sin(pi*4.5/8)} 2.8n 0)
Ik5 xck.r5n xck.r5p pwl(0 0 2.55n {kick*sin(pi*5.5/8)} 2.75n {kick*sin(pi*5.5/8)} 2.8n 0)
Ik6 xck.r6n xck.r6p pwl(0 0 2.55n {kick*sin(pi*6.5/8)} 2.75n {kick*sin(pi*6.5/8)} 2.8n 0)
Ik7 xck.r7n xck.r7p pwl(0 0 2.55n {kick*sin(pi*7.5/8)} 2.75n {kick*sin(pi*7.5/8)} 2.8n 0)

* A 1 Gohm shunt on every node lets the operating point converge (the kit's thermal nodes
* are otherwise tied by 1 Tohm); it leaks 2 nA at most. KLU fails the operating point of this
* deck, so the default solver is kept.
.option rshunt=1e9

* start the clock from the typical solution
* Newton from the default start, or with nodesets on the bias and thermal nodes alone, loses the
* operating point at some mismatch samples (NaN at a thermal node, then xbi.xqa1). At the typical
* corner, where the samples run, every node of the clock starts from this deck's nominal operating
* point at band 4 and 1.2 V (commit e0e5d01), and the bias block, the band capacitor nodes and
* ring_bias's filter nodes find their own. When a clock cell changes, regenerate the list from
* "print all" after an op of the nominal deck. Newton also gets 500 iterations there, because
* sample 2 of the averaged buffers needs more than the default 100 from these nodesets and its
* gmin and source stepping then fail.
.if (vdd == 2.5)
.option itl1=500
.nodeset v(xck.av0)=0.6061 v(xck.av1)=0.6061 v(xck.av2)=0.6061 v(xck.av3)=0.6061 v(xck.av4)=0.6061
+ v(xck.av5)=0.6061 v(xck.av6)=0.6061 v(xck.av7)=0.6061 v(xck.av8)=0.6061 v(xck.av9)=0.6061
+ v(xck.av10)=0.6061 v(xck.av11)=0.6061 v(xck.av12)=0.6061 v(xck.av13)=0.6061 v(xck.av14)=0.6061
+ v(xck.av15)=0.6061 v(xck.ck)=0.0502 v(xck.q2n)=2.3307 v(xck.q2p)=2.3309 v(xck.r0n)=2.3638
+ v(xck.r0p)=2.3638 v(xck.r1n)=2.3638 v(xck.r1p)=2.3638 v(xck.r2n)=2.3638 v(xck.r2p)=2.3638
+ v(xck.r3n)=2.3638 v(xck.r3p)=2.3638 v(xck.r4n)=2.3638 v(xck.r4p)=2.3638 v(xck.r5n)=2.3638
+ v(xck.r5p)=2.3638 v(xck.r6n)=2.3638 v(xck.r6p)=2.3638 v(xck.r7n)=2.3638 v(xck.r7p)=2.3638
+ v(xck.vbn)=1.6947 v(xck.vbp)=0.8205 v(xck.xb.at)=0.4164 v(xck.xb.ed)=0.872 v(xck.xb.fastb)=2.5
+ v(xck.xb.nb)=0.9319 v(xck.xb.pa)=1.2777 v(xck.xb.pb)=1.2709 v(xck.xb.refl)=1.2129 v(xck.xb.rep)=2.1954
+ v(xck.xb.repl)=1.2113 v(xck.xb.rt)=1.6576 v(xck.xb.rte)=0.8535 v(xck.xb.sum)=1.1543 v(xck.xb.sv)=0.2765
+ v(xck.xb.xcfi.1)=0.9096 v(xck.xb.xcfs.1)=2.1973 v(xck.xb.xqd.s1)=0 v(xck.xb.xqd.t)=2.6041 v(xck.xb.xqr.s1)=0
+ v(xck.xb.xqr.t)=2.7895 v(xck.xb.xqrt.s1)=0 v(xck.xb.xqrt.t)=4.1738 v(xck.xb.xrd.dt)=0 v(xck.xb.xrfi.dt)=0
+ v(xck.xb.xrfs.dt)=0 v(xck.xb.xrrl.dt)=0 v(xck.xb.xrrt.dt)=0 v(xck.xb.xrv.dt)=0 v(xck.xc.bn)=1.8817
+ v(xck.xc.bp)=1.8817 v(xck.xc.cn)=2.1675 v(xck.xc.cp)=2.1675 v(xck.xc.eb)=1.1615 v(xck.xc.tail)=1.1379
+ v(xck.xc.vb)=1.8885 v(xck.xc.x1)=0.6287 v(xck.xc.x2)=0.6871 v(xck.xc.xa)=0.628 v(xck.xc.xcc.1)=2.1675
+ v(xck.xc.xcin.1)=2.3307 v(xck.xc.xcip.1)=2.3309 v(xck.xc.xqb.s1)=0 v(xck.xc.xqb.t)=0.0841 v(xck.xc.xqn1.s1)=0
+ v(xck.xc.xqn1.t)=0.2229 v(xck.xc.xqn2.s1)=0 v(xck.xc.xqn2.t)=0.2229 v(xck.xc.xqn3.s1)=0 v(xck.xc.xqn3.t)=0.2229
+ v(xck.xc.xqn4.s1)=0 v(xck.xc.xqn4.t)=0.2229 v(xck.xc.xqp1.s1)=0 v(xck.xc.xqp1.t)=0.2229 v(xck.xc.xqp2.s1)=0
+ v(xck.xc.xqp2.t)=0.2229 v(xck.xc.xqp3.s1)=0 v(xck.xc.xqp3.t)=0.2229 v(xck.xc.xqp4.s1)=0 v(xck.xc.xqp4.t)=0.2229
+ v(xck.xc.xrbn.dt)=0 v(xck.xc.xrbp.dt)=0 v(xck.xc.xrcn.dt)=0 v(xck.xc.xrcp.dt)=0 v(xck.xc.xrf.dt)=0
+ v(xck.xc.xrx.dt)=0 v(xck.xd2.fn)=1.5869 v(xck.xd2.fp)=1.5869 v(xck.xd2.mh)=1.5493 v(xck.xd2.mn)=2.3312
+ v(xck.xd2.mp)=2.3303 v(xck.xd2.mt)=1.5493 v(xck.xd2.mtail)=0.7848 v(xck.xd2.sh)=1.5493 v(xck.xd2.st)=1.5493
+ v(xck.xd2.stail)=0.7848 v(xck.xd2.xqfn.s1)=0 v(xck.xd2.xqfn.t)=0.6551 v(xck.xd2.xqfp.s1)=0 v(xck.xd2.xqfp.t)=0.6551
+ v(xck.xd2.xqmcn.s1)=0 v(xck.xd2.xqmcn.t)=1.2882 v(xck.xd2.xqmcp.s1)=0 v(xck.xd2.xqmcp.t)=1.2882 v(xck.xd2.xqmhn.s1)=0
+ v(xck.xd2.xqmhn.t)=0.6477 v(xck.xd2.xqmhp.s1)=0 v(xck.xd2.xqmhp.t)=0.6674 v(xck.xd2.xqmtn.s1)=0 v(xck.xd2.xqmtn.t)=0.6558
+ v(xck.xd2.xqmtp.s1)=0 v(xck.xd2.xqmtp.t)=0.6593 v(xck.xd2.xqscn.s1)=0 v(xck.xd2.xqscn.t)=1.2882 v(xck.xd2.xqscp.s1)=0
+ v(xck.xd2.xqscp.t)=1.2882 v(xck.xd2.xqshn.s1)=0 v(xck.xd2.xqshn.t)=0.6596 v(xck.xd2.xqshp.s1)=0 v(xck.xd2.xqshp.t)=0.6555
+ v(xck.xd2.xqstn.s1)=0 v(xck.xd2.xqstn.t)=0.6679 v(xck.xd2.xqstp.s1)=0 v(xck.xd2.xqstp.t)=0.6472 v(xck.xd2.xrmn.dt)=0
+ v(xck.xd2.xrmp.dt)=0 v(xck.xd2.xrsn.dt)=0 v(xck.xd2.xrsp.dt)=0 v(xck.xd45.a)=0.0157 v(xck.xd45.b)=0.0127
+ v(xck.xd45.c)=0.0181 v(xck.xd45.drive)=0 v(xck.xd45.nm)=1.2 v(xck.xd45.q2)=1.2 v(xck.xd45.t1)=0
+ v(xck.xd45.t2)=0 v(xck.xd45.t3)=0 v(xck.xd45.u1)=0.1144 v(xck.xd45.u2)=1.2 v(xck.xd45.u3)=1.2
+ v(xck.xd45.v1)=0 v(xck.xd45.w1)=1.2 v(xck.xd45.x1)=0 v(xck.xd45.x2)=1.2 v(xck.xd45.x3)=1.2
+ v(xck.xd45.y1)=1.2 v(xck.xd45.y2)=1.2 v(xck.xd45.y3)=1.2 v(xck.xd45.z1)=0.0207 v(xck.xd45.z2)=0.9514
+ v(xck.xd45.z3)=0.9514 v(xck.xl1.fn)=1.5871 v(xck.xl1.fp)=1.5871 v(xck.xl1.xqfn.s1)=0 v(xck.xl1.xqfn.t)=0.6511
+ v(xck.xl1.xqfp.s1)=0 v(xck.xl1.xqfp.t)=0.6511 v(xck.xl2.fn)=1.5871 v(xck.xl2.fp)=1.5871 v(xck.xl2.xqfn.s1)=0
+ v(xck.xl2.xqfn.t)=0.6511 v(xck.xl2.xqfp.s1)=0 v(xck.xl2.xqfp.t)=0.6511 v(xck.xl3.fn)=1.5871 v(xck.xl3.fp)=1.5871
+ v(xck.xl3.xqfn.s1)=0 v(xck.xl3.xqfn.t)=0.6511 v(xck.xl3.xqfp.s1)=0 v(xck.xl3.xqfp.t)=0.6511 v(xck.xl4.fn)=1.5871
+ v(xck.xl4.fp)=1.5871 v(xck.xl4.xqfn.s1)=0 v(xck.xl4.xqfn.t)=0.6511 v(xck.xl4.xqfp.s1)=0 v(xck.xl4.xqfp.t)=0.6511
+ v(xck.xl5.fn)=1.5871 v(xck.xl5.fp)=1.5871 v(xck.xl5.xqfn.s1)=0 v(xck.xl5.xqfn.t)=0.6511 v(xck.xl5.xqfp.s1)=0
+ v(xck.xl5.xqfp.t)=0.6511 v(xck.xl6.fn)=1.5871 v(xck.xl6.fp)=1.5871 v(xck.xl6.xqfn.s1)=0 v(xck.xl6.xqfn.t)=0.6511
+ v(xck.xl6.xqfp.s1)=0 v(xck.xl6.xqfp.t)=0.6511 v(xck.xl7.fn)=1.5871 v(xck.xl7.fp)=1.5871 v(xck.xl7.xqfn.s1)=0
+ v(xck.xl7.xqfn.t)=0.6511 v(xck.xl7.xqfp.s1)=0 v(xck.xl7.xqfp.t)=0.6511 v(xck.xp0.c2n)=2.2486 v(xck.xp0.xf.bn)=1.606
+ v(xck.xp0.xf.bp)=1.606 v(xck.xp0.xf.c1n)=2.0474 v(xck.xp0.xf.c1p)=2.0474 v(xck.xp0.xf.c2p)=2.2486 v(xck.xp0.xf.eb)=0.8823
+ v(xck.xp0.xf.t1)=0.8248 v(xck.xp0.xf.t2)=1.2445 v(xck.xp0.xf.top)=2.1254 v(xck.xp0.xf.vb)=1.6088 v(xck.xp0.xf.xcd.1)=2.2486
+ v(xck.xp0.xf.xcin.1)=2.3638 v(xck.xp0.xf.xcip.1)=2.3638 v(xck.xp0.xf.xq1.s1)=0 v(xck.xp0.xf.xq1.t)=1.0331 v(xck.xp0.xf.xq2.s1)=0
+ v(xck.xp0.xf.xq2.t)=1.0331 v(xck.xp0.xf.xq3.s1)=0 v(xck.xp0.xf.xq3.t)=1.7519 v(xck.xp0.xf.xq4.s1)=0 v(xck.xp0.xf.xq4.t)=1.7519
+ v(xck.xp0.xf.xqb.s1)=0 v(xck.xp0.xf.xqb.t)=0.0823 v(xck.xp0.xf.xr1n.dt)=0 v(xck.xp0.xf.xr1p.dt)=0 v(xck.xp0.xf.xr2n.dt)=0
+ v(xck.xp0.xf.xr2p.dt)=0 v(xck.xp0.xf.xrbn.dt)=0 v(xck.xp0.xf.xrbp.dt)=0 v(xck.xp0.xf.xrcm.dt)=0 v(xck.xp0.xf.xrx.dt)=0
+ v(xck.xp0.xo.x1)=0.5542 v(xck.xp0.xo.x2)=0.6061 v(xck.xp0.xo.xa)=0.554 v(xck.xp0.xo.xcc.1)=2.2486 v(xck.xp0.xo.xral.dt)=0
+ v(xck.xp0.xo.xrar.dt)=0 v(xck.xp0.xo.xrf.dt)=0 v(xck.xp1.c2n)=2.2486 v(xck.xp1.xf.bn)=1.606 v(xck.xp1.xf.bp)=1.606
+ v(xck.xp1.xf.c1n)=2.0474 v(xck.xp1.xf.c1p)=2.0474 v(xck.xp1.xf.c2p)=2.2486 v(xck.xp1.xf.eb)=0.8823 v(xck.xp1.xf.t1)=0.8248
+ v(xck.xp1.xf.t2)=1.2445 v(xck.xp1.xf.top)=2.1254 v(xck.xp1.xf.vb)=1.6088 v(xck.xp1.xf.xcd.1)=2.2486 v(xck.xp1.xf.xcin.1)=2.3638
+ v(xck.xp1.xf.xcip.1)=2.3638 v(xck.xp1.xf.xq1.s1)=0 v(xck.xp1.xf.xq1.t)=1.0331 v(xck.xp1.xf.xq2.s1)=0 v(xck.xp1.xf.xq2.t)=1.0331
+ v(xck.xp1.xf.xq3.s1)=0 v(xck.xp1.xf.xq3.t)=1.7519 v(xck.xp1.xf.xq4.s1)=0 v(xck.xp1.xf.xq4.t)=1.7519 v(xck.xp1.xf.xqb.s1)=0
+ v(xck.xp1.xf.xqb.t)=0.0823 v(xck.xp1.xf.xr1n.dt)=0 v(xck.xp1.xf.xr1p.dt)=0 v(xck.xp1.xf.xr2n.dt)=0 v(xck.xp1.xf.xr2p.dt)=0
+ v(xck.xp1.xf.xrbn.dt)=0 v(xck.xp1.xf.xrbp.dt)=0 v(xck.xp1.xf.xrcm.dt)=0 v(xck.xp1.xf.xrx.dt)=0 v(xck.xp1.xo.x1)=0.5542
+ v(xck.xp1.xo.x2)=0.6061 v(xck.xp1.xo.xa)=0.554 v(xck.xp1.xo.xcc.1)=2.2486 v(xck.xp1.xo.xral.dt)=0 v(xck.xp1.xo.xrar.dt)=0
+ v(xck.xp1.xo.xrf.dt)=0 v(xck.xp2.c2n)=2.2486 v(xck.xp2.xf.bn)=1.606 v(xck.xp2.xf.bp)=1.606 v(xck.xp2.xf.c1n)=2.0474
+ v(xck.xp2.xf.c1p)=2.0474 v(xck.xp2.xf.c2p)=2.2486 v(xck.xp2.xf.eb)=0.8823 v(xck.xp2.xf.t1)=0.8248 v(xck.xp2.xf.t2)=1.2445
+ v(xck.xp2.xf.top)=2.1254 v(xck.xp2.xf.vb)=1.6088 v(xck.xp2.xf.xcd.1)=2.2486 v(xck.xp2.xf.xcin.1)=2.3638 v(xck.xp2.xf.xcip.1)=2.3638
+ v(xck.xp2.xf.xq1.s1)=0 v(xck.xp2.xf.xq1.t)=1.0331 v(xck.xp2.xf.xq2.s1)=0 v(xck.xp2.xf.xq2.t)=1.0331 v(xck.xp2.xf.xq3.s1)=0
+ v(xck.xp2.xf.xq3.t)=1.7519 v(xck.xp2.xf.xq4.s1)=0 v(xck.xp2.xf.xq4.t)=1.7519 v(xck.xp2.xf.xqb.s1)=0 v(xck.xp2.xf.xqb.t)=0.0823
+ v(xck.xp2.xf.xr1n.dt)=0 v(xck.xp2.xf.xr1p.dt)=0 v(xck.xp2.xf.xr2n.dt)=0 v(xck.xp2.xf.xr2p.dt)=0 v(xck.xp2.xf.xrbn.dt)=0
+ v(xck.xp2.xf.xrbp.dt)=0 v(xck.xp2.xf.xrcm.dt)=0 v(xck.xp2.xf.xrx.dt)=0 v(xck.xp2.xo.x1)=0.5542 v(xck.xp2.xo.x2)=0.6061
+ v(xck.xp2.xo.xa)=0.554 v(xck.xp2.xo.xcc.1)=2.2486 v(xck.xp2.xo.xral.dt)=0 v(xck.xp2.xo.xrar.dt)=0 v(xck.xp2.xo.xrf.dt)=0
+ v(xck.xp3.c2n)=2.2486 v(xck.xp3.xf.bn)=1.606 v(xck.xp3.xf.bp)=1.606 v(xck.xp3.xf.c1n)=2.0474 v(xck.xp3.xf.c1p)=2.0474
+ v(xck.xp3.xf.c2p)=2.2486 v(xck.xp3.xf.eb)=0.8823 v(xck.xp3.xf.t1)=0.8248 v(xck.xp3.xf.t2)=1.2445 v(xck.xp3.xf.top)=2.1254
+ v(xck.xp3.xf.vb)=1.6088 v(xck.xp3.xf.xcd.1)=2.2486 v(xck.xp3.xf.xcin.1)=2.3638 v(xck.xp3.xf.xcip.1)=2.3638 v(xck.xp3.xf.xq1.s1)=0
+ v(xck.xp3.xf.xq1.t)=1.0331 v(xck.xp3.xf.xq2.s1)=0 v(xck.xp3.xf.xq2.t)=1.0331 v(xck.xp3.xf.xq3.s1)=0 v(xck.xp3.xf.xq3.t)=1.7519
+ v(xck.xp3.xf.xq4.s1)=0 v(xck.xp3.xf.xq4.t)=1.7519 v(xck.xp3.xf.xqb.s1)=0 v(xck.xp3.xf.xqb.t)=0.0823 v(xck.xp3.xf.xr1n.dt)=0
+ v(xck.xp3.xf.xr1p.dt)=0 v(xck.xp3.xf.xr2n.dt)=0 v(xck.xp3.xf.xr2p.dt)=0 v(xck.xp3.xf.xrbn.dt)=0 v(xck.xp3.xf.xrbp.dt)=0
+ v(xck.xp3.xf.xrcm.dt)=0 v(xck.xp3.xf.xrx.dt)=0 v(xck.xp3.xo.x1)=0.5542 v(xck.xp3.xo.x2)=0.6061 v(xck.xp3.xo.xa)=0.554
+ v(xck.xp3.xo.xcc.1)=2.2486 v(xck.xp3.xo.xral.dt)=0 v(xck.xp3.xo.xrar.dt)=0 v(xck.xp3.xo.xrf.dt)=0 v(xck.xp4.c2n)=2.2486
+ v(xck.xp4.xf.bn)=1.606 v(xck.xp4.xf.bp)=1.606 v(xck.xp4.xf.c1n)=2.0474 v(xck.xp4.xf.c1p)=2.0474 v(xck.xp4.xf.c2p)=2.2486
+ v(xck.xp4.xf.eb)=0.8823 v(xck.xp4.xf.t1)=0.8248 v(xck.xp4.xf.t2)=1.2445 v(xck.xp4.xf.top)=2.1254 v(xck.xp4.xf.vb)=1.6088
+ v(xck.xp4.xf.xcd.1)=2.2486 v(xck.xp4.xf.xcin.1)=2.3638 v(xck.xp4.xf.xcip.1)=2.3638 v(xck.xp4.xf.xq1.s1)=0 v(xck.xp4.xf.xq1.t)=1.0331
+ v(xck.xp4.xf.xq2.s1)=0 v(xck.xp4.xf.xq2.t)=1.0331 v(xck.xp4.xf.xq3.s1)=0 v(xck.xp4.xf.xq3.t)=1.7519 v(xck.xp4.xf.xq4.s1)=0
+ v(xck.xp4.xf.xq4.t)=1.7519 v(xck.xp4.xf.xqb.s1)=0 v(xck.xp4.xf.xqb.t)=0.0823 v(xck.xp4.xf.xr1n.dt)=0 v(xck.xp4.xf.xr1p.dt)=0
+ v(xck.xp4.xf.xr2n.dt)=0 v(xck.xp4.xf.xr2p.dt)=0 v(xck.xp4.xf.xrbn.dt)=0 v(xck.xp4.xf.xrbp.dt)=0 v(xck.xp4.xf.xrcm.dt)=0
+ v(xck.xp4.xf.xrx.dt)=0 v(xck.xp4.xo.x1)=0.5542 v(xck.xp4.xo.x2)=0.6061 v(xck.xp4.xo.xa)=0.554 v(xck.xp4.xo.xcc.1)=2.2486
+ v(xck.xp4.xo.xral.dt)=0 v(xck.xp4.xo.xrar.dt)=0 v(xck.xp4.xo.xrf.dt)=0 v(xck.xp5.c2n)=2.2486 v(xck.xp5.xf.bn)=1.606
+ v(xck.xp5.xf.bp)=1.606 v(xck.xp5.xf.c1n)=2.0474 v(xck.xp5.xf.c1p)=2.0474 v(xck.xp5.xf.c2p)=2.2486 v(xck.xp5.xf.eb)=0.8823
+ v(xck.xp5.xf.t1)=0.8248 v(xck.xp5.xf.t2)=1.2445 v(xck.xp5.xf.top)=2.1254 v(xck.xp5.xf.vb)=1.6088 v(xck.xp5.xf.xcd.1)=2.2486
+ v(xck.xp5.xf.xcin.1)=2.3638 v(xck.xp5.xf.xcip.1)=2.3638 v(xck.xp5.xf.xq1.s1)=0 v(xck.xp5.xf.xq1.t)=1.0331 v(xck.xp5.xf.xq2.s1)=0
+ v(xck.xp5.xf.xq2.t)=1.0331 v(xck.xp5.xf.xq3.s1)=0 v(xck.xp5.xf.xq3.t)=1.7519 v(xck.xp5.xf.xq4.s1)=0 v(xck.xp5.xf.xq4.t)=1.7519
+ v(xck.xp5.xf.xqb.s1)=0 v(xck.xp5.xf.xqb.t)=0.0823 v(xck.xp5.xf.xr1n.dt)=0 v(xck.xp5.xf.xr1p.dt)=0 v(xck.xp5.xf.xr2n.dt)=0
+ v(xck.xp5.xf.xr2p.dt)=0 v(xck.xp5.xf.xrbn.dt)=0 v(xck.xp5.xf.xrbp.dt)=0 v(xck.xp5.xf.xrcm.dt)=0 v(xck.xp5.xf.xrx.dt)=0
+ v(xck.xp5.xo.x1)=0.5542 v(xck.xp5.xo.x2)=0.6061 v(xck.xp5.xo.xa)=0.554 v(xck.xp5.xo.xcc.1)=2.2486 v(xck.xp5.xo.xral.dt)=0
+ v(xck.xp5.xo.xrar.dt)=0 v(xck.xp5.xo.xrf.dt)=0 v(xck.xp6.c2n)=2.2486 v(xck.xp6.xf.bn)=1.606 v(xck.xp6.xf.bp)=1.606
+ v(xck.xp6.xf.c1n)=2.0474 v(xck.xp6.xf.c1p)=2.0474 v(xck.xp6.xf.c2p)=2.2486 v(xck.xp6.xf.eb)=0.8823 v(xck.xp6.xf.t1)=0.8248
+ v(xck.xp6.xf.t2)=1.2445 v(xck.xp6.xf.top)=2.1254 v(xck.xp6.xf.vb)=1.6088 v(xck.xp6.xf.xcd.1)=2.2486 v(xck.xp6.xf.xcin.1)=2.3638
+ v(xck.xp6.xf.xcip.1)=2.3638 v(xck.xp6.xf.xq1.s1)=0 v(xck.xp6.xf.xq1.t)=1.0331 v(xck.xp6.xf.xq2.s1)=0 v(xck.xp6.xf.xq2.t)=1.0331
+ v(xck.xp6.xf.xq3.s1)=0 v(xck.xp6.xf.xq3.t)=1.7519 v(xck.xp6.xf.xq4.s1)=0 v(xck.xp6.xf.xq4.t)=1.7519 v(xck.xp6.xf.xqb.s1)=0
+ v(xck.xp6.xf.xqb.t)=0.0823 v(xck.xp6.xf.xr1n.dt)=0 v(xck.xp6.xf.xr1p.dt)=0 v(xck.xp6.xf.xr2n.dt)=0 v(xck.xp6.xf.xr2p.dt)=0
+ v(xck.xp6.xf.xrbn.dt)=0 v(xck.xp6.xf.xrbp.dt)=0 v(xck.xp6.xf.xrcm.dt)=0 v(xck.xp6.xf.xrx.dt)=0 v(xck.xp6.xo.x1)=0.5542
+ v(xck.xp6.xo.x2)=0.6061 v(xck.xp6.xo.xa)=0.554 v(xck.xp6.xo.xcc.1)=2.2486 v(xck.xp6.xo.xral.dt)=0 v(xck.xp6.xo.xrar.dt)=0
+ v(xck.xp6.xo.xrf.dt)=0 v(xck.xp7.c2n)=2.2486 v(xck.xp7.xf.bn)=1.606 v(xck.xp7.xf.bp)=1.606 v(xck.xp7.xf.c1n)=2.0474
+ v(xck.xp7.xf.c1p)=2.0474 v(xck.xp7.xf.c2p)=2.2486 v(xck.xp7.xf.eb)=0.8823 v(xck.xp7.xf.t1)=0.8248 v(xck.xp7.xf.t2)=1.2445
+ v(xck.xp7.xf.top)=2.1254 v(xck.xp7.xf.vb)=1.6088 v(xck.xp7.xf.xcd.1)=2.2486 v(xck.xp7.xf.xcin.1)=2.3638 v(xck.xp7.xf.xcip.1)=2.3638
+ v(xck.xp7.xf.xq1.s1)=0 v(xck.xp7.xf.xq1.t)=1.0331 v(xck.xp7.xf.xq2.s1)=0 v(xck.xp7.xf.xq2.t)=1.0331 v(xck.xp7.xf.xq3.s1)=0
+ v(xck.xp7.xf.xq3.t)=1.7519 v(xck.xp7.xf.xq4.s1)=0 v(xck.xp7.xf.xq4.t)=1.7519 v(xck.xp7.xf.xqb.s1)=0 v(xck.xp7.xf.xqb.t)=0.0823
+ v(xck.xp7.xf.xr1n.dt)=0 v(xck.xp7.xf.xr1p.dt)=0 v(xck.xp7.xf.xr2n.dt)=0 v(xck.xp7.xf.xr2p.dt)=0 v(xck.xp7.xf.xrbn.dt)=0
+ v(xck.xp7.xf.xrbp.dt)=0 v(xck.xp7.xf.xrcm.dt)=0 v(xck.xp7.xf.xrx.dt)=0 v(xck.xp7.xo.x1)=0.5542 v(xck.xp7.xo.x2)=0.6061
+ v(xck.xp7.xo.xa)=0.554 v(xck.xp7.xo.xcc.1)=2.2486 v(xck.xp7.xo.xral.dt)=0 v(xck.xp7.xo.xrar.dt)=0 v(xck.xp7.xo.xrf.dt)=0
+ v(xck.xp8.c2n)=2.2486 v(xck.xp8.xf.bn)=1.606 v(xck.xp8.xf.bp)=1.606 v(xck.xp8.xf.c1n)=2.0474 v(xck.xp8.xf.c1p)=2.0474
+ v(xck.xp8.xf.c2p)=2.2486 v(xck.xp8.xf.eb)=0.8823 v(xck.xp8.xf.t1)=0.8248 v(xck.xp8.xf.t2)=1.2445 v(xck.xp8.xf.top)=2.1254
+ v(xck.xp8.xf.vb)=1.6088 v(xck.xp8.xf.xcd.1)=2.2486 v(xck.xp8.xf.xcin.1)=2.3638 v(xck.xp8.xf.xcip.1)=2.3638 v(xck.xp8.xf.xq1.s1)=0
+ v(xck.xp8.xf.xq1.t)=1.0331 v(xck.xp8.xf.xq2.s1)=0 v(xck.xp8.xf.xq2.t)=1.0331 v(xck.xp8.xf.xq3.s1)=0 v(xck.xp8.xf.xq3.t)=1.7519
+ v(xck.xp8.xf.xq4.s1)=0 v(xck.xp8.xf.xq4.t)=1.7519 v(xck.xp8.xf.xqb.s1)=0 v(xck.xp8.xf.xqb.t)=0.0823 v(xck.xp8.xf.xr1n.dt)=0
+ v(xck.xp8.xf.xr1p.dt)=0 v(xck.xp8.xf.xr2n.dt)=0 v(xck.xp8.xf.xr2p.dt)=0 v(xck.xp8.xf.xrbn.dt)=0 v(xck.xp8.xf.xrbp.dt)=0
+ v(xck.xp8.xf.xrcm.dt)=0 v(xck.xp8.xf.xrx.dt)=0 v(xck.xp8.xo.x1)=0.5542 v(xck.xp8.xo.x2)=0.6061 v(xck.xp8.xo.xa)=0.554
+ v(xck.xp8.xo.xcc.1)=2.2486 v(xck.xp8.xo.xral.dt)=0 v(xck.xp8.xo.xrar.dt)=0 v(xck.xp8.xo.xrf.dt)=0 v(xck.xp9.c2n)=2.2486
+ v(xck.xp9.xf.bn)=1.606 v(xck.xp9.xf.bp)=1.606 v(xck.xp9.xf.c1n)=2.0474 v(xck.xp9.xf.c1p)=2.0474 v(xck.xp9.xf.c2p)=2.2486
+ v(xck.xp9.xf.eb)=0.8823 v(xck.xp9.xf.t1)=0.8248 v(xck.xp9.xf.t2)=1.2445 v(xck.xp9.xf.top)=2.1254 v(xck.xp9.xf.vb)=1.6088
+ v(xck.xp9.xf.xcd.1)=2.2486 v(xck.xp9.xf.xcin.1)=2.3638 v(xck.xp9.xf.xcip.1)=2.3638 v(xck.xp9.xf.xq1.s1)=0 v(xck.xp9.xf.xq1.t)=1.0331
+ v(xck.xp9.xf.xq2.s1)=0 v(xck.xp9.xf.xq2.t)=1.0331 v(xck.xp9.xf.xq3.s1)=0 v(xck.xp9.xf.xq3.t)=1.7519 v(xck.xp9.xf.xq4.s1)=0
+ v(xck.xp9.xf.xq4.t)=1.7519 v(xck.xp9.xf.xqb.s1)=0 v(xck.xp9.xf.xqb.t)=0.0823 v(xck.xp9.xf.xr1n.dt)=0 v(xck.xp9.xf.xr1p.dt)=0
+ v(xck.xp9.xf.xr2n.dt)=0 v(xck.xp9.xf.xr2p.dt)=0 v(xck.xp9.xf.xrbn.dt)=0 v(xck.xp9.xf.xrbp.dt)=0 v(xck.xp9.xf.xrcm.dt)=0
+ v(xck.xp9.xf.xrx.dt)=0 v(xck.xp9.xo.x1)=0.5542 v(xck.xp9.xo.x2)=0.6061 v(xck.xp9.xo.xa)=0.554 v(xck.xp9.xo.xcc.1)=2.2486
+ v(xck.xp9.xo.xral.dt)=0 v(xck.xp9.xo.xrar.dt)=0 v(xck.xp9.xo.xrf.dt)=0 v(xck.xp10.c2n)=2.2486 v(xck.xp10.xf.bn)=1.606
+ v(xck.xp10.xf.bp)=1.606 v(xck.xp10.xf.c1n)=2.0474 v(xck.xp10.xf.c1p)=2.0474 v(xck.xp10.xf.c2p)=2.2486 v(xck.xp10.xf.eb)=0.8823
+ v(xck.xp10.xf.t1)=0.8248 v(xck.xp10.xf.t2)=1.2445 v(xck.xp10.xf.top)=2.1254 v(xck.xp10.xf.vb)=1.6088 v(xck.xp10.xf.xcd.1)=2.2486
+ v(xck.xp10.xf.xcin.1)=2.3638 v(xck.xp10.xf.xcip.1)=2.3638 v(xck.xp10.xf.xq1.s1)=0 v(xck.xp10.xf.xq1.t)=1.0331 v(xck.xp10.xf.xq2.s1)=0
+ v(xck.xp10.xf.xq2.t)=1.0331 v(xck.xp10.xf.xq3.s1)=0 v(xck.xp10.xf.xq3.t)=1.7519 v(xck.xp10.xf.xq4.s1)=0 v(xck.xp10.xf.xq4.t)=1.7519
+ v(xck.xp10.xf.xqb.s1)=0 v(xck.xp10.xf.xqb.t)=0.0823 v(xck.xp10.xf.xr1n.dt)=0 v(xck.xp10.xf.xr1p.dt)=0 v(xck.xp10.xf.xr2n.dt)=0
+ v(xck.xp10.xf.xr2p.dt)=0 v(xck.xp10.xf.xrbn.dt)=0 v(xck.xp10.xf.xrbp.dt)=0 v(xck.xp10.xf.xrcm.dt)=0 v(xck.xp10.xf.xrx.dt)=0
+ v(xck.xp10.xo.x1)=0.5542 v(xck.xp10.xo.x2)=0.6061 v(xck.xp10.xo.xa)=0.554 v(xck.xp10.xo.xcc.1)=2.2486 v(xck.xp10.xo.xral.dt)=0
+ v(xck.xp10.xo.xrar.dt)=0 v(xck.xp10.xo.xrf.dt)=0 v(xck.xp11.c2n)=2.2486 v(xck.xp11.xf.bn)=1.606 v(xck.xp11.xf.bp)=1.606
+ v(xck.xp11.xf.c1n)=2.0474 v(xck.xp11.xf.c1p)=2.0474 v(xck.xp11.xf.c2p)=2.2486 v(xck.xp11.xf.eb)=0.8823 v(xck.xp11.xf.t1)=0.8248
+ v(xck.xp11.xf.t2)=1.2445 v(xck.xp11.xf.top)=2.1254 v(xck.xp11.xf.vb)=1.6088 v(xck.xp11.xf.xcd.1)=2.2486 v(xck.xp11.xf.xcin.1)=2.3638
+ v(xck.xp11.xf.xcip.1)=2.3638 v(xck.xp11.xf.xq1.s1)=0 v(xck.xp11.xf.xq1.t)=1.0331 v(xck.xp11.xf.xq2.s1)=0 v(xck.xp11.xf.xq2.t)=1.0331
+ v(xck.xp11.xf.xq3.s1)=0 v(xck.xp11.xf.xq3.t)=1.7519 v(xck.xp11.xf.xq4.s1)=0 v(xck.xp11.xf.xq4.t)=1.7519 v(xck.xp11.xf.xqb.s1)=0
+ v(xck.xp11.xf.xqb.t)=0.0823 v(xck.xp11.xf.xr1n.dt)=0 v(xck.xp11.xf.xr1p.dt)=0 v(xck.xp11.xf.xr2n.dt)=0 v(xck.xp11.xf.xr2p.dt)=0
+ v(xck.xp11.xf.xrbn.dt)=0 v(xck.xp11.xf.xrbp.dt)=0 v(xck.xp11.xf.xrcm.dt)=0 v(xck.xp11.xf.xrx.dt)=0 v(xck.xp11.xo.x1)=0.5542
+ v(xck.xp11.xo.x2)=0.6061 v(xck.xp11.xo.xa)=0.554 v(xck.xp11.xo.xcc.1)=2.2486 v(xck.xp11.xo.xral.dt)=0 v(xck.xp11.xo.xrar.dt)=0
+ v(xck.xp11.xo.xrf.dt)=0 v(xck.xp12.c2n)=2.2486 v(xck.xp12.xf.bn)=1.606 v(xck.xp12.xf.bp)=1.606 v(xck.xp12.xf.c1n)=2.0474
+ v(xck.xp12.xf.c1p)=2.0474 v(xck.xp12.xf.c2p)=2.2486 v(xck.xp12.xf.eb)=0.8823 v(xck.xp12.xf.t1)=0.8248 v(xck.xp12.xf.t2)=1.2445
+ v(xck.xp12.xf.top)=2.1254 v(xck.xp12.xf.vb)=1.6088 v(xck.xp12.xf.xcd.1)=2.2486 v(xck.xp12.xf.xcin.1)=2.3638 v(xck.xp12.xf.xcip.1)=2.3638
+ v(xck.xp12.xf.xq1.s1)=0 v(xck.xp12.xf.xq1.t)=1.0331 v(xck.xp12.xf.xq2.s1)=0 v(xck.xp12.xf.xq2.t)=1.0331 v(xck.xp12.xf.xq3.s1)=0
+ v(xck.xp12.xf.xq3.t)=1.7519 v(xck.xp12.xf.xq4.s1)=0 v(xck.xp12.xf.xq4.t)=1.7519 v(xck.xp12.xf.xqb.s1)=0 v(xck.xp12.xf.xqb.t)=0.0823
+ v(xck.xp12.xf.xr1n.dt)=0 v(xck.xp12.xf.xr1p.dt)=0 v(xck.xp12.xf.xr2n.dt)=0 v(xck.xp12.xf.xr2p.dt)=0 v(xck.xp12.xf.xrbn.dt)=0
+ v(xck.xp12.xf.xrbp.dt)=0 v(xck.xp12.xf.xrcm.dt)=0 v(xck.xp12.xf.xrx.dt)=0 v(xck.xp12.xo.x1)=0.5542 v(xck.xp12.xo.x2)=0.6061
+ v(xck.xp12.xo.xa)=0.554 v(xck.xp12.xo.xcc.1)=2.2486 v(xck.xp12.xo.xral.dt)=0 v(xck.xp12.xo.xrar.dt)=0 v(xck.xp12.xo.xrf.dt)=0
+ v(xck.xp13.c2n)=2.2486 v(xck.xp13.xf.bn)=1.606 v(xck.xp13.xf.bp)=1.606 v(xck.xp13.xf.c1n)=2.0474 v(xck.xp13.xf.c1p)=2.0474
+ v(xck.xp13.xf.c2p)=2.2486 v(xck.xp13.xf.eb)=0.8823 v(xck.xp13.xf.t1)=0.8248 v(xck.xp13.xf.t2)=1.2445 v(xck.xp13.xf.top)=2.1254
+ v(xck.xp13.xf.vb)=1.6088 v(xck.xp13.xf.xcd.1)=2.2486 v(xck.xp13.xf.xcin.1)=2.3638 v(xck.xp13.xf.xcip.1)=2.3638 v(xck.xp13.xf.xq1.s1)=0
+ v(xck.xp13.xf.xq1.t)=1.0331 v(xck.xp13.xf.xq2.s1)=0 v(xck.xp13.xf.xq2.t)=1.0331 v(xck.xp13.xf.xq3.s1)=0 v(xck.xp13.xf.xq3.t)=1.7519
+ v(xck.xp13.xf.xq4.s1)=0 v(xck.xp13.xf.xq4.t)=1.7519 v(xck.xp13.xf.xqb.s1)=0 v(xck.xp13.xf.xqb.t)=0.0823 v(xck.xp13.xf.xr1n.dt)=0
+ v(xck.xp13.xf.xr1p.dt)=0 v(xck.xp13.xf.xr2n.dt)=0 v(xck.xp13.xf.xr2p.dt)=0 v(xck.xp13.xf.xrbn.dt)=0 v(xck.xp13.xf.xrbp.dt)=0
+ v(xck.xp13.xf.xrcm.dt)=0 v(xck.xp13.xf.xrx.dt)=0 v(xck.xp13.xo.x1)=0.5542 v(xck.xp13.xo.x2)=0.6061 v(xck.xp13.xo.xa)=0.554
+ v(xck.xp13.xo.xcc.1)=2.2486 v(xck.xp13.xo.xral.dt)=0 v(xck.xp13.xo.xrar.dt)=0 v(xck.xp13.xo.xrf.dt)=0 v(xck.xp14.c2n)=2.2486
+ v(xck.xp14.xf.bn)=1.606 v(xck.xp14.xf.bp)=1.606 v(xck.xp14.xf.c1n)=2.0474 v(xck.xp14.xf.c1p)=2.0474 v(xck.xp14.xf.c2p)=2.2486
+ v(xck.xp14.xf.eb)=0.8823 v(xck.xp14.xf.t1)=0.8248 v(xck.xp14.xf.t2)=1.2445 v(xck.xp14.xf.top)=2.1254 v(xck.xp14.xf.vb)=1.6088
+ v(xck.xp14.xf.xcd.1)=2.2486 v(xck.xp14.xf.xcin.1)=2.3638 v(xck.xp14.xf.xcip.1)=2.3638 v(xck.xp14.xf.xq1.s1)=0 v(xck.xp14.xf.xq1.t)=1.0331
+ v(xck.xp14.xf.xq2.s1)=0 v(xck.xp14.xf.xq2.t)=1.0331 v(xck.xp14.xf.xq3.s1)=0 v(xck.xp14.xf.xq3.t)=1.7519 v(xck.xp14.xf.xq4.s1)=0
+ v(xck.xp14.xf.xq4.t)=1.7519 v(xck.xp14.xf.xqb.s1)=0 v(xck.xp14.xf.xqb.t)=0.0823 v(xck.xp14.xf.xr1n.dt)=0 v(xck.xp14.xf.xr1p.dt)=0
+ v(xck.xp14.xf.xr2n.dt)=0 v(xck.xp14.xf.xr2p.dt)=0 v(xck.xp14.xf.xrbn.dt)=0 v(xck.xp14.xf.xrbp.dt)=0 v(xck.xp14.xf.xrcm.dt)=0
+ v(xck.xp14.xf.xrx.dt)=0 v(xck.xp14.xo.x1)=0.5542 v(xck.xp14.xo.x2)=0.6061 v(xck.xp14.xo.xa)=0.554 v(xck.xp14.xo.xcc.1)=2.2486
+ v(xck.xp14.xo.xral.dt)=0 v(xck.xp14.xo.xrar.dt)=0 v(xck.xp14.xo.xrf.dt)=0 v(xck.xp15.c2n)=2.2486 v(xck.xp15.xf.bn)=1.606
+ v(xck.xp15.xf.bp)=1.606 v(xck.xp15.xf.c1n)=2.0474 v(xck.xp15.xf.c1p)=2.0474 v(xck.xp15.xf.c2p)=2.2486 v(xck.xp15.xf.eb)=0.8823
+ v(xck.xp15.xf.t1)=0.8248 v(xck.xp15.xf.t2)=1.2445 v(xck.xp15.xf.top)=2.1254 v(xck.xp15.xf.vb)=1.6088 v(xck.xp15.xf.xcd.1)=2.2486
+ v(xck.xp15.xf.xcin.1)=2.3638 v(xck.xp15.xf.xcip.1)=2.3638 v(xck.xp15.xf.xq1.s1)=0 v(xck.xp15.xf.xq1.t)=1.0331 v(xck.xp15.xf.xq2.s1)=0
+ v(xck.xp15.xf.xq2.t)=1.0331 v(xck.xp15.xf.xq3.s1)=0 v(xck.xp15.xf.xq3.t)=1.7519 v(xck.xp15.xf.xq4.s1)=0 v(xck.xp15.xf.xq4.t)=1.7519
+ v(xck.xp15.xf.xqb.s1)=0 v(xck.xp15.xf.xqb.t)=0.0823 v(xck.xp15.xf.xr1n.dt)=0 v(xck.xp15.xf.xr1p.dt)=0 v(xck.xp15.xf.xr2n.dt)=0
+ v(xck.xp15.xf.xr2p.dt)=0 v(xck.xp15.xf.xrbn.dt)=0 v(xck.xp15.xf.xrbp.dt)=0 v(xck.xp15.xf.xrcm.dt)=0 v(xck.xp15.xf.xrx.dt)=0
+ v(xck.xp15.xo.x1)=0.5542 v(xck.xp15.xo.x2)=0.6061 v(xck.xp15.xo.xa)=0.554 v(xck.xp15.xo.xcc.1)=2.2486 v(xck.xp15.xo.xral.dt)=0
+ v(xck.xp15.xo.xrar.dt)=0 v(xck.xp15.xo.xrf.dt)=0 v(xck.xr.x0.em)=0.8232 v(xck.xr.x0.tail)=1.527 v(xck.xr.x0.xc0n.1)=2.3638
+ v(xck.xr.x0.xc0p.1)=2.3638 v(xck.xr.x0.xc1n.1)=2.3638 v(xck.xr.x0.xc1p.1)=2.3638 v(xck.xr.x0.xc2n.1)=2.3638 v(xck.xr.x0.xc2p.1)=2.3638
+ v(xck.xr.x0.xcfn.1)=2.3638 v(xck.xr.x0.xcfp.1)=2.3638 v(xck.xr.x0.xqn.s1)=0 v(xck.xr.x0.xqn.t)=0 v(xck.xr.x0.xqp.s1)=0
+ v(xck.xr.x0.xqp.t)=0 v(xck.xr.x0.xqt.s1)=0 v(xck.xr.x0.xqt.t)=6.9728 v(xck.xr.x0.xre.dt)=0 v(xck.xr.x0.xrn.dt)=0
+ v(xck.xr.x0.xrp.dt)=0 v(xck.xr.x1.em)=0.8232 v(xck.xr.x1.tail)=1.527 v(xck.xr.x1.xc0n.1)=2.3638 v(xck.xr.x1.xc0p.1)=2.3638
+ v(xck.xr.x1.xc1n.1)=2.3638 v(xck.xr.x1.xc1p.1)=2.3638 v(xck.xr.x1.xc2n.1)=2.3638 v(xck.xr.x1.xc2p.1)=2.3638 v(xck.xr.x1.xcfn.1)=2.3638
+ v(xck.xr.x1.xcfp.1)=2.3638 v(xck.xr.x1.xqn.s1)=0 v(xck.xr.x1.xqn.t)=0 v(xck.xr.x1.xqp.s1)=0 v(xck.xr.x1.xqp.t)=0
+ v(xck.xr.x1.xqt.s1)=0 v(xck.xr.x1.xqt.t)=6.9728 v(xck.xr.x1.xre.dt)=0 v(xck.xr.x1.xrn.dt)=0 v(xck.xr.x1.xrp.dt)=0
+ v(xck.xr.x2.em)=0.8232 v(xck.xr.x2.tail)=1.527 v(xck.xr.x2.xc0n.1)=2.3638 v(xck.xr.x2.xc0p.1)=2.3638 v(xck.xr.x2.xc1n.1)=2.3638
+ v(xck.xr.x2.xc1p.1)=2.3638 v(xck.xr.x2.xc2n.1)=2.3638 v(xck.xr.x2.xc2p.1)=2.3638 v(xck.xr.x2.xcfn.1)=2.3638 v(xck.xr.x2.xcfp.1)=2.3638
+ v(xck.xr.x2.xqn.s1)=0 v(xck.xr.x2.xqn.t)=0 v(xck.xr.x2.xqp.s1)=0 v(xck.xr.x2.xqp.t)=0 v(xck.xr.x2.xqt.s1)=0
+ v(xck.xr.x2.xqt.t)=6.9728 v(xck.xr.x2.xre.dt)=0 v(xck.xr.x2.xrn.dt)=0 v(xck.xr.x2.xrp.dt)=0 v(xck.xr.x3.em)=0.8232
+ v(xck.xr.x3.tail)=1.527 v(xck.xr.x3.xc0n.1)=2.3638 v(xck.xr.x3.xc0p.1)=2.3638 v(xck.xr.x3.xc1n.1)=2.3638 v(xck.xr.x3.xc1p.1)=2.3638
+ v(xck.xr.x3.xc2n.1)=2.3638 v(xck.xr.x3.xc2p.1)=2.3638 v(xck.xr.x3.xcfn.1)=2.3638 v(xck.xr.x3.xcfp.1)=2.3638 v(xck.xr.x3.xqn.s1)=0
+ v(xck.xr.x3.xqn.t)=0 v(xck.xr.x3.xqp.s1)=0 v(xck.xr.x3.xqp.t)=0 v(xck.xr.x3.xqt.s1)=0 v(xck.xr.x3.xqt.t)=6.9728
+ v(xck.xr.x3.xre.dt)=0 v(xck.xr.x3.xrn.dt)=0 v(xck.xr.x3.xrp.dt)=0 v(xck.xr.x4.em)=0.8232 v(xck.xr.x4.tail)=1.527
+ v(xck.xr.x4.xc0n.1)=2.3638 v(xck.xr.x4.xc0p.1)=2.3638 v(xck.xr.x4.xc1n.1)=2.3638 v(xck.xr.x4.xc1p.1)=2.3638 v(xck.xr.x4.xc2n.1)=2.3638
+ v(xck.xr.x4.xc2p.1)=2.3638 v(xck.xr.x4.xcfn.1)=2.3638 v(xck.xr.x4.xcfp.1)=2.3638 v(xck.xr.x4.xqn.s1)=0 v(xck.xr.x4.xqn.t)=0
+ v(xck.xr.x4.xqp.s1)=0 v(xck.xr.x4.xqp.t)=0 v(xck.xr.x4.xqt.s1)=0 v(xck.xr.x4.xqt.t)=6.9728 v(xck.xr.x4.xre.dt)=0
+ v(xck.xr.x4.xrn.dt)=0 v(xck.xr.x4.xrp.dt)=0 v(xck.xr.x5.em)=0.8232 v(xck.xr.x5.tail)=1.527 v(xck.xr.x5.xc0n.1)=2.3638
+ v(xck.xr.x5.xc0p.1)=2.3638 v(xck.xr.x5.xc1n.1)=2.3638 v(xck.xr.x5.xc1p.1)=2.3638 v(xck.xr.x5.xc2n.1)=2.3638 v(xck.xr.x5.xc2p.1)=2.3638
+ v(xck.xr.x5.xcfn.1)=2.3638 v(xck.xr.x5.xcfp.1)=2.3638 v(xck.xr.x5.xqn.s1)=0 v(xck.xr.x5.xqn.t)=0 v(xck.xr.x5.xqp.s1)=0
+ v(xck.xr.x5.xqp.t)=0 v(xck.xr.x5.xqt.s1)=0 v(xck.xr.x5.xqt.t)=6.9728 v(xck.xr.x5.xre.dt)=0 v(xck.xr.x5.xrn.dt)=0
+ v(xck.xr.x5.xrp.dt)=0 v(xck.xr.x6.em)=0.8232 v(xck.xr.x6.tail)=1.527 v(xck.xr.x6.xc0n.1)=2.3638 v(xck.xr.x6.xc0p.1)=2.3638
+ v(xck.xr.x6.xc1n.1)=2.3638 v(xck.xr.x6.xc1p.1)=2.3638 v(xck.xr.x6.xc2n.1)=2.3638 v(xck.xr.x6.xc2p.1)=2.3638 v(xck.xr.x6.xcfn.1)=2.3638
+ v(xck.xr.x6.xcfp.1)=2.3638 v(xck.xr.x6.xqn.s1)=0 v(xck.xr.x6.xqn.t)=0 v(xck.xr.x6.xqp.s1)=0 v(xck.xr.x6.xqp.t)=0
+ v(xck.xr.x6.xqt.s1)=0 v(xck.xr.x6.xqt.t)=6.9728 v(xck.xr.x6.xre.dt)=0 v(xck.xr.x6.xrn.dt)=0 v(xck.xr.x6.xrp.dt)=0
+ v(xck.xr.x7.em)=0.8232 v(xck.xr.x7.tail)=1.527 v(xck.xr.x7.xc0n.1)=2.3638 v(xck.xr.x7.xc0p.1)=2.3638 v(xck.xr.x7.xc1n.1)=2.3638
+ v(xck.xr.x7.xc1p.1)=2.3638 v(xck.xr.x7.xc2n.1)=2.3638 v(xck.xr.x7.xc2p.1)=2.3638 v(xck.xr.x7.xcfn.1)=2.3638 v(xck.xr.x7.xcfp.1)=2.3638
+ v(xck.xr.x7.xqn.s1)=0 v(xck.xr.x7.xqn.t)=0 v(xck.xr.x7.xqp.s1)=0 v(xck.xr.x7.xqp.t)=0 v(xck.xr.x7.xqt.s1)=0
+ v(xck.xr.x7.xqt.t)=6.9728 v(xck.xr.x7.xre.dt)=0 v(xck.xr.x7.xrn.dt)=0 v(xck.xr.x7.xrp.dt)=0
.endif

* only what the trim and the post script read
.save v(xck.r0p) v(xck.r0n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)

.control
set num_threads=1
set strict_errorhandling
set wr_singlescale
set wr_vecnames

* One run from one operating point: the run pauses at the end of each read, the control block
* sets the next band or control voltage, and the run resumes. A missed crossing ends the deck at
* once, because a failed meas keeps its old value and a later read would pass it on.

* search the band at vctrl 1.2 V as the logic does, keeping the code nearest 1.25 GHz
* Each read starts 6 ns after its band is set and lasts four periods of the slowest band it can
* visit (band 4 near 0.77 GHz at ss), 12 ns in all.
set code = 4
set step = 2
set best = 4
set fbest = 0
set besterr = 1e12
set pass = 0
set tread = 6e-9
set tend = 12e-9
stop when time > $tend
tran 10p 120n
if $sim_status gt 0
  echo "band search: code $code failed"
  quit 1
end
while $pass lt 3
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=$tread
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=$tread
  if tstop le tstart
    echo "band search: code $code read no three periods"
    quit 1
  end
  let freq = 3/(tstop - tstart)
  let err = abs(freq - 1.25e9)
  echo "band search: code $code at $&freq Hz"
  if err lt $besterr
    set besterr = $&err
    set best = $code
    set fbest = $&freq
  end
  let next = $code + $step*(2*(freq gt 1.25e9) - 1)
  set code = $&next
  let half = floor($step/2)
  set step = $&half
  let more = $pass + 1
  set pass = $&more

  * set the next code and run on to the end of its read
  if $pass lt 3
    let bit0 = $code - 2*floor($code/2)
    let bit1 = floor($code/2) - 2*floor($code/4)
    let bit2 = floor($code/4)
    alter vc0 dc = $&bit0
    alter vc1 dc = $&bit1
    alter vc2 dc = $&bit2
    let t = $tend + 6e-9
    set tread = $&t
    let t = $tend + 12e-9
    set tend = $&t
    delete all
    stop when time > $tend
    resume
  end
end
echo "band = $best"

* trim vctrl by secant steps, the first point being the search's own read at 1.2 V
* Within 0.5 % is enough, because the spacing is taken from the measured period. Each read
* starts 6 ns after its step and ends by 10 ns, three periods near 1.25 GHz.
let bit0 = $best - 2*floor($best/2)
let bit1 = floor($best/2) - 2*floor($best/4)
let bit2 = floor($best/4)
alter vc0 dc = $&bit0
alter vc1 dc = $&bit1
alter vc2 dc = $&bit2
set vlast = 1.2
set flast = $fbest
set vnow = 1.2
let off = abs($fbest/1.25e9 - 1)
set trimmed = 0
if off lt 5e-3
  set trimmed = 1
end
let vnext = 1.2 + (1.25e9 - $fbest)/(0.4*$fbest)
set pass = 0
while $pass lt 4
  if $trimmed gt 0
    break
  end
  let vnext = vnext + (0.6 - vnext)*(vnext lt 0.6) + (1.8 - vnext)*(vnext gt 1.8)
  set vnow = $&vnext
  alter vc dc = $vnow
  let t = $tend + 6e-9
  set tread = $&t
  let t = $tend + 10e-9
  set tend = $&t
  delete all
  stop when time > $tend
  resume
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=$tread
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=$tread
  if tstop le tstart
    echo "trim: vctrl $vnow V read no three periods"
    quit 1
  end
  let fnow = 3/(tstop - tstart)
  echo "trim: vctrl $vnow V at $&fnow Hz"
  if abs(fnow/1.25e9 - 1) lt 5e-3
    set trimmed = 1
  end
  let vnext = $vnow + (1.25e9 - fnow)*($vnow - $vlast)/(fnow - $flast)
  set vlast = $vnow
  set flast = $&fnow
  let more = $pass + 1
  set pass = $&more
end
echo "vctrl_trim = $vnow"

* run on until every self-bias has settled, then keep the phases for the post script
* phbuf's self-bias needs 20 ns after the last step; the post script reads the 16 ns after that,
* from the time in record.txt.
set trecord = $tend
let t = $tend + 36e-9
set tend = $&t
delete all
stop when time > $tend
resume
echo $trecord > record.txt
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
