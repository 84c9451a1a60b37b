* ring bench
.include ../ip/clock.spice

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

* control voltage and band code of the table
* The table steps the band from 0 to 7 at the bottom of the control window (6.5 ns a band),
* moves vctrl to the top once, holds band 7 for 8 ns and steps back from 6 to 0 (6 ns a band).
* A band step settles within 3 ns, while a step of vctrl rings for 6 to 8 ns, so the table has
* only one. The control block adds the walk to these sources once the table has run. Every time
* below is counted from the end of the wait.
Vtable vctrl 0 pwl(0n 0.7 64n 0.7 64.5n 1.7) td={settle}
Vb0 band0 0 pwl(0n 0 18.5n 0 18.56n {vddl} 25n {vddl} 25.06n 0 31.5n 0 31.56n {vddl} 38n {vddl}
+ 38.06n 0 44.5n 0 44.56n {vddl} 51n {vddl} 51.06n 0 57.5n 0 57.56n {vddl} 72n {vddl} 72.06n 0
+ 78n 0 78.06n {vddl} 84n {vddl} 84.06n 0 90n 0 90.06n {vddl} 96n {vddl} 96.06n 0 102n 0
+ 102.06n {vddl} 108n {vddl} 108.06n 0) td={settle}
Vb1 band1 0 pwl(0n 0 25n 0 25.06n {vddl} 38n {vddl} 38.06n 0 51n 0 51.06n {vddl} 78n {vddl}
+ 78.06n 0 90n 0 90.06n {vddl} 102n {vddl} 102.06n 0) td={settle}
Vb2 band2 0 pwl(0n 0 38n 0 38.06n {vddl} 90n {vddl} 90.06n 0) td={settle}
.csparam vddlc={vddl}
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

* start kick at 9 ns along the ring in its fundamental
Ik0 xck.r0n xck.r0p pwl(0 0 {settle+9.05n} {kick*sin(pi*0.5/8)} {settle+9.25n} {kick*sin(pi*0.5/8)} {settle+9.3n} 0)
Ik1 xck.r1n xck.r1p pwl(0 0 {settle+9.05n} {kick*sin(pi*1.5/8)} {settle+9.25n} {kick*sin(pi*1.5/8)} {settle+9.3n} 0)
Ik2 xck.r2n xck.r2p pwl(0 0 {settle+9.05n} {kick*sin(pi*2.5/8)} {settle+9.25n} {kick*sin(pi*2.5/8)} {settle+9.3n} 0)
Ik3 xck.r3n xck.r3p pwl(0 0 {settle+9.05n} {kick*sin(pi*3.5/8)} {settle+9.25n} {kick*sin(pi*3.5/8)} {settle+9.3n} 0)
Ik4 xck.r4n xck.r4p pwl(0 0 {settle+9.05n} {kick*sin(pi*4.5/8)} {settle+9.25n} {kick*sin(pi*4.5/8)} {settle+9.3n} 0)
Ik5 xck.r5n xck.r5p pwl(0 0 {settle+9.05n} {kick*sin(pi*5.5/8)} {settle+9.25n} {kick*sin(pi*5.5/8)} {settle+9.3n} 0)
Ik6 xck.r6n xck.r6p pwl(0 0 {settle+9.05n} {kick*sin(pi*6.5/8)} {settle+9.25n} {kick*sin(pi*6.5/8)} {settle+9.3n} 0)
Ik7 xck.r7n xck.r7p pwl(0 0 {settle+9.05n} {kick*sin(pi*7.5/8)} {settle+9.25n} {kick*sin(pi*7.5/8)} {settle+9.3n} 0)

* A 1 Gohm shunt on every node ties the kit's thermal nodes, which otherwise see 1 Tohm.
.option rshunt=1e9

