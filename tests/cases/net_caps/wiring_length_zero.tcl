# wiring of wiring.spice with a track length of zero on n5
set wiring_commit   abc1234
set wiring(n1)      20.0
set wiring(n2)      15.0
set wiring(n5)      10.0
set wiring(out)     5.0
set wiring_length(n1)   80.00
set wiring_length(n2)   70.00
set wiring_length(n5)   0.00
set wiring_length(out)  50.00
