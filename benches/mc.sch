v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* mc.sch  Mismatch bench of aartil_ota in unity gain
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -200 -60 -200 -30 {lab=vdd}
N -80 -60 -80 -30 {lab=inp}
N 40 -60 40 -30 {lab=vdd}
N 40 30 40 60 {lab=ibias}
N 260 -40 300 -40 {lab=inp}
N 260 40 300 40 {lab=ibias}
N 400 -160 400 -120 {lab=vdd}
N 400 120 400 160 {lab=GND}
N 500 0 600 0 {lab=out}
N 600 0 600 30 {lab=out}
N 540 0 540 -100 {lab=out}
N 280 -100 540 -100 {lab=out}
N 280 -100 280 0 {lab=out}
N 280 0 300 0 {lab=out}
C {aartil_ota.sym} 400 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value="DC CACE\{vdd\}" savecurrent=false}
C {devices/vsource.sym} -80 0 0 0 {name=Vinp value="DC CACE\{vcm\}" savecurrent=false}
C {devices/isource.sym} 40 0 0 0 {name=Ibias value=CACE\{ibias\}}
C {devices/capa.sym} 600 60 0 0 {name=Cload m=1 value=CACE\{cload\}}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 30 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -80 30 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 260 40 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 160 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 600 0 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/gnd.sym} 600 90 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} -200 240 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1

* offset
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
echo $&vos_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
C {devices/code_shown.sym} -200 -400 0 0 {name=cace only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{iterations\}
"}
T {CACE only: models, DUT, temperature and the seed of each mismatch sample.
The echo line in the control block writes CACE's data file.} -200 -480 0 0 0.3 0.3 {}
