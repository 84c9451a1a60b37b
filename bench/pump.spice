* detector and pump static phase error
.param tref=2n
.param period=8n
.param offset=0
.param window=1.2
.param walk=0
.param lead=1.786n
.options method=trap reltol=1e-4 rshunt=1e9
* The bias block's npn13G2 lost the operating point at vctrl 1.7 V without the shunts.

* supplies, pump on its own meter
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vmeter vdda vdda_cp 0

* bias block on its own supply, so the power figures keep to the path
Vddb vdda_bias 0 {vdd}
XBI vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda_bias 0 bias

* Start the bandgap's thermal nodes cold. Sample 1 lost the operating point at 0.7 V without it.
.nodeset v(xbi.xqa1.t)=0 v(xbi.xqa2.t)=0 v(xbi.xqa3.t)=0 v(xbi.xqa4.t)=0
.nodeset v(xbi.xqb1.t)=0 v(xbi.xqb2.t)=0 v(xbi.xqb3.t)=0 v(xbi.xqb4.t)=0

* reference through 50 ohm onto its pad, into refbuf
Vref ref_src 0 pulse(0 {vddl} {tref} 125p 125p {period/2-125p} {period})
Rref ref_src ref_pad 50
Cpad ref_pad 0 100f
Xrefbuf ref_pad refclk vddl 0 refbuf

* fb from div45 in divide-by-5, clocked at 625 MHz through a copy of cml2cmos's output inverter
* The ck source leads ref by lead, so that at no offset fb meets refclk at the pfd at tt.
* offset and walk move the fb edges as they would move the sources.
Vck ck_src 0 pulse({vddl} 0 {tref+offset-lead} 60p 60p {(period+walk)/10-60p} {(period+walk)/5})
XMckn ck ck_src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMckp ck ck_src vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmode div5 0 {vddl}
Xdiv ck div5 fbclk vddl 0 div45

* clock ports for the logic, as in pll
XBR1 refc_n refclk vddl 0 sg13g2_inv_1
XBR2 clk_ref refc_n vddl 0 sg13g2_inv_2
XBF1 fb_n fbclk vddl 0 sg13g2_inv_1
XBF2 clk_fb fb_n vddl 0 sg13g2_inv_2
Cwire_clk_ref clk_ref 0 20f
Cwire_clk_fb clk_fb 0 20f

* detector with its late check, drivers, pump, filter; park held low
Xpfd refclk fbclk up_lv dn_lv vddl 0 pfd
Xlockchk refclk fbclk up_lv dn_lv late vddl 0 lockchk
Xlogic late_b late vddl 0 sg13g2_inv_1
Xlsup up_lv up upb vdda vddl 0 lvlshift
Xlsdn dn_lv dn dnb vdda vddl 0 lvlshift
Xlspk 0 park parkb vdda vddl 0 lvlshift
Xcp up upb dn dnb park ib_cp vpark pump_out vdda_cp 0 cp
Vq pump_out vctrl 0
Xlpf vctrl 0 lpf

* vctrl held near the window point through 100 kohm, a few mV off at 125 C
* An .ic on vctrl made the bias block lose the operating point at ss at 0.7 and 1.7 V.
Vhold hold 0 {window}
Rhold hold vctrl 100k
.ic v(qsum)=0

* charge meter, 1 V per pC
* The simulator integrates this node under its own error control. Summing i(vq) with
* meas integ afterwards read up to 0.2 fC of step noise a cycle at ff.
Fq 0 qsum vq 1
Cq qsum 0 1p
Rq qsum 0 1g

.control
set num_threads=1
save qsum refclk fbclk vddl vdda dn late xcp.gup xcp.xu xcp.xd vmeter#branch vdda#branch vddl#branch

