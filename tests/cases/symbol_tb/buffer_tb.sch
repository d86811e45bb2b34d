v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* buffer_tb.sch  aartil_ota symbol in unity gain, operating point
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 500 0 620 0 {lab=out}
N 540 0 540 -100 {lab=out}
N 260 -100 540 -100 {lab=out}
N 260 -100 260 0 {lab=out}
N 260 0 300 0 {lab=out}
N 620 0 620 30 {lab=out}
C {aartil_ota/aartil_ota.sym} 400 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value=3.3 savecurrent=false}
C {devices/vsource.sym} -80 0 0 0 {name=Vinp value=1.65 savecurrent=false}
C {devices/isource.sym} 40 0 0 0 {name=Ibias value=2u}
C {devices/capa.sym} 620 60 0 0 {name=Cload m=1 value=2p}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 30 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -80 30 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 120 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/gnd.sym} 620 90 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/corner.sym} -200 160 0 0 {name=CORNER only_toplevel=false corner=tt}
C {devices/code_shown.sym} 40 160 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv
.endc
"}
