* Segmented tail current DAC

.subckt tail_dac TAIL IREF D0 D1 D2 D3 D4 D5 D6 D7 VSS

* reference diode
* The diode is 4 % narrower than sixteen source fingers, which cancels the
* sources' lower drain voltage at a 0.55 V tail and gives 25 uA a step. It
* runs at 400 uA rather than at two fingers' current because its flicker
* noise, mirrored up to the tail, moves the swing and with it the frequency.
XMD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=61.6 l=0.5 nf=16 ad=8.932 as=10.05 pd=66.24 ps=74.52 $ 400 uA from the bias block

* binary sources
XMB0 SB0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 25 uA finger, 0.21 V saturation at 6 mA
XMB1 SB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 fingers
XMB2 SB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 fingers
XMB3 SB3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 fingers
XMB4 SB4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16 fingers

* binary switches
XSB0 TAIL D0 SB0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width, 90 mV drop
XSB1 TAIL D1 SB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its source, 70 mV drop
XSB2 TAIL D2 SB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its source, 70 mV drop
XSB3 TAIL D3 SB3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its source, 70 mV drop
XSB4 TAIL D4 SB4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ scaled with its source, 70 mV drop

* segment sources
XMT1 ST1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ 32 fingers, 800 uA
XMT2 ST2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ as XMT1
XMT3 ST3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ as XMT1
XMT4 ST4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ as XMT1
XMT5 ST5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ as XMT1
XMT6 ST6 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ as XMT1
XMT7 ST7 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ as XMT1

* segment switches
* Segment k conducts while D7 D6 D5 count k or more: parallel switches OR
* the bits, series switches AND them.
XS1A TAIL D7 ST1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS1B TAIL D6 ST1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS1C TAIL D5 ST1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS2A TAIL D7 ST2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS2B TAIL D6 ST2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS3A TAIL D7 ST3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS3B X3 D5 ST3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS3C TAIL D6 X3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS4A TAIL D7 ST4 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ alone in its path, 70 mV at 800 uA
XS5A X5 D6 ST5 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS5B X5 D5 ST5 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS5C TAIL D7 X5 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS6A X6 D6 ST6 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS6B TAIL D7 X6 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two in series, 35 mV each
XS7A X7 D5 ST7 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ three in series, 23 mV each
XS7B Y7 D6 X7 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ three in series, 23 mV each
XS7C TAIL D7 Y7 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ three in series, 23 mV each

.ends tail_dac
