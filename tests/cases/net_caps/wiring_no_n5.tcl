# wiring of wiring.spice without n5
set wiring_commit   abc1234
set wiring(n1)      20.0
set wiring(n2)      15.0
set wiring(out)     5.0
