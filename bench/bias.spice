* Bias block testbench

* Supplies
* The bias has its own supply so that its current is read alone. vbias ramps
* in the transient to check start-up, and sits at vdd for the operating point.
vbias vbias 0 dc {vdd} pwl(0 0 1u {vdd})
vload vload 0 {vdd}

xbias idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon 0 vbias 0 bias

* Current loads
* Each output sinks through an ammeter into a diode-connected nfet_01v8 like
* the one inside the block that it feeds. ICP feeds the pump's reference
* diode through its cascode resistor.
vmdac idac ndac 0
vmcp icp ncp 0
vmbuf1 ibuf1 nbuf1 0
vmbuf2 ibuf2 nbuf2 0
vmdiv1 idiv1 ndiv1 0
vmdiv2 idiv2 ndiv2 0
vmout iout nout 0
vmdet idet ndet 0
vmmon imon nmon 0
xldac ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=61.6 l=0.5 nf=16 ad=8.932 as=10.05 pd=66.24 ps=74.52
xlcpr ncp ncpd 0 sky130_fd_pr__res_high_po w=1 l=17
xlcp ncpd ncpd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xlbuf1 nbuf1 nbuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlbuf2 nbuf2 nbuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldiv1 ndiv1 ndiv1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xldiv2 ndiv2 ndiv2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlout nout nout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xlmon nmon nmon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Detector on IDET and REF
* A quiet tank, the coil's centre tap through the coil resistance.
rtp vload tp 10
rtn vload tn 10
xdet tp tn ref det rep ndet vload 0 peak_det

* Oscillator bias stand-ins
* The pair gates and the varactor gates through their bias resistors. The
* varactor channel sits on VTUNE, which FORCE ties to VCAL.
xrvb1 vb gvb1 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrvb2 vb gvb2 0 sky130_fd_pr__res_high_po w=0.35 l=20
xgvb1 vload gvb1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=14.76 ps=18.45
xgvb2 vload gvb2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=14.76 ps=18.45
xrvv1 vvb gvv1 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrvv2 vvb gvv2 0 sky130_fd_pr__res_high_po w=0.35 l=20
xgvv1 vcal gvv1 vcal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=12.32 ps=18.48
xgvv2 vcal gvv2 vcal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=12.32 ps=18.48

* R1 replica
* The same geometry as R1 in the loop filter, read at 1 V.
xr1 r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=27.3
vr1 r1 0 1

* Impedance probes
* Zero in the operating point, one at a time in the AC runs.
ipvb 0 vb dc 0 ac 0
ipvvb 0 vvb dc 0 ac 0
ipvcal 0 vcal dc 0 ac 0
ipref 0 ref dc 0 ac 0

.options method=trap

.control
set num_threads=1
echo bias testbench: operating point
op
let idac_ua = i(vmdac) * 1e6
let icp_ua = i(vmcp) * 1e6
let ibuf1_ua = i(vmbuf1) * 1e6
let ibuf2_ua = i(vmbuf2) * 1e6
let idiv1_ua = i(vmdiv1) * 1e6
let idiv2_ua = i(vmdiv2) * 1e6
let iout_ua = i(vmout) * 1e6
let idet_ua = i(vmdet) * 1e6
let imon_ua = i(vmmon) * 1e6
let supply_ua = -i(vbias) * 1e6
let power_uw = supply_ua * v(vbias)
let vb_v = v(vb)
let vvb_v = v(vvb)
let vcal_v = v(vcal)
let ref_v = v(ref)
let vcal_fraction = v(vcal) / v(vbias)
let r1_kohm = -1 / i(vr1) / 1e3
let icp_r1_v = -i(vmcp) / i(vr1)
let ref_90 = 0.9 * v(ref)
let idac_90 = 0.9 * i(vmdac)
let icp_90 = 0.9 * i(vmcp)
set ref_90 = "$&ref_90"
set idac_90 = "$&idac_90"
set icp_90 = "$&icp_90"
echo idac_ua = $&idac_ua
echo icp_ua = $&icp_ua
echo r1_kohm = $&r1_kohm
echo icp_r1_v = $&icp_r1_v
echo ibuf1_ua = $&ibuf1_ua
echo ibuf2_ua = $&ibuf2_ua
echo idiv1_ua = $&idiv1_ua
echo idiv2_ua = $&idiv2_ua
echo iout_ua = $&iout_ua
echo idet_ua = $&idet_ua
echo imon_ua = $&imon_ua
echo vb_v = $&vb_v
echo vvb_v = $&vvb_v
echo vcal_v = $&vcal_v
echo vcal_fraction = $&vcal_fraction
echo ref_v = $&ref_v
echo supply_ua = $&supply_ua
echo power_uw = $&power_uw
rusage time

echo bias testbench: output impedance at 10 kHz
alter @ipvb[acmag] = 1
ac lin 1 10k 10k
let vb_rout_kohm = mag(v(vb)) / 1e3
echo vb_rout_kohm = $&vb_rout_kohm
alter @ipvb[acmag] = 0
alter @ipvvb[acmag] = 1
ac lin 1 10k 10k
let vvb_rout_kohm = mag(v(vvb)) / 1e3
echo vvb_rout_kohm = $&vvb_rout_kohm
alter @ipvvb[acmag] = 0
alter @ipvcal[acmag] = 1
ac lin 1 10k 10k
let vcal_rout_kohm = mag(v(vcal)) / 1e3
echo vcal_rout_kohm = $&vcal_rout_kohm
alter @ipvcal[acmag] = 0
alter @ipref[acmag] = 1
ac lin 1 10k 10k
let ref_rout_kohm = mag(v(ref)) / 1e3
echo ref_rout_kohm = $&ref_rout_kohm
alter @ipref[acmag] = 0
rusage time

echo bias testbench: start-up from a 1 us supply ramp, over the 10 us bias wait
* Each signal rises once and stays, so the count of samples below 90 % of its
* operating point gives the crossing. A signal that never gets there indexes
* past the end, which voids the run.
tran 2n 10u
let last = length(time) - 1
let dac_low = floor(mean(i(vmdac) lt $idac_90) * length(time))
let pump_low = floor(mean(i(vmcp) lt $icp_90) * length(time))
let ref_low = floor(mean(v(ref) lt $ref_90) * length(time))
let startup_us = time[max(max(dac_low, pump_low), ref_low)] * 1e6
let ref_settled_v = v(ref)[last]
let idac_settled_ua = i(vmdac)[last] * 1e6
let icp_settled_ua = i(vmcp)[last] * 1e6
echo startup_us = $&startup_us
echo ref_settled_v = $&ref_settled_v
echo idac_settled_ua = $&idac_settled_ua
echo icp_settled_ua = $&icp_settled_ua
rusage time
.endc

.end
