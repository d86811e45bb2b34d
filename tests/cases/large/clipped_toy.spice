* DC swing of a clipped toy follower
* ----------------------------------------------------------------------------
* clipped_toy.spice  Clipped follower with a closed-form swing
* ----------------------------------------------------------------------------

* ============================================================================
* Closed-form swing
* ============================================================================
* The output is vinp + vos, clipped at low and high. With the offset at vcm
* removed, out - inp leaves its 10 mV band at vinp = low - vos - 10 mV and
* at vinp = high - vos + 10 mV, so
*   swing = high - low + 20 mV
* The output is linear in vinp on both sides of each clip, so the bench's
* interpolation between 10 mV steps is exact. The offset of 20 mV lies
* outside the band, so a swing read without removing it is 0.
*
*   low        high       swing
*   0.6033 V   2.0823 V   1.4990 V
*   0.6013 V   2.0823 V   1.5010 V
*
* The deck has no analysis of its own. tests/test_large_bench.sh sets the
* case line and appends the control block of the large bench.

* ============================================================================
* Parameters
* ============================================================================
.param vdd=3.3 vcm=1.65 cload=2p
.param vlo=1.3 vhi=2.3
.param low=0.6033 high=2.0823 vos=20m

* ============================================================================
* Supply and input
* ============================================================================
Vdd      vdd     0       DC {vdd}
Vinp     inp     0       DC {vcm} PULSE({vlo} {vhi} 10n 1n 1n 1999n 8000n)

* ============================================================================
* Follower
* ============================================================================
Bout     out     0       V = max(low, min(high, v(inp) + vos))
Cload    out     0       {cload}
.end
