* Output clock buffer

* One output path
.subckt outbuf_path IN OUT PDB VDD VSS

* self-biased first inverter
xcouple IN gate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes about 90 % of the CML swing to the gate
xfeedback gate first VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kOhm, sags the gate by about 30 mV a half cycle
xn1 first gate VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 $ fanout 0.9, for gain at 2.9 GHz at ss, -40 C with low resistors
xp1 first gate VDD VDD sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2 ad=1.63 as=3.26 pd=11.83 ps=23.66 $ p/n 2.5 in every stage, so the bias sits at the next threshold

* power-down
* The gate is lifted, so OUT sits low and no inverter rests at its threshold.
* The feedback resistor then carries about 30 uA, because a switch in series
* with it stopped the buffer at ss, -40 C with low passives.
xlift gate PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, adds under 1 fF to the gate

* predriver and driver
xn2 drive first VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout 2 to the driver
xp2 drive first VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ p/n 2.5
xn3 OUT drive VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 110 fF at 2.9 GHz, ss, 125 C, 1.71 V
xp3 OUT drive VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ p/n 2.5 as in every stage

* wiring
cwiregate gate VSS 2f $ estimated wire load
cwirefirst first VSS 2f $ estimated wire load
cwiredrive drive VSS 3f $ estimated wire load
.ends outbuf_path

.subckt outbuf TP TN CKOUT CKOUTB IB PD VDD VSS

* bias and tail
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for mirror accuracy
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 diode units, 370 uA at its 0.6 V drain

* CML stage
xinp cml_n TP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ steers 95 % of the tail at 0.25 V peak, 5 fF on cml_buf
xinn cml_p TN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xinp
xloadp VDD cml_p VSS sky130_fd_pr__res_high_po w=1.41 l=7 $ 1.9 kOhm, 0.6 V swing at 2.4 GHz
xloadn VDD cml_n VSS sky130_fd_pr__res_high_po w=1.41 l=7 $ matches xloadp

* wiring
cwirep cml_p VSS 3f $ estimated wire load
cwiren cml_n VSS 3f $ estimated wire load

* power-down control
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control

* output paths, three inversions each
xpathp cml_n CKOUT pdb VDD VSS outbuf_path
xpathn cml_p CKOUTB pdb VDD VSS outbuf_path
.ends outbuf
