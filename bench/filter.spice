* Loop filter testbench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VMID from the bias string, about 11 kOhm
vmidsrc midsrc 0 {vdd/2}
xrmid midsrc vmid vss sky130_fd_pr__res_high_po w=1 l=35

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
xdut in vtune force vmid vdd vss loop_filter

* switch on, a test current into VTUNE against an ideal VMID
itest 0 tunetest 10u
vmidtest midtest 0 {vdd/2}
xswitch intest tunetest forceon midtest vdd vss loop_filter

.control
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

* on-resistance of the FORCE switch at mid-rail
echo "forcing VTUNE to VMID"
op
let ron = (v(tunetest) - v(midtest))/10e-6
echo "force_ron_ohm = $&ron"

rusage time
.endc

.end