* ring pair, phase outputs, npn collectors and emitters and lv terminals
* Regenerate this list with ring_post.py --saves FOLDER after a cell changes, because the post
* script refuses a run in which a device terminal was not saved.
.save v(vpark) v(vctrl)
+ v(band0) v(band1) v(band2) v(div5) v(fastl) v(fb) v(ph0) v(ph1) v(ph10)
+ v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(ph7) v(ph8) v(ph9) v(vdda) v(vddl) v(xbi.qa) v(xbi.qb) v(xck.ck) v(xck.q2n)
+ v(xck.q2p) v(xck.r0n) v(xck.r0p) v(xck.r1n) v(xck.r1p) v(xck.r2n) v(xck.r2p)
+ v(xck.r3n) v(xck.r3p) v(xck.r4n) v(xck.r4p) v(xck.r5n) v(xck.r5p) v(xck.r6n)
+ v(xck.r6p) v(xck.r7n) v(xck.r7p) v(xck.vbn) v(xck.xb.ed) v(xck.xb.rep)
+ v(xck.xb.rt) v(xck.xb.rte) v(xck.xc.cn) v(xck.xc.cp) v(xck.xc.eb)
+ v(xck.xc.tail) v(xck.xc.vb) v(xck.xc.x1) v(xck.xc.x2) v(xck.xc.xa)
+ v(xck.xd2.fn) v(xck.xd2.fp) v(xck.xd2.mh) v(xck.xd2.mn) v(xck.xd2.mp)
+ v(xck.xd2.mt) v(xck.xd2.mtail) v(xck.xd2.sh) v(xck.xd2.st) v(xck.xd2.stail)
+ v(xck.xd45.a) v(xck.xd45.b) v(xck.xd45.c) v(xck.xd45.drive) v(xck.xd45.nm)
+ v(xck.xd45.q2) v(xck.xd45.t1) v(xck.xd45.t2) v(xck.xd45.t3) v(xck.xd45.u1)
+ v(xck.xd45.u2) v(xck.xd45.u3) v(xck.xd45.v1) v(xck.xd45.w1) v(xck.xd45.x1)
+ v(xck.xd45.x2) v(xck.xd45.x3) v(xck.xd45.y1) v(xck.xd45.y2) v(xck.xd45.y3)
+ v(xck.xd45.z1) v(xck.xd45.z2) v(xck.xd45.z3) v(xck.xl1.fn) v(xck.xl1.fp)
+ v(xck.xl2.fn) v(xck.xl2.fp) v(xck.xl3.fn) v(xck.xl3.fp) v(xck.xl4.fn)
+ v(xck.xl4.fp) v(xck.xl5.fn) v(xck.xl5.fp) v(xck.xl6.fn) v(xck.xl6.fp)
+ v(xck.xl7.fn) v(xck.xl7.fp) v(xck.xp0.c2n) v(xck.xp0.xf.c1n) v(xck.xp0.xf.c1p)
+ v(xck.xp0.xf.c2p) v(xck.xp0.xf.eb) v(xck.xp0.xf.t1) v(xck.xp0.xf.t2)
+ v(xck.xp0.xf.vb) v(xck.xp0.xo.x1) v(xck.xp0.xo.x2) v(xck.xp0.xo.xa)
+ v(xck.xp1.c2n) v(xck.xp1.xf.c1n) v(xck.xp1.xf.c1p) v(xck.xp1.xf.c2p)
+ v(xck.xp1.xf.eb) v(xck.xp1.xf.t1) v(xck.xp1.xf.t2) v(xck.xp1.xf.vb)
+ v(xck.xp1.xo.x1) v(xck.xp1.xo.x2) v(xck.xp1.xo.xa) v(xck.xp10.c2n)
+ v(xck.xp10.xf.c1n) v(xck.xp10.xf.c1p) v(xck.xp10.xf.c2p) v(xck.xp10.xf.eb)
+ v(xck.xp10.xf.t1) v(xck.xp10.xf.t2) v(xck.xp10.xf.vb) v(xck.xp10.xo.x1)
+ v(xck.xp10.xo.x2) v(xck.xp10.xo.xa) v(xck.xp11.c2n) v(xck.xp11.xf.c1n)
+ v(xck.xp11.xf.c1p) v(xck.xp11.xf.c2p) v(xck.xp11.xf.eb) v(xck.xp11.xf.t1)
+ v(xck.xp11.xf.t2) v(xck.xp11.xf.vb) v(xck.xp11.xo.x1) v(xck.xp11.xo.x2)
+ v(xck.xp11.xo.xa) v(xck.xp12.c2n) v(xck.xp12.xf.c1n) v(xck.xp12.xf.c1p)
+ v(xck.xp12.xf.c2p) v(xck.xp12.xf.eb) v(xck.xp12.xf.t1) v(xck.xp12.xf.t2)
+ v(xck.xp12.xf.vb) v(xck.xp12.xo.x1) v(xck.xp12.xo.x2) v(xck.xp12.xo.xa)
+ v(xck.xp13.c2n) v(xck.xp13.xf.c1n) v(xck.xp13.xf.c1p) v(xck.xp13.xf.c2p)
+ v(xck.xp13.xf.eb) v(xck.xp13.xf.t1) v(xck.xp13.xf.t2) v(xck.xp13.xf.vb)
+ v(xck.xp13.xo.x1) v(xck.xp13.xo.x2) v(xck.xp13.xo.xa) v(xck.xp14.c2n)
+ v(xck.xp14.xf.c1n) v(xck.xp14.xf.c1p) v(xck.xp14.xf.c2p) v(xck.xp14.xf.eb)
+ v(xck.xp14.xf.t1) v(xck.xp14.xf.t2) v(xck.xp14.xf.vb) v(xck.xp14.xo.x1)
+ v(xck.xp14.xo.x2) v(xck.xp14.xo.xa) v(xck.xp15.c2n) v(xck.xp15.xf.c1n)
+ v(xck.xp15.xf.c1p) v(xck.xp15.xf.c2p) v(xck.xp15.xf.eb) v(xck.xp15.xf.t1)
+ v(xck.xp15.xf.t2) v(xck.xp15.xf.vb) v(xck.xp15.xo.x1) v(xck.xp15.xo.x2)
+ v(xck.xp15.xo.xa) v(xck.xp2.c2n) v(xck.xp2.xf.c1n) v(xck.xp2.xf.c1p)
+ v(xck.xp2.xf.c2p) v(xck.xp2.xf.eb) v(xck.xp2.xf.t1) v(xck.xp2.xf.t2)
+ v(xck.xp2.xf.vb) v(xck.xp2.xo.x1) v(xck.xp2.xo.x2) v(xck.xp2.xo.xa)
+ v(xck.xp3.c2n) v(xck.xp3.xf.c1n) v(xck.xp3.xf.c1p) v(xck.xp3.xf.c2p)
+ v(xck.xp3.xf.eb) v(xck.xp3.xf.t1) v(xck.xp3.xf.t2) v(xck.xp3.xf.vb)
+ v(xck.xp3.xo.x1) v(xck.xp3.xo.x2) v(xck.xp3.xo.xa) v(xck.xp4.c2n)
+ v(xck.xp4.xf.c1n) v(xck.xp4.xf.c1p) v(xck.xp4.xf.c2p) v(xck.xp4.xf.eb)
+ v(xck.xp4.xf.t1) v(xck.xp4.xf.t2) v(xck.xp4.xf.vb) v(xck.xp4.xo.x1)
+ v(xck.xp4.xo.x2) v(xck.xp4.xo.xa) v(xck.xp5.c2n) v(xck.xp5.xf.c1n)
+ v(xck.xp5.xf.c1p) v(xck.xp5.xf.c2p) v(xck.xp5.xf.eb) v(xck.xp5.xf.t1)
+ v(xck.xp5.xf.t2) v(xck.xp5.xf.vb) v(xck.xp5.xo.x1) v(xck.xp5.xo.x2)
+ v(xck.xp5.xo.xa) v(xck.xp6.c2n) v(xck.xp6.xf.c1n) v(xck.xp6.xf.c1p)
+ v(xck.xp6.xf.c2p) v(xck.xp6.xf.eb) v(xck.xp6.xf.t1) v(xck.xp6.xf.t2)
+ v(xck.xp6.xf.vb) v(xck.xp6.xo.x1) v(xck.xp6.xo.x2) v(xck.xp6.xo.xa)
+ v(xck.xp7.c2n) v(xck.xp7.xf.c1n) v(xck.xp7.xf.c1p) v(xck.xp7.xf.c2p)
+ v(xck.xp7.xf.eb) v(xck.xp7.xf.t1) v(xck.xp7.xf.t2) v(xck.xp7.xf.vb)
+ v(xck.xp7.xo.x1) v(xck.xp7.xo.x2) v(xck.xp7.xo.xa) v(xck.xp8.c2n)
+ v(xck.xp8.xf.c1n) v(xck.xp8.xf.c1p) v(xck.xp8.xf.c2p) v(xck.xp8.xf.eb)
+ v(xck.xp8.xf.t1) v(xck.xp8.xf.t2) v(xck.xp8.xf.vb) v(xck.xp8.xo.x1)
+ v(xck.xp8.xo.x2) v(xck.xp8.xo.xa) v(xck.xp9.c2n) v(xck.xp9.xf.c1n)
+ v(xck.xp9.xf.c1p) v(xck.xp9.xf.c2p) v(xck.xp9.xf.eb) v(xck.xp9.xf.t1)
+ v(xck.xp9.xf.t2) v(xck.xp9.xf.vb) v(xck.xp9.xo.x1) v(xck.xp9.xo.x2)
+ v(xck.xp9.xo.xa) v(xck.xr.x0.em) v(xck.xr.x0.tail) v(xck.xr.x1.em)
+ v(xck.xr.x1.tail) v(xck.xr.x2.em) v(xck.xr.x2.tail) v(xck.xr.x3.em)
+ v(xck.xr.x3.tail) v(xck.xr.x4.em) v(xck.xr.x4.tail) v(xck.xr.x5.em)
+ v(xck.xr.x5.tail) v(xck.xr.x6.em) v(xck.xr.x6.tail) v(xck.xr.x7.em)
+ v(xck.xr.x7.tail) v(xlb0.inb) v(xlb0.ind) v(xlb1.inb) v(xlb1.ind) v(xlb2.inb)
+ v(xlb2.ind) v(xlf.inb) v(xlf.ind)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary

