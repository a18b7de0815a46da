* Current-steering charge pump

.subckt charge_pump UP UPB DN DNB OUT ICP0 ICP1 OFS FORCE IREF PD VDD VSS

* reference diode, raised by R0 to give the NMOS cascode gate at IREF
XMD NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 50 uA at about 0.71 V
XR0 IREF NREF VSS sky130_fd_pr__res_high_po w=1 l=17 $ 5.9 kOhm, 0.29 V of cascode bias

* ICP0 scales the stage current by 1.414
XMA VBPC NREF VSS VSS sky130_fd_pr__nfet_01v8 w=10.7 l=1 nf=1 ad=3.103 as=3.103 pd=21.98 ps=21.98 $ 27 uA, 7% over 25 uA for the outputs' lower Vds
XMB NB NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4.75 l=1 nf=1 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ 0.444 of XMA, trimmed for 1.414 over the codes
XSB VBPC ICP0 NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 uA, a few mV of drop

* PMOS diode, ICP1 removes its switched half to double the outputs
XPA VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ output unit, L = 1 for matching
XPB VBP VBP PS VDD sky130_fd_pr__pfet_01v8 w=39.5 l=1 nf=4 ad=5.728 as=8.591 pd=40.66 ps=60.99 $ 1.23 of XPA, trimmed for a ratio of 2
XSP PS ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while ICP1 is low
XRP VBP VBPC VSS sky130_fd_pr__res_high_po w=1 l=18 $ 6.2 kOhm, PMOS cascode gate 0.15 to 0.25 V below VBP

* NMOS bias, a cascoded copy of the output source into a low-voltage cascode diode
XPE PEC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ a quarter of XMP
XPEC VBN VBPC PEC VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ holds XPE at the Vds of XMP
XNDC VBN IREF NDS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ a quarter of XMNC
XND NDS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ a quarter of XMN, same Vds

* up source, 8 times the PMOS diode unit
XMP SPC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=1 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ 283 uA at low Vov for headroom
XMPC SP VBPC SPC VDD sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ output up to VDD - 0.4 V at ss

* down sink, 4 times the NMOS diode
XMNC SN IREF SNC VSS sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2 $ output down to 0.4 V
XMN SNC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 283 uA at low Vov for headroom

* steering switches
XSPO OUT UPB SP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ drop below 60 mV at VDD - 0.4 V
XSPD DUM UP SP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ same as XSPO
XSNO OUT DN SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ channel charge close to XSPO
XSND DUM DNB SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as XSNO

* offset sink for fractional mode, an eighth of the down current
XMO SO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ Icp / 8, 1.25 ns of one-sided pulse
XSO OUT OFS SO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 35 uA at most

* FORCE stops both currents
* The phase detector keeps running during calibration, so FORCE cuts the
* sources rather than the switches. XSTOPP lifts VBP to VDD, which also
* starves VBN, and XSTOPN pulls VBN to VSS.
XFP FORCEB FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static control
XFN FORCEB FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static control
XSTOPP VBP FORCEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 39 uA of XMA and XMB within 40 mV of VDD
XSTOPN VBN FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink and offset sources off

* dummy-node follower
* The idle source and sink currents are steered into DUM, so whenever only one
* switch pair is on the follower must carry the whole Icp. Two complementary
* pairs sum their currents into mirrors that drive DUM with a gain of six, which
* gives 0.6 to 0.8 mA of slew at ss, 125 C, 1.71 V against the top code's 283 uA.
XBN1 BNX OUT BNT VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=49.74 ps=62.18 $ near weak inversion for gm at 50 uA
XBN2 BNY DUM BNT VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=49.74 ps=62.18 $ pair of XBN1
XBP3 BPX OUT BPT VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ twice XBN1 for the PMOS mobility
XBP4 BPY DUM BPT VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ pair of XBP3

* Resistor tails let each pair fade out at its own end of the range, which saves two tail devices.
XRTN BNT BNF VSS sky130_fd_pr__res_high_po w=2 l=24 $ 4 kOhm, 60 uA at mid-rail, 170 uA at VDD - 0.4 V
XRTP BPF BPT VSS sky130_fd_pr__res_high_po w=2 l=24 $ 4 kOhm, 40 uA at mid-rail, 150 uA at 0.4 V

* power-down
* With VTUNE held at VSS the PMOS pair would take its full tail, so both
* tails are cut and DUM is grounded.
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
XTNS BNF PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 20 Ohm, 0.5 % of the tail
XTPS BPF PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=45.16 ps=54.2 $ about 40 Ohm, 1 % of the tail
XDUM DUM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, DUM would float

* summing loads, each pair's other half folded onto the opposite diode
XBP1 BNX BNX VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ keeps XBN1 saturated at VDD - 0.4 V
XBP5 BNY BNY VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ as XBP1
XBP6 BPX BNY VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ unit copy of XBN2 into the sink diode
XBN3 BPX BPX VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ keeps XBP3 saturated at 0.4 V
XBN5 BPY BPY VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XBN3
XBN6 BNX BPY VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ unit copy of XBP4 into the source diode

* output mirrors
XBP2 DUM BNX VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.3 nf=24 ad=20.88 as=22.62 pd=150.9 ps=163.4 $ six times XBP1, sources Icp when UP leads
XBN4 DUM BPX VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.3 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ six times XBN3, sinks Icp when DN leads
XCD DUM VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF holds DUM while the follower's mirrors respond, about 0.5 ns

.ends charge_pump
