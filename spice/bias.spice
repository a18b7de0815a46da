* Bias and swing reference

.subckt bias IDAC ICP IBUF1 IBUF2 IDIV1 IDIV2 IOUT IDET VB VVB VCAL REF IMON PD VDD VSS

* Current reference
* A beta multiplier held in weak inversion gives 5 uA of PTAT current,
* n Ut ln(8) across xrs, almost free of threshold voltage.
xm1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 $ weak inversion at 5 uA
xm2 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=169.28 ps=179.86 $ eight units of xm1
xrs NS VSS VSS sky130_fd_pr__res_high_po w=1 l=41.5 $ 14 kOhm for 5 uA
xm3 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ unit of every output mirror
xm4 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ matches xm3

* Start-up
* xs1 holds SU low until the core runs, so xs2 pushes current into NG. Once
* running, xs3 lifts SU to VDD and xs2 turns off.
xs1 SU PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1 ps=1 $ weak, 4 to 9 uA over corners
xs2 NG SU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ kick into the core
xs3 SU PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, overpowers xs1 five times

* Power-down
* PD stops both loops rather than only the mirrors. PG goes to VDD and NG to
* VSS, SU is held high so that xs2 does not fight the NG switch, and xs1 is
* cut. CD2 is lifted to VDD and CD1 grounded, which leaves the CTAT loop with
* no current and no floating gate, since xck is off with PG. On release xs1
* pulls SU low again and the kick restarts the core as at power-on.
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
xpg PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nothing pulls PG down once NG is grounded
xng NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, xs2 is off while SU is held
xsu SU PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only against xs1 leakage, xs1 is cut
xcu CD2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off xcd, xcm, xcp and xcv9
xcl CD1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off xc2, xcm gives no current

* Current outputs
xo3 IBUF1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo4 IBUF2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo5 IDIV1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo6 IDIV2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo7 IOUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo8 IDET PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo10 IMON PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 5 uA

* Tail DAC reference
* xo1 and the VVB feed xv1 take PG through xrf and xcf, a low-pass near
* 700 kHz against the PTAT core's noise. Its charge is drawn through PG, so
* every output of the block takes about 5 us to settle from a supply step and
* the tail current up to 7 us (within 0.1 %, ss at -40 C). The sequencer's
* bias wait is 10 us for that reason.
xrf PG PF VSS sky130_fd_pr__res_high_po w=0.35 l=27.5 $ 25 kOhm
xcf VDD PF VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=31.74 ps=42.32 $ gate to VDD, so supply noise stays off the mirror's Vgs
xo1 IDAC PF VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=2 nf=80 ad=46.4 as=47.56 pd=183.2 ps=187.78 $ 80 units, 400 uA

* Pump reference
* ICP adds three PTAT units to a CTAT current in the ratio that keeps ICP times
* a res_high_po flat over temperature, so Icp x R1 and the loop gain do not
* follow temperature.
xo2 ICP PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ three units, 15 uA
xcp ICP CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 $ twice xcd, 35 uA

* CTAT current, the Vgs of xc1 across xrc
* The mirror is low-threshold because xc1, xc2 and a standard PMOS diode do
* not fit under 1.71 V at -40 C. xck always injects a trickle into CD1, so
* the loop has no zero-current state and needs no start-up of its own.
xc1 CD1 CG VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9 $ near weak inversion, low Vgs for headroom
xrc CG VSS VSS sky130_fd_pr__res_high_po w=1.41 l=142 $ 33 kOhm for 17.5 uA, width of R1
xc2 CD2 CD1 CG VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9 $ follower, copies the resistor current up
xcd CD2 CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ loop diode, long for matching
xcm CD1 CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ feeds xc1
xck CD1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA kick

* Swing reference
* REF is a divided weak-inversion Vgs, whose falling slope outweighs the
* rising PTAT log term. The split of xra and xrb and the length of xrr set the
* level to 0.41 V at 27 C and the slope to -0.29 mV/K. Both were fitted on the
* Class-C tank rather than on a sine, because the tank's common-mode second
* harmonic deepens the troughs that the rectifier follows.
xm5 RX PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ two units, 10 uA
xrr RX RD VSS sky130_fd_pr__res_high_po w=1 l=1 $ small PTAT term, trims the slope
xmd RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ weak inversion at 8 uA for a steep slope
xra RX REF VSS sky130_fd_pr__res_high_po w=0.35 l=102.4 $ 0.32 of the divider
xrb REF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=217.6 $ 0.68 of the divider, 300 kOhm in all
xcr REF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against tank feedthrough at the detector gates

