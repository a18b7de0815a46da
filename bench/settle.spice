* Behavioural settling testbench

* oscillator, divider and loop start, fitted for each corner
* bench/loop_runs.py replaces these three lines with the corner's values and its tuning curve as a table.
.param n=24 fref=100meg icp0=0 icp1=0 kvco=144meg
.param vtune0=0.9 phase0=200p ppm0=0 divdelay=600p start=2n
.func fosc(v) {n*fref*(1 + ppm0) + kvco*(v - vtune0)}

.options method=trap
.ic v(in)={vtune0} v(vtune)={vtune0} v(xfilter.z)={vtune0} v(phase)=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block, with the other current outputs on stand-in CML bias diodes
xbias idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref_level imon vss vdd vss bias
xload1 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ibuf1 ibuf1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ibuf2 ibuf2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 idiv1 idiv1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 idiv2 idiv2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 iout iout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 idet idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8 imon imon vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 100 MHz reference with real edges, falling at start
vrefin refin 0 pulse({vdd} 0 {start - 25p} 50p 50p {0.5/fref - 50p} {1/fref})
xrefp1 refb refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn1 refb refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefn2 ref refb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwireref ref 0 20f

* Behavioural oscillator: the capacitor integrates the frequency offset from n*fref,
* so v(phase) counts oscillator cycles gained and stays small for the solver.
bphase 0 phase i={1n}*(fosc(v(vtune)) - n*fref)
cphase phase 0 1n

* Behavioural divide-by-n, falling phase0 after the reference at the start. Its edges trail the
* oscillator by divdelay, taken to first order from the present frequency offset.
bdiv divin 0 v={vdd/2}*(1 - tanh(100*sin(2*pi*(fref*(time - start - phase0) + (v(phase) - divdelay*(fosc(v(vtune)) - n*fref))/n))))
xdivp1 divb divin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivn1 divb divin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivp2 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn2 div divb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwirediv div 0 20f

* pump code from inverters, integer mode, FORCE off
vicp0in icp0in 0 {vdd*(1 - icp0)}
xicp0p icp0 icp0in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp0n icp0 icp0in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vicp1in icp1in 0 {vdd*(1 - icp1)}
xicp1p icp1 icp1in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp1n icp1 icp1in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xofs ofs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xforce force vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* transistor phase detector, pump and filter
xpfd ref div up upb dn dnb vss vdd vss pfd
xpump up upb dn dnb in icp0 icp1 ofs force icp vss vdd vss charge_pump
xfilter in vtune force vcal vdd vss loop_filter

* varactor pair as the load on VTUNE, its tank side held at the coil's centre tap
xvar vdd vdd vtune vvb vss varactor

* estimated wire loads, as in the top
cwup up 0 5f
cwdn dn 0 5f
cwcp in 0 30f
cwvt vtune 0 30f

.control
set num_threads=1
* run length, settling band, and the closing windows for phase and frequency, in reference cycles
let cycles = 300
let band = 20e-12
let last = 20
let counted = 100

echo "behavioural oscillator and divider around the transistor phase detector, pump and filter"
let timing = @vrefin[pulse]
let period = timing[6]
let first = timing[2] + timing[3]/2
let stop = first + (cycles - 0.5)*period
let half = @vdd[dc]/2
let error = vector(cycles)
tran 20p $&stop 0 100p

* Time each falling divided edge at the phase detector against its reference edge
* with trig and targ, since absolute edge times lose picoseconds in print.
echo "measuring $&cycles reference cycles"
let k = 0
while k < cycles
  let count = k + 1
  meas tran delay trig v(ref) val=$&half fall=$&count targ v(div) val=$&half fall=$&count > /dev/null
  let error[k] = delay
  let k = k + 1
end

* phase error over the closing window
let tail = error[cycles - last, cycles - 1]
let phase_error_ps = 1e12*vecmax(abs(tail))
let phase_offset_ps = 1e12*mean(tail)

* Fit the drift of the phase error over the counted cycles, because a span
* of divided edges printed to seven digits resolves only 1 ppm.
let drift = error[cycles - counted, cycles - 1]
let steps = vector(counted)
let steps = steps - mean(steps)
let slope = mean(steps*(drift - mean(drift)))/mean(steps^2)
let freq_error_ppm = -1e6*slope/period

* settling time, up to the first cycle that stays in the band about the final offset
let outside = abs(error - mean(tail)) gt band
let index = vector(cycles)
let settle_us = 1e6*period*(vecmax((index + 1)*outside))
let vtune_mv = 1e3*(v(vtune)[length(v(vtune)) - 1] - v(vcal)[length(v(vcal)) - 1])

echo "phase_error_ps = $&phase_error_ps"
echo "phase_offset_ps = $&phase_offset_ps"
echo "freq_error_ppm = $&freq_error_ppm"
echo "settle_us = $&settle_us"
echo "vtune_mv = $&vtune_mv"
rusage time
.endc

.end