* net charge per cycle over cycles 3 and 4, and the fb offset that brings it to zero
* by a secant search; the slope from no offset to the last one is the gain near lock
* A 20 ps step cap and a stop 4 ns after the last edge keep static_pe within 0.23 ps of
* the 10 ps cap. A 50 ps cap moved the gain by 21 %.
set names = ( lo mid hi )
set index = 1
foreach point 0.7 1.2 1.7
  alterparam window = $point
  set xa = 0
  set xb = 0
  foreach run 1 2 3
    alterparam offset = $xb
    reset
    tran 20p 38.1n
    meas tran q1 find v(qsum) at=22n
    meas tran q2 find v(qsum) at=38n
    let q = (q2 - q1) * 0.5e-12
    if $run eq 1
      let x = -q / 150u
      set q0 = "$&q"
    else
      let x = $xb - q * ($xb - $xa) / (q - $qa)
      let gain = (q - $q0) / $xb * 1e6
    end
    set xa = "$xb"
    set qa = "$&q"
    set xb = "$&x"
  end
  * error read at the pfd inputs
  let hl = v(vddl)[0] / 2
  meas tran ref_edge when v(refclk)=$&hl rise=1 td=25n
  meas tran fb_edge when v(fbclk)=$&hl rise=1 td=25n
  let pe = (fb_edge - ref_edge + x - $xa) * 1e12
  set pe_$names[$index] = "$&pe"
  echo static_pe_$names[$index]_ps = $&pe
  echo pump_gain_$names[$index]_ua = $&gain

  * overlap of the conducting switches, source-node steps and late, at the last offset
  let h = v(vdda)[0] / 2
  meas tran up_on when v(xcp.gup)=$&h fall=1 td=25n
  meas tran up_off when v(xcp.gup)=$&h rise=1 td=25n
  meas tran dn_on when v(dn)=$&h rise=1 td=25n
  meas tran dn_off when v(dn)=$&h fall=1 td=25n
  let overlap = (up_off - up_on + dn_off - dn_on - abs(up_on - dn_on) - abs(up_off - dn_off)) / 2 * 1e12
  echo switch_overlap_$names[$index]_ps = $&overlap
  meas tran xu_hi max v(xcp.xu) from=22n to=38n
  meas tran xu_lo min v(xcp.xu) from=22n to=38n
  meas tran xd_hi max v(xcp.xd) from=22n to=38n
  meas tran xd_lo min v(xcp.xd) from=22n to=38n
  let step = (xu_hi - xu_lo) * 1e3
  echo up_source_step_$names[$index]_mv = $&step
  let step = (xd_hi - xd_lo) * 1e3
  echo dn_source_step_$names[$index]_mv = $&step
  meas tran late_max max v(late) from=22n to=38n
  let late_cycles = late_max gt v(vddl)[0] / 2
  echo late_in_lock_$names[$index] = $&late_cycles
  let next = $index + 1
  set index = "$&next"
end

* power at the top of the window, pump and whole path
meas tran i_cp avg i(vmeter) from=22n to=38n
meas tran i_hv avg i(vdda) from=22n to=38n
meas tran i_lv avg i(vddl) from=22n to=38n
let cp_power = i_cp * v(vdda)[0] * 1e3
let path_power = (-i_hv * v(vdda)[0] - i_lv * v(vddl)[0]) * 1e3
echo cp_power_mw = $&cp_power
echo path_power_mw = $&path_power

* worst of the three, sign kept
let worst = $pe_lo
if abs($pe_mid) gt abs(worst)
  let worst = $pe_mid
end
if abs($pe_hi) gt abs(worst)
  let worst = $pe_hi
end
echo static_pe_ps = $&worst

* least gain within +-20 ps, mid window
* fb runs 5 ps a cycle slower, so cycles 3 to 11 see -20 to +20 ps. The least slope
* between neighbouring cycles shows a dead zone as a collapse near zero.
alterparam window = 1.2
alterparam offset = -35e-12
alterparam walk = 5e-12
reset
tran 20p 94.1n
meas tran qa find v(qsum) at=22n
meas tran qb find v(qsum) at=30n
let charge = qb - qa
let gain_min = 1e9
let k = 2
while k lt 10
  let t = 22n + k * 8n
  let previous = charge
  let qa = qb
  meas tran qb find v(qsum) at=$&t
  let charge = qb - qa
  let slope = (charge - previous) * 1e-12 / 5e-12 * 1e6
  if slope lt gain_min
    let gain_min = slope
  end
  let k = k + 1
end
echo pump_gain_min_ua = $&gain_min
.endc
.end
