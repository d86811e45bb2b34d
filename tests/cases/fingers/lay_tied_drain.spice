* small, extracted, shorted dummies X8 and X9 and a capacitor-connected X10 (drain
* and source on n1, gate on vdd) of no schematic device
.subckt small inp inn out ibias vdd vss
X0 n1__a0 inn__a1 tail__a2 vss__a3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X1 n1__a4 inn__a5 tail__a6 vss__a3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X2 out__b0 inp__b1 tail__b2 vss__b3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 W=2 L=2
X3 out__b4 inp__b5 tail__b6 vss__b3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X4 tail__c0 ibias__c1 vss__c2 vss__c3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=1
X5 tail__c4 ibias__c5 vss__c6 vss__c3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=1
X6 tail__c7 ibias__c8 vss__c9 vss__c3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=1
X7 n1__d0 n1__d1 vdd__d2 vdd__d3 sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X8 vss__e0 vss__e1 vss__e2 vss__e3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0 ps=0 w=2 l=2
X9 tail__e4 tail__e5 tail__e6 vss__e3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.15 pd=1.3 as=0 ps=0 w=1 l=1
X10 n1__f0 vdd__f1 n1__f2 vdd__f3 sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
R0 n1__a0 n1__a4 12.5
R1 tail__a2 tail__c0 3.1
C0 n1__a0 vss 1.2f
C1 out__b0 n1__a4 0.4f
.ends small
