* DC swing and loop gain of a bowed toy follower
* ----------------------------------------------------------------------------
* bowed_toy.spice  Follower with a closed-form slope and unity-gain frequency
* ----------------------------------------------------------------------------

* ============================================================================
* Closed-form slope
* ============================================================================
* Bgm drives out with gm (target - v(inn)), where the target is vinp + vos
* plus a bow quadratic in vinp - vcm, with its own coefficient on each side:
*   below vcm   target = vinp + vos + below (vinp - vcm)^2
*   above vcm   target = vinp + vos - above (vinp - vcm)^2
* Ro sets a loop gain gm Ro of over 1e9, so out follows the target to
* better than 1 ppb, and its slope
*   d(out)/d(vinp) = 1 - 2 below (vcm - vinp)   or   1 - 2 above (vinp - vcm)
* falls to the bench's limit 1 - 1/101 exactly at vinp = low and vinp = high,
* so the swing is high - low. The secant slope of a quadratic over a sweep
* segment is its derivative at the segment's midpoint, so the bench reads
* both ends exactly, and in ngspice 45 within 5 uV.
*
* tilt adds a constant to the slope. With low and high far outside the
* sweep, it sets a flat slope of 1 + tilt, just over or just under the limit.
*
* ============================================================================
* Closed-form unity-gain frequency
* ============================================================================
* In the ac runs the loop gain is gm / (s C + 1/Ro), with C = Cload + Cin =
* 2.2 pF, so
*   ugf = gm / (2 pi C)
* gm falls linearly from gm0 at vcm to g10 = 2 pi C 10 MHz = 138.23 uS at
* vinp = ulow and vinp = uhigh, so the ugf is 10 MHz there and
*   ugf(v) = ugf0 - (ugf0 - 10 MHz) (v - vcm) / (uhigh - vcm)   above vcm
* and likewise below, where ugf0 = gm0 / (2 pi C) is 14.4686 MHz at 200 uS
* and 9.4046 MHz at 130 uS. The defaults lie 10 V beyond the rails, where the ugf
* stays over 13 MHz across the sweep.
*
* The deck has no analysis of its own. tests/test_large_bench.sh sets the
* case lines and appends the control block of the large bench.

* ============================================================================
* Parameters
* ============================================================================
.param vdd=3.3 vcm=1.65 cload=2p cin=0.2p
.param vlo=1.3 vhi=2.3
.param low=0.55 high=2.049 vos=20m tilt=0
.param gm0=200u ulow=-10 uhigh=13.3
.param below={1/101/(2*(vcm - low))} above={1/101/(2*(high - vcm))}
* .param knows no pi
.param g10={2*3.14159265358979*(cload + cin)*10e6}
.param fall_low={(gm0 - g10)/(vcm - ulow)} fall_high={(gm0 - g10)/(uhigh - vcm)}

* ============================================================================
* Supply and input
* ============================================================================
Vdd      vdd     0       DC {vdd}
Vinp     inp     0       DC {vcm} PULSE({vlo} {vhi} 10n 1n 1n 999n 8000n)

* ============================================================================
* Follower
* ============================================================================
Bgm      0       out     I = (gm0 - (v(inp) < vcm ? fall_low*(vcm - v(inp)) : fall_high*(v(inp) - vcm)))
+                        * (v(inp) + vos + tilt*(v(inp) - vcm)
+                        + (v(inp) < vcm ? below : -above)*(v(inp) - vcm)**2 - v(inn))
Ro       out     0       50T
Cload    out     0       {cload}
Cin      inn     0       {cin}
Vinj     inn     out     DC 0 AC 1
Iinj     0       inn     DC 0 AC 0
.end
