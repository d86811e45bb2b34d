** small cell, M5 with no layout fingers
.subckt small inp inn out ibias vdd vss
XM1 n1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 out inp tail vss sky130_fd_pr__nfet_g5v0d10v5
+ l=2 w=4 NF=2 mult=1 m=1
XM3 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=3 mult=1 m=1
XM4 n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 mult=1 m=1
XM5 out n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 mult=1 m=1
.ends
