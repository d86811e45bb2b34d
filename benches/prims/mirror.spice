* systematic ratio error of the test mirror aartil_mirror_t
* ----------------------------------------------------------------------------
* mirror.spice  Ratio error of the 1:2 test mirror on each side
* ----------------------------------------------------------------------------

x1 n1 n2 n5 out vdd aartil_mirror_t

* ============================================================================
* Supply
* ============================================================================
Vdd      vdd     0       {vdd}

* ============================================================================
* References
* ============================================================================
* The OTA runs 8 uA per side through 3 load units, and each test diode has 2.
.param iref = {8u/3*2}
Vm3      n1      ref1    0
Iref1    ref1    0       {iref}
Vm4      n2      ref2    0
Iref2    ref2    0       {iref}

* ============================================================================
* Outputs
* ============================================================================
E5       hold5   0       n1      0       1
Vm5      n5      hold5   0
E6       hold6   0       n2      0       1
Vm6      out     hold6   0

.control
set num_threads=1

* operating point
op

* error of each side
let ratio = 2
let err_a_pct = 100*(i(vm5)/(ratio*i(vm3)) - 1)
let err_b_pct = 100*(i(vm6)/(ratio*i(vm4)) - 1)

* worse side
* Taken as (a + b + |a - b|)/2 of the magnitudes, so a side that reads nan
* leaves err_pct nan, where a comparison would return the other side.
let err_pct = (abs(err_a_pct) + abs(err_b_pct) + abs(abs(err_a_pct) - abs(err_b_pct)))/2
print err_a_pct
print err_b_pct
print err_pct
.endc

.end
