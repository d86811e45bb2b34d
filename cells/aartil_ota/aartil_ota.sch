v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* aartil_ota.sch  Single-stage symmetrical OTA of aartil
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -260 720 -260 {lab=vdd}
N -230 140 720 140 {lab=vss}
N 20 -230 20 -260 {lab=vdd}
N 20 -200 40 -200 {lab=vdd}
N 220 -230 220 -260 {lab=vdd}
N 220 -200 240 -200 {lab=vdd}
N 520 -230 520 -260 {lab=vdd}
N 520 -200 540 -200 {lab=vdd}
N 720 -230 720 -260 {lab=vdd}
N 720 -200 740 -200 {lab=vdd}
N -230 110 -230 140 {lab=vss}
N -230 80 -210 80 {lab=vss}
N 20 110 20 140 {lab=vss}
N 20 80 40 80 {lab=vss}
N 370 110 370 140 {lab=vss}
N 370 80 390 80 {lab=vss}
N 720 110 720 140 {lab=vss}
N 720 80 740 80 {lab=vss}
N 220 -40 240 -40 {lab=vss}
N 520 -40 540 -40 {lab=vss}
N 220 -170 220 -70 {lab=n1}
N 520 -170 520 -70 {lab=n2}
N 20 -170 20 50 {lab=n5}
N 720 -170 720 50 {lab=out}
N 220 -10 220 20 {lab=tail}
N 520 -10 520 20 {lab=tail}
N 220 20 520 20 {lab=tail}
N 370 20 370 50 {lab=tail}
N -20 -200 -40 -200 {lab=n1}
N 180 -200 160 -200 {lab=n1}
N 480 -200 460 -200 {lab=n2}
N 680 -200 660 -200 {lab=n2}
N 180 -40 160 -40 {lab=inn}
N 480 -40 460 -40 {lab=inp}
N -20 80 -40 80 {lab=n5}
N 680 80 660 80 {lab=n5}
N 330 80 310 80 {lab=ibias}
N -270 80 -290 80 {lab=ibias}
N -230 50 -230 30 {lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M5
W="tcleval([expr $load_w * $mirror_units])"
L=tcleval($load_l)
nf="tcleval([expr $mirror_units * $load_fingers])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M3
W="tcleval([expr $load_w * $load_units])"
L=tcleval($load_l)
nf="tcleval([expr $load_units * $load_fingers])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=M4
W="tcleval([expr $load_w * $load_units])"
L=tcleval($load_l)
nf="tcleval([expr $load_units * $load_fingers])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=M6
W="tcleval([expr $load_w * $mirror_units])"
L=tcleval($load_l)
nf="tcleval([expr $mirror_units * $load_fingers])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=M1
W="tcleval([expr $pair_w * $pair_units])"
L=tcleval($pair_l)
nf="tcleval([expr $pair_units * $pair_fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -40 0 0 {name=M2
W="tcleval([expr $pair_w * $pair_units])"
L=tcleval($pair_l)
nf="tcleval([expr $pair_units * $pair_fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=M7
W="tcleval([expr $sink_w * $sink_units])"
L=tcleval($sink_l)
nf="tcleval([expr $sink_units * $sink_fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 80 0 0 {name=M8
W="tcleval([expr $sink_w * $sink_units])"
L=tcleval($sink_l)
nf="tcleval([expr $sink_units * $sink_fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 80 0 0 {name=M10
W="tcleval([expr $bias_w * $tail_units])"
L=tcleval($bias_l)
nf="tcleval([expr $tail_units * $bias_fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 80 0 0 {name=M9
W="tcleval([expr $bias_w * $bias_units])"
L=tcleval($bias_l)
nf="tcleval([expr $bias_units * $bias_fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 140 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -210 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 390 80 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 80 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l14 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l15 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l16 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 370 20 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l20 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 160 -40 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -40 80 0 0 {name=l24 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 660 80 0 0 {name=l25 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 310 80 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -290 80 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -230 30 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {devices/ipin.sym} -300 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -390 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 -360 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -270 0 0 {name=p6 lab=vss}
T {Sizes come from sizes.tcl, sourced by the project xschemrc} -300 -520 0 0 0.3 0.3 {}
