* Tank peak detector

.subckt peak_det TP TN REF DET REP IB VDD VSS

* Bias mirror
xn1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=7.74 ps=7.74 $ takes 50 uA at about 0.85 V
xn2 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.18 ps=1.18 $ 2.8 uA, sets the time constant with the hold caps
xp1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 16 um2 for matching, keeps PB near 0.5 V so xn2 saturates
xp2 DET PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ rectifier pull-up
xp3 REP PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ replica pull-up, same current

* Trough rectifier and replica
* Each well is tied to its source, so rectifier and replica see no body effect
* wherever DET and REP sit over the corners.
xr1 VSS GP DET DET sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 1.2 um2 trades offset against 8 fF of tank load
xr2 VSS GN DET DET sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ matches xr1
xr3 VSS VSS REP REP sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 $ two units, each rectifier half carries half the current

* Gate coupling and bias
* The rectifier gates rest at REF and the replica gate at VSS, so DET falls
* below REP once the gate trough goes below VSS by the crest deficit. REF must
* carry that deficit with its temperature slope.
xcp TP GP sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF, passes 0.96 of the swing to the gate
xcn TN GN sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ matches xcp
xbp GP REF VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 10 MHz corner, loads each tank node by 100 kOhm
xbn GN REF VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ matches xbp

* Hold capacitors
xhd DET VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.42 pF, 10 to 15 ns with the pull-up current, ripple under 2 mV
xhr REP VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ equal to xhd so comparator kickback stays common mode

* Wiring
cwp TP VSS 2f $ estimated wire load
cwn TN VSS 2f $ estimated wire load
cwd DET VSS 5f $ estimated wire load
cwr REP VSS 5f $ estimated wire load

.ends peak_det
