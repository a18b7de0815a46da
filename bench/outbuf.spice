* Output buffer testbench

.options method=trap
.param freq=2.4e9

* supplies
* The buffer's power is taken from its VSS current, which carries the IB current as well as the VDD current.
vdd vdd 0 {vdd}
vss vss 0 0

* bias block mirror into IB
vbias vbias 0 {vdd}
iref mirror 0 50u
xmirror mirror mirror vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource ib mirror vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cml_buf output stand-in, 0.25 V peak about VDD - 0.25 V through 1 kOhm
vdrivep drivep 0 sin({vdd-0.25} 0.25 {freq} 0 0 0)
vdriven driven 0 sin({vdd-0.25} 0.25 {freq} 0 0 180)
xsourcep drivep tp 0 sky130_fd_pr__res_high_po w=1.41 l=3.2
xsourcen driven tn 0 sky130_fd_pr__res_high_po w=1.41 l=3.2
cwirep tp 0 5f $ estimated wire load
cwiren tn 0 5f $ estimated wire load

xdut tp tn ckout ckoutb ib vss vdd vss outbuf

* 100 fF clock loads
xloadp ckout 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xloadn ckoutb 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
cwireoutp ckout 0 10f $ estimated wire load
cwireoutn ckoutb 0 10f $ estimated wire load

.control
set num_threads=1
let frequencies = vector(2)
let frequencies[0] = 2.4e9
let frequencies[1] = 2.9e9
set tags = ( _2g4 _2g9 )
let cycles = 12
let index = 0

foreach tag $tags

  * run the clock long enough for the self-bias to settle
  let frequency = frequencies[index]
  let period = 1/frequency
  let step = period/200
  let settle = 20*period
  let stop = settle + (cycles + 3)*period
  alterparam freq = $&frequency
  reset
  echo "running $&cycles cycles at $&frequency Hz after a settling time of 20 cycles"
  tran $&step $&stop 0 $&step

  * Redirect every measure, so that only the figures below read as name = value.
  * A measure that fails still prints its error and voids the run.
  unlet first_rise first_fall first_riseb last_rise last_riseb
  unlet low high lowb highb rise_time fall_time vdd_current vss_current

  * find the threshold and the first edges
  let half = v(vdd)[0]/2
  meas tran first_rise when v(ckout)=$&half rise=1 td=$&settle > /dev/null
  let early = first_rise - period/4
  meas tran first_fall when v(ckout)=$&half fall=1 td=$&first_rise > /dev/null
  let early_fall = first_fall - period/4
  meas tran first_riseb when v(ckoutb)=$&half rise=1 td=$&early_fall > /dev/null

  * sum high times and edge offsets over whole cycles
  let time_high = 0
  let time_highb = 0
  let skew_rise = 0
  let skew_fall = 0
  let k = 1
  while k <= cycles
    unlet rise fall riseb fallb fallb_after
    meas tran rise when v(ckout)=$&half rise=$&k td=$&early > /dev/null
    meas tran fall when v(ckout)=$&half fall=$&k td=$&first_rise > /dev/null
    meas tran riseb when v(ckoutb)=$&half rise=$&k td=$&early_fall > /dev/null
    meas tran fallb when v(ckoutb)=$&half fall=$&k td=$&early > /dev/null
    meas tran fallb_after when v(ckoutb)=$&half fall=$&k td=$&first_riseb > /dev/null
    let time_high = time_high + fall - rise
    let time_highb = time_highb + fallb_after - riseb
    let skew_rise = skew_rise + rise - fallb
    let skew_fall = skew_fall + fall - riseb
    let k = k + 1
  end
  let next = cycles + 1
  meas tran last_rise when v(ckout)=$&half rise=$&next td=$&early > /dev/null
  meas tran last_riseb when v(ckoutb)=$&half rise=$&next td=$&early_fall > /dev/null

  * measure levels, edges and supply over the same cycles
  meas tran low min v(ckout) from=$&first_rise to=$&last_rise > /dev/null
  meas tran high max v(ckout) from=$&first_rise to=$&last_rise > /dev/null
  meas tran lowb min v(ckoutb) from=$&first_rise to=$&last_rise > /dev/null
  meas tran highb max v(ckoutb) from=$&first_rise to=$&last_rise > /dev/null
  let level20 = 0.2*v(vdd)[0]
  let level80 = 0.8*v(vdd)[0]
  meas tran rise_time trig v(ckout) val=$&level20 rise=1 td=$&early targ v(ckout) val=$&level80 rise=1 td=$&early > /dev/null
  meas tran fall_time trig v(ckout) val=$&level80 fall=1 td=$&first_rise targ v(ckout) val=$&level20 fall=1 td=$&first_rise > /dev/null
  meas tran vdd_current avg i(vdd) from=$&first_rise to=$&last_rise > /dev/null
  meas tran vss_current avg i(vss) from=$&first_rise to=$&last_rise > /dev/null

  * print the figures
  let duty = 100*time_high/(last_rise - first_rise)
  let dutyb = 100*time_highb/(last_riseb - first_riseb)
  let skew_rise_ps = 1e12*skew_rise/cycles
  let skew_fall_ps = 1e12*skew_fall/cycles
  let rise_ps = 1e12*rise_time
  let fall_ps = 1e12*fall_time
  let supply_ma = -1e3*vdd_current
  let power_mw = 1e3*v(vdd)[0]*vss_current
  echo "ckout_low_v$tag = $&low"
  echo "ckout_high_v$tag = $&high"
  echo "ckoutb_low_v$tag = $&lowb"
  echo "ckoutb_high_v$tag = $&highb"
  echo "ckout_duty_pct$tag = $&duty"
  echo "ckoutb_duty_pct$tag = $&dutyb"
  echo "skew_rise_ps$tag = $&skew_rise_ps"
  echo "skew_fall_ps$tag = $&skew_fall_ps"
  echo "rise_ps$tag = $&rise_ps"
  echo "fall_ps$tag = $&fall_ps"
  echo "supply_ma$tag = $&supply_ma"
  echo "power_mw$tag = $&power_mw"
  let index = index + 1
end

* report the CPU time of both transients
rusage time
.endc

.end
