* detector testbench
.param tref=4n
.param offset=0
.param skew=0
.param stepcase=0
.param step_error=1.5n

* supplies
Vddl vddl 0 {vddl}
Vload vload 0 {vddl}

* reference through 50 ohm and pad
Vref refsrc 0 pulse(0 {vddl} {tref} 150p 150p {4n-150p} 8n)
Rref refsrc pad 50
Cpad pad 0 0.3p
Xrefbuf pad refclk vddl 0 refbuf

* feedback from the divider output inverter
* The pulse source runs the sweep. For the step case it is held at zero and the pwl source in
* series gives three edges off by step_error, then two at no offset.
Vfb fbsrc fbstep pulse({vddl*(1-stepcase)} 0 {tref+offset+skew} 100p 100p {4n-100p} 8n)
.param e0={tref+skew+step_error} e1={e0+8n} e2={e1+8n} e3={tref+skew+24n} e4={e3+8n}
.param hs={vddl*stepcase}
Vstep fbstep 0 pwl(0 {hs} {e0} {hs} {e0+100p} 0 {e0+4n} 0 {e0+4n+100p} {hs}
+ {e1} {hs} {e1+100p} 0 {e1+4n} 0 {e1+4n+100p} {hs}
+ {e2} {hs} {e2+100p} 0 {e2+4n} 0 {e2+4n+100p} {hs}
+ {e3} {hs} {e3+100p} 0 {e3+4n} 0 {e3+4n+100p} {hs}
+ {e4} {hs} {e4+100p} 0 {e4+4n} 0 {e4+4n+100p} {hs})
Rfb fbsrc fbin 50
Xfbout fbclk fbin vload 0 sg13g2_inv_2
Cfbwire fbclk 0 10f

* detector under test
Xpfd refclk fbclk up dn vddl 0 pfd
Xlockchk refclk fbclk up dn late vddl 0 lockchk

* lvlshift inputs and logic input
Xshiftup up_b up vload 0 sg13g2_inv_2
Xshiftdn dn_b dn vload 0 sg13g2_inv_2
Cshiftup up 0 5f
Cshiftdn dn 0 5f
Xlogic late_b late vload 0 sg13g2_inv_1

.control
set num_threads=1

* keep sweep results across runs
setplot const
let failures = 0
let cycles = 3
* A 20 ps step limit gives the same widths as 2 ps within 1 ps, in a tenth of the time.
let step = 20p
set tags = ( m3000 m1500 m1000 m200 m100 m50 m20 p20 p50 p100 p200 p1000 p1500 p3000 )
set offsets = ( -3n -1.5n -1n -200p -100p -50p -20p 20p 50p 100p 200p 1n 1.5n 3n )
let k = 0
let pfd_skew = 0
let lin_err_ps = 0
let low_diff = 0
let low_offset = 0
let high_diff = 0
let high_offset = 0
let near_low_diff = 0
let near_low_offset = 0
let near_high_diff = 0
let near_high_offset = 0
let late_in_lock = 0
let late_missed = 0
let late_missed_1000 = 0
let late_missed_1500 = 0
let late_step_raised = 0
let late_step_cleared = 0

* calibrate path skew
alterparam offset = 0
alterparam skew = 0
reset
tran 1p 20n 0 $&step
let h = v(vddl)[0]/2
let t_ref = -1
let t_fb = -1
meas tran t_ref when v(refclk)=$&h rise=1 td=11n
meas tran t_fb when v(fbclk)=$&h rise=1 td=11n
if t_ref lt 0 or t_fb lt 0
  let failures = failures + 1
end
let skew_set = t_ref - t_fb
let skew_ps = 1e12*skew_set
echo "path_skew_ps = $&skew_ps"
alterparam skew = $&skew_set

