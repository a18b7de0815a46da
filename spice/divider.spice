* Divider chain

.subckt divider TP TN P0 P1 P2 P3 CLKDIV IB IDIV1 IDIV2 PD VDD VSS

* Input buffer
XBUF TP TN ck0p ck0n IB PD VDD VSS cml_buf

* CML cells, the first one's MO is left open
XCML1 ck0p ck0n mi1 P0 ck1p ck1n mo1 IDIV1 VDD VSS cml_div23
XCML2 ck1p ck1n mi2 P1 ck2p ck2n mi1 IDIV2 VDD VSS cml_div23

* Conversion to rail-to-rail, inverted
* The TSPC cells step on the falling edge of the second CML cell. This gives the MI of
* that cell two of its clock periods to settle, where the rising edge left only one.
XCONV ck2n ck2p ck2 PD VDD VSS cml2cmos

* TSPC cells, the last one's MI tied asserted (low) and its MO is CLKDIV
XTSPC3 ck2 CLKDIV P2 ck3 mi2 PD VDD VSS tspc_div23
XTSPC4 ck3 VSS P3 o4 CLKDIV PD VDD VSS tspc_div23

.ends divider
