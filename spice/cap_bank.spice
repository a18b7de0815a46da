* Switched capacitor bank

.subckt cap_bank_unit TP TN G BIAS VSS
XCP TP NP sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ 71 fF, a step of 33 fF across the tank
XCN TN NN sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ as XCP
XM NP G NN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 65 Ohm on, branch Q of 30
XRP NP BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=44 $ 40 kOhm, off branch loss under 1 %
XRN NN BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=44 $ as XRP
.ends cap_bank_unit

.subckt cap_bank TP TN B0 B1 B2 B3 VDD VSS

* fixed capacitance
XCF TP TN sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.80 pF, top band at 2.6 GHz with the drawn wiring extracted

* switch node bias
* The pull-ups are weak diode-connected NMOS, so an off unit's nodes sit near
* 1.3 V and its switch oxide stays under 1.8 V at full swing.
XIU0 VDD VDD BI0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 14 uA while pulled down
XID0 BI0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an on unit's nodes within 15 mV of ground
XIU1 VDD VDD BI1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XIU0
XID1 BI1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XID0
XIU2 VDD VDD BI2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XIU0
XID2 BI2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XID0
XIU3 VDD VDD BI3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XIU0
XID3 BI3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XID0

* bit 0
XU0 TP TN B0 BI0 VSS cap_bank_unit

* bit 1
XU1 TP TN B1 BI1 VSS cap_bank_unit
XU2 TP TN B1 BI1 VSS cap_bank_unit

* bit 2
XU3 TP TN B2 BI2 VSS cap_bank_unit
XU4 TP TN B2 BI2 VSS cap_bank_unit
XU5 TP TN B2 BI2 VSS cap_bank_unit
XU6 TP TN B2 BI2 VSS cap_bank_unit

* bit 3
XU7 TP TN B3 BI3 VSS cap_bank_unit
XU8 TP TN B3 BI3 VSS cap_bank_unit
XU9 TP TN B3 BI3 VSS cap_bank_unit
XU10 TP TN B3 BI3 VSS cap_bank_unit
XU11 TP TN B3 BI3 VSS cap_bank_unit
XU12 TP TN B3 BI3 VSS cap_bank_unit
XU13 TP TN B3 BI3 VSS cap_bank_unit
XU14 TP TN B3 BI3 VSS cap_bank_unit

.ends cap_bank
