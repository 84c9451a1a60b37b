* phase spacing bench
.include ../ip/clock.spice

.param vc=1.2 b0v=0 b1v=0 b2v=0
.param pi=3.14159265 kick=0.4m

* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* control voltage, trimmed inside the run
Vc vctrl 0 {vc}

* band code
Vb0 band0 0 {vddl*b0v}
Vb1 band1 0 {vddl*b1v}
Vb2 band2 0 {vddl*b2v}
XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift

* ring, buffers and divider in mode 1, each phase into a 50 fF sampler
Vdiv5 div5 0 {vddl}
XCK vctrl b0 b0b b1 b1b b2 b2b ib_ring vsw 0 ib_div ib_buf div5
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

* start-up kick along the ring, the fundamental
Ik0 xck.r0n xck.r0p pwl(0 0 50p {kick*sin(pi*0.5/8)} 250p {kick*sin(pi*0.5/8)} 300p 0)
Ik1 xck.r1n xck.r1p pwl(0 0 50p {kick*sin(pi*1.5/8)} 250p {kick*sin(pi*1.5/8)} 300p 0)
Ik2 xck.r2n xck.r2p pwl(0 0 50p {kick*sin(pi*2.5/8)} 250p {kick*sin(pi*2.5/8)} 300p 0)
Ik3 xck.r3n xck.r3p pwl(0 0 50p {kick*sin(pi*3.5/8)} 250p {kick*sin(pi*3.5/8)} 300p 0)
Ik4 xck.r4n xck.r4p pwl(0 0 50p {kick*sin(pi*4.5/8)} 250p {kick*sin(pi*4.5/8)} 300p 0)
Ik5 xck.r5n xck.r5p pwl(0 0 50p {kick*sin(pi*5.5/8)} 250p {kick*sin(pi*5.5/8)} 300p 0)
Ik6 xck.r6n xck.r6p pwl(0 0 50p {kick*sin(pi*6.5/8)} 250p {kick*sin(pi*6.5/8)} 300p 0)
Ik7 xck.r7n xck.r7p pwl(0 0 50p {kick*sin(pi*7.5/8)} 250p {kick*sin(pi*7.5/8)} 300p 0)

* A 1 Gohm shunt on every node lets the operating point converge (the kit's thermal nodes
* are otherwise tied by 1 Tohm); it leaks 2 nA at most. Options in the netlist survive each reset.
.option klu rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Vectors do not survive a reset, so the search keeps its state in variables.
* search the band at the park voltage as the logic does
set code = 4
set step = 2
set best = 4
set besterr = 1e12
set pass = 0
while $pass lt 3
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alterparam b0v = $&bit0
  alterparam b1v = $&bit1
  alterparam b2v = $&bit2
  reset
  tran 10p 10n
  let tstart = -1
  let tstop = -2
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=5n
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=5n
  let freq = 3/(tstop-tstart)
  let err = abs(freq - 1.25e9)
  echo "search code $code freq $&freq"
  if err lt $besterr
    set besterr = $&err
    set best = $code
  end
  if freq gt 1.25e9
    let next = $code + $step
  else
    let next = $code - $step
  end
  set code = $&next
  let half = floor($step/2)
  set step = $&half
  let more = $pass + 1
  set pass = $&more
end
let bit0 = $best - 2*floor($best/2)
let bit1 = floor($best/2) - 2*floor($best/4)
let bit2 = floor($best/4)
alterparam b0v = $&bit0
alterparam b1v = $&bit1
alterparam b2v = $&bit2
echo "band = $best"

* trim the control voltage to 1.25 GHz by secant steps
set vnow = 1.2
set vlast = 1.2
set flast = 0
set pass = 0
set done = 0
while $pass lt 6
  alterparam vc = $vnow
  reset
  tran 10p 10n
  let tstart = -1
  let tstop = -2
  meas tran tstart when v(xck.r0p)=v(xck.r0n) rise=1 td=5n
  meas tran tstop when v(xck.r0p)=v(xck.r0n) rise=4 td=5n
  let fnow = 3/(tstop-tstart)
  echo "trim vctrl $vnow freq $&fnow"
  if abs(fnow/1.25e9 - 1) lt 5e-4
    set done = 1
    break
  end
  if $pass eq 0
    let slope = 0.3*fnow
  else
    let slope = (fnow - $flast)/($vnow - $vlast)
  end
  let vnext = $vnow + (1.25e9 - fnow)/slope
  if vnext gt 1.8
    let vnext = 1.8
  end
  if vnext lt 0.6
    let vnext = 0.6
  end
  set vlast = $vnow
  set flast = $&fnow
  set vnow = $&vnext
  let more = $pass + 1
  set pass = $&more
end
echo "vctrl_trim = $vnow"
echo "trim_done = $done"

* measure eight cycles and more after settling
alterparam vc = $vnow
reset
tran 5p 24n
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
