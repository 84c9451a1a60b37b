* bias bench

* supply, ramped from zero in 1 us for the start-up run
Vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})

Xb vbg ib_cp ib_ring ib_div ib_buf vsw vpark vdda 0 bias

* user mirrors, as many unit gates as each line drives
XLcp dcp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=20 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XLring dring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=20 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XLdiv ddiv ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=60 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XLbuf dbuf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=480 as=0.8p ad=0.8p ps=4.8u pd=4.8u
Vmcp vdda dcp 0
Vmring vdda dring 0
Vmdiv vdda ddiv 0
Vmbuf vdda dbuf 0

* one unit with its drain held at the line voltage, the current the reference itself carries
XLref dref ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
Eref fref 0 ib_cp 0 1
Vmref fref dref 0

* swing filter input of ring_bias
XRfs vsw vswf 0 rppd w=0.5u l=190u
XCfs vswf 0 cap_cmim w=51.3u l=51.3u

* test current into vpark, for the step and the ac run
Itest 0 vpark dc 0 ac 1

* loop filter behind a park switch like the pump's, precharged to 1.7 V and then to 0.7 V
Xlpf vctrl 0 lpf
XSpn vctrl park vpark 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u
XSpp vctrl parkb vpark vdda sg13_hv_pmos w=20u l=0.45u ng=1 m=1 as=8p ad=8p ps=40.8u pd=40.8u
XPhn vctrl pre vpre 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u
XPhp vctrl preb vpre vdda sg13_hv_pmos w=20u l=0.45u ng=1 m=1 as=8p ad=8p ps=40.8u pd=40.8u
Vpre vpre 0 dc 1.7 pwl(0 1.7 8.5u 1.7 8.6u 0.7)
Vpark park 0 dc 0 pwl(0 0 6u 0 6.0001u {vdd} 8.5u {vdd} 8.5001u 0 10u 0 10.0001u {vdd})
Vparkb parkb 0 dc {vdd} pwl(0 {vdd} 6u {vdd} 6.0001u 0 8.5u 0 8.5001u {vdd} 10u {vdd} 10.0001u 0)
Vpreon pre 0 dc {vdd} pwl(0 {vdd} 5.5u {vdd} 5.5001u 0 8.7u 0 8.7001u {vdd} 9.5u {vdd} 9.5001u 0)
Vpreoff preb 0 dc 0 pwl(0 0 5.5u 0 5.5001u {vdd} 8.7u {vdd} 8.7001u 0 9.5u 0 9.5001u {vdd})

.control
set num_threads=1

* read the operating point
echo "bias: operating point"
op
let idd = -i(vdda) - i(vmcp) - i(vmring) - i(vmdiv) - i(vmbuf)
let vbg = v(vbg)
let unit_ref_ua = i(vmref)*1e6
let unit_cp_ua = i(vmcp)/20*1e6
let unit_ring_ua = i(vmring)/20*1e6
let unit_div_ua = i(vmdiv)/60*1e6
let unit_buf_ua = i(vmbuf)/480*1e6
let dvsw = v(vdda) - v(vsw)
let vpark = v(vpark)
let idd_ua = idd*1e6
let power_mw = idd*v(vdda)*1e3
print vbg unit_ref_ua unit_cp_ua unit_ring_ua unit_div_ua unit_buf_ua dvsw vpark idd_ua power_mw
set dvsw_op = "$&dvsw"

* move the supply to both ends of its range
* Single operating points here, because DC sweeps with the filter nodes stall at -40 C.
echo "bias: supply range"
let vnom = v(vdda)
set vnom = "$&vnom"
alter vdda dc = 2.375
op
let vbg_low = v(vbg)
let dvsw_low = v(vdda) - v(vsw)
set vbg_low = "$&vbg_low"
set dvsw_low = "$&dvsw_low"
alter vdda dc = 2.625
op
let vbg_line_mv = (v(vbg) - $vbg_low)*1e3
let dvsw_line_mv = (v(vdda) - v(vsw) - $dvsw_low)*1e3
print vbg_line_mv dvsw_line_mv
alter vdda dc = $vnom

