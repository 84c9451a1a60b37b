* harmonic start bench
.include ../ip/oscillator.spice
.include ../ip/bias.spice

.param pi=3.14159265 kick=0.4m

* rails
* As in the ring bench, the rails ramp from zero behind a settled bias below 0 C and start at
* the full supply above it, because the operating point fails the other way round at either end.
.param ramp=20n start=20n
Vddb vddb 0 {vdd}
Bdd vdda 0 v = temper < 0 ? vdd*min(time/ramp, 1) : vdd
Bddl vddl 0 v = temper < 0 ? vddl*min(time/ramp, 1) : vddl

* band 0 at the top of the window, filter bypass until 8 ns after the start
Vctrl vctrl 0 1.7
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vfast fastl 0 dc 0 pwl(0 {vddl} {start+8n} {vddl} {start+8.06n} 0)
Vdiv5 div5 0 dc 0 pwl(0 0 {max(start, 10p)} {vddl})
XLB0 band0 b0 b0b vdda vddl 0 lvlshift
XLB1 band1 b1 b1b vdda vddl 0 lvlshift
XLB2 band2 b2 b2b vdda vddl 0 lvlshift
XLF fastl fast fastb vdda vddl 0 lvlshift

* two identical oscillators, each with its own bias block
* xf starts in the fundamental and is the reference, xh starts in the third harmonic.
XBF vbgf ib_cpf ib_ringf ib_divf ib_buff vswf vparkf vddb 0 bias
XF vctrl b0 b0b b1 b1b b2 b2b ib_ringf vswf fast ib_divf ib_buff div5 fbf vdda vddl 0 oscillator
XBH vbgh ib_cph ib_ringh ib_divh ib_bufh vswh vparkh vddb 0 bias
XH vctrl b0 b0b b1 b1b b2 b2b ib_ringh vswh fast ib_divh ib_bufh div5 fbh vdda vddl 0 oscillator

* ring clamps
* Below 0 C the rail ramp alone starts a free ring in its fundamental before any kick, so a
* 100 ohm differential shunt on every stage of both rings holds them at rest until the kick.
Vclamp clamp 0 pwl(0 1 {start+8.95n} 1 {start+9n} 0)
Bcf0 xf.r0p xf.r0n i = 10m*v(clamp)*(v(xf.r0p)-v(xf.r0n))
Bcf1 xf.r1p xf.r1n i = 10m*v(clamp)*(v(xf.r1p)-v(xf.r1n))
Bcf2 xf.r2p xf.r2n i = 10m*v(clamp)*(v(xf.r2p)-v(xf.r2n))
Bcf3 xf.r3p xf.r3n i = 10m*v(clamp)*(v(xf.r3p)-v(xf.r3n))
Bcf4 xf.r4p xf.r4n i = 10m*v(clamp)*(v(xf.r4p)-v(xf.r4n))
Bcf5 xf.r5p xf.r5n i = 10m*v(clamp)*(v(xf.r5p)-v(xf.r5n))
Bcf6 xf.r6p xf.r6n i = 10m*v(clamp)*(v(xf.r6p)-v(xf.r6n))
Bcf7 xf.r7p xf.r7n i = 10m*v(clamp)*(v(xf.r7p)-v(xf.r7n))
Bch0 xh.r0p xh.r0n i = 10m*v(clamp)*(v(xh.r0p)-v(xh.r0n))
Bch1 xh.r1p xh.r1n i = 10m*v(clamp)*(v(xh.r1p)-v(xh.r1n))
Bch2 xh.r2p xh.r2n i = 10m*v(clamp)*(v(xh.r2p)-v(xh.r2n))
Bch3 xh.r3p xh.r3n i = 10m*v(clamp)*(v(xh.r3p)-v(xh.r3n))
Bch4 xh.r4p xh.r4n i = 10m*v(clamp)*(v(xh.r4p)-v(xh.r4n))
Bch5 xh.r5p xh.r5n i = 10m*v(clamp)*(v(xh.r5p)-v(xh.r5n))
Bch6 xh.r6p xh.r6n i = 10m*v(clamp)*(v(xh.r6p)-v(xh.r6n))
Bch7 xh.r7p xh.r7n i = 10m*v(clamp)*(v(xh.r7p)-v(xh.r7n))

