* CML input buffer

.subckt cml_buf TP TN OP ON IB PD VDD VSS

* Bias
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA reference, long for mirror matching
XMTAIL tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12x the reference, 0.6 mA for a 0.6 V swing on 1 kOhm

* Input coupling
* The tank sits at VDD, so the pair is AC coupled and biased at 0.7 VDD to keep its tail in saturation.
XCP TP gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, over ten times the gate load of the pair
XCN TN gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRTOP top cm VSS sky130_fd_pr__res_high_po w=0.5 l=26.6 $ 18 kOhm
XSW top PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SWRON against 60 kOhm, cuts the divider's 30 uA in power-down
XRBOT cm VSS VSS sky130_fd_pr__res_high_po w=0.5 l=63.55 $ 42 kOhm, gate common mode at 0.7 VDD
XRGP cm gp VSS sky130_fd_pr__res_high_po w=0.5 l=29.7 $ 20 kOhm with 206 fF, corner at 39 MHz
XRGN cm gn VSS sky130_fd_pr__res_high_po w=0.5 l=29.7

* Differential pair
XMINP ON gp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ switches fully with the 0.45 V input
XMINN OP gn tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRLP VDD OP VSS sky130_fd_pr__res_high_po w=1 l=1.9 $ 1 kOhm, the swing must turn the clock pairs off
XRLN VDD ON VSS sky130_fd_pr__res_high_po w=1 l=1.9

* Estimated wire loads
CWGP gp VSS 3f $ estimated wire load
CWGN gn VSS 3f $ estimated wire load
CWP OP VSS 5f $ estimated wire load
CWN ON VSS 5f $ estimated wire load

.ends cml_buf