* use KLU below 0 C only
* The operating point at ff and 125 C, with the rails at the full supply, fails with KLU after
* every gmin and source stepping. Below 0 C the ramped rails converge with it.
if $temp lt 0
  option klu
end

* run the band table and stop at its end
stop when time = 154n
tran 10p 300n

* table segments: bands 0 to 7 at 0.7 V, band 7 at 1.7 V, bands 6 to 0 at 1.7 V
let start = vector(16)
let span = vector(16)
let k = 0
while k lt 16
  if k lt 8
    let start[$&k] = 52n + 6.5n*k
    let span[$&k] = 6.5n
  else
    let start[$&k] = 112n + 6n*(k - 9)
    let span[$&k] = 6n
  end
  let k = k + 1
end
let start[8] = 104n
let span[8] = 8n

* read each segment from 3 ns after its step over at most its last four periods
* The first period gives the number of half periods between the first and last crossings read.
let freq = vector(16)
let k = 0
while k lt 16
  let from = start[k] + 3n
  let to = start[k] + span[k]
  let ta = -1
  let tb = -1
  let tl = -1
  meas tran ta when v(xck.r0p)=v(xck.r0n) cross=1 td=$&from
  meas tran tb when v(xck.r0p)=v(xck.r0n) cross=3 td=$&from
  meas tran tl when v(xck.r0p)=v(xck.r0n) cross=last from=$&from to=$&to
  if ta lt 0 or tb lt ta or tl lt ta
    echo "error: no period read in table segment $&k"
    quit 1
  end
  let half = (tb - ta)/2
  let first = ta
  if tl - 8*half gt ta
    let before = tl - 8.5*half
    let first = -1
    meas tran first when v(xck.r0p)=v(xck.r0n) cross=1 td=$&before
    if first lt ta
      echo "error: no fourth period back in table segment $&k"
      quit 1
    end
  end
  let halves = floor((tl - first)/half + 0.5)
  let freq[$&k] = halves/(tl - first)/2
  let k = k + 1
