* Power-down release of the bias and oscillator

.include spice/vco.spice


* band and tail code that calibration chose at tt (start-up case of bench blocks, CI run of 2026-12-23)
.param band=7 code=123 release=0.5u
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* supply
VDD vdd 0 {vdd}

* power-down, released with a 50 ps edge through 1 kOhm
VPD pd_drive 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
RPD pd_drive pd 1k

* bias block
XBIAS idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon pd vdd 0 bias

* pump reference input
XLCP icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ diode in place of the pump

* oscillator
XV tp tn vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 idac vb vvb vdd 0 vco

* loop filter with FORCE on, as in calibration, and the top's VTUNE hold
VFORCE force_drive 0 {vdd}
RFORCE force_drive force 1k
XLF cpout vtune force vcal vdd 0 loop_filter
XPDT vtune pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPDT of the top
CWCP cpout 0 30f $ estimated wire load
CWVT vtune 0 30f $ estimated wire load

* band and tail codes from logic outputs
VB0 b0s 0 {vdd*bit(band, 0)}
RB0 b0s b0 500
VB1 b1s 0 {vdd*bit(band, 1)}
RB1 b1s b1 500
VB2 b2s 0 {vdd*bit(band, 2)}
RB2 b2s b2 500
VB3 b3s 0 {vdd*bit(band, 3)}
RB3 b3s b3 500
VD0 d0s 0 {vdd*bit(code, 0)}
RD0 d0s d0 500
VD1 d1s 0 {vdd*bit(code, 1)}
RD1 d1s d1 500
VD2 d2s 0 {vdd*bit(code, 2)}
RD2 d2s d2 500
VD3 d3s 0 {vdd*bit(code, 3)}
RD3 d3s d3 500
VD4 d4s 0 {vdd*bit(code, 4)}
RD4 d4s d4 500
VD5 d5s 0 {vdd*bit(code, 5)}
RD5 d5s d5 500
VD6 d6s 0 {vdd*bit(code, 6)}
RD6 d6s d6 500
VD7 d7s 0 {vdd*bit(code, 7)}
RD7 d7s d7 500

* divider input buffer
* The first cml_div23 clock pair takes 38 to 39 fF a side at 2.4 GHz over the
* three corners. A MIM cap stands in for the divider chain, which would
* triple the CPU time of every run.
XDBUF tp tn ck0p ck0n ibuf1 pd vdd 0 cml_buf
XCKP ck0p 0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 $ 39 fF
XCKN ck0n 0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 $ 39 fF
XLDIV1 idiv1 idiv1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cml_div23 bias input
XLDIV2 idiv2 idiv2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XLDIV1

* output buffer input
* The outbuf input pair takes 5.4 to 5.6 fF a side at 2.4 GHz.
XOBUF tp tn outp outn ibuf2 pd vdd 0 cml_buf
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

* Reference clock held low, the comparator idle
VREF refclk 0 0

* start-up noise
* A noiseless tank would not leave its balanced state, so 20 uA for 100 ps
* is put into TP just after the release.
IKICK vdd tp pulse(0 20u {release + 10n} 10p 10p 100p 1)

.options method=trap klu
.save v(tp) v(tn) v(vcal) v(vtune) v(vb) v(vvb) v(pd) i(vdd) @m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id] @m.xlout.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
echo powerdown_release testbench: PD falls at 0.5 us, 12 us in all
tran 20p 12u 0 20p
rusage time

* Read the swing, the peak of TP below VDD, over windows of 20 ns
let vddv = v(tp)[0]
let window = 20n
let count = floor((12u - 1u)/window)
let swings = vector(count)
let times = vector(count)
let index = 0
while index lt count
  let start = 1u + index*window
  let stop = start + window
  let trough = 1e9
  meas tran trough min v(tp) from=$&start to=$&stop > /dev/null
  let swings[index] = vddv - trough
  let times[index] = stop
  let index = index + 1
end
let final_swing = mean(swings[count - 25, count - 1])
let release_swing_v = final_swing
echo release_swing_v = $&release_swing_v

* Take the first window at 90 % of the final swing
let index = 0
let reached = -1
while index lt count
  if reached lt 0
    if swings[index] ge 0.9*final_swing
      let reached = times[index]
    end
  end
  let index = index + 1
end
if reached lt 0
  echo error: the swing never reached 90 % of its final value
  quit 1
end
let release_swing_us = 1e6*(reached - 0.5u)
echo release_swing_us = $&release_swing_us

* Take the last time VCAL was outside 1 % of its final value
let last = length(time) - 1
let vcal_final = v(vcal)[last]
let outside = abs(v(vcal) - vcal_final) gt 0.01*vcal_final
let vcal_index = 0
let index = 0
while index le last
  if outside[index] gt 0
    let vcal_index = index
  end
  let index = index + 1
end
let release_vcal_us = 1e6*(time[vcal_index] - 0.5u)
let release_vcal_v = vcal_final
echo release_vcal_v = $&release_vcal_v
echo release_vcal_us = $&release_vcal_us
let vtune_final = v(vtune)[last]
echo release_vtune_v = $&vtune_final
let idac_ua = 1e6*@m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id][last]
echo release_idac_ua = $&idac_ua

* Keep the waveforms for the plot
set filetype=binary
write powerdown_release.raw v(tp) v(tn) v(vcal) v(vtune) v(vb) v(vvb) v(pd) @m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id] @m.xlout.msky130_fd_pr__nfet_01v8[id]
.endc

.end
