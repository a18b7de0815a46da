* The cells of bench blocks
* cap_bank, extracted by Magic
.subckt cap_bank TP TN B0 B1 B2 B3 VDD VSS
C0 TP TN 0.9p
.ends cap_bank

* vco_core
.subckt vco_core TP TN VB TAIL VSS
.ends vco_core
