v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* large.sch  Large-signal bench of aartil_ota in unity gain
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
C {devices/vsource.sym} -80 0 0 0 {name=Vinp value="DC CACE\{vcm\} PULSE(CACE\{vlo\} CACE\{vhi\} 10n 1n 1n 999n 8000n)" savecurrent=false}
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
option klu

* operating point at vcm
* The plots are cleared so that this one is op1 for the analyses below.
destroy all
op
let vsupply = v(vdd)
let vmid = v(inp)
let vos = v(out) - v(inp)

* swing
* The range runs both ways from vcm while out - inp stays within 10 mV of
* its value at vcm. An output more than 30 mV from the input at vcm does not
* follow it, so its swing is 0 and the sweep is not made.
* Each point of the sweep costs about 0.1 s of CPU with the kit's models in
* the hsa mode of ngspice, so the sweep takes 20 mV steps and interpolates.
let swing_v = 0
if abs(vos) le 30m
  dc vinp 0 $&vsupply 20m
  let n = length(v(inp))
  let idx = vector(n)
  let dev = abs(v(out) - v(inp) - op1.vos)
  let bad = dev gt 10m
  let dist = abs(v(inp) - op1.vmid)
  let k0 = vecmin(idx + n*(dist gt vecmin(dist)))
  let swing_v = 0
  if bad[k0] = 0
    let klo = vecmax((idx + 1)*bad*(idx lt k0)) - 1
    let khi = vecmin(idx + 2*n*(1 - bad*(idx gt k0)))
    let vlow = v(inp)[0]
    if klo ge 0
      let r = (dev[klo] - 10m)/(dev[klo] - dev[klo+1])
      let vlow = v(inp)[klo] + r*(v(inp)[klo+1] - v(inp)[klo])
    end
    let vhigh = v(inp)[n-1]
    if khi lt n
      let r = (10m - dev[khi-1])/(dev[khi] - dev[khi-1])
      let vhigh = v(inp)[khi-1] + r*(v(inp)[khi] - v(inp)[khi-1])
    end
    let swing_v = vhigh - vlow
  end
end
print swing_v
echo -n $&swing_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

* step
option reltol=1e-4
tran 1n 2011n 0 1n
let n = length(time)
let idx = vector(n)
let vin = v(inp)
let vout = v(out)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.step vin vout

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
echo ' ' $&settle_rise_ns $&settle_fall_ns $&settle_ns >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
C {devices/code_shown.sym} -200 -400 0 0 {name=cace only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
T {CACE only: models, DUT and temperature. The echo lines in the control block
write the row of CACE's data file in pieces, because the analyses change the plot,
and wrdata writes the step for its plot.} -200 -480 0 0 0.3 0.3 {}
