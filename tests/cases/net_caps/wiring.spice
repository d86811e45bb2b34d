* extracted netlist for the wiring comparison, totals from a hand calculation
.subckt wiring n1 n2 n5 out vdd vss
Cw0 n1 vss 18f
Cw1 n1__a1 n5 2f
Cw2 n2__b3 vss 15f
Cw3 n5 vdd 8f
Cw4 out vss 5f
Rw0 n1 n1__a1 10
.ends wiring
