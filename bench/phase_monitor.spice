* Phase monitor testbench

.options method=trap
.param shift=1.25n link=1 start=2n period=10n

* Supplies
* The monitor has a supply of its own so that its current is read alone.
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}

* Bias block
* Diode-connected nfet_01v8 take the currents of the other blocks. ICP feeds
* the pump and IMON the monitor. VB, VVB, VCAL and REF are left open.
xbias idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal vref imon 0 vdd 0 bias
xldac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlbuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlbuf2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldiv1 idiv1 idiv1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldiv2 idiv2 idiv2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlout iout iout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* Clocks
* 100 MHz with 50 ps edges into two inverters. Both start one period late and
* DIV follows REF by shift, so for a negative shift the first falling edge is
* DIV's and the detector pairs the edges as intended.
vrefin refin 0 pulse(0 {vdd} {start + period} 50p 50p {period/2 - 50p} {period})
xrefp1 refb refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn1 refb refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefn2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdivin divin 0 pulse(0 {vdd} {start + period + shift} 50p 50p {period/2 - 50p} {period})
xdivp1 divb divin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivn1 divb divin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivp2 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn2 div divb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref ref 0 20f $ estimated wire load, as REFCLK in the top
cwdiv div 0 20f $ estimated wire load, as CLKDIV in the top

* Static controls
* Pump code 0 (100 uA), no offset current and FORCE off, each held by a device.
xicp0 icp0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xicp1 icp1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xofs ofs vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xforce force vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Phase detector and pump
* The pump output is held at mid-rail through a probe of its charge.
xpfd ref div up upb dn dnb 0 vdd 0 pfd
xpump up upb dn dnb cp icp0 icp1 ofs force icp 0 vdd 0 charge_pump
vprobe cp cphold 0
vhold cphold 0 {vdd/2}
cwup up 0 5f $ estimated wire load, as in the top
cwdn dn 0 5f $ estimated wire load, as in the top

* Monitor
* The monitor's inputs hang on 1 Ohm links, which the load run opens to
* compare the detector's edges without the monitor. Ammeters in UP and DN give
* the charge that the inputs take.
rlup up uplink {link}
rldn dn dnlink {link}
vmup uplink upm 0
vmdn dnlink dnm 0
xmon upm dnm ref imon phs vmon 0 phase_monitor
cwupm uplink 0 2f $ estimated wire load of the monitor branch, as in the top
cwdnm dnlink 0 2f $ estimated wire load of the monitor branch, as in the top

* Logic input
* A minimum inverter stands in for the logic's first flip-flop.
cwphs phs 0 20f $ estimated wire load, as in the top
xlgp phsb phs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlgn phsb phs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
set filetype=binary
let shifts = vector(5)
let shifts[0] = -3n
let shifts[1] = -1n
let shifts[2] = 0
let shifts[3] = 1.25n
let shifts[4] = 3n

* Run lengths
* Sixteen cycles settle the integrator from its operating point, where the
* feedback has run without a clock, and 64 more are counted at each shift.
* The window run counts 512 cycles at 1.25 ns.
let settle = 16
let counted = 64
let window = 512
let load_cycles = 12
let tstep = 5p
let tmax = 200p

* Compare the detector with and without the monitor
let tstop = 2n + (load_cycles + 2)*10n
foreach link 1 1e12
  alterparam link = $link
  reset
  echo phase monitor testbench: links of $link Ohm, $&load_cycles cycles at 1.25 ns
  tran $&tstep $&tstop 0 $&tmax
  if $link = 1
    write phase_monitor_linked.raw v(ref) v(up) v(dn) i(vprobe) i(vmup) i(vmdn)
  else
    write phase_monitor_open.raw v(ref) v(up) v(dn) i(vprobe)
  end
  destroy all
end
alterparam link = 1

* Run each shift
let index = 0
while index < 5
  let shift = shifts[index]
  alterparam shift = $&shift
  reset
  echo phase monitor testbench: DIV moved by $&shift s against REF, $&counted cycles counted
  let tstop = 2n + (settle + counted + 3)*10n
  tran $&tstep $&tstop 0 $&tmax
  set tag = "$&index"
  write phase_monitor_shift_{$tag}.raw v(ref) v(up) v(dn) v(phs) v(xmon.a) v(xmon.b) i(vmon) v(xmon.xu) v(xmon.xd) v(xmon.xf)
  destroy all
  let index = index + 1
end

* Run the window
echo phase monitor testbench: one $&window cycle window at 1.25 ns
alterparam shift = 1.25n
reset
let tstop = 2n + (settle + window + 3)*10n
tran $&tstep $&tstop 0 $&tmax
write phase_monitor_window.raw v(ref) v(up) v(dn) v(phs) v(xmon.a) v(xmon.b)
destroy all

rusage totalcputime
.endc

.end
