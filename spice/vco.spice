* Class-C oscillator

.include spice/coil.spice

.subckt vco TP TN VTUNE B0 B1 B2 B3 D0 D1 D2 D3 D4 D5 D6 D7 IREF VB VVB VDD VSS

* tank
XL TP TN VDD coil
XBANK TP TN B0 B1 B2 B3 VDD VSS cap_bank
XVAR TP TN VTUNE VVB VSS varactor

* core and tail current
XCORE TP TN VB TAIL VSS vco_core
XDAC TAIL IREF D0 D1 D2 D3 D4 D5 D6 D7 VSS tail_dac

* estimated wire load from the bank's bus ends to the core and varactor
* The bank's own buses are drawn, so their capacitance comes with its extraction.
CWP TP VSS 5f
CWN TN VSS 5f

.ends vco
