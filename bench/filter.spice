* Loop filter testbench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block on its own supply for VCAL, the current outputs into VSS
vbias vbias 0 {vdd}
xbias vss vss vss vss vss vss vss vss vb vvb vcal ref vss vss vbias vss bias

* FORCE drivers, each an inverter from a static level
vforcein forcein 0 {vdd}
xforcep force forcein vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforcen force forcein vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vonin onin 0 0
xonp forceon onin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn forceon onin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* impedance probes at both ends, switch off
vin in 0 dc {vdd/2} ac 0
vtune vtune 0 dc {vdd/2} ac 1
xdut in vtune force vcal vdd vss loop_filter

* switch on, a test current into one node at a time against an ideal VCAL
itune 0 tunetest 10u
iin 0 intest 0
iz 0 xswitch.z 0
vcaltest caltest 0 {vdd/2}
xswitch intest tunetest forceon caltest vdd vss loop_filter

* switch on, every node from 0 V towards the bias block's VCAL
xcharge incharge tunecharge forceon vcal vdd vss loop_filter
.ic v(incharge)=0 v(tunecharge)=0 v(xcharge.z)=0

.control
set num_threads=1
let f3 = 6e6
let f1 = 150e3

* drive VTUNE with IN held, which leaves C3 against 1/R3
echo "driving VTUNE with IN held"
ac lin 1 $&f3 $&f3
let y = -i(vtune)/v(vtune)
let w = 2*pi*f3
let r3 = 1/real(y)
let c3 = imag(y)/w
set r3 = "$&r3"
set c3 = "$&c3"

* drive IN with VTUNE held, then split C1 and C2 by the R1-C1 time constant from the middle node
echo "driving IN with VTUNE held"
alter @vin[acmag] = 1
alter @vtune[acmag] = 0
ac lin 1 $&f1 $&f1
let y = -i(vin)/v(in)
let w = 2*pi*f1
let tau = imag(v(in)/v(xdut.z))/w
let g = real(y) - 1/$r3
let c1 = g*(1 + (w*tau)^2)/(w^2*tau)
let c2 = (imag(y) - w*c1/(1 + (w*tau)^2))/w
let r1 = tau/c1

let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let r3_kohm = $r3/1e3
let c3_pf = $c3*1e12
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r3_kohm = $&r3_kohm"
echo "c3_pf = $&c3_pf"

* resistance from each node to VCAL with FORCE on, the switches in parallel with the filter's own paths
echo "forcing the filter to VCAL"
op
let ron = (v(tunetest) - v(caltest))/10e-6
echo "force_vtune_ohm = $&ron"
alter itune dc = 0
alter iin dc = 10u
op
let ron = (v(intest) - v(caltest))/10e-6
echo "force_in_ohm = $&ron"
alter iin dc = 0
alter iz dc = 10u
op
let ron = (v(xswitch.z) - v(caltest))/10e-6
echo "force_z_ohm = $&ron"
alter iz dc = 0

* time until every node stays within 1 mV of VCAL, from 0 V
echo "charging the filter to VCAL from 0 V"
tran 20n 20u
let last = length(time) - 1
let final = v(vcal)[last]
let outside = (abs(v(tunecharge) - final) gt 1e-3) + (abs(v(incharge) - final) gt 1e-3)
let outside = outside + (abs(v(xcharge.z) - final) gt 1e-3)
let sample = vector(length(time))
let lastout = vecmax((outside gt 0)*sample)
let settle_us = time[lastout]*1e6
let vcal_v = final
echo "vcal_v = $&vcal_v"
echo "force_settle_us = $&settle_us"

rusage time
.endc

.end
