* Phase monitor

.subckt phase_monitor UP DN CLK IREF PHS VDD VSS

* Reference mirror
xnr IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA from the bias block
xnp VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies it into the PMOS diode
xpr VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ the unit, 0.37 V of drain headroom left at ss

* Sources
* Every source is a copy of the unit, repeated rather than widened, because
* the kit's model gives one four-finger device 9 % less current than two
* two-finger ones. Each source is always steered through a PMOS switch, so
* its drain sits at the switch's own source-gate voltage in every state and
* moves by less than 50 mV.
xpu XU VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ UP current
xpd XD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ DN current
xpf1 XF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two units for half a period match one for a whole
xpf2 XF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ second feedback unit

* UP and DN steering
* UP feeds A and DN feeds B while asserted, and each current goes to the other
* side otherwise, so the idle currents cancel and A - B moves by twice the
* unit times UP width - DN width. The two halves are mirror images, so their
* switching charge cancels too. Each input drives one NMOS and one PMOS gate
* of minimum size, the load of a minimum inverter.
xui UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, half the load on UP
xul UPB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak load, 0.3 ns rise, 12 uA while UP is high
xua XU UPB A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ into A while UP is high
xub XU UP B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ into B otherwise, the other half of the load on UP
xdi DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xui
xdl DNB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xul
xdb XD DNB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ into B while DN is high
xda XD DN A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ into A otherwise

* Feedback
* The last decision steers two units into B after a 1 or into A after a 0,
* only while CLK is low, because the decision settles while CLK is high.
xfc XF CLK Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so XF sits at its dump level
xfx XF CLKB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dump while CLK is high, holds XF within 70 mV of its level through xfc
xfa Y PHS A VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into A after a 0
xfb Y PHSB B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into B after a 1, same as xfa

* Clock inverter
xcp CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one small gate
xcn CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same rise and fall

* Decision
* The comparator's output is the complement, so the inverter that makes PHS
* also drives the logic's wire.
xcmp B A CLK PHSB VDD VSS comparator
xop PHS PHSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic's wire
xon PHS PHSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same rise and fall

* Common mode
* Both sides sink f(A) + f(B), so the sinks hold the common mode and add no
* loss to A - B. The comparator needs the common mode near 0.8 V: at 0.63 V
* its input pair barely conducted and PHS settled up to 4.7 ns after CLK rose.
xsaa A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.78 to 0.85 V over the corners
xsab A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsaa
xsba B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsaa
xsbb B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsaa

* Integrators
xca A VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, 0.1 V a feedback half period
xcb B VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ same as xca

* Wiring
cwa A VSS 5f $ estimated wire load
cwb B VSS 5f $ estimated wire load
cwy Y VSS 2f $ estimated wire load
cwc CLKB VSS 2f $ estimated wire load
cwu UPB VSS 1f $ estimated wire load
cwd DNB VSS 1f $ estimated wire load

.ends phase_monitor
