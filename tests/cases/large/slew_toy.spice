* step response of a slew-limited toy buffer
* ----------------------------------------------------------------------------
* slew_toy.spice  Slew-limited toy buffer with closed-form settling
* ----------------------------------------------------------------------------

* ============================================================================
* Closed-form settling
* ============================================================================
* Bgm drives C = Cload + Cin = 2.2 pF with gm (vinp - vinn + vos), clipped
* at +iup and -idn. In unity gain the output follows vinp + vos, and each
* edge of a step V with ramp time Tr (1 ns) settles in three parts:
*   linear start     ts = -tau ln(1 - Vlin / (a tau))    a = V / Tr
*   slewing          te = ts + (V - Vlin - (a ts - Vlin)) / SR
*   linear tail      t  = te + tau ln(Vlin / 1 mV)
* with tau = C / gm = 11 ns, Vlin = I / gm and SR = I / C, where I is iup on
* a rising edge and idn on a falling one. Times run from the start of the
* ramp, so the settling from the input's midpoint is t - Tr / 2.
*
*   I          settling
*   4 uA       571.4631 ns
*   4.6026 uA  500.9989 ns
*   4.6224 uA  498.9987 ns
*   5 uA       463.9201 ns
*   6 uA       392.5949 ns
*   7 uA       341.9121 ns
*
* python3 evaluated the formulas. The output ends at vinp + vos to within
* 0.3 uV, so vos sets the distance from the input that the bench's latch
* test reads. Ro at its default of 50G gives the loop a DC gain of 1e7, so
* that its phase at 1 Hz is that of a working buffer. Its current, at most
* 0.05 nA against a few uA, moves the settling by less than 0.01 ns.
*
* The settled output is A/(1 + A) (vinp + vos) with A = gm ro, so the step
* error of the large bench is -(vhi - vlo)/(1 + A). With ro at 1 M, A is 200
* and the step error -4.97512 mV, and iup and idn must be raised over the
* 2.3 uA that ro then draws at 2.3 V.
*
* In the ac runs of the mc bench the loop gain is gm / (s C), so ugf_mhz is
* 14.4686 MHz, pm_deg is 90 and gain_db is 123.2 dB. Rsupply draws 33 uA.
*
* Brail holds out inside the supply when the loop is turned round, and
* carries no current while out lies between 0 and vdd.
*
* The deck has no analysis of its own. tests/test_large_bench.sh sets the
* case line and appends the control block of the large or mc bench.

* ============================================================================
* Parameters
* ============================================================================
.param vdd=3.3 vcm=1.65 cload=2p gm=200u
.param vlo=1.3 vhi=2.3
.param iup=4u idn=6u vos=5m
.param ro=50G

* ============================================================================
* Supply and input
* ============================================================================
Vdd      vdd     0       DC {vdd} AC 0
Rsupply  vdd     0       100k
Vinp     inp     0       DC {vcm} AC 0 PULSE({vlo} {vhi} 10n 1n 1n 999n 8000n)

* ============================================================================
* Buffer
* ============================================================================
Bgm      0       out     I = max(-idn, min(iup, gm*(v(inp) - v(inn) + vos)))
Brail    out     0       I = 1*(max(v(out) - v(vdd), 0) + min(v(out), 0))
Ro       out     0       {ro}
Cload    out     0       {cload}
Cin      inn     0       0.2p
Vinj     inn     out     DC 0 AC 1
Iinj     0       inn     DC 0 AC 0
.end
