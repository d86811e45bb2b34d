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

The parts that the bench set added or changed were timed in a clean clone of commit a466e98 under `taskset -c 4,5`, two cores of their own while another CI run held cores 0 and 1, each as its own make target in the order below. They are listed in the table below.

| Part | Command | 2 cores |
|---|---|---|
| CACE in .venv from PyPI | make cace-install | 31.9 s |
| netlists, bench translation, layout and LEF | make netlist layout views build/ports.toml | 2.6 s |
| loop-gain probe tests, mc bench included | make loopgain-test | 1.4 s |
| mc bench offset tests | make mc-test | 13.0 s |
| swing and settling measure tests | make large-test | 6.0 s |
| pass script tests | make pass-test | 5.6 s |
| settling hand check tests | make settling-hand-test | 1.3 s |
| mc200 summary tests | make mc-summary-test | 6.3 s |
| bench translator tests | make cace-deck-test | 3.1 s |
| datasheet limits tests | make cace-datasheet-test | 1.6 s |
| CACE smoke run and its tests | make cace-smoke-test | 22.6 s |

The whole of `bash .ci/run` was run in a clean clone of commit 40d222a beside shared/, with an empty HOME and only PATH, PDK_ROOT, PDK and CI set, under `taskset -c 0,1`. It was green in 2319 s (38.6 minutes). Its sign-off run took 1363 s, of which spec took 987 s (21 ac runs, 21 large runs and 80 mc runs on the RC netlist) and faults 346 s. The commits after 40d222a change documents, tests and signoff/pending only.

The large bench with the swing by slope and unity-gain frequency (benches/README.md, Section 5.1) was timed with `signoff sim signoff/ota.toml large -j 2` at the 21 corners on the layout netlist, against the earlier bench on the same layout. It took 190 s (369 s of CPU) against 124 s (238 s), because the nine corners at 3.0 V bisect an end and make 18 AC sweeps each and the others 6. Under `taskset -c 0,1`, `make large-test` took 10.3 s and `make loopgain-test` 1.0 s.

With the ac rows held at vcm 1.3, 1.65 and 2.3 V, the ac bench runs 63 times in the sign-off run instead of 21, and so do the faults tail_half_width (spec:ugf) and inputs_swapped_gain (spec:gain). The whole of `bash .ci/run` was run in a clean clone of commit 3a3b6ce beside shared/, with an empty HOME and only PATH, PDK_ROOT, PDK and CI set, under `taskset -c 0,1`. It was green in 1428 s (23.8 minutes). Its sign-off run took 582 s for spec (63 ac runs, 21 large runs and 80 mc runs on the RC netlist) and 411 s for the ten faults. For its first 13 minutes a second CI run of the same commit held cores 2 to 7, and that run was green in 790 s. The run of 40d222a above took longer with a third of the ac runs, and the two were made on different days, so the difference is not read as a saving.

## 2 Budget

The sign-off run takes most of the time, about 17 minutes on two cores in the run of 3a3b6ce, against the 20 minutes that were set aside for it. The ac bench makes a loop gain, two supply-rejection points and a noise analysis at each of its 63 points (about 4.5 s of CPU each, read from the run folders of the sign-off run of 0c33068 on five cores). The mc bench makes a loop gain and a 2 µs transient for each of its 80 samples (about 13 s of CPU each on the RC netlist), and the large bench a DC sweep, 6 to 18 AC sweeps and the same transient at 21 corners (about 15 s to 20 s each), which adds about a minute on two cores to the run above. ngspice runs in the hsa mode under signoff, where each DC point of the RC netlist costs about 0.1 s of CPU, so the swing sweep takes 20 mV steps, and a latched buffer skips it. Both transients use the KLU solver. The device tables and the sizing search take about 4 minutes each, and the rest of CI about 3 minutes.

The whole run stays under the 60-minute limit on two cores, with about 36 minutes left in the run of 3a3b6ce for the capacitor array and the primitive cells, for which 6 minutes were set aside. make mc200 (400 mc runs) and make datasheet (298 CACE runs on the schematic) are not part of CI.

The re-sizing over the three input levels enlarged the device tables (eleven lengths, six body voltages for the nfet) and the search (276,480 points, each row judged at a corner and a level). The whole of `bash .ci/run` was run in a clean clone of commit 02efee0 beside shared/, with an empty HOME and only PATH, PDK_ROOT, PDK and CI set, under `taskset -c 0,1`. It was green in 1716 s (28.6 minutes). Its sign-off run took 652 s for spec and 458 s for the ten faults. While it ran, `make mc200` (7.4 minutes) and later `make datasheet` (6.8 minutes) held cores 2 to 6, so the parts of the run are not compared with those of 3a3b6ce. The same commit less the pending rows, commit 2ce7ccc, ran `bash .ci/run` on all eight cores in 846 s (14.1 minutes) up to the end of its sign-off run.

The primitive cells of signoff/prims.toml (24 cells, two benches at three corners) were added at commit ac2a119. The whole of `bash .ci/run` was run in a clean clone of that commit beside shared/, with an empty HOME and only PATH, PDK_ROOT, PDK and CI set, under `taskset -c 0,1`. It was green in 1710 s (28.5 minutes), with 631 s for the ota configuration's spec and 446 s for its ten faults. In the same clone afterwards, again under `taskset -c 0,1`, `make prims-signoff` took 13.4 s with its 24 layouts redrawn (21.1 s of user CPU), `make unit` 1.2 s, `make prims-test` 0.3 s, `make magic-test` 1.3 s and `make prims-bench-test` 1.8 s. The primitive cells therefore take well under the 6 minutes set aside for them and the capacitor array. Commit 3d515c8, which adds three faults to the prims configuration, ran `bash .ci/run` on all eight cores in 938 s (15.6 minutes), with 25 s for the prims faults.
