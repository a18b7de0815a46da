* Inversion-mode varactor

.subckt varactor TP TN VTUNE VVB VSS

* coupling to the tank
XCP TP GP sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ 1.6 pF, three times the gate
XCN TN GN sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ as XCP

* gate bias
XRP GP VVB VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kOhm, under 1 % of the tank loss
XRN GN VVB VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ as XRP
XCB VVB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the bias above 9 MHz

* varactor pair
XMP VTUNE GP VTUNE VSS sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=28 ad=16.24 as=17.4 pd=120.1 ps=128.7 $ 25 MHz each side of VMID in the lowest band at ss
XMN VTUNE GN VTUNE VSS sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=28 ad=16.24 as=17.4 pd=120.1 ps=128.7 $ as XMP

.ends varactor
