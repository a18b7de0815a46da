* Bias and swing reference

.subckt bias IDAC ICP IBUF1 IBUF2 IDIV1 IDIV2 IOUT IDET VB VVB VMID REF VDD VSS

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
xs1 SU VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1 ps=1 $ weak, 4 to 9 uA over corners
xs2 NG SU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ kick into the core
xs3 SU PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, overpowers xs1 five times

* Current outputs
xo1 IDAC PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo2 ICP PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo3 IBUF1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo4 IBUF2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo5 IDIV1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo6 IDIV2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo7 IOUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA
xo8 IDET PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ ten units, 50 uA

* Swing reference
* REF is a divided weak-inversion Vgs, whose falling slope outweighs the
* rising PTAT log term. The split of xra and xrb and the length of xrr set the
* slope to the -0.2 mV/K that the detector's crest deficit needs, and the
* level to 0.326 V at 27 C for a trip at 0.494 V.
xm5 RX PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ two units, 10 uA
xrr RX RD VSS sky130_fd_pr__res_high_po w=1 l=5.45 $ small PTAT term, trims the slope
xmd RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ weak inversion at 8 uA for a steep slope
xra RX REF VSS sky130_fd_pr__res_high_po w=0.35 l=150.2 $ 0.469 of the divider
xrb REF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=169.8 $ 0.531 of the divider, 300 kOhm in all
xcr REF VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against tank feedthrough at the detector gates

* Voltage string
* Eighteen equal units of 2.65 kOhm from VSS (S00) to VDD (S18), 38 uA. Move a
* tap by renaming a node: VMID at S09 (0.90 V), VB at S12 (1.20 V), VVB at S15
* (1.50 V). Each tap sees about 11 kOhm.
xu01 VSS S01 VSS sky130_fd_pr__res_high_po w=1 l=7
xu02 S01 S02 VSS sky130_fd_pr__res_high_po w=1 l=7
xu03 S02 S03 VSS sky130_fd_pr__res_high_po w=1 l=7
xu04 S03 S04 VSS sky130_fd_pr__res_high_po w=1 l=7
xu05 S04 S05 VSS sky130_fd_pr__res_high_po w=1 l=7
xu06 S05 S06 VSS sky130_fd_pr__res_high_po w=1 l=7
xu07 S06 S07 VSS sky130_fd_pr__res_high_po w=1 l=7
xu08 S07 S08 VSS sky130_fd_pr__res_high_po w=1 l=7
xu09 S08 VMID VSS sky130_fd_pr__res_high_po w=1 l=7
xu10 VMID S10 VSS sky130_fd_pr__res_high_po w=1 l=7
xu11 S10 S11 VSS sky130_fd_pr__res_high_po w=1 l=7
xu12 S11 VB VSS sky130_fd_pr__res_high_po w=1 l=7
xu13 VB S13 VSS sky130_fd_pr__res_high_po w=1 l=7
xu14 S13 S14 VSS sky130_fd_pr__res_high_po w=1 l=7
xu15 S14 VVB VSS sky130_fd_pr__res_high_po w=1 l=7
xu16 VVB S16 VSS sky130_fd_pr__res_high_po w=1 l=7
xu17 S16 S17 VSS sky130_fd_pr__res_high_po w=1 l=7
xu18 S17 VDD VSS sky130_fd_pr__res_high_po w=1 l=7

* Tap decoupling
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 11 ns with the string
xcv VVB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 11 ns with the string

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
cw11 VMID VSS 20f $ estimated wire load
cw12 REF VSS 20f $ estimated wire load

.ends bias