* Voltage string
* Eighteen equal units of 2.65 kOhm from VSS (S00) to S18 at VDD, 38 uA. Move a
* tap by renaming a node: VB at S12 (1.20 V). The tap sees about 11 kOhm.
* The power-down switch at the top drops VB to VSS, so the core pair is off
* in power-down and its leakage stacks with the tail DAC's.
xu01 VSS S01 VSS sky130_fd_pr__res_high_po w=1 l=7
xu02 S01 S02 VSS sky130_fd_pr__res_high_po w=1 l=7
xu03 S02 S03 VSS sky130_fd_pr__res_high_po w=1 l=7
xu04 S03 S04 VSS sky130_fd_pr__res_high_po w=1 l=7
xu05 S04 S05 VSS sky130_fd_pr__res_high_po w=1 l=7
xu06 S05 S06 VSS sky130_fd_pr__res_high_po w=1 l=7
xu07 S06 S07 VSS sky130_fd_pr__res_high_po w=1 l=7
xu08 S07 S08 VSS sky130_fd_pr__res_high_po w=1 l=7
xu09 S08 S09 VSS sky130_fd_pr__res_high_po w=1 l=7
xu10 S09 S10 VSS sky130_fd_pr__res_high_po w=1 l=7
xu11 S10 S11 VSS sky130_fd_pr__res_high_po w=1 l=7
xu12 S11 VB VSS sky130_fd_pr__res_high_po w=1 l=7
xu13 VB S13 VSS sky130_fd_pr__res_high_po w=1 l=7
xu14 S13 S14 VSS sky130_fd_pr__res_high_po w=1 l=7
xu15 S14 S15 VSS sky130_fd_pr__res_high_po w=1 l=7
xu16 S15 S16 VSS sky130_fd_pr__res_high_po w=1 l=7
xu17 S16 S17 VSS sky130_fd_pr__res_high_po w=1 l=7
xu18 S17 S18 VSS sky130_fd_pr__res_high_po w=1 l=7
xus S18 PD VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=111.6 ps=122.76 $ about 35 Ohm against 47.7 kOhm, VB moves 1 mV

* Varactor bias
* VVB is the Vgs of xvm times (xvr1 + xvr2) / xvr2, 1.53 V at 27 C. It falls
* 1.4 mV/K (1.63 V at -40 C, 1.40 V at 125 C, bench bias at tt), a little
* faster than the varactor thresholds, so that it also
* cancels the coil's drift and a band holds its frequency at fixed VTUNE over
* temperature. It also feeds the varactor's 3 uA gate ladder.
xv1 VVB PF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ four units, 20 uA
xvm VVB VG VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ moderate inversion at 12 uA, density sets the slope
xvr1 VVB VG VSS sky130_fd_pr__res_high_po w=0.35 l=228.9 $ 208 kOhm
xvr2 VG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=143.1 $ 130 kOhm, VVB is 2.6 Vgs

* Calibration voltage
* VCAL sits at 0.82 V, the middle of the flat part of the tuning curve, which
* moves with neither temperature nor supply. Its current mixes PTAT and CTAT
* as ICP does, so the product with a res_high_po is flat. The resistor is also
* the 8 kOhm source that FORCE charges the filter through, and nothing else
* shares it, so VB and VVB do not move while the filter charges.
xo9 VCAL PG VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32 $ six units, 30 uA
xcv9 VCAL CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=68.64 ps=77.22 $ four times xcd, 70 uA
xcal VCAL VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34 $ 7.9 kOhm, width of R1

* Tap decoupling
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 11 ns with the string
xcv VVB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, with the varactor's 1.8 pF

* Wiring
cw1 IDAC VSS 20f $ estimated wire load
cw2 ICP VSS 20f $ estimated wire load
cw3 IBUF1 VSS 20f $ estimated wire load
cw4 IBUF2 VSS 20f $ estimated wire load
cw5 IDIV1 VSS 20f $ estimated wire load
cw6 IDIV2 VSS 20f $ estimated wire load
cw7 IOUT VSS 20f $ estimated wire load
cw8 IDET VSS 20f $ estimated wire load
cw9 VB VSS 20f $ estimated wire load
cw10 VVB VSS 20f $ estimated wire load
cw11 VCAL VSS 20f $ estimated wire load
cw12 REF VSS 20f $ estimated wire load
cw13 IMON VSS 20f $ estimated wire load

.ends bias
