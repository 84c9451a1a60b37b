* charge pump testbench
.param ton=600p period=8n stretch=0

* supplies, cp on its own meter
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vmeter vdda vdda_cp 0

* ib_cp stand-in for the bias block
Iib vdda ib 10u
XMib ib ib 0 0 sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* vpark stand-in, 1.2 V behind 1 kohm
Vvpark vpark_src 0 1.2
Rvpark vpark_src vpark 1k

* detector stand-in: kit buffers behind pulse sources
Vup_in up_src 0 dc 0 pulse(0 {vddl} 2n 50p 50p {ton+stretch} {period})
Vdn_in dn_src 0 dc 0 pulse(0 {vddl} 2n 50p 50p {ton} {period})
Vpark_in park_src 0 dc 0
Xbup up_lv up_src vddl 0 sg13g2_buf_1
Xbdn dn_lv dn_src vddl 0 sg13g2_buf_1
Xbpk park_lv park_src vddl 0 sg13g2_buf_1

* drivers and pump
Xlsu up_lv up upb vdda vddl 0 lvlshift
Xlsd dn_lv dn dnb vdda vddl 0 lvlshift
Xlsp park_lv park parkb vdda vddl 0 lvlshift
Xcp up upb dn dnb park ib vpark pump_out vdda_cp 0 cp

* vctrl held by a source, current out of the pump measured
Vout pump_out vctrl 0
Vctrl vctrl 0 dc 1.2

.control
set num_threads=1

* power with both currents in the dump
op
let vl = v(vddl)
set vlogic = "$&vl"
let power = i(vmeter) * v(vdda) * 1e3
echo cp_power_mw = $&power

* up current over the window
alter vup_in dc = $vlogic
dc vctrl 0.7 1.7 0.05
let iup = i(vout)

* dn current over the window
alter vup_in dc = 0
alter vdn_in dc = $vlogic
dc vctrl 0.7 1.7 0.05
let idn = -i(vout)
alter vdn_in dc = 0

* mismatch, worst point with its sign
let mismatch = 100 * (dc1.iup - idn) / ((dc1.iup + idn) / 2)
let high = vecmax(mismatch)
let low = vecmin(mismatch)
let signed = high + (low - high) * (abs(low) gt abs(high))
let iup_min = vecmin(dc1.iup) * 1e6
let iup_max = vecmax(dc1.iup) * 1e6
let idn_min = vecmin(idn) * 1e6
let idn_max = vecmax(idn) * 1e6
echo iup_min_ua = $&iup_min
echo iup_max_ua = $&iup_max
echo idn_min_ua = $&idn_min
echo idn_max_ua = $&idn_max
echo mismatch_pct = $&signed
let imid = dc1.iup[10]
set iupmid = "$&imid"

* dump offset with both currents in the dump
dc vctrl 0.7 1.7 0.05
let offset = (v(xcp.dump) - v(vctrl)) * 1e3
let high = vecmax(offset)
let low = vecmin(offset)
let signed = high + (low - high) * (abs(low) gt abs(high))
echo dump_offset_mv = $&signed

* park with up held: no pump current may reach vctrl, which sits on vpark
alter vpark_in dc = $vlogic
alter vup_in dc = $vlogic
dc vctrl 0.7 1.7 0.5
let iswitch = i(vvpark)
let ipump = i(vout) + iswitch
let rswitch = (v(vctrl) - v(vpark_src)) / iswitch - 1k
let leak = vecmax(abs(ipump)) * 1e9
let rmax = vecmax(rswitch)
echo park_leak_na = $&leak
echo park_switch_ohm = $&rmax
alter vpark_in dc = 0
alter vup_in dc = 0

* net charge per aligned up and dn pulse pair, at the ends and middle of the window
set names = ( lo mid hi )
set index = 1
foreach point 0.7 1.2 1.7
  alter vctrl dc = $point
  tran 2p 34n
  meas tran q integ i(vout) from=25n to=33n
  let charge = q * 1e15
  echo charge_pair_$names[$index]_fc = $&charge
  set charge_$names[$index] = "$&charge"
  let next = $index + 1
  set index = "$&next"
end

* gain against a 50 ps longer up pulse, 1 for a pump that passes the whole difference
alter vctrl dc = 1.2
alterparam stretch = 50p
reset
tran 2p 34n
meas tran q integ i(vout) from=25n to=33n
let gain = (q * 1e15 - $charge_mid) / (50e-12 * $iupmid * 1e15)
echo gain_ratio = $&gain
.endc
.end
