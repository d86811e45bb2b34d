v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* ac.sch  Small-signal bench of aartil_ota in unity gain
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
N 260 0 300 0 {lab=inn}
N 260 40 300 40 {lab=ibias}
N 400 -160 400 -120 {lab=vdd}
N 400 120 400 160 {lab=vss}
N 500 0 600 0 {lab=out}
N 600 0 720 0 {lab=out}
N 600 0 600 30 {lab=out}
N 720 0 720 -30 {lab=out}
N 660 -120 720 -120 {lab=inn}
N 720 -120 720 -90 {lab=inn}
N 720 -120 840 -120 {lab=inn}
N 840 -120 840 -90 {lab=inn}
C {aartil_ota.sym} 400 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value="DC CACE\{vdd\} AC 0" savecurrent=false}
C {devices/vsource.sym} -80 0 0 0 {name=Vinp value="DC CACE\{vcm\} AC 0" savecurrent=false}
C {devices/isource.sym} 40 0 0 0 {name=Ibias value=CACE\{ibias\}}
C {devices/capa.sym} 600 60 0 0 {name=Cload m=1 value=CACE\{cload\}}
C {devices/vsource.sym} 720 -60 0 0 {name=Vinj value="DC 0 AC 1" savecurrent=false}
C {devices/isource.sym} 840 -60 2 0 {name=Iinj value="DC 0 AC 0"}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 30 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -80 30 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 40 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 160 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 400 190 0 0 {name=Vss value="DC 0 AC 0" savecurrent=false}
C {devices/gnd.sym} 400 220 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} 600 0 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/gnd.sym} 600 90 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/gnd.sym} 840 -30 0 0 {name=l15 lab=GND}
C {devices/code_shown.sym} -200 240 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1

* operating point
op
let idd_ua = -i(vdd)*1e6
print idd_ua
echo -n $&idd_ua > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

* voltage injection
* Plots are cleared first so the two injection runs are ac1 and ac2.
destroy all
ac dec 40 1 1g
let tv = -v(out)/v(inn)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let il = -i(vinj)
let ti = -il/(il + 1)

* loop gain
let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(abs(loopgain) + 1e-30)
let tph = cph(loopgain)*180/pi
let lf = log10(real(frequency))
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.bode tdb tph

* gain at 10 Hz and first 0 dB crossing
* A loop with no crossing keeps ugf_mhz and pm_deg at 0 instead of failing a measure.
let n = length(tdb)
let gain_db = tdb[0]
let ugf_mhz = 0
let pm_deg = 0
let found = 0
let k = 0
while k < n - 1
  if lf[k] le 1 and lf[k+1] gt 1
    let gain_db = tdb[k] + (1 - lf[k])*(tdb[k+1] - tdb[k])/(lf[k+1] - lf[k])
  end
  if found = 0 and tdb[k] ge 0 and tdb[k+1] lt 0
    let r = tdb[k]/(tdb[k] - tdb[k+1])
    let ugf_mhz = 10^(lf[k] + r*(lf[k+1] - lf[k]))/1e6
    let pm_deg = 180 + tph[k] + r*(tph[k+1] - tph[k])
    let found = 1
  end
  let k = k + 1
end
if pm_deg gt 180
  let pm_deg = pm_deg - 360
end
* A loop that feeds back in phase at 1 Hz is latched, or balanced on an
* unstable point, so none of its figures stands.
if real(loopgain[0]) le 0
  let gain_db = 0
  let ugf_mhz = 0
  let pm_deg = 0
end
print gain_db
print ugf_mhz
print pm_deg
echo -n ' ' $&gain_db $&ugf_mhz $&pm_deg >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

* supply rejection from each rail
* The vdd run follows the two injection runs, so it is ac3.
alter iinj acmag=0
alter vdd acmag=1
ac lin 1 10k 10k
alter vdd acmag=0
alter vss acmag=1
ac lin 1 10k 10k
let psrr_vdd_db = -db(ac3.v(out)/ac3.v(vdd))
let psrr_vss_db = -db(v(out)/v(vss))

* worse rail
* Taken as (a + b - |a - b|)/2, so a rail that reads nan leaves psrr_db nan,
* where a comparison would return the other rail.
let psrr_db = (psrr_vdd_db + psrr_vss_db - abs(psrr_vdd_db - psrr_vss_db))/2
print psrr_vdd_db
print psrr_vss_db
print psrr_db
echo -n ' ' $&psrr_vdd_db $&psrr_vss_db $&psrr_db >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

* input noise
* noise leaves the integrated plot current, and the spectra sit one plot back.
alter vss acmag=0
noise v(out) vinp dec 10 10k 100k
setplot previous
let vn_nv = inoise_spectrum[0]*1e9
print vn_nv
echo ' ' $&vn_nv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
C {devices/code_shown.sym} -200 -400 0 0 {name=cace only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
T {CACE only: models, DUT and temperature. The echo lines in the control block
write the row of CACE's data file in pieces, because destroy all drops the op plot,
and wrdata writes the loop gain for its plot.} -200 -480 0 0 0.3 0.3 {}
T {Loop probe at inn: Vinj in series, Iinj into the node} 640 -200 0 0 0.3 0.3 {}
