* ----------------------------------------------------------------------------
* pair_toy.spice  Toy test pair with a planted offset
* ----------------------------------------------------------------------------
* tests/test_prims_benches.sh places this header after the title line of
* benches/prims/pair.spice and sets planted_uv.
*
* Each side is a tanh transconductor from its drain into the tail, with a
* 39 mV scale (about 0.22 mS at balance). The inp side sees its gate
* planted_uv low, so the drain currents are equal where
* v(inp) - v(inn) = planted_uv, and the bench must read exactly that.
* Both currents grow by 5 % per volt of drain, so drains held at different
* voltages move the balance. With n2 held 0.1 V low it moves by 161.8 uV
* (closed form, and the pair_drains_apart case in ngspice 45).
* The 1 nS terms keep the tail defined when a servo of the wrong sign drives
* the whole tail current into one side.

.param vdd = 3.3

.subckt aartil_pair_t inn inp n1 n2 tail vss
B1 n1 tail I = (8u*(1 + tanh((v(inn) - v(tail) - 0.5)/39m)) + 1n*(v(inn) - v(tail)))
+ *(1 + 0.05*(v(n1) - v(vss)))
B2 n2 tail I = (8u*(1 + tanh((v(inp) - planted_uv*1e-6 - v(tail) - 0.5)/39m))
+ + 1n*(v(inp) - planted_uv*1e-6 - v(tail)))*(1 + 0.05*(v(n2) - v(vss)))
.ends
