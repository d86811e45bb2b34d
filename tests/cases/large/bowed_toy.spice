* DC swing of a bowed toy follower
* ----------------------------------------------------------------------------
* bowed_toy.spice  Follower with a closed-form swing
* ----------------------------------------------------------------------------

* ============================================================================
* Closed-form swing
* ============================================================================
* The output is vinp + vos plus a bow that is quadratic in vinp - vcm, with
* its own coefficient on each side of vcm. The coefficients are chosen so
* that the bow reaches 10 mV exactly at vinp = low and vinp = high, so
*   swing = high - low
* The bench steps the sweep by 20 mV and interpolates linearly. On a
* quadratic of curvature a that reads each edge at most a h^2 / 4 over the
* slope 2 a d early, where d is the edge's distance from vcm. For the cases
* below that is 0.045 mV at low and 0.125 mV at high, so the swing reads
* 0.17 mV short. The offset of 20 mV lies outside the band, so a swing read
* without removing it is 0.
*
*   low        high       swing
*   0.5500 V   2.0490 V   1.4990 V
*   0.5500 V   2.0510 V   1.5010 V
*
* The deck has no analysis of its own. tests/test_large_bench.sh sets the
* case line and appends the control block of the large bench.

* ============================================================================
* Parameters
* ============================================================================
.param vdd=3.3 vcm=1.65 cload=2p
.param vlo=1.3 vhi=2.3
.param low=0.55 high=2.049 vos=20m
.param below={10m/(vcm - low)**2} above={10m/(high - vcm)**2}

* Newton takes a sweep point on the first step once it moves less than
* reltol, which leaves the bow short by its curvature times the step
* squared (25 uV). The tolerance is tightened so that the sweep is exact.
.option reltol=1e-9

* ============================================================================
* Supply and input
* ============================================================================
Vdd      vdd     0       DC {vdd}
Vinp     inp     0       DC {vcm} PULSE({vlo} {vhi} 10n 1n 1n 999n 8000n)

* ============================================================================
* Follower
* ============================================================================
Bout     out     0       V = v(inp) + vos + (v(inp) < vcm ? below : above)*(v(inp) - vcm)**2
Cload    out     0       {cload}
.end
