* Snorel analog top

.include spice/vco.spice
.include spice/divider.spice

.subckt snorel REFCLK CLKDIV AMP_HI PHS CKOUT CKOUTB VTUNE
+ B0 B1 B2 B3 D0 D1 D2 D3 D4 D5 D6 D7 ICP0 ICP1 OFS FORCE P0 P1 P2 P3 VDD VSS

* Bias
XBIAS idac icp ibuf1 ibuf2 idiv1 idiv2 iout idet vb vvb vcal ref imon VDD VSS bias

* Oscillator
XVCO tp tn VTUNE B0 B1 B2 B3 D0 D1 D2 D3 D4 D5 D6 D7 idac vb vvb VDD VSS vco

* Feedback divider
XDIV tp tn P0 P1 P2 P3 CLKDIV ibuf1 idiv1 idiv2 VDD VSS divider

* Output path
XOBUF tp tn outp outn ibuf2 VDD VSS cml_buf
XOUT outp outn CKOUT CKOUTB iout VDD VSS outbuf

* Amplitude detector
XDET tp tn ref det rep idet VDD VSS peak_det
XCMP rep det REFCLK AMP_HI VDD VSS comparator

* Phase detector, pump and filter
XPFD REFCLK CLKDIV up upb dn dnb VDD VSS pfd
XCP up upb dn dnb cpout ICP0 ICP1 OFS FORCE icp VDD VSS charge_pump
XLF cpout VTUNE FORCE vcal VDD VSS loop_filter

* Phase monitor
XMON up dn REFCLK imon PHS VDD VSS phase_monitor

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
