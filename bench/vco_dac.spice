* Tail DAC transfer

XDAC tail idac d0 d1 d2 d3 d4 d5 d6 d7 0 tail_dac

* supply
VDD vdd 0 {vdd}

* bias block
XBIAS idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon vdd 0 bias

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
.endc

.end
