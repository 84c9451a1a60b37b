phase buffer and CML to CMOS converter
.include ../ip/phbuf.spice

* supplies, one pair for each block
Vpa pa 0 {vdd}
Vpl pl 0 {vddl}
Vca ca 0 {vdd}
Vcl cl 0 {vddl}

* bias lines as bias hands them out: a unit diode fed by an ideal 10 uA a unit
Ibp 0 ibp 40u
XMbp ibp ibp 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.8p ad=0.8p ps=4.8u pd=4.8u
Ibc 0 ibc 40u
XMbc ibc ibc 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* phbuf: antiphase CML with 60 ps edges behind 300 ohm; Vos adds an input offset
Vp sp 0 pulse({vdd} {vdd-0.3} 0.4n 60p 60p 0.34n 0.8n) ac 1
Vn sn 0 pulse({vdd-0.3} {vdd} 0.4n 60p 60p 0.34n 0.8n) ac 1 180
Vos sp sp1 dc 0
Rp sp1 inp 300
Rn sn inn 300
* The averaging links are left open. In the clock the two neighbours sit 1/16 of a period either
* side, so the links carry little current at the edge (16 uW a link at tt).
Xbuf inp inn out ibp avl avr pa pl 0 phbuf
* lane sampler and its wire
Cload out 0 50f

* cml2cmos: div2 outputs with their wire load
Vcp cp0 0 pulse({vdd} {vdd-0.3} 0.45n 60p 60p 0.3n 0.91n)
Vcn cn0 0 pulse({vdd-0.3} {vdd} 0.45n 60p 60p 0.3n 0.91n)
Rcp cp0 cinp 300
Rcn cn0 cinn 300
Ccp cinp 0 50f
Ccn cinn 0 50f
Xc2c cinp cinn cout ibc ca cl 0 cml2cmos
* clock input of div45
Xck ckb cout cl 0 sg13g2_inv_2

.control
set num_threads=1
option method=trap

* read the corner's supplies
op
let vhi = v(pa)
let vlo = v(pa) - 0.3
let vmid = v(pa) - 0.15
let vl = v(pl)
let half = v(pl)/2
set hi = "$&vhi"
set lo = "$&vlo"
set mid = "$&vmid"
set vl = "$&vl"
set half = "$&half"
set vcemax = 0
set lvmax = 0
set lvmin = 0