* start kicks 9 ns after the start along each ring, mode 1 on xf and mode 3 on xh
.param kon={start+9.05n} khold={start+9.25n} koff={start+9.3n}
Ikf0 xf.r0n xf.r0p pwl(0 0 {kon} {kick*sin(pi*0.5/8)} {khold} {kick*sin(pi*0.5/8)} {koff} 0)
Ikf1 xf.r1n xf.r1p pwl(0 0 {kon} {kick*sin(pi*1.5/8)} {khold} {kick*sin(pi*1.5/8)} {koff} 0)
Ikf2 xf.r2n xf.r2p pwl(0 0 {kon} {kick*sin(pi*2.5/8)} {khold} {kick*sin(pi*2.5/8)} {koff} 0)
Ikf3 xf.r3n xf.r3p pwl(0 0 {kon} {kick*sin(pi*3.5/8)} {khold} {kick*sin(pi*3.5/8)} {koff} 0)
Ikf4 xf.r4n xf.r4p pwl(0 0 {kon} {kick*sin(pi*4.5/8)} {khold} {kick*sin(pi*4.5/8)} {koff} 0)
Ikf5 xf.r5n xf.r5p pwl(0 0 {kon} {kick*sin(pi*5.5/8)} {khold} {kick*sin(pi*5.5/8)} {koff} 0)
Ikf6 xf.r6n xf.r6p pwl(0 0 {kon} {kick*sin(pi*6.5/8)} {khold} {kick*sin(pi*6.5/8)} {koff} 0)
Ikf7 xf.r7n xf.r7p pwl(0 0 {kon} {kick*sin(pi*7.5/8)} {khold} {kick*sin(pi*7.5/8)} {koff} 0)
Ikh0 xh.r0n xh.r0p pwl(0 0 {kon} {kick*sin(3*pi*0.5/8)} {khold} {kick*sin(3*pi*0.5/8)} {koff} 0)
Ikh1 xh.r1n xh.r1p pwl(0 0 {kon} {kick*sin(3*pi*1.5/8)} {khold} {kick*sin(3*pi*1.5/8)} {koff} 0)
Ikh2 xh.r2n xh.r2p pwl(0 0 {kon} {kick*sin(3*pi*2.5/8)} {khold} {kick*sin(3*pi*2.5/8)} {koff} 0)
Ikh3 xh.r3n xh.r3p pwl(0 0 {kon} {kick*sin(3*pi*3.5/8)} {khold} {kick*sin(3*pi*3.5/8)} {koff} 0)
Ikh4 xh.r4n xh.r4p pwl(0 0 {kon} {kick*sin(3*pi*4.5/8)} {khold} {kick*sin(3*pi*4.5/8)} {koff} 0)
Ikh5 xh.r5n xh.r5p pwl(0 0 {kon} {kick*sin(3*pi*5.5/8)} {khold} {kick*sin(3*pi*5.5/8)} {koff} 0)
Ikh6 xh.r6n xh.r6p pwl(0 0 {kon} {kick*sin(3*pi*6.5/8)} {khold} {kick*sin(3*pi*6.5/8)} {koff} 0)
Ikh7 xh.r7n xh.r7p pwl(0 0 {kon} {kick*sin(3*pi*7.5/8)} {khold} {kick*sin(3*pi*7.5/8)} {koff} 0)

* divider latch offsets, as in the ring bench
Ioffmf 0 xf.xd2.mp 2u
Ioffsf 0 xf.q2p 2u
Ioffmh 0 xh.xd2.mp 2u
Ioffsh 0 xh.q2p 2u

.option rshunt=1e9
.save v(xf.r0p) v(xf.r0n) v(xf.r4p) v(xf.r4n) v(xh.r0p) v(xh.r0n) v(xh.r4p) v(xh.r4n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start the clamps and kicks at the end of the ramp below 0 C and at once above it
* Above 0 C the operating point already holds the full supply and settled filters, so the
* run need not wait. Below 0 C the run uses KLU, as in the ring bench. With KLU a 10 ns ramp
* stops at 9 ns on a time step of 1e-23 s in cml2cmos at ff and -40 C, so the ramp stays 20 ns.
* Either run stops 11 ns after the kick. Both rings run within 0.1 % of their final frequency
* from 4 ns after it at ss and ff.
if $temp lt 0
  option klu
  tran 10p 40n
else
  alterparam start=0
  reset
  tran 10p 20n
end
wrdata start.txt v(xf.r0p) v(xf.r0n) v(xf.r4p) v(xf.r4n) v(xh.r0p) v(xh.r0n) v(xh.r4p) v(xh.r4n)
rusage
.endc
.end
