* ac_toy as one feed-forward stage
* ----------------------------------------------------------------------------
* ac_toy_equivalent.spice  Closed loop of ac_toy without feedback
* ----------------------------------------------------------------------------

* The unity-gain loop of ac_toy.spice is the single-pole stage
*   A0 / (1 + A0) / (1 + s Ro (Co + Cin) / (1 + A0))
* drawn here as Gstage into Rstage = Ro / (1 + A0) and Cstage = Co + Cin. The supply enters
* as a current ks gm v(vdd) into out instead of a source in series with the
* input, and vss as the current v(vss) / Ro that Ro carries. The figures are
* read by other means than the ac bench uses.

.temp 27

* ============================================================================
* Supply
* ============================================================================
Vdd      vdd     0       DC 3.3 AC 1
Rsupply  vdd     0       100k    noisy=0
Vss      vss     0       DC 0 AC 0

* ============================================================================
* Stage
* ============================================================================
Vinp     inp     0       DC 0 AC 0
Rsource  inp     source  10k
Gstage   0       out     source  0       1m
Gsupply  0       out     vdd     0       10u
Gvss     0       out     vss     0       1u
Rstage   out     0       999.000999000999 noisy=0
Cstage   out     0       10n

.control
set num_threads=1

* current in the supply resistor
op
let idd_ua = @rsupply[i]*1e6
print idd_ua

* each rail to out at 10 kHz
ac lin 1 10k 10k
alter vdd acmag=0
alter vss acmag=1
ac lin 1 10k 10k
let rails = vector(2)
let rails[0] = mag(ac1.v(out))
let rails[1] = mag(v(out))
let psrr_vdd_db = -20*log10(rails[0])
let psrr_vss_db = -20*log10(rails[1])
let psrr_db = -20*log10(vecmax(rails))
print psrr_vdd_db
print psrr_vss_db
print psrr_db

* noise over rails held still
alter vss acmag=0
noise v(out) vinp lin 1 10k 10k
setplot noise2
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
