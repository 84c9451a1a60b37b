* phase spacing bench
.include ../ip/clock.spice

.param vc=1.2 code=4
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

* control voltage, trimmed inside the run
* Every run starts from the operating point at 1.2 V and ramps to vc in 1 ns, because the
* operating point fails at some control voltages.
Vc vctrl 0 dc 1.2 pwl(0 1.2 0.5n 1.2 1.5n {vc})

* band code
Vb0 band0 0 {vddl*(code - 2*floor(code/2))}
Vb1 band1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vb2 band2 0 {vddl*floor(code/4)}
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

* start from the typical solution
* Newton from the default start loses the operating point at some mismatch samples (NaN at a
* thermal node, then xbi.xqa1), while the bias block alone converges. At the typical corner,
* where the samples run, the bias nodes and every npn13G2 thermal node start from the nominal
* operating point (signoff sim at tt).
.if (vdd == 2.5)
.nodeset v(xbi.vref)=1.0566 v(xbi.qa)=0.7098 v(xbi.qb)=0.6546 v(xbi.vb)=1.0563 v(xbi.ga)=1.3019
+ v(xbi.d1)=1.3393 v(xbi.t1)=0.2921 v(xbi.nb)=0.8087 v(xbi.kick)=0.0095 v(xbi.d2)=1.3392
+ v(xbi.gi)=1.3197 v(xbi.t2)=0.2922 v(xbi.tap)=1.0565 v(vbg)=1.2020 v(ib_cp)=0.9106
+ v(ib_ring)=0.9105 v(ib_div)=0.9105 v(ib_buf)=0.9105 v(vsw)=2.1996 v(vpark)=1.2019
+ v(xbi.xqa1.t)=0.043 v(xbi.xqa2.t)=0.043 v(xbi.xqa3.t)=0.043 v(xbi.xqa4.t)=0.043
+ v(xbi.xqb1.t)=0.006 v(xbi.xqb2.t)=0.006 v(xbi.xqb3.t)=0.006 v(xbi.xqb4.t)=0.006
.nodeset
+ v(xck.xb.xqd.t)=2.6 v(xck.xb.xqr.t)=2.79 v(xck.xb.xqrt.t)=4.17 v(xck.xr.x0.xqp.t)=0 v(xck.xr.x0.xqn.t)=0 v(xck.xr.x0.xqt.t)=6.97
+ v(xck.xr.x1.xqp.t)=0 v(xck.xr.x1.xqn.t)=0 v(xck.xr.x1.xqt.t)=6.97 v(xck.xr.x2.xqp.t)=0 v(xck.xr.x2.xqn.t)=0 v(xck.xr.x2.xqt.t)=6.97
+ v(xck.xr.x3.xqp.t)=0 v(xck.xr.x3.xqn.t)=0 v(xck.xr.x3.xqt.t)=6.97 v(xck.xr.x4.xqp.t)=0 v(xck.xr.x4.xqn.t)=0 v(xck.xr.x4.xqt.t)=6.97
+ v(xck.xr.x5.xqp.t)=0 v(xck.xr.x5.xqn.t)=0 v(xck.xr.x5.xqt.t)=6.97 v(xck.xr.x6.xqp.t)=0 v(xck.xr.x6.xqn.t)=0 v(xck.xr.x6.xqt.t)=6.97
+ v(xck.xr.x7.xqp.t)=0 v(xck.xr.x7.xqn.t)=0 v(xck.xr.x7.xqt.t)=6.97 v(xck.xp0.xf.xqb.t)=0.0823 v(xck.xp0.xf.xq1.t)=1.09 v(xck.xp0.xf.xq2.t)=1.09
+ v(xck.xp0.xf.xq3.t)=1.63 v(xck.xp0.xf.xq4.t)=1.63 v(xck.xp1.xf.xqb.t)=0.0823 v(xck.xp1.xf.xq1.t)=1.09 v(xck.xp1.xf.xq2.t)=1.09 v(xck.xp1.xf.xq3.t)=1.63
+ v(xck.xp1.xf.xq4.t)=1.63 v(xck.xp2.xf.xqb.t)=0.0823 v(xck.xp2.xf.xq1.t)=1.09 v(xck.xp2.xf.xq2.t)=1.09 v(xck.xp2.xf.xq3.t)=1.63 v(xck.xp2.xf.xq4.t)=1.63
+ v(xck.xp3.xf.xqb.t)=0.0823 v(xck.xp3.xf.xq1.t)=1.09 v(xck.xp3.xf.xq2.t)=1.09 v(xck.xp3.xf.xq3.t)=1.63 v(xck.xp3.xf.xq4.t)=1.63 v(xck.xp4.xf.xqb.t)=0.0823
+ v(xck.xp4.xf.xq1.t)=1.09 v(xck.xp4.xf.xq2.t)=1.09 v(xck.xp4.xf.xq3.t)=1.63 v(xck.xp4.xf.xq4.t)=1.63 v(xck.xp5.xf.xqb.t)=0.0823 v(xck.xp5.xf.xq1.t)=1.09
+ v(xck.xp5.xf.xq2.t)=1.09 v(xck.xp5.xf.xq3.t)=1.63 v(xck.xp5.xf.xq4.t)=1.63 v(xck.xp6.xf.xqb.t)=0.0823 v(xck.xp6.xf.xq1.t)=1.09 v(xck.xp6.xf.xq2.t)=1.09
+ v(xck.xp6.xf.xq3.t)=1.63 v(xck.xp6.xf.xq4.t)=1.63 v(xck.xp7.xf.xqb.t)=0.0823 v(xck.xp7.xf.xq1.t)=1.09 v(xck.xp7.xf.xq2.t)=1.09 v(xck.xp7.xf.xq3.t)=1.63
+ v(xck.xp7.xf.xq4.t)=1.63 v(xck.xp8.xf.xqb.t)=0.0823 v(xck.xp8.xf.xq1.t)=1.09 v(xck.xp8.xf.xq2.t)=1.09 v(xck.xp8.xf.xq3.t)=1.63 v(xck.xp8.xf.xq4.t)=1.63
+ v(xck.xp9.xf.xqb.t)=0.0823 v(xck.xp9.xf.xq1.t)=1.09 v(xck.xp9.xf.xq2.t)=1.09 v(xck.xp9.xf.xq3.t)=1.63 v(xck.xp9.xf.xq4.t)=1.63 v(xck.xp10.xf.xqb.t)=0.0823
+ v(xck.xp10.xf.xq1.t)=1.09 v(xck.xp10.xf.xq2.t)=1.09 v(xck.xp10.xf.xq3.t)=1.63 v(xck.xp10.xf.xq4.t)=1.63 v(xck.xp11.xf.xqb.t)=0.0823 v(xck.xp11.xf.xq1.t)=1.09
+ v(xck.xp11.xf.xq2.t)=1.09 v(xck.xp11.xf.xq3.t)=1.63 v(xck.xp11.xf.xq4.t)=1.63 v(xck.xp12.xf.xqb.t)=0.0823 v(xck.xp12.xf.xq1.t)=1.09 v(xck.xp12.xf.xq2.t)=1.09
+ v(xck.xp12.xf.xq3.t)=1.63 v(xck.xp12.xf.xq4.t)=1.63 v(xck.xp13.xf.xqb.t)=0.0823 v(xck.xp13.xf.xq1.t)=1.09 v(xck.xp13.xf.xq2.t)=1.09 v(xck.xp13.xf.xq3.t)=1.63
+ v(xck.xp13.xf.xq4.t)=1.63 v(xck.xp14.xf.xqb.t)=0.0823 v(xck.xp14.xf.xq1.t)=1.09 v(xck.xp14.xf.xq2.t)=1.09 v(xck.xp14.xf.xq3.t)=1.63 v(xck.xp14.xf.xq4.t)=1.63
+ v(xck.xp15.xf.xqb.t)=0.0823 v(xck.xp15.xf.xq1.t)=1.09 v(xck.xp15.xf.xq2.t)=1.09 v(xck.xp15.xf.xq3.t)=1.63 v(xck.xp15.xf.xq4.t)=1.63 v(xck.xd2.xqfp.t)=0.655
+ v(xck.xd2.xqfn.t)=0.655 v(xck.xd2.xqmtp.t)=0.659 v(xck.xd2.xqmtn.t)=0.656 v(xck.xd2.xqmhp.t)=0.667 v(xck.xd2.xqmhn.t)=0.648 v(xck.xd2.xqmcp.t)=1.29
+ v(xck.xd2.xqmcn.t)=1.29 v(xck.xd2.xqstp.t)=0.647 v(xck.xd2.xqstn.t)=0.668 v(xck.xd2.xqshp.t)=0.656 v(xck.xd2.xqshn.t)=0.66 v(xck.xd2.xqscp.t)=1.29
+ v(xck.xd2.xqscn.t)=1.29 v(xck.xl1.xqfp.t)=0.651 v(xck.xl1.xqfn.t)=0.651 v(xck.xl2.xqfp.t)=0.651 v(xck.xl2.xqfn.t)=0.651 v(xck.xl3.xqfp.t)=0.651
+ v(xck.xl3.xqfn.t)=0.651 v(xck.xl4.xqfp.t)=0.651 v(xck.xl4.xqfn.t)=0.651 v(xck.xl5.xqfp.t)=0.651 v(xck.xl5.xqfn.t)=0.651 v(xck.xl6.xqfp.t)=0.651
+ v(xck.xl6.xqfn.t)=0.651 v(xck.xl7.xqfp.t)=0.651 v(xck.xl7.xqfn.t)=0.651 v(xck.xc.xqb.t)=0.0841 v(xck.xc.xqp1.t)=0.223 v(xck.xc.xqp2.t)=0.223
+ v(xck.xc.xqp3.t)=0.223 v(xck.xc.xqp4.t)=0.223 v(xck.xc.xqn1.t)=0.223 v(xck.xc.xqn2.t)=0.223 v(xck.xc.xqn3.t)=0.223 v(xck.xc.xqn4.t)=0.223
.endif

