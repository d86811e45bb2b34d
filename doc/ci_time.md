# CI time

## 1 Runs

The times below come from clean clones of commit 09096b4 on this machine (8 cores). Each part was run as its own make target in the order of `make test`, once with every process under `taskset -c 0,1`, which holds CI to two cores, and once on all cores. The parts are listed in the table below.

| Part | Command | 2 cores | 8 cores |
|---|---|---|---|
| installs | apt-get update and install of make, tcl, python3 | 3.2 s | 2.9 s |
| unit tests | make unit | 0.1 s | 0.0 s |
| Magic row tests | make magic-test | 1.1 s | 1.0 s |
| capacitance reading tests | make caps-test | 2.0 s | 2.2 s |
| netlister tests | make netlist-test | 0.5 s | 0.5 s |
| symbol tests | make symbol-test | 11.2 s | 12.1 s |
| loop-gain probe tests | make loopgain-test | 0.5 s | 0.6 s |
| bench figure tests | make acfig-test | 0.9 s | 0.9 s |
| netlists | make netlist | 0.2 s | 0.2 s |
| layout and LEF | make layout views | 1.1 s | 1.1 s |
| LEF tests | make lef-test | 3.2 s | 3.0 s |
| finger check tests | make finger-test | 8.0 s | 9.6 s |
| sign-off, eight faults included | make signoff | 84.5 s | 64.9 s |
| capacitance report | make caps | 0.3 s | 0.3 s |

The whole of `bash .ci/run` was then run in a clean clone of the same commit beside shared/, with an empty HOME and only PATH, PDK_ROOT, PDK and CI set. It was green in 113 s under `taskset -c 0,1` and in 95 s on all cores.

## 2 Budget

The sign-off run takes most of the time. It makes 21 ac runs on the RC netlist and, for the faults, 42 more (tail_half_width and inputs_swapped_gain each at 21 corners), with a DRC or LVS run for each of the three layout faults, one run each of tests/test_loopgain.sh and tests/test_ac_figures.sh, and one extraction for schematic_fingers. The large and mc benches, the capacitor array, the primitive cells and the CACE smoke run are not built yet and will add to it. The whole run stays far under the 60-minute limit on two cores.
