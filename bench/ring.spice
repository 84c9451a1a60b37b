* ring bench
.include ../ip/clock.spice

.param b0v=0 b1v=0 b2v=0 walk=0 harm=0 mode=1
.param pi=3.14159265 kick=0.4m

* supplies and bias
Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* control voltage, stepped from one end of the window to the other for the band ends,
* held at the top for the harmonic start, and moved as in a mode change for the walk
Vc vc0 0 {0.7*(1-walk-harm) + 1.7*harm + 1.55*walk}
Vw vctrl vc0 pwl(0 0 9n 0 9.5n {1-walk-harm} 20n {(1-walk-harm) - 0.35*walk} 44n {-0.35*walk}
+ 60n {-0.7*walk} 80n {-0.7*walk})

* band code, held or walked through 2 4 2 3 4 6 7 3 0 1 0 4 5 4 5 4 every 4 ns with 60 ps edges
Vb0 band0 b0w {vddl*b0v*(1-walk)}
Vb1 band1 b1w {vddl*b1v*(1-walk)}
Vb2 band2 b2w {vddl*b2v*(1-walk)}
Vw0 b0w 0 pwl(0 0 12n 0 12.06n {vddl*walk} 16n {vddl*walk} 16.06n 0 24n 0 24.06n {vddl*walk}
+ 32n {vddl*walk} 32.06n 0 36n 0 36.06n {vddl*walk} 40n {vddl*walk} 40.06n 0 48n 0 48.06n {vddl*walk}
+ 52n {vddl*walk} 52.06n 0 56n 0 56.06n {vddl*walk} 60n {vddl*walk} 60.06n 0)
Vw1 b1w 0 pwl(0 {vddl*walk} 4n {vddl*walk} 4.06n 0 8n 0 8.06n {vddl*walk} 16n {vddl*walk} 16.06n 0
+ 20n 0 20.06n {vddl*walk} 32n {vddl*walk} 32.06n 0)
Vw2 b2w 0 pwl(0 0 4n 0 4.06n {vddl*walk} 8n {vddl*walk} 8.06n 0 16n 0 16.06n {vddl*walk}
+ 28n {vddl*walk} 28.06n 0 44n 0 44.06n {vddl*walk})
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

* start-up kick along the ring, the fundamental (mode 1) or the third harmonic (mode 3)
Ik0 xck.r0n xck.r0p pwl(0 0 50p {kick*sin(mode*pi*0.5/8)} 250p {kick*sin(mode*pi*0.5/8)} 300p 0)
Ik1 xck.r1n xck.r1p pwl(0 0 50p {kick*sin(mode*pi*1.5/8)} 250p {kick*sin(mode*pi*1.5/8)} 300p 0)
Ik2 xck.r2n xck.r2p pwl(0 0 50p {kick*sin(mode*pi*2.5/8)} 250p {kick*sin(mode*pi*2.5/8)} 300p 0)
Ik3 xck.r3n xck.r3p pwl(0 0 50p {kick*sin(mode*pi*3.5/8)} 250p {kick*sin(mode*pi*3.5/8)} 300p 0)
Ik4 xck.r4n xck.r4p pwl(0 0 50p {kick*sin(mode*pi*4.5/8)} 250p {kick*sin(mode*pi*4.5/8)} 300p 0)
Ik5 xck.r5n xck.r5p pwl(0 0 50p {kick*sin(mode*pi*5.5/8)} 250p {kick*sin(mode*pi*5.5/8)} 300p 0)
Ik6 xck.r6n xck.r6p pwl(0 0 50p {kick*sin(mode*pi*6.5/8)} 250p {kick*sin(mode*pi*6.5/8)} 300p 0)
Ik7 xck.r7n xck.r7p pwl(0 0 50p {kick*sin(mode*pi*7.5/8)} 250p {kick*sin(mode*pi*7.5/8)} 300p 0)

* A 1 Gohm shunt on every node lets the operating point converge (the kit's thermal nodes
* are otherwise tied by 1 Tohm); it leaks 2 nA at most. Options in the netlist survive each reset.
.option klu rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each band at both ends of the control window, 0.7 V then 1.7 V
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alterparam b0v = $&bit0
  alterparam b1v = $&bit1
  alterparam b2v = $&bit2
  reset
  tran 10p 18n
  let tlo1 = -1
  let tlo2 = -2
  let thi1 = -1
  let thi2 = -2
  meas tran tlo1 when v(xck.r0p)=v(xck.r0n) rise=1 td=5n
  meas tran tlo2 when v(xck.r0p)=v(xck.r0n) rise=3 td=5n
  meas tran thi1 when v(xck.r0p)=v(xck.r0n) rise=1 td=14n
  meas tran thi2 when v(xck.r0p)=v(xck.r0n) rise=3 td=14n
  let flo = 2/(tlo2-tlo1)/1e9
  let fhi = 2/(thi2-thi1)/1e9
  echo "freq_b{$code}_lo = $&flo"
  echo "freq_b{$code}_hi = $&fhi"
end

* third-harmonic start in the fastest band
alterparam b0v = 0
alterparam b1v = 0
alterparam b2v = 0
alterparam mode = 3
alterparam harm = 1
reset
tran 10p 30n
wrdata start.txt v(xck.r0p) v(xck.r0n)

* band walk as in a mode change
alterparam mode = 1
alterparam harm = 0
alterparam walk = 1
reset
tran 10p 68n
rusage
wrdata walk.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
