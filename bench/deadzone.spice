* pump dead-zone sweep
* Outside CI. Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2:
*   PDK=ihp-sg13g2 ngspice -b /path/to/bench/deadzone.spice
* The lines below set ff at -40 C. For ss at 125 C, swap them for the commented set.

* corner
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=2.625 vddl=1.26
*.lib cornerMOSlv.lib mos_ss
*.lib cornerMOShv.lib mos_ss
*.lib cornerRES.lib res_wcs
*.lib cornerCAP.lib cap_wcs
*.temp 125
*.param vdd=2.375 vddl=1.14

* kit cells and blocks
.include sg13g2_stdcell.spice
.include ../ip/refbuf.spice
.include ../ip/pfd.spice
.include ../ip/lockchk.spice
.include ../ip/lvlshift.spice
.include ../ip/cp.spice
.options method=trap reltol=1e-4

* supplies, bias stand-ins
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Iib vdda ib 10u
XMib ib ib 0 0 sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Vpark vpark_src 0 1.2
Rpark vpark_src vpark 1k

* fb 1 ps a cycle slower than ref, so its offset walks from -22 ps in 1 ps steps
Vref ref_src 0 pulse(0 {vddl} 2n 150p 150p 3.85n 8n)
Vfb fb_src 0 pulse(0 {vddl} 1.978n 150p 150p 3.85n 8.001n)
Rref ref_src ref_pad 50
Rfb fb_src fb_pad 50
Xrefbuf ref_pad refclk vddl 0 refbuf
Xfbbuf fb_pad fbclk vddl 0 refbuf

* detector, checker, drivers, pump into a held vctrl
Xpfd refclk fbclk up_lv dn_lv vddl 0 pfd
Xlockchk refclk fbclk up_lv dn_lv late vddl 0 lockchk
Xlsup up_lv up upb vdda vddl 0 lvlshift
Xlsdn dn_lv dn dnb vdda vddl 0 lvlshift
Xcp up upb dn dnb 0 ib vpark pump_out vdda 0 cp
Vq pump_out vctrl 0
Vctrl vctrl 0 1.2

* charge meter, 1 V per pC
* The simulator integrates this node under its own error control. Summing i(vq) with
* meas integ afterwards read up to 0.2 fC of step noise a cycle at ff.
Fq 0 qsum vq 1
Cq qsum 0 1p
Rq qsum 0 1g
.ic v(qsum)=0

.control
set num_threads=1
tran 10p 346n

* net charge of each cycle, offsets -20 to +20 ps, and the least and largest
* local gain in uA (fC per ps times 1000)
let gain_min_ua = 1e9
let gain_max_ua = -1e9
let k = 0
while k lt 41
  let t1 = 17n + k*8n
  let t2 = t1 + 8n
  meas tran q1 find v(qsum) at=$&t1
  meas tran q2 find v(qsum) at=$&t2
  let charge = (q2 - q1) * 1e3
  let ps = k - 20
  echo charge_fc at $&ps ps = $&charge
  if k gt 0
    let local = (charge - previous) * 1000
    let gain_min_ua = gain_min_ua + (local - gain_min_ua) * (local lt gain_min_ua)
    let gain_max_ua = gain_max_ua + (local - gain_max_ua) * (local gt gain_max_ua)
  end
  if k eq 0
    let first = charge
  end
  if k eq 18
    let near_low = charge
  end
  if k eq 22
    let near_high = charge
  end
  let previous = charge
  let k = k + 1
end

* gain over +-2 ps and over the whole sweep
let gain_zero_ua = (near_high - near_low) * 250
let gain_wide_ua = (charge - first) * 25
echo gain_min_ua = $&gain_min_ua
echo gain_max_ua = $&gain_max_ua
echo gain_zero_ua = $&gain_zero_ua
echo gain_wide_ua = $&gain_wide_ua
.endc
.end
