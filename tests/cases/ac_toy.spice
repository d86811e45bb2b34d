* supply current, supply rejection and input noise of a toy buffer
* ----------------------------------------------------------------------------
* ac_toy.spice  Toy buffer with closed-form ac bench figures
* ----------------------------------------------------------------------------

* ============================================================================
* Closed-form values
* ============================================================================
* Gm drives Ro, Co and, through Vinj, Cin, so with the loop closed
*   T(s) = gm Ro / (1 + s Ro C)     C = Co + Cin, A0 = gm Ro = 1000
* Esupply adds ks v(vdd) in series with the non-inverting input, so
*   v(out) / v(vdd) = ks T / (1 + T)
* Ro returns to vss, and the loop divides what reaches out through it by
* 1 + T, so
*   v(out) / v(vss) = 1 / ((1 + s Ro C) (1 + T)) = 1 / (1 + A0 + s Ro C)
* Rsource is the only resistor with noise. Its noise and a signal at Vinp
* reach out through the same T / (1 + T), so the noise referred to Vinp is
* that of Rsource alone at every frequency.
*
*   figure       formula                          value
*   idd_ua       3.3 V / Rsupply                  33.000 uA
*   psrr_vdd_db  -20 log10 |ks T / (1 + T)|       41.451 dB at 10 kHz
*   psrr_vss_db  20 log10 |1 + A0 + s Ro C|       61.451 dB at 10 kHz
*   psrr_db      the smaller of the two           41.451 dB
*   vn_nv        sqrt(4 kB (300.15 K) Rsource)    12.8748 nV/rtHz
*
* In the copy with ks at 0.0001 that tests/test_ac_figures.sh writes,
* psrr_vdd_db is 81.451 dB and the vss rail is the worse, so psrr_db is
* 61.451 dB.
*
* At 10 kHz |T / (1 + T)| is 0.8461 (closed-loop pole at 15.93 kHz), so a
* rejection read at 1 kHz (40.026 dB from vdd, 60.026 dB from vss) or at DC
* (40.009 dB from vdd) is told apart. kB is 1.380649e-23 J/K.
*
* python3 evaluated the formulas with complex arithmetic.
* ac_toy_equivalent.spice, the closed loop drawn as one feed-forward stage,
* gave 33.000 uA, 41.451 dB, 61.451 dB and 12.8748 nV/rtHz in ngspice 45.
*
* The deck has no analysis of its own. tests/test_ac_figures.sh appends the
* control block of benches/ac.sch.

.temp 27

* ============================================================================
* Supply
* ============================================================================
Vdd      vdd     0       DC 3.3 AC 0
Rsupply  vdd     0       100k    noisy=0
Vss      vss     0       DC 0 AC 0

* ============================================================================
* Input
* ============================================================================
Vinp     inp     0       DC 0 AC 0
Rsource  inp     source  10k
Esupply  pos     source  vdd     0       0.01

* ============================================================================
* Loop
* ============================================================================
Gm       0       out     pos     inn     1m
Ro       out     vss     1Meg    noisy=0
Co       out     0       9n
Cin      inn     0       1n
Vinj     inn     out     DC 0 AC 1
Iinj     0       inn     DC 0 AC 0
.end