end

* count each band at vpark as the search would, for 1.25 GHz (mode 1) and 1.0 GHz (mode 0)
let vp = -1
meas tran vp find v(vpark) at=153.9n
if vp lt 0.7 or vp gt 1.7
  echo "error: vpark outside the control window"
  quit 1
end
let low = vector(8)
let high = vector(8)
let b = 0
while b lt 8
  let low[$&b] = freq[b]
  let high[$&b] = freq[15 - b]
  let b = b + 1
end
let high[7] = freq[8]
let fpark = low + (high - low)*(vp - 0.7)
let target = vector(2)
let target[0] = 1.25e9
let target[1] = 1.0e9

* replay the binary search: trials 4, then kept | 2, kept | 1, the kept code and the pick
let seq = vector(10)
let vlock = vector(2)
let m = 0
while m lt 2
  let count = floor(64*fpark/target[m])
  let i = 5*m
  let code = 0
  let trial = 4
  let seq[$&i] = trial
  if count[trial] ge 64
    let code = trial
  end
  let trial = code + 2
  let i = i + 1
  let seq[$&i] = trial
  if count[trial] ge 64
    let code = trial
  end
  let trial = code + 1
  let i = i + 1
  let seq[$&i] = trial
  if count[trial] ge 64
    let code = trial
  end
  let i = i + 1
  let seq[$&i] = code
  let pick = code
  if code lt 7
    if count[code] ge 64
      if 64 - count[code + 1] lt count[code] - 64
        let pick = code + 1
      end
    end
  end
  let i = i + 1
  let seq[$&i] = pick
  let v = 0.7 + (target[m] - low[pick])/(high[pick] - low[pick])
  let v = v + (0.7 - v)*(v lt 0.7) + (1.7 - v)*(v gt 1.7)
  let vlock[$&m] = v
  let m = m + 1
