# wiring of wiring.spice with a unit on n2
set wiring_commit   abc1234
set wiring(n1)      20.0
set wiring(n2)      15.0f
set wiring(n5)      10.0
set wiring(out)     5.0
