* Tank swing at fixed tail codes

.include spice/vco.spice

* oscillator
XV tp tn vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 iref vb vvb vdd 0 vco

* supply
VDD vdd 0 {vdd}

* bias block outputs
VBS vbs 0 1.2
RBS vbs vb 10k
VVBS vvbs 0 1.5
RVBS vvbs vvb 10k
IREFS pref 0 50u
XPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loop filter output (R3, C3)
VTS vts 0 0.9
RTS vts vtune 13k
XC3 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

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

* divider buffer input pair
XB1P bo1p tp bt1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XB1N bo1n tn bt1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
RB1P vdd bo1p 500
RB1N vdd bo1n 500
IB1 bt1 0 1m

* output buffer input pair
XB2P bo2p tp bt2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XB2N bo2n tn bt2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
RB2P vdd bo2p 500
RB2N vdd bo2n 500
IB2 bt2 0 1m

* peak detector rectifier
XDP vdd tp det 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN vdd tn det 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC det 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
IDET det 0 10u

* estimated wire load to the buffers and detector
CWP tp 0 30f
CWN tn 0 30f

* start-up kick, 0.1 pC across the tank
IKICK tp tn pulse 0 2m 0 20p 20p 50p 1

.options method=trap noinit
.save v(tp) v(tn) v(xv.tail) v(xv.xcore.gp) v(xv.xdac.st7)
+ @m.xv.xcore.xmp.msky130_fd_pr__nfet_01v8[vth] @m.xv.xdac.xmt7.msky130_fd_pr__nfet_01v8[vdsat]

.control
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

* Take the codes that calibrate band 7 to 0.5 V at -40 C, 27 C and 125 C
let codes[0] = 88
let codes[1] = 114
let codes[2] = 156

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
echo swing_code88_v = $&cold
echo swing_code114_v = $&room
echo swing_code156_v = $&hot
rusage time
.endc

.end
