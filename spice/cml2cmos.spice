* CML to CMOS converter

.subckt cml2cmos IP IN O VDD VSS

* Differential pair with mirror load
XMNP d1 IP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN d2 IN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT tail VSS VSS sky130_fd_pr__res_high_po w=0.5 l=9 $ 6.5 kOhm, about 0.1 mA, keeps the low level of d2 under the 1 V threshold below

* Inverters
XMPI1 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near 1 V, above the low level of d2
XMNI1 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI2 O d3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight clock gates of the first TSPC cell
XMNI2 O d3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
CWD2 d2 VSS 1f $ estimated wire load
CWO O VSS 5f $ estimated wire load

.ends cml2cmos
