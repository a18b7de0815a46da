* Class-C core

.subckt vco_core TP TN VB TAIL VSS

* cross-coupled pair
XMP TP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ 6 mA with the tail 0.35 V above the DAC's saturation
XMN TN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ as XMP

* gate drive from the opposite drain
XCP TN GP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF, k = 0.81 against the gate
XCN TP GN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ as XCP

* gate bias
XRP GP VB VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kOhm, under 1 % of the tank loss
XRN GN VB VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ as XRP
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the bias above 9 MHz

* tail capacitor
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, 5 Ohm at twice the carrier

.ends vco_core