* only what the trim and the post script read
.save v(xck.r0p) v(xck.r0n) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)

.control
set num_threads=1
set strict_errorhandling
set wr_singlescale
set wr_vecnames

* Numbers cross from one run to the next in set variables, because a reset drops the vectors.
* A failed run or a missed crossing ends the deck at once, because a failed meas keeps its old
* value and a later read would pass it on.

* search the band at vctrl 1.2 V as the logic does, keeping the code nearest 1.25 GHz
* Each read lasts 6 ns plus four periods of the slowest band it can visit (band 4 near
* 0.77 GHz at ss).
set code = 4
set step = 2
set best = 4
set fbest = 0
set besterr = 1e12
set pass = 0
while $pass lt 3
  alterparam code = $code
  reset
  tran 10p 12n
  if $sim_status gt 0
    echo "band search: code $code failed"
    quit 1
  end
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=6n
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=6n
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
end
alterparam code = $best
echo "band = $best"

* trim vctrl by secant steps, the first point being the search's own read at 1.2 V
* Within 0.5 % is enough, because the spacing is taken from the measured period.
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
  alterparam vc = $vnow
  reset
  tran 10p 10n
  if $sim_status gt 0
    echo "trim: vctrl $vnow V failed"
    quit 1
  end
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=6n
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=6n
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
* phbuf's self-bias needs 20 ns; the post script reads from there, two halves of 10 cycles.
alterparam vc = $vnow
reset
tran 10p 36n
if $sim_status gt 0
  echo "record: vctrl $vnow V failed"
  quit 1
end
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
