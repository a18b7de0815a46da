* The cells of bench pump
* cap_bank
.subckt cap_bank TP TN B0 B1 B2 B3 VDD VSS
C0 TP TN 0.9p
.ends cap_bank
