* Snorel analog top

.include spice/vco.spice
.include spice/divider.spice

.subckt snorel REFCLK CLKDIV AMP_HI PHS CKOUT CKOUTB VTUNE
+ B0 B1 B2 B3 D0 D1 D2 D3 D4 D5 D6 D7 ICP0 ICP1 OFS FORCE P0 P1 P2 P3 PD VDD VSS

* Bias
XBIAS idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon PD VDD VSS bias

* Oscillator
XVCO tp tn VTUNE B0 B1 B2 B3 D0 D1 D2 D3 D4 D5 D6 D7 idac vb vvb VDD VSS vco

* Feedback divider
XDIV tp tn P0 P1 P2 P3 CLKDIV ibuf1 idiv1 idiv2 PD VDD VSS divider

* Output path
XOBUF tp tn outp outn ibuf2 PD VDD VSS cml_buf
XOUT outp outn CKOUT CKOUTB iout PD VDD VSS outbuf

* Amplitude detector
XDET tp tn ref det rep idet VDD VSS peak_det
XCMP rep det REFCLK AMP_HI VDD VSS comparator

* Phase detector, pump and filter
XPFD REFCLK CLKDIV up upb dn dnb PD VDD VSS pfd
XCP up upb dn dnb cpout ICP0 ICP1 OFS FORCE icp PD VDD VSS charge_pump
XLF cpout VTUNE FORCE vcal VDD VSS loop_filter

* Phase monitor
XMON up dn REFCLK imon PHS VDD VSS phase_monitor

* Tuning hold
* VCAL falls to VSS in power-down, and this switch holds VTUNE there whatever
* FORCE is. It is long to keep its leakage off the locked loop's VTUNE.
XPDT VTUNE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges C1 through R1 and R3 in about 10 us

* estimated wire loads between blocks
CWDIV CLKDIV VSS 20f
CWREF REFCLK VSS 20f
CWUP up VSS 5f
CWDN dn VSS 5f
CWUPM up VSS 2f
CWDNM dn VSS 2f
CWPHS PHS VSS 20f
CWCP cpout VSS 30f
CWVT VTUNE VSS 30f
CWOP outp VSS 10f
CWON outn VSS 10f

.ends snorel
