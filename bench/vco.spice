* Oscillator band table and swing

.include spice/vco.spice

* supply
VDD vdd 0 {vdd}

* bias block
XBIAS idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon 0 vdd 0 bias

* pump reference input
XLCP icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ diode in place of the pump

* oscillator
XV tp tn vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 idac vb vvb vdd 0 vco

* loop filter output (R3, C3)
VTS vts 0 0.9
XR3 vts vtune 0 sky130_fd_pr__res_high_po w=1.41 l=28.3 $ 6.8 kOhm, as R3 of loop_filter
XC3 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, as C3
CWVT vtune 0 30f $ estimated wire load

* band and tail codes from logic outputs
VB0 b0s 0 0
RB0 b0s b0 500
VB1 b1s 0 0
RB1 b1s b1 500
VB2 b2s 0 0
RB2 b2s b2 500
VB3 b3s 0 0
RB3 b3s b3 500
VD0 d0s 0 0
RD0 d0s d0 500
VD1 d1s 0 0
RD1 d1s d1 500
VD2 d2s 0 0
RD2 d2s d2 500
VD3 d3s 0 0
RD3 d3s d3 500
VD4 d4s 0 0
RD4 d4s d4 500
VD5 d5s 0 0
RD5 d5s d5 500
VD6 d6s 0 0
RD6 d6s d6 500
VD7 d7s 0 0
RD7 d7s d7 500

* divider input buffer
* The first cml_div23 clock pair takes 38 to 39 fF a side at 2.4 GHz over the
* three corners. A MIM cap stands in for the divider chain, which would
* triple the CPU time of every run.
XDBUF tp tn ck0p ck0n ibuf1 0 vdd 0 cml_buf
XCKP ck0p 0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 $ 39 fF
XCKN ck0n 0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 $ 39 fF
XLDIV1 idiv1 idiv1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cml_div23 bias input
XLDIV2 idiv2 idiv2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XLDIV1

* output buffer input
* The outbuf input pair takes 5.4 to 5.6 fF a side at 2.4 GHz.
XOBUF tp tn outp outn ibuf2 0 vdd 0 cml_buf
CWOP outp 0 10f $ estimated wire load
CWON outn 0 10f $ estimated wire load
XOUTP outp 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5.4 fF
XOUTN outn 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5.4 fF
XLOUT iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the outbuf bias input
XLMON imon imon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase monitor's bias input

* amplitude detector
XDET tp tn ref det rep idet vdd 0 peak_det
XCMP rep det refclk amp_hi vdd 0 comparator
XAMPP amp_hib amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XAMPN amp_hib amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* Reference clock
* 100 MHz with 100 ps edges through 200 Ohm, the same source as bench detector.
VCLK refs 0 pulse(0 {vdd} 4.5n 100p 100p 4.8n 10n)
RCLK refs refclk 200
CWREF refclk 0 20f $ estimated wire load

* estimated wire load to the buffers and detector
CWP tp 0 30f
CWN tn 0 30f

* start-up kick, 0.1 pC across the tank
IKICK tp tn pulse 0 2m 0 20p 20p 50p 1

.options method=trap noinit
.save v(tp) v(tn) v(xv.tail) v(xv.xcore.gp) v(xv.xdac.st7) v(vb) v(vvb) v(vcal) v(ref)
+ @m.xv.xcore.xmp.msky130_fd_pr__nfet_01v8[vth] @m.xv.xdac.xmt7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
let vddv = @vdd[dc]
let vmid = vddv/2
let delta = 0.05
let settle = 60
let count = 20
let cycles = settle + count
define bit(value, k) (floor(value/2^k) - 2*floor(value/2^(k+1)))

* Keep loop state in the constant plot, because each run's plot is destroyed
let tunes = vector(5)
let table = vector(80)
let coarse = vector(5)
let swings = vector(5)
let calcodes = vector(16)
let points = vector(5)
let volts = vector(5)
let band = 0
let point = 0
let code = 0
let level = 0
let span = 0
let step = 0
let above = -1
let lowcode = 0
let lowswing = 0
let highcode = 0
let highswing = 0
let estimate = 0
let presetband = 0
let segment = 0
let preset = 0
let slope = 0
let frequency = 0

* Set window ends, VMID and slope points
let tunes[0] = 0.4
let tunes[1] = vmid
let tunes[2] = vddv - 0.4
let tunes[3] = vmid - delta
let tunes[4] = vmid + delta

* Set coarse codes of the swing search
let coarse[0] = 40
let coarse[1] = 90
let coarse[2] = 140
let coarse[3] = 190
let coarse[4] = 240