* Numbers pass between plots and into meas and alter as set variables, because vectors of an
* earlier plot are out of reach after the next tran, and $& is not expanded inside a loop.
* Tag 1251 repeats 1.25 GHz with a 2.5 mV input offset.
foreach tag 1250 600 1750 2200 1251
  * set the phbuf and cml2cmos sources
  let f = $tag*1e6
  let fc = 1.1e9
  if $tag = 1251
    let f = 1.25e9
    alter @vos[dc] = 2.5m
  end
  if $tag = 600
    let fc = 0.3e9
  end
  let per = 1/f
  let perc = 1/fc
  * The phbuf self-bias takes about 25 ns and cml2cmos's about 100 ns, so phbuf is read at 30 ns
  * or later.
  let tstop = 12*per
  if tstop lt 30n
    let tstop = 30n
  end
  if tstop < 8*perc
    let tstop = 8*perc
  end
  let pw = per/2 - 60p
  let pwc = perc/2 - 60p
  let td = per/2
  let tdc = perc/2
  let tstep = per/250
  let t0 = tstop - 3.2*per
  let t0c = tstop - 3.2*perc
  let tavg = tstop - 2*per
  let tavgc = tstop - 2*perc
  set per = "$&per"
  set perc = "$&perc"
  set pw = "$&pw"
  set pwc = "$&pwc"
  set td = "$&td"
  set tdc = "$&tdc"
  set tstop = "$&tstop"
  set tstep = "$&tstep"
  set t0 = "$&t0"
  set t0c = "$&t0c"
  set tavg = "$&tavg"
  set tavgc = "$&tavgc"
  alter @vp[pulse] = [ $hi $lo $td 60p 60p $pw $per ]
  alter @vn[pulse] = [ $lo $hi $td 60p 60p $pw $per ]
  alter @vcp[pulse] = [ $hi $lo $tdc 60p 60p $pwc $perc ]
  alter @vcn[pulse] = [ $lo $hi $tdc 60p 60p $pwc $perc ]

  * run 12 periods, or 8 of the converter's
  tran $tstep $tstop 0
  let vdi = v(inp) - v(inn)
  let vdc = v(cinp) - v(cinn)

  * delays from the crossing of the inputs at the pins to half of vddl
  meas tran tinr when vdi=0 rise=1 td=$t0
  meas tran tinf when vdi=0 fall=1 td=$t0
  set tinr = "$&tinr"
  set tinf = "$&tinf"
  meas tran toutr when v(out)=$half rise=1 td=$tinr
  meas tran toutf when v(out)=$half fall=1 td=$tinf
  let phbuf_delay_rise_ps_$tag = (toutr - tinr)*1e12
  let phbuf_delay_fall_ps_$tag = (toutf - tinf)*1e12

  * pulse widths over two periods
  meas tran tr1 when v(out)=$half rise=1 td=$t0
  set tr1 = "$&tr1"
  meas tran tf1 when v(out)=$half fall=1 td=$tr1
  set tf1 = "$&tf1"
  meas tran tr2 when v(out)=$half rise=1 td=$tf1
  set tr2 = "$&tr2"
  meas tran tf2 when v(out)=$half fall=1 td=$tr2
  let pulses = vector(3)
  let pulses[0] = tf1 - tr1
  let pulses[1] = tr2 - tf1
  let pulses[2] = tf2 - tr2
  let phbuf_duty_pct_$tag = 100*pulses[0]/$per
  let phbuf_min_pulse_ps_$tag = vecmin(pulses)*1e12

  * switched input capacitance: charge into inp over a rising half period, over its swing
  if $tag = 1250
    let iin = (v(sp1) - v(inp))/300
    let tq0 = tinr - 0.25*$per
    let tq1 = tinr + 0.25*$per
    set tq0 = "$&tq0"
    set tq1 = "$&tq1"
    meas tran qin integ iin from=$tq0 to=$tq1
    meas tran vin0 find v(inp) at=$tq0
    meas tran vin1 find v(inp) at=$tq1
    let phbuf_cin_ff = qin/(vin1 - vin0)*1e15
    print phbuf_cin_ff
  end

  * power of both supplies over two whole periods
  meas tran ipa avg i(vpa) from=$tavg to=$tstop
  meas tran ipl avg i(vpl) from=$tavg to=$tstop
  let phbuf_power_mw_$tag = -(ipa*$hi + ipl*$vl)*1e3

  if $tag = 1251
    let phbuf_offset_delay_ps = phbuf_delay_rise_ps_1251 - $rise1250
    print phbuf_offset_delay_ps
    alter @vos[dc] = 0
  else
    print phbuf_delay_rise_ps_$tag phbuf_delay_fall_ps_$tag phbuf_duty_pct_$tag
    print phbuf_min_pulse_ps_$tag phbuf_power_mw_$tag
  end
  if $tag = 1250
    set rise1250 = "$&phbuf_delay_rise_ps_1250"
  end

  * converter at 1.1 GHz (with 1.25 GHz) and 0.3 GHz (with 0.6 GHz)
  if ($tag = 1250) | ($tag = 600)
    meas tran cinr when vdc=0 rise=1 td=$t0c
    meas tran cinf when vdc=0 fall=1 td=$t0c
    set cinr = "$&cinr"
    set cinf = "$&cinf"
    meas tran coutr when v(cout)=$half rise=1 td=$cinr
    meas tran coutf when v(cout)=$half fall=1 td=$cinf
    meas tran cr1 when v(cout)=$half rise=1 td=$t0c
    set cr1 = "$&cr1"
    meas tran cf1 when v(cout)=$half fall=1 td=$cr1
    meas tran ica avg i(vca) from=$tavgc to=$tstop
    meas tran icl avg i(vcl) from=$tavgc to=$tstop
    let ctag = 1100
    if $tag = 600
      let ctag = 300
    end
    set ctag = "$&ctag"
    let c2c_delay_rise_ps_$ctag = (coutr - cinr)*1e12
    let c2c_delay_fall_ps_$ctag = (coutf - cinf)*1e12
    let c2c_duty_pct_$ctag = 100*(cf1 - cr1)/$perc
    let c2c_power_mw_$ctag = -(ica*$hi + icl*$vl)*1e3
    print c2c_delay_rise_ps_$ctag c2c_delay_fall_ps_$ctag c2c_duty_pct_$ctag c2c_power_mw_$ctag
  end

  * largest collector-emitter voltage of any npn, and the range of every lv node
  let vce = vector(4)
  let vce[0] = vecmax(v(xbuf.xf.c1p) - v(xbuf.xf.t1))
  let vce[1] = vecmax(v(xbuf.xf.c2p) - v(xbuf.xf.t2))
  let vce[2] = vecmax(v(xc2c.cp) - v(xc2c.tail))
  let vce[3] = vecmax(v(xc2c.cn) - v(xc2c.tail))
  let lvh = vector(8)
  let lvh[0] = vecmax(v(xbuf.xo.xa))
  let lvh[1] = vecmax(v(xbuf.xo.x1))
  let lvh[2] = vecmax(v(xbuf.xo.x2))
  let lvh[3] = vecmax(v(out))
  let lvh[4] = vecmax(v(xc2c.xa))
  let lvh[5] = vecmax(v(xc2c.x1))
  let lvh[6] = vecmax(v(xc2c.x2))
  let lvh[7] = vecmax(v(cout))
  let lvl = vector(8)
  let lvl[0] = vecmin(v(xbuf.xo.xa))
  let lvl[1] = vecmin(v(xbuf.xo.x1))
  let lvl[2] = vecmin(v(xbuf.xo.x2))
  let lvl[3] = vecmin(v(out))
  let lvl[4] = vecmin(v(xc2c.xa))
  let lvl[5] = vecmin(v(xc2c.x1))
  let lvl[6] = vecmin(v(xc2c.x2))
  let lvl[7] = vecmin(v(cout))
  if vecmax(vce) > $vcemax
    let m = vecmax(vce)
    set vcemax = "$&m"
  end
  if vecmax(lvh) > $lvmax
    let m = vecmax(lvh)
    set lvmax = "$&m"
  end
  if vecmin(lvl) < $lvmin
    let m = vecmin(lvl)
    set lvmin = "$&m"
  end
end
let vce_max_v = $vcemax
let lv_max_v = $lvmax
let lv_min_v = $lvmin
print vce_max_v lv_max_v lv_min_v

* start-up: supplies up and both bias lines still off
alter @ibp[dc] = 0
alter @ibc[dc] = 0
op
let vces = vector(4)
let vces[0] = v(xbuf.xf.c1p) - v(xbuf.xf.t1)
let vces[1] = v(xbuf.xf.c2p) - v(xbuf.xf.t2)
let vces[2] = v(xc2c.cp) - v(xc2c.tail)
let vces[3] = v(xc2c.cn) - v(xc2c.tail)
let vce_startup_v = vecmax(vces)
print vce_startup_v
alter @ibp[dc] = 40u
alter @ibc[dc] = 40u

* small-signal input capacitance of one side at 1.25 GHz, driven in antiphase
alter @vp[pulse] = [ $mid $mid 0 60p 60p 1n 2n ]
alter @vn[pulse] = [ $mid $mid 0 60p 60p 1n 2n ]
ac lin 1 1.25e9 1.25e9
let phbuf_cin_small_ff = imag((v(sp1) - v(inp))/300/v(inp))/(2*3.14159265*1.25e9)*1e15
print phbuf_cin_small_ff
.endc
.end
