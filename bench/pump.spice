* Charge pump testbench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block on its own supply, ICP into IREF, the other current outputs into VSS
vbias vbias 0 {vdd}
xbias vss iref vss vss vss vss vss vss vb vvb vcal ref vss vss vbias vss bias

* control drivers, each an inverter from a static level
vupin upin 0 {vdd}
xupp up upin vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xupn up upin vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vupbin upbin 0 0
xupbp upb upbin vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xupbn upb upbin vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdnin dnin 0 {vdd}
xdnp dn dnin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdnn dn dnin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdnbin dnbin 0 0
xdnbp dnb dnbin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdnbn dnb dnbin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp0in icp0in 0 {vdd}
xicp0p icp0 icp0in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp0n icp0 icp0in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vicp1in icp1in 0 {vdd}
xicp1p icp1 icp1in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp1n icp1 icp1in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vforcein forcein 0 dc {vdd} pwl(0 0 20n 0 20.05n {vdd})
xforcep force forcein vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforcen force forcein vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vofsin ofsin 0 {vdd}
xofsp ofs ofsin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofsn ofs ofsin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output held by the measuring source
vout out 0 0.9

xdut up upb dn dnb out icp0 icp1 ofs force iref vss vdd vss charge_pump

* R1 replica, the loop filter's geometry read at 1 V
xr1 r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=27.3
vr1 r1 0 1

.control
set num_threads=1
let top = @vdd[dc]

* output points over the window, 0.4 V to VDD - 0.4 V
let points = vector(5)
let points[0] = 0.4
let points[1] = 0.4 + (top - 0.8)/4
let points[2] = top/2
let points[3] = top - 0.4 - (top - 0.8)/4
let points[4] = top - 0.4
set labels = ( low lowmid mid midhigh high )
echo output points low to high, $&points V

* each driver inverts, so a control is asserted by a low input
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code/2)
  let level0 = top*(1 - bit0)
  let level1 = top*(1 - bit1)
  alter vicp0in = $&level0
  alter vicp1in = $&level1
  echo "code $code, sweeping the output over the window"

  let index = 0
  foreach label $labels
    let vset = points[index]
    alter vout = $&vset

    * up alone
    alter vupin = 0
    alter vupbin = $&top
    alter vdnin = $&top
    alter vdnbin = 0
    op
    let current = 1e6*i(vout)
    set up_ua = "$&current"

    * down alone
    alter vupin = $&top
    alter vupbin = 0
    alter vdnin = 0
    alter vdnbin = $&top
    op
    let current = -1e6*i(vout)
    set dn_ua = "$&current"

    let mismatch = 200*($up_ua - $dn_ua)/($up_ua + $dn_ua)
    echo "up_ua_code{$code}_$label = $up_ua"
    echo "dn_ua_code{$code}_$label = $dn_ua"
    echo "mismatch_pct_code{$code}_$label = $&mismatch"

    * loop gain term Icp x R1 at mid-rail
    if $code = 0 & index = 2
      let icp_r1 = -0.5e-6*($up_ua + $dn_ua)/i(vr1)
      echo "icp_r1_v_code0 = $&icp_r1"
    end
    let index = index + 1
  end

  * offset current at mid-rail, both switches off
  alter vdnin = $&top
  alter vdnbin = 0
  let vset = points[2]
  alter vout = $&vset
  alter vofsin = 0
  op
  let current = -1e6*i(vout)
  echo "offset_ua_code$code = $&current"
  alter vofsin = $&top
end

* FORCE on, each switch closed alone at mid-rail and the largest current
echo "FORCE on at code 3, up and down currents must stop"
let vset = points[2]
alter vout = $&vset
alter vforcein = 0
alter vupin = 0
alter vupbin = $&top
op
let current = 1e6*i(vout)
echo "forced_up_ua = $&current"
alter vupin = $&top
alter vupbin = 0
alter vdnin = 0
alter vdnbin = $&top
op
let current = -1e6*i(vout)
echo "forced_dn_ua = $&current"
alter vforcein = $&top

* restart after FORCE falls at 20 ns, time to stay within 2 % of the running current
foreach switch up dn
  if $switch = up
    alter vupin = 0
    alter vupbin = $&top
    alter vdnin = $&top
    alter vdnbin = 0
  else
    alter vupin = $&top
    alter vupbin = 0
    alter vdnin = 0
    alter vdnbin = $&top
  end
  op
  let running = i(vout)
  set running = "$&running"
  tran 0.5n 1u
  let outside = abs(i(vout) - $running) gt 0.02*abs($running)
  let sample = vector(length(time))
  let lastout = vecmax(outside*sample)
  let restart_ns = (time[lastout] - 20e-9)*1e9
  echo "restart_ns_$switch = $&restart_ns"
  destroy
end
alter vupin = $&top
alter vupbin = 0
alter vdnin = $&top
alter vdnbin = 0

* dummy node against the output, idle at the largest current
echo "idle at code 3, dummy node against the output"
let index = 0
foreach label $labels
  let vset = points[index]
  alter vout = $&vset
  op
  let dummy_mv = 1e3*(v(xdut.dum) - v(out))
  echo "dummy_error_mv_$label = $&dummy_mv"
  let index = index + 1
end

* supply power at mid-rail, idle at the largest current, IREF not counted
let vset = points[2]
alter vout = $&vset
op
let power_uw = -1e6*v(vdd)*i(vdd)
echo "idle_power_uw_code3 = $&power_uw"

rusage time
.endc

.end