* Check that the bias block has started
op
let biasvb = v(vb)
let biasvvb = v(vvb)
let biasvcal = v(vcal)
let biasref = v(ref)
let biasidac = 1e6*@m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id]
echo bias_vb_v = $&biasvb
echo bias_vvb_v = $&biasvvb
echo bias_vcal_v = $&biasvcal
echo bias_ref_v = $&biasref
echo bias_idac_ua = $&biasidac
if biasidac < 20
  echo error: the bias block gives $&biasidac uA into the tail DAC and has not started
  quit 1
end
destroy all

* Trap at 50 steps a cycle reads frequencies about 0.13 % (3 MHz) low, as the
* whole-loop runs will.
echo band table at tail code 120 and VTUNE of 0.4 V and VMID and VDD - 0.4 V and VMID +/- 50 mV
* Set tail code 120
let code = 120
foreach bit 0 1 2 3 4 5 6 7
  let level = vddv*bit(code, $bit)
  alter VD$bit dc = $&level
end
let band = 0
while band < 16
  if band < 10
    set tag = b0$&band
  else
    set tag = b$&band
  end
  foreach bit 0 1 2 3
    let level = vddv*bit(band, $bit)
    alter VB$bit dc = $&level
  end

  * Run VTUNE = 0.4 V first, since its period sizes the other runs
  let span = 44n
  let point = 0
  while point < 5
    let level = tunes[point]
    alter VTS dc = $&level
    tran 7.5p $&span
    let vd = v(tp) - v(tn)
    meas tran tstart when vd=0 rise=$&settle > /dev/null
    meas tran tstop when vd=0 rise=$&cycles > /dev/null
    let table[5*band + point] = count/(tstop - tstart)/1e9

    * Read the swing at VMID
    if point = 1
      meas tran drainmax max v(tp) from=$&tstart to=$&tstop > /dev/null
      meas tran drainmin min v(tp) from=$&tstart to=$&tstop > /dev/null
      let swing = (drainmax - drainmin)/2
      echo swing_{$tag}_c120_v = $&swing
    end
    let span = (cycles + 4)/table[5*band]*1e-9
    destroy all
    let point = point + 1
  end

  let low = table[5*band]
  let middle = table[5*band + 1]
  let high = table[5*band + 2]
  let kvco = (table[5*band + 4] - table[5*band + 3])/(2*delta)*1e3
  echo f_{$tag}_lo_ghz = $&low
  echo f_{$tag}_mid_ghz = $&middle
  echo f_{$tag}_hi_ghz = $&high
  echo kvco_{$tag}_mhz_per_v = $&kvco
  let band = band + 1
end
echo band table done and cumulative analysis time below
rusage time

* Find the band nearest 2.4 GHz
let presetband = 0
let band = 1
while band < 16
  if abs(table[5*band + 1] - 2.4) < abs(table[5*presetband + 1] - 2.4)
    let presetband = band
  end
  let band = band + 1
end
set middleband = "$&presetband"

