# wiring of wiring.spice without its commit
set wiring(n1)      20.0
set wiring(n2)      15.0
set wiring(n5)      10.0
set wiring(out)     5.0
