* detector and pump static phase error
.param tref=2n
.param period=8n
.param offset=0
.param window=1.2
.options method=trap reltol=1e-4

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* ib_cp and vpark stand-ins for the bias block
Iib vdda ib 10u
XMib ib ib 0 0 sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Vpark vpark_src 0 1.2
Rpark vpark_src vpark 1k

* ref and fb through 50 ohm, each into a refbuf so that both reach the pfd alike
* offset is the fb edge time minus the ref edge time at the sources
Vref ref_src 0 pulse(0 {vddl} {tref} 150p 150p {period/2-150p} {period})
Vfb fb_src 0 pulse(0 {vddl} {tref+offset} 150p 150p {period/2-150p} {period})
Rref ref_src ref_pad 50
Rfb fb_src fb_pad 50
Xrefbuf ref_pad refclk vddl 0 refbuf
Xfbbuf fb_pad fbclk vddl 0 refbuf

* detector, drivers, pump, filter; park held low
Xpfd refclk fbclk up_lv dn_lv vddl 0 pfd
Xlsup up_lv up upb vdda vddl 0 lvlshift
Xlsdn dn_lv dn dnb vdda vddl 0 lvlshift
Xcp up upb dn dnb 0 ib vpark pump_out vdda 0 cp
Vq pump_out vctrl 0
Xlpf vctrl 0 lpf
.ic v(vctrl)={window} v(xlpf.mid)={window}

.control
set num_threads=1

* net charge into lpf per cycle, averaged over the last two of five cycles,
* and the fb offset that brings it to zero by a secant search
set names = ( lo mid hi )
set index = 1
foreach point 0.7 1.2 1.7
  alterparam window = $point

  * first guess: no offset
  alterparam offset = 0
  reset
  tran 10p 40n
  meas tran qrun integ i(vq) from=22n to=38n
  let q = qrun / 2
  set xa = 0
  set qa = "$&q"

  * second guess: the offset that one nominal pump current would cancel
  let x = -q / 93u
  set xb = "$&x"
  alterparam offset = $xb
  reset
  tran 10p 40n
  meas tran qrun integ i(vq) from=22n to=38n
  let q = qrun / 2
  set qb = "$&q"

  * one secant step
  let x = $xb - $qb * ($xb - $xa) / ($qb - $qa)
  set xc = "$&x"
  alterparam offset = $xc
  reset
  tran 10p 40n
  meas tran qrun integ i(vq) from=22n to=38n
  let q = qrun / 2
  set xa = "$xb"
  set qa = "$qb"
  set xb = "$xc"
  set qb = "$&q"

  * zero from the last two runs, in ps
  let zero = ($xb - $qb * ($xb - $xa) / ($qb - $qa)) * 1e12
  set zero_$names[$index] = "$&zero"
  echo static_pe_$names[$index]_ps = $&zero
  let next = $index + 1
  set index = "$&next"
end

* worst of the three, sign kept
let worst = $zero_lo
if abs($zero_mid) > abs(worst)
  let worst = $zero_mid
end
if abs($zero_hi) > abs(worst)
  let worst = $zero_hi
end
echo static_pe_ps = $&worst
.endc
.end
