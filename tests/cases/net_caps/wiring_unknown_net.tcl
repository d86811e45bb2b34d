# wiring of wiring.spice with an unknown net
set wiring_commit   abc1234
set wiring(n1)      20.0
set wiring(n2)      15.0
set wiring(n6)      10.0
set wiring(out)     5.0
