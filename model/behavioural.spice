* pirlane behavioural loop, mode 1, tt

* design point
.param vdda_v=2.5 vddl_v=1.2
.param fref=125meg
* pump, ring gain and lock voltage as measured by the loop bench at tt
.param icp=93u
* up source 2 % strong, the pump's limit, so that the settled offset has a known value
.param mismatch=0.02
.param f0=1.25g v0=1.14 gain=0.44
.param fpole=150meg
.param treset=400p

* reference leads the first feedback edge by this much
.param lead=0.5n

* Set every XSPICE delay in these models, because each one defaults to 1 ns.

* detector
.subckt pfd_model ref fb up dn vddl vss treset=400p
Cref ref vss 5f $ flop clock pin
Cfb fb vss 5f $ flop clock pin

* Square up both inputs before the bridges. A bridge only sees a crossing at the
* next time point, and these 2 ps edges force sub-ps steps there.
Brefs refx vss v=0.5*(1+tanh(40*(v(ref,vss)-0.5*v(vddl,vss))))
Bfbs fbx vss v=0.5*(1+tanh(40*(v(fb,vss)-0.5*v(vddl,vss))))
Rrefs refx refs 100
Rfbs fbx fbs 100
Crefs refs vss 20f $ 2 ps with 100 ohm
Cfbs fbs vss 20f $ 2 ps with 100 ohm

* flops with reset through a delay
Aedge [refs fbs] [refd fbd] sense
Aone one tie
Aup one refd NULL reset upd NULL flop
Adn one fbd NULL reset dnd NULL flop
Aand [upd dnd] reset overlap

* drive from vddl
Aout [upd dnd] [upa dna] drive
Bup up vss v=v(vddl,vss)*v(upa)
Bdn dn vss v=v(vddl,vss)*v(dna)
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model tie d_pullup(load=1f)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model overlap d_and(rise_delay={treset} fall_delay=10p) $ sets the up and dn overlap
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends pfd_model

* level shift
.subckt lvl_model in out outb vdda vddl vss
Bout outx vss v=v(vdda,vss)*0.5*(1+tanh(12*(v(in,vss)/v(vddl,vss)-0.5)))
Boutb outbx vss v=v(vdda,vss)-v(outx,vss)
Rout outx out 1k
Routb outbx outb 1k
Cout out vss 15f $ 30 ps edges
Coutb outb vss 15f $ 30 ps edges
.ends lvl_model

* charge pump
.subckt cp_model up upb dn dnb park ib vpark vctrl vdda vss icp=100u mismatch=0
Rib ib vss 70k $ mirror input, 0.7 V at one 10 uA ib unit

* steer the sources, or park vctrl on vpark
Bup vdda vctrl i={icp*(1+mismatch)}*v(onup)*(1-v(parked))
Bdn vctrl vss i={icp}*v(ondn)*(1-v(parked))
Bpark vctrl vpark i=v(parked)*v(vctrl,vpark)/1k

* find switch states, 0 to 1
Bonup onup vss v=0.5*(1+tanh((v(up)-v(upb))/0.25))
Bondn ondn vss v=0.5*(1+tanh((v(dn)-v(dnb))/0.25))
Bparked parked vss v=0.5*(1+tanh((v(park,vss)-0.5*v(vdda,vss))/0.1))
.ends cp_model

* loop filter
.subckt lpf_model vctrl vss
R1 vctrl mid 7.4k $ 5.9 MHz unity gain with 93 uA and 550 MHz/V at N = 10
C1 mid vss 21.6p $ zero at 1.0 MHz
C2 vctrl vss 0.54p $ C1/40, ripple pole near 41 MHz
.ends lpf_model

* oscillator
.subckt vco_model vctrl ph0 vdda vss f0=1.25g v0=1.2 gain=0.25 fpole=150meg
* follow vctrl through the vbp pole
Bsense sense vss v=v(vctrl,vss)
Rpole sense vbp 1k
Cpole vbp vss {1/(6.283185307*1k*fpole)}

* integrate frequency into phase, in cycles
Bfreq vss phase i=1n*max({f0}*(1+{gain}*(v(vbp,vss)-{v0})), 0.1*{f0})
Cphase phase vss 1n

* square up the phase, rising at whole cycles
Bout outx vss v=v(vdda,vss)*0.5*(1+tanh(10*sin(2*pi*v(phase,vss))))
Rout outx ph0 500
Cout ph0 vss 20f $ 20 ps edges with 500 ohm
.ends vco_model

