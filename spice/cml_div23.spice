* CML 2/3 divider cell

.subckt cml_div23 CKP CKN MI P OP ON MO IB VDD VSS

* Bias
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA reference
XMTAILA taila IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 20x, 1 mA shared by L1 and L2
XMTAILB tailb IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12x, 0.6 mA shared by L3 and L4

* Clock steering, prescaler flip-flop
XMCA1 srca1 CKN taila VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L1 track
XMCA2 srca2 CKP taila VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ L1 hold and L2 track share it, both pairs see the L1 outputs
XMCA4 srca4 CKN taila VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L2 hold

* L1 master, D = NOR(Q1, SW)
XML1D1 l1n ON sw1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches 0.5 mA fully with the 0.6 V swing
XML1S sw1 swn srca1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ opens on a swallow, so L1 takes 0
XML1D0 l1p OP srca1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1F l1p swp srca1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the switch above, a fully differential NOR
XML1XP l1n l1p srca2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loop gain above 2 at ss, so the chain leaves the balanced state it starts in
XML1XN l1p l1n srca2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL1P VDD l1p VSS sky130_fd_pr__res_high_po w=1 l=2.525 $ 1.2 kOhm, 0.6 V swing so that the next clock pair turns off
XRL1N VDD l1n VSS sky130_fd_pr__res_high_po w=1 l=2.525

* L2 slave, Q1
XML2DP ON l1p srca2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2DN OP l1n srca2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2XP ON OP srca4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2XN OP ON srca4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL2P VDD OP VSS sky130_fd_pr__res_high_po w=1 l=2.525
XRL2N VDD ON VSS sky130_fd_pr__res_high_po w=1 l=2.525

* Clock steering, end-of-cycle latches
XMCB1 srcb1 CKN tailb VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L3 track
XMCB2 srcb2 CKP tailb VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ L3 hold and L4 track share it
XMCB4 srcb4 CKN tailb VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L4 hold

* L3 master, D = Q1 and MI asserted, MO
* MI and MO are asserted low, so that a high MI can pull L3 to 0 through one device.
XML3D1 MO OP srcb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3D0 l3p ON srcb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3MI l3p MI srcb1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 3x, MI high (not asserted) wins over Q1 high
XML3XP MO l3p srcb2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3XN l3p MO srcb2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL3P VDD l3p VSS sky130_fd_pr__res_high_po w=1 l=4.987 $ 2 kOhm, 0.6 V swing at 0.3 mA
XRL3N VDD MO VSS sky130_fd_pr__res_high_po w=1 l=4.987

* L4 slave, SW = L3 and P
XML4D1 swn l3p pw4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as the L3 cross pair it shares the clock device with
XML4P pw4 P srcb2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ P low opens both pull-downs of swn, so SW stays 0
XML4D0 swp MO srcb2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML4XP swn swp ph4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML4PH ph4 P srcb4 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XML4XN swp swn srcb4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL4P VDD swp VSS sky130_fd_pr__res_high_po w=1 l=4.987
XRL4N VDD swn VSS sky130_fd_pr__res_high_po w=1 l=4.987

* Estimated wire loads
CWL1P l1p VSS 2f $ estimated wire load
CWL1N l1n VSS 2f $ estimated wire load
CWL3P l3p VSS 2f $ estimated wire load
CWSWP swp VSS 2f $ estimated wire load
CWSWN swn VSS 2f $ estimated wire load
CWOP OP VSS 5f $ estimated wire load
CWON ON VSS 5f $ estimated wire load
CWMO MO VSS 5f $ estimated wire load

.ends cml_div23
