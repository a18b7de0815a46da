* Phase detector testbench

.options method=trap
.param offset=0 start=2n period=10n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block mirror output into IREF, ten units of 5 uA
vbias vbias 0 {vdd}
iunit mirror 0 5u
xmirror mirror mirror vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource iref mirror vbias vbias sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48

* VMID from the bias string, about 11 kOhm
vmidsrc midsrc 0 {vdd/2}
xrmid midsrc vmid vss sky130_fd_pr__res_high_po w=1 l=35

* 100 MHz clocks with real edges, DIV moved by offset
vrefin refin 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
xrefp1 refb refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn1 refb refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefn2 ref refb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdivin divin 0 pulse(0 {vdd} {start+offset} 50p 50p {period/2-50p} {period})
xdivp1 divb divin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivn1 divb divin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivp2 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn2 div divb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load
cwireref ref 0 10f
* estimated wire load
cwirediv div 0 10f

* Static controls
* 200 uA, no offset current, and FORCE on to hold the filter at VMID. The
* pump's own FORCE input is held off, unlike in the chip, so that the pump
* keeps running and its charge can be read while the filter is held.
xicp0 icp0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xicp1 icp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofs ofs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xforce force vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpforce pumpforce vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase detector, pump and filter, with a probe for the pump charge
xdut ref div up upb dn dnb vss vdd vss pfd
xpump up upb dn dnb out icp0 icp1 ofs pumpforce iref vss vdd vss charge_pump
vprobe out in 0
xfilter in vtune force vmid vdd vss loop_filter

.control
set num_threads=1
let half = @vdd[dc]/2
let offsets = vector(7)
let offsets[0] = 1000p
let offsets[1] = 200p
let offsets[2] = 50p
let offsets[3] = 0
let offsets[4] = -50p
let offsets[5] = -200p
let offsets[6] = -1000p
set labels = ( lead1000 lead200 lead50 zero lag50 lag200 lag1000 )

* Widths are taken in the third reference cycle, after the filter and bias have settled from the operating point.
let window = 20n
let index = 0
foreach label $labels
  let shift = offsets[index]
  alterparam offset = $&shift
  reset
  echo "running with DIV moved by $&shift s against REF"
  tran 5p 34n 0 5p
  meas tran up_width trig v(up) val=$&half rise=1 td=$&window targ v(up) val=$&half fall=1 td=$&window > /dev/null
  meas tran dn_width trig v(dn) val=$&half rise=1 td=$&window targ v(dn) val=$&half fall=1 td=$&window > /dev/null
  let up_ps = 1e12*up_width
  let dn_ps = 1e12*dn_width
  echo "up_ps_$label = $&up_ps"
  echo "dn_ps_$label = $&dn_ps"
  if index = 3
    meas tran rst_width trig v(xdut.rst) val=$&half rise=1 td=$&window targ v(xdut.rst) val=$&half fall=1 td=$&window > /dev/null
    meas tran charge integ i(vprobe) from=20n to=30n > /dev/null
    let rst_ps = 1e12*rst_width
    let charge_fc = 1e15*charge
    echo "reset_ps = $&rst_ps"
    echo "charge_fc_zero = $&charge_fc"
  end
  let index = index + 1
end

rusage time
.endc

.end