echo swing against tail code at VMID in bands 0 and $middleband and 15
alter VTS dc = $&vmid
foreach bandtext 0 $middleband 15
  let band = $bandtext
  if band < 10
    set tag = b0$&band
  else
    set tag = b$&band
  end
  foreach bit 0 1 2 3
    let level = vddv*bit(band, $bit)
    alter VB$bit dc = $&level
  end
  let span = (cycles + 4)/table[5*band]*1e-9

  * Step five coarse codes, then two secant steps to 0.5 V
  let above = -1
  let step = 0
  while step < 7
    if step < 5
      let code = coarse[step]
    end
    foreach bit 0 1 2 3 4 5 6 7
      let level = vddv*bit(code, $bit)
      alter VD$bit dc = $&level
    end
    tran 7.5p $&span
    let vd = v(tp) - v(tn)
    meas tran tstart when vd=0 rise=$&settle > /dev/null
    meas tran tstop when vd=0 rise=$&cycles > /dev/null
    meas tran drainmax max v(tp) from=$&tstart to=$&tstop > /dev/null
    meas tran drainmin min v(tp) from=$&tstart to=$&tstop > /dev/null
    let swing = (drainmax - drainmin)/2

    if step < 5
      let swings[step] = swing
      if code < 100
        echo swing_{$tag}_c0{$&code}_v = $&swing
      else
        echo swing_{$tag}_c{$&code}_v = $&swing
      end
      if swing >= 0.5 & above < 0
        let above = step
      end
    end

    * Measure tail headroom at 6 mA
    if band = 15 & code = 240
      let headroom = v(xv.xdac.st7) - @m.xv.xdac.xmt7.msky130_fd_pr__nfet_01v8[vdsat]
      meas tran tailmean avg v(xv.tail) from=$&tstart to=$&tstop > /dev/null
      meas tran headroommin min headroom from=$&tstart to=$&tstop > /dev/null
      echo tail_b15_c240_v = $&tailmean
      echo dac_headroom_b15_c240_v = $&headroommin
    end

    * Interpolate between coarse codes
    if step = 4
      if above < 0
        echo no coarse code reaches 0.5 V in band $&band
        let above = 4
      end
      if above = 0
        let above = 1
      end
      let lowcode = coarse[above - 1]
      let lowswing = swings[above - 1]
      let highcode = coarse[above]
      let highswing = swings[above]
      let estimate = lowcode + (0.5 - lowswing)*(highcode - lowcode)/(highswing - lowswing)
      let code = floor(estimate + 0.5)
    end

    * Refine from the first estimate
    if step = 5
      if swing >= 0.5
        let estimate = lowcode + (0.5 - lowswing)*(code - lowcode)/(swing - lowswing)
      else
        let estimate = code + (0.5 - swing)*(highcode - code)/(highswing - swing)
      end
      echo code_{$tag}_0v5 = $&estimate
      let code = ceil(estimate)
      let calcodes[band] = code
    end

    * Measure the pair at the calibrated code
    if step = 6
      let vgd = v(xv.xcore.gp) - v(tp)
      let vds = v(tp) - v(xv.tail)
      let saturation = @m.xv.xcore.xmp.msky130_fd_pr__nfet_01v8[vth] - vgd
      meas tran vgdmax max vgd from=$&tstart to=$&tstop > /dev/null
      meas tran vdsmax max vds from=$&tstart to=$&tstop > /dev/null
      meas tran saturationmin min saturation from=$&tstart to=$&tstop > /dev/null
      meas tran gatemax max v(xv.xcore.gp) from=$&tstart to=$&tstop > /dev/null
      meas tran gatemin min v(xv.xcore.gp) from=$&tstart to=$&tstop > /dev/null
      meas tran tailmean avg v(xv.tail) from=$&tstart to=$&tstop > /dev/null
      let ratio = (gatemax - gatemin)/(drainmax - drainmin)
      echo code_{$tag}_cal = $&code
      echo swing_{$tag}_cal_v = $&swing
      echo vgd_max_{$tag}_v = $&vgdmax
      echo vds_max_{$tag}_v = $&vdsmax
      echo saturation_margin_{$tag}_v = $&saturationmin
      echo coupling_ratio_{$tag} = $&ratio
      echo tail_{$tag}_cal_v = $&tailmean
    end
    destroy all
    let step = step + 1
  end
end
echo swing runs done and cumulative analysis time below
rusage time

* Interpolate VTUNE for 2.400 GHz
let points[0] = table[5*presetband]
let points[1] = table[5*presetband + 3]
let points[2] = table[5*presetband + 1]
let points[3] = table[5*presetband + 4]
let points[4] = table[5*presetband + 2]
let volts[0] = tunes[0]
let volts[1] = tunes[3]
let volts[2] = tunes[1]
let volts[3] = tunes[4]
let volts[4] = tunes[2]
let segment = 0
while segment < 3 & points[segment + 1] < 2.4
  let segment = segment + 1
end
let preset = volts[segment] + (2.4 - points[segment])*(volts[segment + 1] - volts[segment])/(points[segment + 1] - points[segment])

echo preset runs in band $middleband at its calibrated code
let band = presetband
foreach bit 0 1 2 3
  let level = vddv*bit(band, $bit)
  alter VB$bit dc = $&level
end
let code = calcodes[presetband]
foreach bit 0 1 2 3 4 5 6 7
  let level = vddv*bit(code, $bit)
  alter VD$bit dc = $&level
end
let span = (cycles + 4)/table[5*band]*1e-9
let slope = (table[5*band + 4] - table[5*band + 3])/(2*delta)

* Run, then correct VTUNE once along the slope
let step = 0
while step < 2
  alter VTS dc = $&preset
  tran 7.5p $&span
  let vd = v(tp) - v(tn)
  meas tran tstart when vd=0 rise=$&settle > /dev/null
  meas tran tstop when vd=0 rise=$&cycles > /dev/null
  let frequency = count/(tstop - tstart)/1e9
  if step = 0
    let preset = preset + (2.4 - frequency)/slope
    destroy all
  end
  let step = step + 1
end
echo preset_band = $&presetband
echo preset_code = $&code
echo preset_vtune_v = $&preset
echo f_preset_ghz = $&frequency
echo preset run done and cumulative analysis time below
rusage time
.endc

.end
