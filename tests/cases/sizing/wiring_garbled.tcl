# wiring with a unit on n2
set wiring_commit   abc1234
set wiring(n1)      50.0
set wiring(n2)      40.0f
set wiring(n5)      20.0
set wiring(out)     10.0
set wiring_length(n1)   80.00
set wiring_length(n2)   70.00
set wiring_length(n5)   60.00
set wiring_length(out)  50.00
