* loop-gain probe on a two-pole toy loop
* ----------------------------------------------------------------------------
* loopgain_toy.spice  Two-pole toy loop for the loop-gain probe
* ----------------------------------------------------------------------------

* ============================================================================
* Hand values
* ============================================================================
* Broken at inn with its loading kept, the loop gain is
*   T(s) = gm1 R1 gm2 Ro / ((1 + s R1 C1) (1 + s Ro (Co + Cin)))
* with A0 = 200 and tau2 = R1 C1 = 5 ns in both loops below.
*
*   loop     Cin     tau1      |T| = 1        PM
*   loaded   0.2p    2.2 us    13.3434 MHz    67.567 deg
*   light    1f      2.001 us  14.4796 MHz    65.854 deg
*
* PM = 180 - atan(w tau1) - atan(w tau2) at the crossing.

* ============================================================================
* Input
* ============================================================================
Vinp    inp     0       DC 0 AC 0

* ============================================================================
* Loop with a loaded probe node
* ============================================================================
G1      0       n1      inp     inn     100u
R1      n1      0       10k
C1      n1      0       0.5p
G2      0       out     n1      0       200u
Ro      out     0       1Meg
Co      out     0       2p
Cin     inn     0       0.2p
Vinj    inn     out     DC 0 AC 1
Iinj    0       inn     DC 0 AC 0

* ============================================================================
* Same loop, probe node lightly loaded
* ============================================================================
G1u     0       n1u     0       innu    100u
R1u     n1u     0       10k
C1u     n1u     0       0.5p
G2u     0       outu    n1u     0       200u
Rou     outu    0       1Meg
Cou     outu    0       2p
Cinu    innu    0       1f
Vinju   innu    outu    DC 0 AC 1
Iinju   0       innu    DC 0 AC 0

.control
set num_threads=1
destroy all

* voltage injection
ac dec 40 1 1g
let tv = -v(out)/v(inn)
let tvu = -v(outu)/v(innu)

* current injection
alter vinj acmag=0
alter iinj acmag=1
alter vinju acmag=0
alter iinju acmag=1
ac dec 40 1 1g
let il = -i(vinj)
let ti = -il/(il + 1)
let ilu = -i(vinju)
let tiu = -ilu/(ilu + 1)

* loop gains
let s = j(2*pi*real(frequency))
let tinj = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tinju = (ac1.tvu*tiu - 1)/(ac1.tvu + tiu + 2)
let ttrue = 200/((1 + s*2.2e-6)*(1 + s*5e-9))
let ttrueu = 200/((1 + s*2.001e-6)*(1 + s*5e-9))
let tvolt = ac1.tv
let tvoltu = ac1.tvu

* first 0 dB crossing of each
let lf = log10(real(frequency))
let n = length(lf)
let ugf = vector(6)*0
let pm = vector(6)*0
let m = 0
while m < 6
  if m = 0
    let lg = tinj
  end
  if m = 1
    let lg = tvolt
  end
  if m = 2
    let lg = ttrue
  end
  if m = 3
    let lg = tinju
  end
  if m = 4
    let lg = tvoltu
  end
  if m = 5
    let lg = ttrueu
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
let true_ugf_mhz = ugf[2]
let true_pm_deg = pm[2]
let light_injection_ugf_mhz = ugf[3]
let light_injection_pm_deg = pm[3]
let light_voltage_ugf_mhz = ugf[4]
let light_voltage_pm_deg = pm[4]
let light_true_ugf_mhz = ugf[5]
let light_true_pm_deg = pm[5]
print injection_ugf_mhz
print injection_pm_deg
print voltage_ugf_mhz
print voltage_pm_deg
print true_ugf_mhz
print true_pm_deg
print light_injection_ugf_mhz
print light_injection_pm_deg
print light_voltage_ugf_mhz
print light_voltage_pm_deg
print light_true_ugf_mhz
print light_true_pm_deg
.endc
.end
