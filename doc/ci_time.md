# CI time

## 1 Runs

The times below come from two clean clones of commit f62ac7e on this machine (8 cores), each made with an empty HOME. In the first, every process ran under `taskset -c 0,1`, which holds CI to two cores. The second ran on all cores. Each part was run as its own make target in the order of `make test`, and then `bash .ci/run` was run whole from a removed build folder. The parts are listed in the table below.

| Part | Command | 2 cores | 8 cores |
|---|---|---|---|
| installs | apt-get update and install of make, tcl, python3 | 3.3 s | 3.7 s |
| unit tests | make unit | 0.1 s | 0.1 s |
| Magic row tests | make magic-test | 1.4 s | 1.8 s |
| capacitance reading tests | make caps-test | 2.0 s | 2.4 s |
| netlister tests | make netlist-test | 0.4 s | 0.5 s |
| loop-gain probe tests | make loopgain-test | 0.6 s | 0.6 s |
| netlists | make netlist | 0.2 s | 0.3 s |
| layout and LEF | make layout views | 0.8 s | 1.2 s |
| sign-off, five faults included | make signoff | 74.3 s | 69.4 s |
| capacitance report | make caps | 0.3 s | 0.4 s |
| whole CI | bash .ci/run | 93.6 s | 70.9 s |

The sixth fault, voltage_probe_only, came after these runs. With it, `bash .ci/run` on a clean clone of commit 50028ad with an empty HOME took 83 s under `taskset -c 0,1` and 57 s on all cores, both green.

## 2 Budget

The sign-off run takes nearly all of the time. It makes 21 ac runs on the RC netlist and, for the faults, 42 more (tail_half_width and inputs_swapped_gain each at 21 corners), with a DRC or LVS run for each of the three layout faults and one run of tests/test_loopgain.sh for voltage_probe_only. The plan's budget of 42 minutes on two cores holds the large and mc benches, the capacitor array, the primitive cells and the CACE smoke run as well, none of which is built yet. The whole run stays far under the 60-minute limit on two cores.
