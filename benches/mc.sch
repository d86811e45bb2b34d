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
N 260 0 300 0 {lab=inn}
N 260 40 300 40 {lab=ibias}
N 400 -160 400 -120 {lab=vdd}
N 400 120 400 160 {lab=GND}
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
C {devices/vsource.sym} -80 0 0 0 {name=Vinp value="DC CACE\{vcm\} AC 0 PULSE(CACE\{vlo\} CACE\{vhi\} 10n 1n 1n 999n 8000n)" savecurrent=false}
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
C {devices/gnd.sym} 400 160 0 0 {name=l11 lab=GND}
C {devices/lab_pin.sym} 600 0 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/gnd.sym} 600 90 0 0 {name=l13 lab=GND}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/gnd.sym} 840 -30 0 0 {name=l15 lab=GND}
C {devices/code_shown.sym} -200 240 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
option klu

* operating point at vcm
* The plots are cleared so that the injection runs below are ac1 and ac2.
destroy all
op
let vos_mv = (v(out) - v(inp))*1e3
let idd_ua = -i(vdd)*1e6
print vos_mv
print idd_ua
echo $&vos_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

* voltage injection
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

* step
option reltol=1e-4
tran 1n 2011n 0 1n
let n = length(time)
let idx = vector(n)
let vin = v(inp)
let vout = v(out)

* edges at the input's midpoint
let mid = (vecmax(vin) + vecmin(vin))/2
let above = vin gt mid
let moved = above ne above[0]
let i1 = vecmin(idx + n*(1 - moved))
let again = (above eq above[0])*(idx gt i1)
let i2 = vecmin(idx + n*(1 - again))
if i2 ge n
  echo error: the input makes fewer than two edges
  quit 1
end
let t1 = time[i1-1] + (mid - vin[i1-1])/(vin[i1] - vin[i1-1])*(time[i1] - time[i1-1])
let t2 = time[i2-1] + (mid - vin[i2-1])/(vin[i2] - vin[i2-1])*(time[i2] - time[i2-1])
let window = t2 - t1

* settled values
* The first level ends 2 ns before the second edge, clear of its 1 ns ramp.
let e1 = vecmax(idx*(time le t2 - 2n))
let e2 = n - 1

* settling of each edge
* An output that ends more than 30 mV from the input has latched or slewed
* out of range, so its edge is given the whole window.
let settle = vector(2)
let rising = vector(2)
let edge = 0
while edge lt 2
  if edge = 0
    let tstart = t1
    let last = e1
  else
    let tstart = t2
    let last = e2
  end
  let final = vout[last]
  let rising[edge] = vin[last] gt mid
  let settle[edge] = window
  if abs(final - vin[last]) le 30m
    let away = abs(vout - final) gt 1m
    let inside = (time ge tstart)*(idx le last)
    let k = vecmax((idx + 1)*away*inside) - 1
    let settle[edge] = 0
    if k ge 0
      let d0 = abs(vout[k] - final)
      let d1 = abs(vout[k+1] - final)
      let tk = time[k] + (d0 - 1m)/(d0 - d1)*(time[k+1] - time[k])
      let settle[edge] = tk - tstart
    end
  end
  let edge = edge + 1
end
let settle_rise_ns = (rising[0]*settle[0] + rising[1]*settle[1])*1e9
let settle_fall_ns = ((1 - rising[0])*settle[0] + (1 - rising[1])*settle[1])*1e9
let settle_ns = vecmax(settle)*1e9
print settle_rise_ns
print settle_fall_ns
print settle_ns
.endc
"}
T {Loop probe at inn: Vinj in series, Iinj into the node} 640 -200 0 0 0.3 0.3 {}
C {devices/code_shown.sym} -200 -400 0 0 {name=cace only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{iterations\}
"}
T {CACE only: models, DUT, temperature and the seed of each mismatch sample.
The echo line in the control block writes CACE's data file.} -200 -480 0 0 0.3 0.3 {}
