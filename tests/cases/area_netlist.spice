* Area estimate test netlist
.subckt unit A B VSS
XC A B sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 50 um2
XM A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends unit

.subckt leaf A B VSS
X1 A B VSS unit
X2 B A VSS unit
XC A VSS sky130_fd_pr__cap_mim_m3_1 w=4
+ l=4 ; 16 um2
.ends leaf

.subckt other A VSS
XR A VSS VSS sky130_fd_pr__res_high_po w=1 l=10
.ends other

.subckt middle A B VSS
XL1 A B VSS leaf
XO A VSS other
.ends middle

.subckt top A B VSS
XM1 A B VSS middle
XM2 B A VSS middle
XL3 A B VSS leaf
.ends top