* feedback divider
.subckt div_model ck div5 out vddl vss
Cck ck vss 5f $ clock pin

* square up the clock as in the detector, at half of its 2.5 V swing
Bcks ckx vss v=0.5*(1+tanh(40*(v(ck,vss)-1.25)))
Rcks ckx cks 100
Ccks cks vss 20f $ 2 ps with 100 ohm
Ack [cks] [ckd] sense
Adiv5 [div5] [div5d] level

* divide by 2
Ahalf halfn ckd NULL NULL half halfn flop
* divide by 4 or 5, states 000 100 110 (011 001 when div5)
Anor [qb qc] da nor
Aand [qb div5d] dc and
Aa da half NULL NULL qa NULL flop
Ab qa half NULL NULL qb NULL flop
Ac dc half NULL NULL qc NULL flop

* drive from vddl
Aout [qb] [outa] drive
Bout out vss v=v(vddl,vss)*v(outa)
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model level adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model nor d_nor(rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends div_model

* supplies and controls
Vdda vdda 0 {vdda_v}
Vddl vddl 0 {vddl_v}
Vdiv5 div5 0 {vddl_v}
Vpark vpark 0 {v0}
Vrelease park 0 0
Iib vdda ib 10u

* reference through 50 ohm
Vref refsrc 0 pulse(0 {vddl_v} {tref0} 100p 100p {0.5/fref-100p} {1/fref})
Rref refsrc ref 50

* loop
Xpfd ref fb up dn vddl 0 pfd_model treset={treset}
Xup up uph upbh vdda vddl 0 lvl_model
Xdn dn dnh dnbh vdda vddl 0 lvl_model
Xcp uph upbh dnh dnbh park ib vpark vctrl vdda 0 cp_model icp={icp} mismatch={mismatch}
Xlpf vctrl 0 lpf_model
Xvco vctrl ph0 vdda 0 vco_model f0={f0} v0={v0} gain={gain} fpole={fpole}
Xdiv ph0 div5 fb vddl 0 div_model

* start in lock with a phase step
* (the first feedback edge is the third ph0 edge from phase -0.25, plus the divider's latency)
.param tfb0={2.25/f0+103p}
.param tref0={tfb0-lead-50p}
.ic v(vctrl)={v0} v(xlpf.mid)={v0} v(xvco.phase)=-0.25

.options method=trap noinit

.control
set num_threads=1
echo running 1 us with a 0.5 ns phase step
tran 5p 1u 0 10p

* take edge times, one pair per reference cycle
let cycles = 124
let tref = vector(cycles)
let err = vector(cycles)
let k = 0
while k < cycles
  let edge = k + 1
  meas tran tr when v(ref)=0.6 rise=$&edge
  meas tran lag trig v(ref) val=0.6 rise=$&edge targ v(fb) val=0.6 rise=$&edge
  let tref[k] = tr
  let err[k] = lag
  let k = k + 1
end

* find the last cycle outside 20 ps
let last = -1
let k = 0
while k < cycles
  if abs(err[k]) > 20p
    let last = k
  end
  let k = k + 1
end
if last > cycles - 17
  echo error: the loop has not settled within the run
  quit 1
end
let settle_ns = tref[last + 1] * 1e9

* summarise the last 16 cycles
let worst = 0
let total = 0
let k = cycles - 16
while k < cycles
  if abs(err[k]) > worst
    let worst = abs(err[k])
  end
  let total = total + err[k]
  let k = k + 1
end
let lock_err_ps = worst * 1e12
let static_pe_ps = total / 16 * 1e12
let init_err_ps = err[0] * 1e12

* measure the pump on-times over the same cycles
let t1 = tref[cycles - 17]
let t2 = tref[cycles - 1]
meas tran up_on integ v(xcp.onup) from=$&t1 to=$&t2
meas tran dn_on integ v(xcp.ondn) from=$&t1 to=$&t2
let up_on_ps = up_on / 16 * 1e12
let dn_on_ps = dn_on / 16 * 1e12

echo init_err_ps = $&init_err_ps
echo settle_ns = $&settle_ns
echo lock_err_ps = $&lock_err_ps
echo static_pe_ps = $&static_pe_ps
echo up_on_ps = $&up_on_ps
echo dn_on_ps = $&dn_on_ps
.endc
.end