end
echo band ends in Hz $&freq
echo vpark $&vp V
echo search codes for mode 1 then mode 0 $&seq
echo lock voltages for mode 1 then mode 0 $&vlock

* walk events from the end of the table, in the deck's time from the end of the wait
* The walk locks in mode 0, then changes to mode 1 and back. vctrl moves to vpark in 8 ns and
* the search starts one reference cycle after it. Each band change drives the OR of the old and
* new codes for 8 ns and holds the new code for 2 ns. After the search vctrl returns to the new
* mode's lock voltage in 4 ns.
let evt = vector(32)
let evc = vector(32)
let vt = vector(16)
let vv = vector(16)
let t = 114n
let cur = seq[9]
let evt[0] = t
let evc[0] = cur
let events = 1
let vt[0] = t
let vv[0] = 1.7
let vt[1] = t + 2n
let vv[1] = vlock[1]
let t = t + 2n
let points = 2
let m = 0
while m lt 2
  let vt[$&points] = t + 8n
  let vv[$&points] = vp
  let points = points + 1
  let t = t + 8n
  let j = 0
  while j lt 5
    let i = 5*m + j
    let next = seq[i]
    if next ne cur
      let both = 0
      let weight = 1
      while weight lt 8
        let one = floor(cur/weight) - 2*floor(cur/(2*weight))
        let two = floor(next/weight) - 2*floor(next/(2*weight))
        let both = both + weight*(one + (two - one)*(two gt one))
        let weight = 2*weight
      end
      let evt[$&events] = t
      let evc[$&events] = both
      let events = events + 1
      let evt[$&events] = t + 8n
      let evc[$&events] = next
      let events = events + 1
      let t = t + 10n
      let cur = next
    end
    let j = j + 1
  end
  let vt[$&points] = t
  let vv[$&points] = vp
  let points = points + 1
  let t = t + 4n
  let vt[$&points] = t
  let vv[$&points] = vlock[m]
  let points = points + 1
  let m = m + 1
end
let walkend = t

* build the walk's sources and run it
set pw = ( 0 1.7 )
let n = 0
while n lt points
  let x = vt[n]
  let y = vv[n]
  set pw = ( $pw $&x $&y )
  let n = n + 1
end
alter @vtable[pwl] = [ $pw ]
let weight = 1
let bit = 0
while bit lt 3
  set pw = ( 0 0 )
  let was = 0
  let n = 0
  while n lt events
    let code = evc[n]
    let level = vddlc*(floor(code/weight) - 2*floor(code/(2*weight)))
    if level ne was
      let x = evt[n]
      let x2 = evt[n] + 60p
      set pw = ( $pw $&x $&was $&x2 $&level )
      let was = level
    end
    let n = n + 1
  end
  if bit eq 0
    alter @vb0[pwl] = [ $pw ]
  end
  if bit eq 1
    alter @vb1[pwl] = [ $pw ]
  end
  if bit eq 2
    alter @vb2[pwl] = [ $pw ]
  end
  let weight = 2*weight
  let bit = bit + 1
end
let stopat = walkend + 40n
stop when time = $&stopat
resume
write table.raw
rusage
.endc
.end
