* Calibration hold with both clocks running

.include spice/snorel.spice

* band next to the 2.4 GHz one at tt, its tail code, largest pump code, modulus 24
.param band=6 code=114 icp=3 modulus_p=8 release=1u
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* supply
Vdd vdd 0 {vdd}

* reference clock, 100 MHz through 200 Ohm with 50 ps edges
Vref ref_drive 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)
Rref ref_drive refclk 200

* static controls through 1 kOhm
VB0 b0_drive 0 {vdd*bit(band, 0)}
RB0 b0_drive b0 1k
VB1 b1_drive 0 {vdd*bit(band, 1)}
RB1 b1_drive b1 1k
VB2 b2_drive 0 {vdd*bit(band, 2)}
RB2 b2_drive b2 1k
VB3 b3_drive 0 {vdd*bit(band, 3)}
RB3 b3_drive b3 1k
VD0 d0_drive 0 {vdd*bit(code, 0)}
RD0 d0_drive d0 1k
VD1 d1_drive 0 {vdd*bit(code, 1)}
RD1 d1_drive d1 1k
VD2 d2_drive 0 {vdd*bit(code, 2)}
RD2 d2_drive d2 1k
VD3 d3_drive 0 {vdd*bit(code, 3)}
RD3 d3_drive d3 1k
VD4 d4_drive 0 {vdd*bit(code, 4)}
RD4 d4_drive d4 1k
VD5 d5_drive 0 {vdd*bit(code, 5)}
RD5 d5_drive d5 1k
VD6 d6_drive 0 {vdd*bit(code, 6)}
RD6 d6_drive d6 1k
VD7 d7_drive 0 {vdd*bit(code, 7)}
RD7 d7_drive d7 1k
VICP0 icp0_drive 0 {vdd*bit(icp, 0)}
RICP0 icp0_drive icp0 1k
VICP1 icp1_drive 0 {vdd*bit(icp, 1)}
RICP1 icp1_drive icp1 1k
VOFS ofs_drive 0 0
ROFS ofs_drive ofs 1k
VP0 p0_drive 0 {vdd*bit(modulus_p, 0)}
RP0 p0_drive p0 1k
VP1 p1_drive 0 {vdd*bit(modulus_p, 1)}
RP1 p1_drive p1 1k
VP2 p2_drive 0 {vdd*bit(modulus_p, 2)}
RP2 p2_drive p2 1k
VP3 p3_drive 0 {vdd*bit(modulus_p, 3)}
RP3 p3_drive p3 1k

* FORCE on, released with a 50 ps edge
VFORCE force_drive 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
RFORCE force_drive force 1k

* powered up
VPD pd_drive 0 0
RPD pd_drive pd 1k

* analog top and its loads
Xtop refclk clkdiv amp_hi phs ckout ckoutb vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7
+ icp0 icp1 ofs force p0 p1 p2 p3 pd vdd 0 snorel
Cout ckout 0 100f
Coutb ckoutb 0 100f
Cdiv clkdiv 0 5f
Camp amp_hi 0 5f
Cphs phs 0 5f

* start the tank from a 0.4 V differential kick
.ic v(xtop.tp)={vdd + 0.2} v(xtop.tn)={vdd - 0.2}

.options method=trap klu
.save v(vtune) v(xtop.cpout) v(xtop.xlf.z) v(xtop.vb) v(xtop.vvb) v(xtop.vcal) v(clkdiv)

.control
set num_threads=1
let vddv = @vdd[dc]

* Take the reference levels with the clocks stopped
echo force testbench: operating point with the clocks stopped
op
let vcal0 = v(xtop.vcal)
let vb0 = v(xtop.vb)
let vvb0 = v(xtop.vvb)
let dac_ua = 1e6*@m.xtop.xvco.xdac.xmd.msky130_fd_pr__nfet_01v8[id]
set vcal0 = "$&vcal0"
set vb0 = "$&vb0"
set vvb0 = "$&vvb0"
echo vcal_v = $&vcal0
echo vb_v = $&vb0
echo vvb_v = $&vvb0
echo dac_reference_ua = $&dac_ua
if dac_ua < 20
  echo error: the bias block gives $&dac_ua uA into the tail DAC and has not started
  quit 1
