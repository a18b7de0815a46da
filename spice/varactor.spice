* Inversion-mode varactor

.subckt varactor TP TN VTUNE VVB VSS

* Three sections with staggered C-V curves share VTUNE. The low section sits at
* TAP (0.68 VVB), the middle one at VVB, and the high one is nfet_01v8_lvt at
* VVB, which reaches higher VTUNE without a gate bias above VVB. Their sum
* keeps the largest gain in a band within 1.41 times the smallest over
* VCAL +/- 0.3 V at tt, ss and ff (bench blocks).

* gate bias ladder
* The ladder draws 3 uA from VVB, so VVB must come from a low-impedance source.
XLA VVB TAP VSS sky130_fd_pr__res_high_po w=0.35 l=176.1 $ 160 kOhm
XLB TAP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=374.2 $ 340 kOhm, TAP at 0.68 VVB
XCT TAP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 200 ns with the ladder
XCB VVB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the bias above 9 MHz

* gate bias filter
* The middle and high sections take VVB through XRF and XCF, which keep the
* Vgs multiplier's noise off their gates above 80 kHz. Their gate resistors
* draw no DC current, so VF sits at VVB. Its 2 us time constant settles well
* within the 16 us that FORCE holds before the first band count.
XRF VVB VF VSS sky130_fd_pr__res_high_po w=0.35 l=137.6 $ 125 kOhm
XCF VF VSS sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2 $ 8 pF

* low section, nfet_01v8 at TAP
XCLP TP GLP sky130_fd_pr__cap_mim_m3_1 w=18.66 l=18.66 $ three times the gate, as in every section
XCLN TN GLN sky130_fd_pr__cap_mim_m3_1 w=18.66 l=18.66 $ as XCLP
XRLP GLP TAP VSS sky130_fd_pr__res_high_po w=0.35 l=51.4 $ 47 kOhm, the same gate time constant in every section
XRLN GLN TAP VSS sky130_fd_pr__res_high_po w=0.35 l=51.4 $ as XRLP
XMLP VTUNE GLP VTUNE VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ holds the gain below VCAL
XMLN VTUNE GLN VTUNE VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ as XMLP

* middle section, nfet_01v8 at VF
XCMP TP GMP sky130_fd_pr__cap_mim_m3_1 w=12.04 l=12.04 $ three times the gate
XCMN TN GMN sky130_fd_pr__cap_mim_m3_1 w=12.04 l=12.04 $ as XCMP
XRMP GMP VF VSS sky130_fd_pr__res_high_po w=0.35 l=123.3 $ 112 kOhm
XRMN GMN VF VSS sky130_fd_pr__res_high_po w=0.35 l=123.3 $ as XRMP
XMMP VTUNE GMP VTUNE VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ fills the dip between the other two when cold
XMMN VTUNE GMN VTUNE VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ as XMMP

* high section, nfet_01v8_lvt at VF
XCHP TP GHP sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54 $ three times the gate
XCHN TN GHN sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54 $ as XCHP
XRHP GHP VF VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 $ 35 kOhm
XRHN GHN VF VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 $ as XRHP
XMHP VTUNE GHP VTUNE VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ holds the gain above VCAL
XMHN VTUNE GHN VTUNE VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ as XMHP

.ends varactor
