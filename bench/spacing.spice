* phase spacing bench
.include ../ip/clock.spice

.param vc=1.2 code=4
.param pi=3.14159265 kick=0.4m

* bias supply
Vddb vddb 0 {vdd}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vddb 0 bias

* ring rails
* Below 0 C the rails ramp from zero in 2 ns behind a settled bias, because the operating point
* of the powered ring fails at -40 C, as in the ring bench.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Numbers cross from one run to the next in set variables, because a reset drops the vectors.
* search the band at vctrl 1.2 V as the logic does, keeping the code nearest 1.25 GHz
set code = 4
set step = 2
set best = 4
set besterr = 1e12
set pass = 0
while $pass lt 3
  alterparam code = $code
  reset
  tran 10p 16n
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=6n
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=6n
  let freq = 3/(tstop - tstart)
  let err = abs(freq - 1.25e9)
  echo "band search: code $code at $&freq Hz"
  if err lt $besterr
    set besterr = $&err
    set best = $code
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

* trim vctrl to 1.25 GHz by secant steps from 1.2 V
set vlast = 1.2
set flast = 0
set vnow = 1.2
set pass = 0
while $pass lt 5
  alterparam vc = $vnow
  reset
  tran 10p 16n
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=6n
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=6n
  let fnow = 3/(tstop - tstart)
  echo "trim: vctrl $vnow V at $&fnow Hz"
  if abs(fnow/1.25e9 - 1) lt 5e-4
    break
  end
  let vnext = $vnow + (1.25e9 - fnow)/(0.3*fnow)
  if $pass gt 0
    let vnext = $vnow + (1.25e9 - fnow)*($vnow - $vlast)/(fnow - $flast)
  end
  let vnext = vnext + (0.6 - vnext)*(vnext lt 0.6) + (1.8 - vnext)*(vnext gt 1.8)
  set vlast = $vnow
  set flast = $&fnow
  set vnow = $&vnext
  let more = $pass + 1
  set pass = $&more
end
echo "vctrl_trim = $vnow"

* run on until every self-bias has settled, then keep the phases for the post script
alterparam vc = $vnow
reset
tran 5p 40n
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
