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

The parts that the sizing added or changed were timed again, each as its own make target in a clean clone of commit a039429 under `taskset -c 0,1`, in the order below. They are listed in the table below.

| Part | Command | 2 cores |
|---|---|---|
| device tables, 22 ngspice runs | make lut | 239.6 s |
| table reader and second simulation | make lut-test | 16.3 s |
| sizing unit tests | make sizing-test | 0.2 s |
| acceptance check tests | make size-check-test | 27.8 s |
| predictions against the schematic | make size-check | 15.9 s |
| sizing search and report | make size | 245.6 s |
| sign-off, mc bench and eight faults included | make signoff | 282.2 s |

The whole of `bash .ci/run` was run in a clean clone of commit d02fc53 beside shared/, with an empty HOME and only PATH, PDK_ROOT, PDK and CI set, under `taskset -c 0,1`. It was green in 908 s (15.1 minutes). It was not timed on all cores at that commit.

## 2 Budget

The device tables, the sizing search and the sign-off run take most of the time, about 4 minutes each on two cores. The tables are 22 single-threaded ngspice runs, and the search evaluates 134,400 points in four Tcl processes. The sign-off run makes 21 ac runs on the RC netlist, 80 mc runs (40 samples at two corners) and, for the faults, 42 more ac runs (tail_half_width and inputs_swapped_gain each at 21 corners), with a DRC or LVS run for each of the three layout faults, one run each of tests/test_loopgain.sh and tests/test_ac_figures.sh, and one extraction for schematic_fingers. The large bench, the capacitor array, the primitive cells and the CACE smoke run are not built yet and will add to it. The whole run stays under the 60-minute limit on two cores.
