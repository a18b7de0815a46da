* Third-order passive loop filter

.subckt loop_filter IN VTUNE FORCE VCAL VDD VSS

* zero, R1 on the pump side so that the C1 bottom plate sits on VSS
XR1 IN Z VSS sky130_fd_pr__res_high_po w=1.41 l=27.3 $ 6.56 kOhm
XC1A Z VSS sky130_fd_pr__cap_mim_m3_1 w=143.6 l=143.6 $ 41.4 pF, C1 is four of these
XC1B Z VSS sky130_fd_pr__cap_mim_m3_1 w=143.6 l=143.6 $ 41.4 pF
XC1C Z VSS sky130_fd_pr__cap_mim_m3_1 w=143.6 l=143.6 $ 41.4 pF
XC1D Z VSS sky130_fd_pr__cap_mim_m3_1 w=143.6 l=143.6 $ 41.4 pF

* ripple capacitor
XC2 IN VSS sky130_fd_pr__cap_mim_m3_1 w=74.1 l=74.1 $ 11 pF, C1 / C2 = 15

* output pole
* The varactor, coil and wire add 0.70 to 0.76 pF on VTUNE, so R3 is sized
* against C3 and that load together, which puts the pole at 8.7 MHz at tt.
XR3 IN VTUNE VSS sky130_fd_pr__res_high_po w=1.41 l=28.3 $ 6.8 kOhm
XC3 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* calibration switches to VCAL
* FORCE holds every node of the filter, so that the loop starts from rest when
* it is released.
XMN VTUNE FORCE VCAL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kOhm at mid-rail with XMP, well below R1 + R3
XMP VTUNE FORCEB VCAL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice XMN for the weaker PMOS
XZN Z FORCE VCAL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN, 0.3 us on C1
XZP Z FORCEB VCAL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMP
XNN IN FORCE VCAL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN
XNP IN FORCEB VCAL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMP
XIP FORCEB FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static control
XIN FORCEB FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static control

.ends loop_filter
