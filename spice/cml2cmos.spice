* CML to CMOS converter

.subckt cml2cmos IP IN O PD VDD VSS

* Differential pair with mirror load
XMNP d1 IP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN d2 IN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT tail foot VSS sky130_fd_pr__res_high_po w=0.5 l=9 $ 6.5 kOhm, about 0.1 mA, keeps the low level of d2 under the 1 V threshold below

* Power-down
* The inputs sit high in power-down, so the tail is cut and d2 is lifted,
* which holds O high. Pulling d2 low instead opens a path through the pair,
* whose gates are high.
XMPB pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
XMNB pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
XMSW foot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ SWRON against 6.5 kOhm
XMPU d2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, adds under 1 fF to d2

* Inverters
XMPI1 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near 1 V, above the low level of d2
XMNI1 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI2 O d3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight clock gates of the first TSPC cell
XMNI2 O d3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
CWD2 d2 VSS 1f $ estimated wire load
CWO O VSS 5f $ estimated wire load

.ends cml2cmos
