* pump dead-zone sweep
* Outside CI, and not declared to sign-off. The deck holds no corner: include it from a short
* deck that sets the corner's .lib lines, .temp and .param vdd and vddl, and run that from a
* folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2 (doc/failures/pump.rst).

* kit cells and blocks
.include sg13g2_stdcell.spice
.include ../ip/refbuf.spice
.include ../ip/pfd.spice
.include ../ip/lockchk.spice
.include ../ip/lvlshift.spice
.include ../ip/cp.spice
.include ../ip/lpf.spice
.param window=1.2
.options method=trap reltol=1e-4

* supplies, bias stand-ins as in the pump bench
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

* detector, checker, drivers, pump into the loop filter
Xpfd refclk fbclk up_lv dn_lv vddl 0 pfd
Xlockchk refclk fbclk up_lv dn_lv late vddl 0 lockchk
Xlogic late_b late vddl 0 sg13g2_inv_1
Xlsup up_lv up upb vdda vddl 0 lvlshift
Xlsdn dn_lv dn dnb vdda vddl 0 lvlshift
Xcp up upb dn dnb 0 ib vpark pump_out vdda 0 cp
Vq pump_out vctrl 0
Xlpf vctrl 0 lpf
.ic v(vctrl)={window} v(xlpf.mid)={window} v(qsum)=0

* charge meter, 1 V per pC
* The simulator integrates this node under its own error control. Summing i(vq) with
* meas integ afterwards read up to 0.2 fC of step noise a cycle at ff.
Fq 0 qsum vq 1
Cq qsum 0 1p
Rq qsum 0 1g

.control
set num_threads=1
save qsum vctrl

* one sweep at each end and the middle of the control window
* Keep the 10 ps step cap. With 20 ps the charge read scattered by about 0.04 fC a cycle,
* so single 1 ps gains read 69 to 219 uA at ff and -40 C. Each tran opens a new plot, so
* the results carried from one point to the next are kept as strings.
set least_min = 1e9
set most_max = -1e9
set least_zero = 1e9
set least_wide = 1e9
set names = ( lo mid hi )
set index = 1
foreach point 0.7 1.2 1.7
  alterparam window = $point
  reset
  tran 10p 346n

  * net charge of each cycle, offsets -20 to +20 ps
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
    echo charge_fc at $point V and $&ps ps = $&charge

    * local gain in uA, fC per ps times 1000
    if k gt 0
      let local = (charge - previous) * 1000
      if local lt gain_min_ua
        let gain_min_ua = local
        let at_min = ps - 0.5
      end
      if local gt gain_max_ua
        let gain_max_ua = local
      end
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

  * gain over +-2 ps and over the whole sweep, and vctrl drift
  let gain_zero_ua = (near_high - near_low) * 250
  let gain_wide_ua = (charge - first) * 25
  meas tran vctrl_end find v(vctrl) at=345n
  let drift_mv = (vctrl_end - $point) * 1e3
  set name = $names[$index]
  echo least 1 ps gain at $point V centred on $&at_min ps
  echo gain_min_ua_$name = $&gain_min_ua
  echo gain_max_ua_$name = $&gain_max_ua
  echo gain_zero_ua_$name = $&gain_zero_ua
  echo gain_wide_ua_$name = $&gain_wide_ua
  echo vctrl_drift_mv_$name = $&drift_mv
  if gain_min_ua lt $least_min
    set least_min = "$&gain_min_ua"
  end
  if gain_max_ua gt $most_max
    set most_max = "$&gain_max_ua"
  end
  if gain_zero_ua lt $least_zero
    set least_zero = "$&gain_zero_ua"
  end
  if gain_wide_ua lt $least_wide
    set least_wide = "$&gain_wide_ua"
  end
  let next = $index + 1
  set index = "$&next"
end

* least and largest over the window
echo gain_min_ua = $least_min
echo gain_max_ua = $most_max
echo gain_zero_ua = $least_zero
echo gain_wide_ua = $least_wide
.endc
.end
