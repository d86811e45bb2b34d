* ----------------------------------------------------------------------------
* mirror_toy.spice  Toy 1:2 test mirror with planted ratio errors
* ----------------------------------------------------------------------------
* tests/test_prims_benches.sh places this header after the title line of
* benches/prims/mirror.spice and sets planted_a_pct and planted_b_pct.
*
* Each diode conducts a tanh law of its source-gate voltage with a 0.5 V
* scale, centred at 1.2 V on side a and 1.25 V on side b, plus 1 uA/V. Each
* output carries twice its diode's current times 1 + planted/100, and 5 %
* more per volt that its drain lies under its diode, so the bench must read
* the planted errors exactly when each output is held at its own diode's
* voltage.
* At 16/3 uA the diodes sit 0.8869 V (a) and 0.9336 V (b) under vdd, so an
* output held at the other side's diode is 0.233 % off. The two sides of
* that case in tests/test_prims_benches.sh, with 0.49 % planted, read
* 0.724 % and 0.256 % in ngspice 45.

.param vdd = 3.3

.subckt aartil_mirror_t n1 n2 n5 out vdd
B3 vdd n1 I = (10u*(1 + tanh((v(vdd) - v(n1) - 1.2)/0.5)) + 1u*(v(vdd) - v(n1)))
B5 vdd n5 I = 2*(1 + planted_a_pct/100)*(10u*(1 + tanh((v(vdd) - v(n1) - 1.2)/0.5)) + 1u*(v(vdd) - v(n1)))
+ *(1 + 0.05*(v(n1) - v(n5)))
B4 vdd n2 I = (10u*(1 + tanh((v(vdd) - v(n2) - 1.25)/0.5)) + 1u*(v(vdd) - v(n2)))
B6 vdd out I = 2*(1 + planted_b_pct/100)*(10u*(1 + tanh((v(vdd) - v(n2) - 1.25)/0.5)) + 1u*(v(vdd) - v(n2)))
+ *(1 + 0.05*(v(n2) - v(out)))
.ends
