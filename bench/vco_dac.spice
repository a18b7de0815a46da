* Tail DAC transfer

XDAC tail idac d0 d1 d2 d3 d4 d5 d6 d7 0 tail_dac

* supply, stepped up in the transient
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* bias block
XBIAS idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon 0 vdd 0 bias

* Unused bias outputs
* Each current goes into a diode of the CML cells' input size. The voltage
* outputs are left open, since nothing in this bench draws on them.
XLCP icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBUF1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBUF2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDIV1 idiv1 idiv1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDIV2 idiv2 idiv2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOUT iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDET idet idet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMON imon imon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail held at its level in oscillation
VTAIL tail 0 0.55

* tail code from logic outputs
* The operating points set each code by its dc value. The transient holds code
* 128 through a 10 us bias wait, then steps the code as amplitude calibration
* does, every 120 ns: up by 16 from 0 to 144, back to 129, up by one to 132, a
* trial step down and back, and tracking steps 320 ns apart.
VD0 d0s 0 dc 0 pwl(0 0 11200n 0 11200.1n {vdd} 11320n {vdd} 11320.1n 0 11440n 0 11440.1n {vdd} 11560n {vdd} 11560.1n 0 11680n 0 11680.1n {vdd} 11800n {vdd} 11800.1n 0 12120n 0 12120.1n {vdd})
RD0 d0s d0 500
VD1 d1s 0 dc 0 pwl(0 0 11320n 0 11320.1n {vdd} 11560n {vdd} 11560.1n 0 11680n 0 11680.1n {vdd} 11800n {vdd} 11800.1n 0)
RD1 d1s d1 500
VD2 d2s 0 dc 0 pwl(0 0 11560n 0 11560.1n {vdd} 11680n {vdd} 11680.1n 0 11800n 0 11800.1n {vdd})
RD2 d2s d2 500
VD3 d3s 0 dc 0 pwl(0 0 1u 0)
RD3 d3s d3 500
VD4 d4s 0 dc 0 pwl(0 0 10120n 0 10120.1n {vdd} 10240n {vdd} 10240.1n 0 10360n 0 10360.1n {vdd} 10480n {vdd} 10480.1n 0 10600n 0 10600.1n {vdd} 10720n {vdd} 10720.1n 0 10840n 0 10840.1n {vdd} 10960n {vdd} 10960.1n 0 11080n 0 11080.1n {vdd} 11200n {vdd} 11200.1n 0)
RD4 d4s d4 500
VD5 d5s 0 dc 0 pwl(0 0 10240n 0 10240.1n {vdd} 10480n {vdd} 10480.1n 0 10720n 0 10720.1n {vdd} 10960n {vdd} 10960.1n 0)
RD5 d5s d5 500
VD6 d6s 0 dc 0 pwl(0 0 10480n 0 10480.1n {vdd} 10960n {vdd} 10960.1n 0)
RD6 d6s d6 500
VD7 d7s 0 dc 0 pwl(0 {vdd} 10000n {vdd} 10000.1n 0 10960n 0 10960.1n {vdd})
RD7 d7s d7 500

.control
set num_threads=1
let vddv = @vdd[dc]
define bit(value, k) (floor(value/2^k) - 2*floor(value/2^(k+1)))

* Keep results in the constant plot, because each run's plot is destroyed
let current = vector(256)
let code = 0
let level = 0
let vsat = 0
let pinvolts = 0
let biascurrent = 0

echo tail current at every code with the tail at 0.55 V
while code < 256
  foreach bit 0 1 2 3 4 5 6 7
    let level = vddv*bit(code, $bit)
    alter VD$bit dc = $&level
  end
  op
  let current[code] = -i(VTAIL)

  * Record saturation voltage at 6 mA through segment 7
  if code = 240
    let vsat = v(tail) - v(xdac.st7) + @m.xdac.xmt7.msky130_fd_pr__nfet_01v8[vdsat]
    let pinvolts = v(idac)
    let biascurrent = 1e6*@m.xdac.xmd.msky130_fd_pr__nfet_01v8[id]
  end
  destroy all
  let code = code + 1
end

* Compute step, DNL and INL
let lsb = current[255]/255
let steps = current[1,255] - current[0,254]
let dnl = steps/lsb - 1
let ideal = lsb*vector(256)
let inl = (current - ideal)/lsb
let step = lsb*1e6
let full = current[255]*1e3
let dnlmax = vecmax(dnl)
let dnlmin = vecmin(dnl)
let inlmax = vecmax(abs(inl))
echo dac_step_ua = $&step
echo dac_full_ma = $&full
echo dac_dnl_max_lsb = $&dnlmax
echo dac_dnl_min_lsb = $&dnlmin
echo dac_inl_max_lsb = $&inlmax
echo dac_vsat_c240_v = $&vsat
echo dac_iref_v = $&pinvolts
echo dac_iref_ua = $&biascurrent
echo transfer done and cumulative analysis time below
rusage time

echo tail current from a supply step, then at calibration and tracking steps
tran 1n 12.44u 0 1n uic
let itail = -i(vtail)

* Last time before the code steps that code 128 lies outside 0.1 % of its operating point
let waiting = time lt 10u
let outside = (abs(itail - current[128]) gt 1e-3*current[128])*waiting
let settle = 1e6*vecmax(outside*time)
echo dac_settle_us = $&settle

* Error over the last 5 ns of each code, against its operating point. A failed
* measure leaves the 1e9 set before it, which then shows as a huge error.
compose codes values 16 32 48 64 80 96 112 128 144 129 130 131 132 131 132 133
compose ends values 10.24u 10.36u 10.48u 10.6u 10.72u 10.84u 10.96u 11.08u 11.2u 11.32u 11.44u 11.56u 11.68u 11.8u 12.12u 12.44u
let worst = 0
let k = 0
while k lt length(codes)
  let stop = ends[k]
  let start = stop - 5n
  let held = codes[k]
  let level = 1e9
  meas tran level avg i(vtail) from=$&start to=$&stop > /dev/null
  let worst = max(worst, abs(level + current[held])/lsb)
  let k = k + 1
end
echo dac_step_error_lsb = $&worst
echo steps done and cumulative analysis time below
rusage time
.endc

.end
