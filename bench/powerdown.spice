* Power-down current of the analog top

.include spice/snorel.spice

* logic outputs at reset: band 0, tail code 0, pump code 0, FORCE on, P 0
.param band=0 code=0 modulus_p=0
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* supply, ramped in 1 us so that every latch settles as at power-on
Vdd vdd 0 pwl(0 0 1u {vdd})

* reference clock stopped low through 200 Ohm, then 100 MHz from 5 us
Vref ref_drive 0 pulse(0 {vdd} 5u 50p 50p 4.95n 10n)
Rref ref_drive refclk 200

* static controls through 1 kOhm
VB0 b0_drive 0 pwl(0 0 1u {vdd*bit(band, 0)})
RB0 b0_drive b0 1k
VB1 b1_drive 0 pwl(0 0 1u {vdd*bit(band, 1)})
RB1 b1_drive b1 1k
VB2 b2_drive 0 pwl(0 0 1u {vdd*bit(band, 2)})
RB2 b2_drive b2 1k
VB3 b3_drive 0 pwl(0 0 1u {vdd*bit(band, 3)})
RB3 b3_drive b3 1k
VD0 d0_drive 0 pwl(0 0 1u {vdd*bit(code, 0)})
RD0 d0_drive d0 1k
VD1 d1_drive 0 pwl(0 0 1u {vdd*bit(code, 1)})
RD1 d1_drive d1 1k
VD2 d2_drive 0 pwl(0 0 1u {vdd*bit(code, 2)})
RD2 d2_drive d2 1k
VD3 d3_drive 0 pwl(0 0 1u {vdd*bit(code, 3)})
RD3 d3_drive d3 1k
VD4 d4_drive 0 pwl(0 0 1u {vdd*bit(code, 4)})
RD4 d4_drive d4 1k
VD5 d5_drive 0 pwl(0 0 1u {vdd*bit(code, 5)})
RD5 d5_drive d5 1k
VD6 d6_drive 0 pwl(0 0 1u {vdd*bit(code, 6)})
RD6 d6_drive d6 1k
VD7 d7_drive 0 pwl(0 0 1u {vdd*bit(code, 7)})
RD7 d7_drive d7 1k
VICP0 icp0_drive 0 0
RICP0 icp0_drive icp0 1k
VICP1 icp1_drive 0 0
RICP1 icp1_drive icp1 1k
VOFS ofs_drive 0 0
ROFS ofs_drive ofs 1k
VFORCE force_drive 0 pwl(0 0 1u {vdd})
RFORCE force_drive force 1k
VP0 p0_drive 0 pwl(0 0 1u {vdd*bit(modulus_p, 0)})
RP0 p0_drive p0 1k
VP1 p1_drive 0 pwl(0 0 1u {vdd*bit(modulus_p, 1)})
RP1 p1_drive p1 1k
VP2 p2_drive 0 pwl(0 0 1u {vdd*bit(modulus_p, 2)})
RP2 p2_drive p2 1k
VP3 p3_drive 0 pwl(0 0 1u {vdd*bit(modulus_p, 3)})
RP3 p3_drive p3 1k

* power-down asserted
VPD pd_drive 0 pwl(0 0 1u {vdd})
RPD pd_drive pd 1k

* analog top and its loads
Xtop refclk clkdiv amp_hi phs ckout ckoutb vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7
+ icp0 icp1 ofs force p0 p1 p2 p3 pd vdd 0 snorel
Cout ckout 0 100f
Coutb ckoutb 0 100f
Cdiv clkdiv 0 5f
Camp amp_hi 0 5f
Cphs phs 0 5f

.options method=trap klu

.control
set num_threads=1
echo powerdown testbench: supply ramp with PD high, 4 us held, then 0.4 us with the reference running
tran 1n 5.4u 0 1n
rusage time

* Read the supply and the current drawn from the logic drivers before the reference starts
let last = 0
let index = 0
while time[index] lt 4.99u
  let last = index
  let index = index + 1
end
let powerdown_current_ua = -1e6*i(vdd)[last]
let drivers = abs(i(vpd)[last]) + abs(i(vforce)[last]) + abs(i(vb3)[last])
let powerdown_input_ua = 1e6*drivers
echo powerdown_current_ua = $&powerdown_current_ua
echo powerdown_input_ua = $&powerdown_input_ua

* Average the supply current over the last 20 reference cycles
let running = 1e9
meas tran running avg i(vdd) from=5.2u to=5.4u > /dev/null
if running gt 1
  echo error: the supply current with the reference running was not measured
  quit 1
end
let powerdown_refclk_ua = -1e6*running
echo powerdown_refclk_ua = $&powerdown_refclk_ua

* Check that the operating point is the powered-down one
if powerdown_current_ua > 1000
  echo error: $&powerdown_current_ua uA from VDD with PD high, the top has not powered down
  quit 1
end

* Print each output's level
let pd_vtune_v = v(vtune)[last]
let pd_vcal_v = v(xtop.vcal)[last]
let pd_vb_v = v(xtop.vb)[last]
let pd_vvb_v = v(xtop.vvb)[last]
let pd_ckout_v = v(ckout)[last]
let pd_ckoutb_v = v(ckoutb)[last]
let pd_clkdiv_v = v(clkdiv)[last]
let pd_amp_hi_v = v(amp_hi)[last]
let pd_phs_v = v(phs)[last]
echo pd_vtune_v = $&pd_vtune_v
echo pd_vcal_v = $&pd_vcal_v
echo pd_vb_v = $&pd_vb_v
echo pd_vvb_v = $&pd_vvb_v
echo pd_ckout_v = $&pd_ckout_v
echo pd_ckoutb_v = $&pd_ckoutb_v
echo pd_clkdiv_v = $&pd_clkdiv_v
echo pd_amp_hi_v = $&pd_amp_hi_v
echo pd_phs_v = $&pd_phs_v
.endc

.end
