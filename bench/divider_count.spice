Divider count at 2.4 GHz

.include spice/divider.spice

* Supply
Vdd vdd 0 {vdd}

* Tank-like input, differential around VDD
Vtp stp 0 sin({vdd} 0.5 2.4e9 0 0 0)
Vtn stn 0 sin({vdd} 0.5 2.4e9 0 0 180)
Rtp stp tp 300
Rtn stn tn 300

* Bias block
* It has its own supply, so that the power figure holds the divider alone.
Vbias vbias 0 {vdd}
XBIAS idac icp ib0 ibuf2 ib1 ib2 iout idet vb vvb vcal ref imon 0 vbias 0 bias

* Unused bias outputs
* Each current goes into a diode of the CML cells' input size. The voltage
* outputs are left open, since nothing in this bench draws on them.
XLDAC idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCP icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBUF2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOUT iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDET idet idet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMON imon imon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integer mode, P = 8, from the logic's output resistance
Vlo plo 0 0
Vhi phi 0 {vdd}
Rp0 plo p0 1k
Rp1 plo p1 1k
Rp2 plo p2 1k
Rp3 phi p3 1k

XDIV tp tn p0 p1 p2 p3 clkdiv ib0 ib1 ib2 0 vdd 0 divider

* CLKDIV load, the clock input of the logic
XLP clkb clkdiv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN clkb clkdiv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW clkdiv 0 10f

.options method=trap
.control
set num_threads=1
tran 8.3p 60n

* Time three divided cycles between falling edges of CLKDIV
meas tran start_s when v(clkdiv)={vdd/2} fall=2
meas tran stop_s when v(clkdiv)={vdd/2} fall=5
let freq_mhz = 3 / (stop_s - start_s) / 1e6
let cycles = (stop_s - start_s) / 3 * 2.4e9
print freq_mhz cycles

* Average supply power over the same cycles, divider and its loads
let supply = -v(vdd) * i(Vdd) * 1000
meas tran power_mw avg supply from=start_s to=stop_s
.endc

.end
