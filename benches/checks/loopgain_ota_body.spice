* ----------------------------------------------------------------------------
* loopgain_ota_body.spice  Loop-probe comparison circuits of aartil_ota
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       DC {vdd}
Vinp    inp     0       DC {vcm}

* ============================================================================
* Unity-gain buffer with the bench probe
* ============================================================================
x1      inp     inn     out     ibias   vdd     0       aartil_ota
Ibias   vdd     ibias   2u
Cload   out     0       {cload}
Vinj    inn     out     DC 0 AC 1
Iinj    0       inn     DC 0 AC 0

* ============================================================================
* Open-loop references
* ============================================================================
* Each reference drives inn of copy a through 1 F and closes its DC loop
* through 1 GH. Copies b and c are biased replicas whose inn loads the output
* of the copy before, so out of copy a sees the input of a working OTA.

* bare: copy a with its load capacitor only
xa0     inp     ia0     oa0     ba0     vdd     0       aartil_ota
Ia0     vdd     ba0     2u
Ca0     oa0     0       {cload}
La0     oa0     ia0     1e9
Cdrive0 ia0     sa0     1
Vdrive0 sa0     0       DC 0 AC 1

* one replica
xa1     inp     ia1     oa1     ba1     vdd     0       aartil_ota
Ia1     vdd     ba1     2u
Ca1     oa1     0       {cload}
La1     oa1     ia1     1e9
Cdrive1 ia1     sa1     1
Vdrive1 sa1     0       DC 0 AC 1
xb1     inp     oa1     ob1     bb1     vdd     0       aartil_ota
Ib1     vdd     bb1     2u
Cb1     ob1     0       {cload}
Lb1     ob1     oa1     1e9

* two replicas
xa2     inp     ia2     oa2     ba2     vdd     0       aartil_ota
Ia2     vdd     ba2     2u
Ca2     oa2     0       {cload}
La2     oa2     ia2     1e9
Cdrive2 ia2     sa2     1
Vdrive2 sa2     0       DC 0 AC 1
xb2     inp     oa2     ob2     bb2     vdd     0       aartil_ota
Ib2     vdd     bb2     2u
Cb2     ob2     0       {cload}
Lb2     ob2     oa2     1e9
xc2     inp     ob2     oc2     bc2     vdd     0       aartil_ota
Ic2     vdd     bc2     2u
Cc2     oc2     0       {cload}
Lc2     oc2     ob2     1e9

.control
set num_threads=1
destroy all

* voltage injection and references
ac dec 40 1 1g
let tv = -v(out)/v(inn)
let tr0 = -v(oa0)/v(ia0)
let tr1 = -v(oa1)/v(ia1)
let tr2 = -v(oa2)/v(ia2)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let il = -i(vinj)
let ti = -il/(il + 1)
let tinj = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* first 0 dB crossing of each
let lf = log10(real(frequency))
let n = length(lf)
let ugf = vector(5)*0
let pm = vector(5)*0
let m = 0
while m < 5
  if m = 0
    let lg = tinj
  end
  if m = 1
    let lg = ac1.tv
  end
  if m = 2
    let lg = ac1.tr0
  end
  if m = 3
    let lg = ac1.tr1
  end
  if m = 4
    let lg = ac1.tr2
  end
  let tdb = db(abs(lg) + 1e-30)
  let tph = cph(lg)*180/pi
  let found = 0
  let k = 0
  while k < n - 1
    if found = 0 and tdb[k] ge 0 and tdb[k+1] lt 0
      let r = tdb[k]/(tdb[k] - tdb[k+1])
      let ugf[m] = 10^(lf[k] + r*(lf[k+1] - lf[k]))/1e6
      let pm[m] = 180 + tph[k] + r*(tph[k+1] - tph[k])
      let found = 1
    end
    let k = k + 1
  end
  let m = m + 1
end

let injection_ugf_mhz = ugf[0]
let injection_pm_deg = pm[0]
let voltage_ugf_mhz = ugf[1]
let voltage_pm_deg = pm[1]
let bare_ugf_mhz = ugf[2]
let bare_pm_deg = pm[2]
let replica1_ugf_mhz = ugf[3]
let replica1_pm_deg = pm[3]
let replica2_ugf_mhz = ugf[4]
let replica2_pm_deg = pm[4]
print injection_ugf_mhz
print injection_pm_deg
print voltage_ugf_mhz
print voltage_pm_deg
print bare_ugf_mhz
print bare_pm_deg
print replica1_ugf_mhz
print replica1_pm_deg
print replica2_ugf_mhz
print replica2_pm_deg
.endc
