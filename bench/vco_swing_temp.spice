* Tank swing at fixed tail codes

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
let settle = 60
let count = 20
let cycles = settle + count
define bit(value, k) (floor(value/2^k) - 2*floor(value/2^(k+1)))

* Keep results in the constant plot, because each run's plot is destroyed
let codes = vector(3)
let swings = vector(3)
let step = 0
let code = 0
let level = 0

* Take the codes that calibrate band 7 to 0.5 V at -40 C, 27 C and 125 C in bench vco_temp
let codes[0] = 108
let codes[1] = 117
let codes[2] = 130

* Check that the bias block has started
op
let biasvb = v(vb)
let biasvvb = v(vvb)
let biasidac = 1e6*@m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id]
echo bias_vb_v = $&biasvb
echo bias_vvb_v = $&biasvvb
echo bias_idac_ua = $&biasidac
if biasidac < 20
  echo error: the bias block gives $&biasidac uA into the tail DAC and has not started
  quit 1
end
destroy all

echo band 7 at VMID at the calibration codes of -40, 27 and 125 C
alter VTS dc = $&vmid
foreach bit 0 1 2 3
  let level = vddv*bit(7, $bit)
  alter VB$bit dc = $&level
end
while step < 3
  let code = codes[step]
  foreach bit 0 1 2 3 4 5 6 7
    let level = vddv*bit(code, $bit)
    alter VD$bit dc = $&level
  end
  tran 7.5p 42n
  let vd = v(tp) - v(tn)
  meas tran tstart when vd=0 rise=$&settle > /dev/null
  meas tran tstop when vd=0 rise=$&cycles > /dev/null
  meas tran drainmax max v(tp) from=$&tstart to=$&tstop > /dev/null
  meas tran drainmin min v(tp) from=$&tstart to=$&tstop > /dev/null
  let swings[step] = (drainmax - drainmin)/2
  destroy all
  let step = step + 1
end

let cold = swings[0]
let room = swings[1]
let hot = swings[2]
echo swing_code108_v = $&cold
echo swing_code117_v = $&room
echo swing_code130_v = $&hot
rusage time
.endc

.end