end
rusage time
destroy all

* Run the clocks with FORCE on, then release it
echo force testbench: FORCE on with both clocks running, released at 1 us
tran 8.333p 1.25u 0 8.333p
rusage time

* Take the largest deviation of 10 ns averages, which leave out the ripple at
* twice the carrier that the varactor puts on VTUNE, and the largest peak. The
* first 200 ns are left out, while the tank and the bias decoupling start.
let sample = vector(length(time))
let held = (time ge 200n) * (time le 1u)
let vtune_peak_mv = 1e3*vecmax(held*abs(v(vtune) - $vcal0))
let c1_peak_mv = 1e3*vecmax(held*abs(v(xtop.xlf.z) - $vcal0))
let pump_peak_mv = 1e3*vecmax(held*abs(v(xtop.cpout) - $vcal0))
let vb_peak_mv = 1e3*vecmax(held*abs(v(xtop.vb) - $vb0))
let vvb_peak_mv = 1e3*vecmax(held*abs(v(xtop.vvb) - $vvb0))
* A failed measure leaves the 1e9 set before it, which then shows as a huge
* deviation rather than a stale value.
let deviations = vector(6)*0
let level = 0
let start = 200n
while start lt 0.995u
  let stop = start + 10n
  let level = 1e9
  meas tran level avg v(vtune) from=$&start to=$&stop > /dev/null
  let deviations[0] = max(deviations[0], abs(level - $vcal0))
  let level = 1e9
  meas tran level avg v(xtop.xlf.z) from=$&start to=$&stop > /dev/null
  let deviations[1] = max(deviations[1], abs(level - $vcal0))
  let level = 1e9
  meas tran level avg v(xtop.cpout) from=$&start to=$&stop > /dev/null
  let deviations[2] = max(deviations[2], abs(level - $vcal0))
  let level = 1e9
  meas tran level avg v(xtop.vcal) from=$&start to=$&stop > /dev/null
  let deviations[3] = max(deviations[3], abs(level - $vcal0))
  let level = 1e9
  meas tran level avg v(xtop.vb) from=$&start to=$&stop > /dev/null
  let deviations[4] = max(deviations[4], abs(level - $vb0))
  let level = 1e9
  meas tran level avg v(xtop.vvb) from=$&start to=$&stop > /dev/null
  let deviations[5] = max(deviations[5], abs(level - $vvb0))
  let start = stop
end
let vtune_dev_mv = 1e3*deviations[0]
let c1_dev_mv = 1e3*deviations[1]
let pump_dev_mv = 1e3*deviations[2]
let vcal_dev_mv = 1e3*deviations[3]
let vb_dev_mv = 1e3*deviations[4]
let vvb_dev_mv = 1e3*deviations[5]
echo vtune_dev_mv = $&vtune_dev_mv
echo c1_dev_mv = $&c1_dev_mv
echo pump_dev_mv = $&pump_dev_mv
echo vcal_dev_mv = $&vcal_dev_mv
echo vb_dev_mv = $&vb_dev_mv
echo vvb_dev_mv = $&vvb_dev_mv
echo vtune_peak_mv = $&vtune_peak_mv
echo c1_peak_mv = $&c1_peak_mv
echo pump_peak_mv = $&pump_peak_mv
echo vb_peak_mv = $&vb_peak_mv
echo vvb_peak_mv = $&vvb_peak_mv

* Check that the divided clock runs off target, over 60 cycles
let half = vddv/2
meas tran divstart when v(clkdiv)=$&half fall=30 > /dev/null
meas tran divstop when v(clkdiv)=$&half fall=90 > /dev/null
let clkdiv_offset_pct = 100*(60/(divstop - divstart)/100e6 - 1)
echo clkdiv_offset_pct = $&clkdiv_offset_pct

* Measure the loop's first move after release, which must oppose the offset
let released = vecmax((time le 1u)*sample)
let last = length(time) - 1
let release_move_mv = 1e3*(v(vtune)[last] - v(vtune)[released])
echo release_move_mv = $&release_move_mv
.endc

.end
