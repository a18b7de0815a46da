* Tank coil pi model

.subckt coil TP TN CT

* winding halves in top metal
LP TP NP 1.5n $ 3 nH across the coil
RP NP CT 1.93 tc1=3.5e-3 tc2=-7.5e-7 $ Q of 11 at 2.4 GHz with the substrate loss, met5 temperature coefficient
LN TN NN 1.5n $ as LP
RN NN CT 1.93 tc1=3.5e-3 tc2=-7.5e-7 $ as RP

* interwinding capacitance
CW TP TN 10f $ two turns side by side

* oxide and substrate
* The substrate side returns to node 0 because the coil has no ground port.
COP TP SP 45f $ half the winding's oxide capacitance
CSP SP 0 15f $ substrate depletion
RSP SP 0 400 $ substrate spreading resistance
CON TN SN 45f $ as COP
CSN SN 0 15f $ as CSP
RSN SN 0 400 $ as RSP

.ends coil
