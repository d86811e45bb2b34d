# wiring of wiring.spice with the length of an unknown net
set wiring_commit   abc1234
set wiring(n1)      20.0
set wiring(n2)      15.0
set wiring(n5)      10.0
set wiring(out)     5.0
set wiring_length(n1)   80.00
set wiring_length(n2)   70.00
set wiring_length(n6)   60.00
set wiring_length(out)  50.00