* zero offset first, then the sweep
foreach tag 0 $tags
  if k eq 0
    set offset = 0
  else
    set offset = $offsets[$&k]
  end
  let k = k + 1
  echo "running offset $offset"
  alterparam offset = $offset
  reset
  tran 1p 36n 0 $&step
  let h = v(vddl)[0]/2
  let asked_ps = 1e12*$offset

  * measure cycles 2 to 4
  let c = 0
  let off_sum = 0
  let diff_sum = 0
  let overlap_sum = 0
  let late_count = 0
  while c lt cycles
    let t_edge = 12n + c*8n
    let t_start = t_edge - 3.9n
    let t_end = t_start + 8n
    let t_ref = -1
    let t_fb = -1
    let up_r = -1
    let up_f = -1
    let dn_r = -1
    let dn_f = -1
    let late_v = -1
    meas tran t_ref when v(refclk)=$&h rise=1 td=$&t_start
    meas tran t_fb when v(fbclk)=$&h rise=1 td=$&t_start
    meas tran up_r when v(up)=$&h rise=1 td=$&t_start
    meas tran up_f when v(up)=$&h fall=1 td=$&up_r
    meas tran dn_r when v(dn)=$&h rise=1 td=$&t_start
    meas tran dn_f when v(dn)=$&h fall=1 td=$&dn_r
    meas tran late_v max v(late) from=$&t_start to=$&t_end
    if t_ref lt 0 or t_fb lt 0 or up_r lt 0 or up_f lt up_r or dn_r lt 0 or dn_f lt dn_r or late_v lt -0.5
      let failures = failures + 1
      echo "bad edge at offset $tag, cycle $&c: $&t_ref $&t_fb $&up_r $&up_f $&dn_r $&dn_f $&late_v"
    end
    let off_sum = off_sum + t_fb - t_ref
    let diff_sum = diff_sum + (up_f - up_r) - (dn_f - dn_r)
    let first_fall = up_f
    if dn_f lt up_f
      let first_fall = dn_f
    end
    let last_rise = up_r
    if dn_r gt up_r
      let last_rise = dn_r
    end
    let overlap_sum = overlap_sum + first_fall - last_rise
    if late_v gt h
      let late_count = late_count + 1
    end
    let c = c + 1
  end

  * report this offset
  let off_ps = 1e12*off_sum/cycles
  let diff_ps = 1e12*diff_sum/cycles
  echo "offset_ps_$tag = $&off_ps"
  echo "diff_ps_$tag = $&diff_ps"
  echo "late_$tag = $&late_count"

  * zero offset: overlap, duty, current
  if asked_ps eq 0
    let pfd_skew = diff_ps - off_ps
    let overlap_ps = 1e12*overlap_sum/cycles
    echo "pfd_skew_ps = $&pfd_skew"
    echo "overlap_ps = $&overlap_ps"
    let t_rise1 = -1
    let t_fall = -1
    let t_rise2 = -1
    meas tran t_rise1 when v(refclk)=$&h rise=1 td=11n
    meas tran t_fall when v(refclk)=$&h fall=1 td=11n
    meas tran t_rise2 when v(refclk)=$&h rise=2 td=11n
    meas tran i_avg avg i(vddl) from=12n to=36n
    if t_rise1 lt 0 or t_fall lt t_rise1 or t_rise2 lt t_fall
      let failures = failures + 1
    end
    let duty_pct = 100*(t_fall - t_rise1)/(t_rise2 - t_rise1)
    let idd_ua = -1e6*i_avg
    echo "refbuf_duty_pct = $&duty_pct"
    echo "idd_ua = $&idd_ua"
  end

  * track linearity within 200 ps
  if abs(off_ps) lt 250
    let error = abs(diff_ps - off_ps - pfd_skew)
    if error gt lin_err_ps
      let lin_err_ps = error
    end
  end
  if abs(asked_ps - (-200)) lt 1
    let low_diff = diff_ps
    let low_offset = off_ps
  end
  if abs(asked_ps - (200)) lt 1
    let high_diff = diff_ps
    let high_offset = off_ps
  end
  if abs(asked_ps - (-20)) lt 1
    let near_low_diff = diff_ps
    let near_low_offset = off_ps
  end
  if abs(asked_ps - (20)) lt 1
    let near_high_diff = diff_ps
    let near_high_offset = off_ps
  end

  * tally late in lock and late missed
  if abs(off_ps) lt 150
    let late_in_lock = late_in_lock + late_count
  end
  if abs(off_ps) gt 1400
    let late_missed = late_missed + cycles - late_count
  end
  if abs(abs(asked_ps) - 1000) lt 1
    let late_missed_1000 = late_missed_1000 + cycles - late_count
  end
  if abs(abs(asked_ps) - 1500) lt 1
    let late_missed_1500 = late_missed_1500 + cycles - late_count
  end
end

* late must clear in the first cycle after the error returns to zero
* The fourth fb edge (28 ns) arrives on time, so late is sampled low about 1 ns later.
set step_tags = ( p1000 p1500 m1000 m1500 )
set step_offsets = ( 1n 1.5n -1n -1.5n )
let k = 1
foreach tag $step_tags
  set step_offset = $step_offsets[$&k]
  let k = k + 1
  echo "running step from $step_offset"
  alterparam offset = 0
  alterparam stepcase = 1
  alterparam step_error = $step_offset
  reset
  tran 1p 36n 0 $&step
  let h = v(vddl)[0]/2
  meas tran late_before max v(late) from=21.5n to=27.5n
  meas tran late_after max v(late) from=31n to=36n
  if late_before gt h
    let late_step_raised = late_step_raised + 1
  end
  if late_after lt h
    let late_step_cleared = late_step_cleared + 1
  end
  echo "late_before_v_$tag = $&late_before"
  echo "late_after_v_$tag = $&late_after"
end

* summary
let gain = (high_diff - low_diff)/(high_offset - low_offset)
let gain_zero = (near_high_diff - near_low_diff)/(near_high_offset - near_low_offset)
echo "lin_err_ps = $&lin_err_ps"
echo "gain = $&gain"
echo "gain_zero = $&gain_zero"
echo "late_in_lock = $&late_in_lock"
echo "late_missed = $&late_missed"
echo "late_missed_1000 = $&late_missed_1000"
echo "late_missed_1500 = $&late_missed_1500"
echo "late_step_raised = $&late_step_raised"
echo "late_step_cleared = $&late_step_cleared"
echo "failures = $&failures"
.endc
.end