* draw 100 uA out of vpark and push 100 uA into it
echo "bias: vpark step"
alter itest dc = -100u
op
let vpark_out = v(vpark)
set vpark_out = "$&vpark_out"
alter itest dc = 100u
op
let vpark_out = $vpark_out
let vpark_in = v(vpark)
let rpark_step_ohm = (vpark_in - vpark_out)/200u
print vpark_out vpark_in rpark_step_ohm
alter itest dc = 0

* find the largest vpark output impedance up to 10 MHz
echo "bias: vpark impedance"
ac dec 20 1k 100meg
let zpark = abs(v(vpark))
let inband = real(frequency) le 10.001e6
let zpark_max_ohm = vecmax(zpark*inband)
print zpark_max_ohm

* start up from the supply ramp, then park from 1.7 V and from 0.7 V
* Settling times count from the end of the ramp at 1 us.
echo "bias: start-up and parking"
alter vdda dc = 0
tran 1n 13u 0 1n
let dvsw_t = v(vdda) - v(vsw)
meas tran vbg_up find v(vbg) at=5.5u
meas tran dvsw_up find dvsw_t at=5.5u
meas tran vpark_up find v(vpark) at=5.5u
meas tran iref_up find i(vmref) at=5.5u
meas tran icp_up find i(vmcp) at=5.5u
meas tran iring_up find i(vmring) at=5.5u
meas tran idiv_up find i(vmdiv) at=5.5u
meas tran ibuf_up find i(vmbuf) at=5.5u
let unit_ref_up_ua = iref_up*1e6
let unit_buf_up_ua = ibuf_up/480*1e6
print unit_ref_up_ua unit_buf_up_ua

* find the last time before parking that each output is off its final value
* The swing filter of ring_bias charges through vsw, so vsw and the filter output are timed apart.
let before = time le 5.5u
let off_cp = abs(i(vmcp)/icp_up - 1) gt 0.01
let off_ring = abs(i(vmring)/iring_up - 1) gt 0.01
let off_div = abs(i(vmdiv)/idiv_up - 1) gt 0.01
let off_buf = abs(i(vmbuf)/ibuf_up - 1) gt 0.01
let off_park = abs(v(vpark) - vpark_up) gt 0.012
let off_bg = abs(v(vbg) - vbg_up) gt 0.012
let off_vsw = abs(dvsw_t - $dvsw_op) gt 0.003
let off_vswf = abs(v(vdda) - v(vswf) - $dvsw_op) gt 0.003
let settle_lines_us = vecmax(time*before*(off_cp + off_ring + off_div + off_buf + off_park + off_bg gt 0))*1e6 - 1
let settle_vsw_us = vecmax(time*before*off_vsw)*1e6 - 1
let settle_swing_filter_us = vecmax(time*before*off_vswf)*1e6 - 1
print settle_lines_us settle_vsw_us settle_swing_filter_us

* measure the park glitch and how soon vpark and vctrl recover
let park_hi = (time ge 6u) and (time le 8.5u)
let park_lo = time ge 10u
let dvpark_hi_mv = vecmax(abs(v(vpark) - vpark_up)*park_hi)*1e3
let dvpark_lo_mv = vecmax(abs(v(vpark) - vpark_up)*park_lo)*1e3
let park_off = abs(v(vpark) - vpark_up) gt 0.005
let park_hi_recover_ns = (vecmax(time*park_hi*park_off) - 6u)*1e9
let park_lo_recover_ns = (vecmax(time*park_lo*park_off) - 10u)*1e9
let vctrl_off = abs(v(vctrl) - vpark_up) gt 0.01
let vctrl_hi_settle_us = (vecmax(time*park_hi*vctrl_off) - 6u)*1e6
let vctrl_lo_settle_us = (vecmax(time*park_lo*vctrl_off) - 10u)*1e6
print dvpark_hi_mv dvpark_lo_mv park_hi_recover_ns park_lo_recover_ns vctrl_hi_settle_us vctrl_lo_settle_us

* find the largest collector-emitter voltage of any npn13G2 over the run
let vce_max_v = vecmax(v(xb.qa))
if vecmax(v(xb.qb)) > vce_max_v
  let vce_max_v = vecmax(v(xb.qb))
end
print vce_max_v
.endc
.end
