* small extracted netlist with capacitances from a hand calculation
Cw0 n1 vss 10f
Cw1 n1__a1 n2 5e-15
Cw2 n1__a1 n1 3f
Cw3 n2__b vdd 0.002p
Rw0 n1 n1__a1 10
.ends small
