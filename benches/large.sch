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
N 260 0 300 0 {lab=inn}
N 500 0 600 0 {lab=out}
N 600 0 720 0 {lab=out}
N 600 0 600 30 {lab=out}
N 720 0 720 -30 {lab=out}
N 660 -120 720 -120 {lab=inn}
N 720 -120 720 -90 {lab=inn}
N 720 -120 840 -120 {lab=inn}
N 840 -120 840 -90 {lab=inn}
C {aartil_ota.sym} 400 0 0 0 {name=x1}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value="DC CACE\{vdd\}" savecurrent=false}
C {devices/vsource.sym} -80 0 0 0 {name=Vinp value="DC CACE\{vcm\} PULSE(CACE\{vlo\} CACE\{vhi\} 10n 1n 1n 999n 8000n)" savecurrent=false}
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
* The plots are cleared so that this one is op1 for the analyses below.
destroy all
op

* limits of the swing
* The slope is A/(1 + A) at the gain row's 40 dB, and the ugf is the ugf
* row's, in MHz. Each analysis below makes a plot of its own, so the swing
* keeps its values in the const plot, which every plot can read.
setplot const
let slope_min = 1 - 1/101
let ugf_min = 10
let bisections = 6

* swing
* An output more than 30 mV from the input at vcm does not follow it, so its
* swing is 0 and the sweep is not made. Each point of the sweep costs about
* 0.1 s of CPU with the kit's models in the hsa mode of ngspice, so the
* sweep takes 20 mV steps.
let vsupply = op1.v(vdd)
let vmid = op1.v(inp)
let vos = op1.v(out) - op1.v(inp)
let swing_v = 0
let swing_low_v = 0
let swing_high_v = 0
let swing_ugf_low_mhz = 0
let swing_ugf_high_mhz = 0
if abs(vos) le 30m
  * The slopes are differences of points 20 mV apart. At the default reltol
  * single points of the RC netlist were left 20 uV off, which moved an end
  * by 17 mV, so the sweep converges to 1e-6.
  option reltol=1e-6
  dc vinp 0 $&vsupply 20m
  setplot const
  let x = dc1.v(inp)
  let y = dc1.v(out)
  let n = length(x)
  if n lt 3
    echo error: the sweep of the input holds fewer than three points
    quit 1
  end
  let idx = vector(n)
  let dist = abs(x - vmid)
  let k0 = vecmin(idx + n*(dist gt vecmin(dist)))
  let stray = abs(y[k0] - x[k0] - vos)

  * slope of each segment at its midpoint
  let m = n - 1
  let segment = vector(m)
  let midpoint = (x[0,m-1] + x[1,m])/2
  let slope = (y[1,m] - y[0,m-1])/(x[1,m] - x[0,m-1])
  let shallow = slope lt slope_min
  let segment_dist = abs(midpoint - vmid)
  let j0 = vecmin(segment + m*(segment_dist gt vecmin(segment_dist)))
  let ends = vector(2)*0
  let ugf_ends = vector(2)*0

  * ends of the slope range
  * A sweep point at vcm more than 10 mV from the operating point lies on
  * another solution, so the range is left empty.
  if stray le 10m and shallow[j0] = 0
    let jlo = vecmax((segment + 1)*shallow*(segment lt j0)) - 1
    let jhi = vecmin(segment + 2*m*(1 - shallow*(segment gt j0)))
    let ends[0] = midpoint[0]
    if jlo ge 0
      let r = (slope[jlo+1] - slope_min)/(slope[jlo+1] - slope[jlo])
      let ends[0] = midpoint[jlo+1] + r*(midpoint[jlo] - midpoint[jlo+1])
    end
    let ends[1] = midpoint[m-1]
    if jhi lt m
      let r = (slope[jhi-1] - slope_min)/(slope[jhi-1] - slope[jhi])
      let ends[1] = midpoint[jhi-1] + r*(midpoint[jhi] - midpoint[jhi-1])
    end

    * ugf at vcm and at the ends
    * Stage 0 probes vcm, 1 and 2 the low and the high end, 3 and 4 bisect
    * the low and the high end towards vcm, and 5 is done.
    let inside = vector(2)*0
    let outside = vector(2)*0
    let under = vector(2)*0
    let stage = 0
    let step = 0
    while stage lt 5
      if stage = 0
        let probe = vmid
      end
      if stage = 1 or stage = 2
        let probe = ends[stage-1]
      end
      if stage ge 3
        let probe = (inside[stage-3] + outside[stage-3])/2
      end

      * voltage injection
      * Plots are cleared first so the two injection runs are ac1 and ac2.
      alter vinp dc = probe
      alter vinj acmag=1
      alter iinj acmag=0
      destroy all
      ac dec 40 1 1g
      let tv = -v(out)/v(inn)

      * current injection
      alter vinj acmag=0
      alter iinj acmag=1
      ac dec 40 1 1g
      let il = -i(vinj)
      let ti = -il/(il + 1)

      * first 0 dB crossing of the loop gain
      let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
      let tdb = db(abs(loopgain) + 1e-30)
      let lf = log10(real(frequency))
      let n = length(tdb)
      let ugf_mhz = 0
      let found = 0
      let k = 0
      while k < n - 1
        if found = 0 and tdb[k] ge 0 and tdb[k+1] lt 0
          let r = tdb[k]/(tdb[k] - tdb[k+1])
          let ugf_mhz = 10^(lf[k] + r*(lf[k+1] - lf[k]))/1e6
          let found = 1
        end
        let k = k + 1
      end
      if real(loopgain[0]) le 0
        let ugf_mhz = 0
      end
      setplot const
      let ugf = ac2.ugf_mhz

      * next stage
      let meets = ugf ge ugf_min
      if stage = 0
        let stage = 1
        let ugf_vcm = ugf
        if meets = 0
          let ends[0] = vmid
          let ends[1] = vmid
          let ugf_ends[0] = ugf
          let ugf_ends[1] = ugf
          let stage = 5
        end
      else
        if stage le 2
          let side = stage - 1
          let ugf_ends[side] = ugf
          if meets = 0
            let under[side] = 1
            let inside[side] = vmid
            let outside[side] = ends[side]
            let ugf_ends[side] = ugf_vcm
          end
          let stage = stage + 1
        else
          let side = stage - 3
          if meets
            let inside[side] = probe
            let ugf_ends[side] = ugf
          else
            let outside[side] = probe
          end
          let step = step + 1
          if step ge bisections
            let ends[side] = inside[side]
            let step = 0
            let stage = stage + 1
          end
        end
        if stage = 3 and under[0] = 0
          let stage = 4
        end
        if stage = 4 and under[1] = 0
          let stage = 5
        end
      end
    end
  end
  let swing_low_v = ends[0]
  let swing_high_v = ends[1]
  let swing_ugf_low_mhz = ugf_ends[0]
  let swing_ugf_high_mhz = ugf_ends[1]
  let swing_v = ends[1] - ends[0]
end
print swing_v
print swing_low_v
print swing_high_v
print swing_ugf_low_mhz
print swing_ugf_high_mhz
echo -n $&swing_v $&swing_low_v $&swing_high_v $&swing_ugf_low_mhz $&swing_ugf_high_mhz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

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

* step error
* The levels are labelled high and low by the input, as for the settling.
let high = rising[0]*e1 + rising[1]*e2
let low = (1 - rising[0])*e1 + (1 - rising[1])*e2
let step_err_mv = ((vout[high] - vout[low]) - (vin[high] - vin[low]))*1e3
print step_err_mv
echo ' ' $&settle_rise_ns $&settle_fall_ns $&settle_ns $&step_err_mv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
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
T {Loop probe at inn: Vinj in series, Iinj into the node} 640 -200 0 0 0.3 0.3 {}
