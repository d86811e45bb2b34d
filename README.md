# Aartil

Aartil is a Tcl library of Magic 8.3 layout generators for the SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and, later, cap_mim_m3_1), together with the blocks drawn from it. The first block is aartil_ota, a single-stage symmetrical OTA that buffers the input and the reference of a SAR ADC. It runs from 3.0 V to 3.6 V between -40 °C and 125 °C and drives 2 pF in unity gain.

## 1 Design

### 1.1 Circuit

aartil_ota is the symmetrical OTA of Section 2.1.3 of the thesis on robust analog CMOS design with Diamond MOSFETs (title in translation). The nmos pair M1, M2 works into the pmos diodes M3, M4, which are mirrored with ratio B into M5 and M6. M5 drives the nmos mirror M7, M8, so the output node between M6 and M8 swings with M2's side of the pair. M9 and M10 mirror the bias current into the tail with a ratio of 8. Every device is a thick-oxide 5 V device. The schematic is cells/aartil_ota/aartil_ota.sch, drawn in xschem with the kit's symbols.

The ports are listed in the table below, in the order of the subcircuit. The direction and use are those of the LEF view.

| Position | Port | Direction | Use | Description |
|---|---|---|---|---|
| 1 | inp | input | signal | non-inverting input, gate of M2, driven from a voltage source of low resistance |
| 2 | inn | input | signal | inverting input, gate of M1, tied to out in unity gain |
| 3 | out | output | signal | output |
| 4 | ibias | input | signal | bias current of 2 µA into the diode M9 |
| 5 | vdd | inout | power | supply, 3.0 V to 3.6 V |
| 6 | vss | inout | ground | ground and substrate |

The table is held in cells/aartil_ota/ports.tcl, which the netlister, the layout and the sign-off configuration read, and tests/test_lef.sh holds the LEF to the table above.

Sizes are held once in cells/aartil_ota/sizes.tcl, which both the schematic (through tcleval attributes) and the layout read. The file is written by the gm/ID sizing of Section 1.2 and copied in by `make adopt-sizes`. A change that the layout needs goes into cells/aartil_ota/overrides.tcl with its reason, and that file holds none at present. The adopted sizes are listed in the table below.

| Devices | W per unit | L | Units | Fingers per unit |
|---|---|---|---|---|
| M1, M2 | 7.5 µm | 1 µm | 12 each | 1 |
| M3, M4 | 8 µm | 2 µm | 3 each | 2 |
| M5, M6 | 8 µm | 2 µm | 4 each (B = 4/3) | 2 |
| M7, M8 | 2 µm | 2 µm | 1 each | 2 |
| M9 | 2 µm | 2 µm | 1 | 2 |
| M10 | 2 µm | 2 µm | 8 | 2 |

### 1.2 Sizing

The sizing applies the gm/ID method of Section 2.1.3 of the Diamond MOSFET thesis, Eq. (1) to (4), to device tables swept from the kit's models. `make lut` runs ngspice on nfet_g5v0d10v5 and pfet_g5v0d10v5 through the combined model library, one single-threaded run per device type and table corner, at every process corner at -40 °C and 125 °C and at tt at 27 °C. Each run sweeps VGS from 0 to 3.3 V in 20 mV steps at eleven lengths from 0.5 µm to 8 µm (2.5 µm among them), finger widths of 1, 2, 4 and 7.5 µm, ten drain voltages from 0.1 V to 3.1 V and, for the nfet, six body voltages from 0 to 2.0 V, which cover the tail at vcm = 2.3 V, and writes build/lut/TYPE_CORNER.csv with ID/W, gm/ID, gmb/ID, VEA = ID/gds, the gate and drain capacitances per µm and the impact-ionization current. Two smaller tables hold the drain junction capacitance against reverse voltage and the kit's corner shift of the threshold against total device width. sizing/lut.tcl reads the tables in blocks of 20,000 lines, keeps their values as doubles and interpolates in log(ID/W) along each sweep and linearly between grid voltages. It refuses lookups under 10 nA/µm, where the pfet's gm/ID is not monotonic, and stops on a missing file, a garbled line or a request outside the table.

The model (sizing/model.tcl) solves the operating point at each corner with both inputs and the output at the input level of the point (vcm), the diodes and the tail voltage by iteration, and builds the loop gain in unity gain from the path through M2, M4 and M6 and the path through M1, M3, M5, M7 and M8. The poles at n1, n2 and n5 take gate, overlap and junction capacitance, with the gate-drain capacitances at their Miller gain at the crossing, and the gate-drain overlaps give right-half-plane zeros. The unity-gain frequency and phase margin are read from that loop gain. The offset sigma refers the threshold mismatch of every matched device to the input, with the kit's coefficients of 8.2 mV·µm (nfet) and 12 mV·µm (pfet). The supply current includes the bias current. The report also gives fT = B (gm/ID)1,2 ID1,2 / (2π CL) and AV0 = (gm/ID)1,2 VEA6 VEA8 / (VEA6 + VEA8) beside Eq. (3) as printed, whose factor B cancels once VEA is taken at each device's own current.

For the layout view the model takes the drawn junctions (0.30 µm of diffusion between gates) and the wiring of sizing/wiring.tcl, which `make wiring` writes from the extracted netlist of the last sign-off run with the metal2 track length of each net in that layout. The wiring of a point is scaled by its own track lengths, which the row plans of cells/aartil_ota/rows.tcl give, the same plans that the layout draws. The extracted netlist holds one instance per finger, so the layout view takes the kit's width-dependent corner shift of one finger.

`make size` searches B as load to mirror units (1/1 to 3/1 in ten ratios), the tail count (4 to 10 units, even), the pair (4 to 16 units of 7.5 µm, L from 1 µm to 3 µm), the load finger width and length (1 µm to 4 µm, 2.5 µm among them), and the sink width and length (1 µm to 4 µm), 276,480 points in all. Pairs of B and tail count whose nominal supply current is over the idd limit are not evaluated. The search runs in four processes, no more of them at once than the free memory holds at 4 GB each, judges each row at the points where it has been worst, and drops a point at the first row under the best smallest margin found so far. A point is a corner and, for the rows that the limits file holds at vcm 1.3, 1.65 and 2.3 V, one of those levels. The points within 3 % of each ratio's best are judged again at every corner and level of the specification, against the offset target of 2.5 mV at tt_3v0_125, and a point that leaves the tables there is dropped. The adopted point is the one of least row area among the drawable points (an even count on M5 and M6) within 0.5 % of the best. build/sizing/report.md gives the point, its margins at each row's worst point, the ten best points, gds and VEA of M6 and M8 at the gain row's lowest level (1.3 V) at every corner of the highest supply (3.6 V), for the adopted sizes and for the committed ones where they differ, and the poles at the worst phase margin.

At 3.6 V and vcm = 1.3 V, M6 has 2.3 V across it, and its output conductance sets the gain there. The kit's pfet_g5v0d10v5 loses its Early voltage above about 1.6 V at L = 2 µm with 2 µm fingers, which the earlier sizes drew: at ff_125 and 0.33 µA/µm the tables give VEA = 3.7 V at 2.3 V, against 26.4 V with 4 µm fingers and 27.8 V at L = 2.5 µm. `make size` at commit 44ba57d, whose committed sizes were the earlier ones, gave M6 79 % to 92 % of the output conductance at the ten 3.6 V corners for those sizes, and the report of the CI run of commit 02efee0 gives 51 % to 77 % for the adopted ones (doc/design_review.rst, Section 6).

The sizes above are a fixed point of the loop of sizing and layout. Their layout (commit c5a6aa0) was extracted, `make wiring` recorded its wiring, and `make size` on that wiring returns the same sizes. The best point overall (sink 4/2.5 µm) lies within the 0.5 % tie of the adopted one and takes more row area. `make caps` fails when n1, n2 or n5 of the last sign-off run is more than 2 fF from sizing/wiring.tcl. The margins that the model predicts for the adopted point are thin (2.1 % on gain at ss_3v6_125 and vcm 1.3 V, 3.1 % on the phase margin at ss_3v6_m40 and 2.3 V), because the supply current limit, the unity-gain frequency at 125 °C, the phase margin at −40 °C and the offset pull the load against each other.

The predictions are compared with simulation in the table below. The schematic column is `make size-check`, which runs the ac bench on the schematic at tt, ss_3v0_m40 and tt_3v6_125 and the mc bench with 40 samples at tt_3v0_125 through `signoff sim`, and compares tt and ss_3v0_m40 at 1.65 V and tt_3v6_125 at 1.3 V. The RC column is the sign-off run of Section 1.4, at the same points and at the point where each row is worst. Both come from the CI run of commit 02efee0, and the layout predictions from `tclsh sizing/size_ota.tcl predict --view layout` on the sizes and wiring of that commit.

| Row | Corner | vcm | Predicted, schematic | Schematic | Predicted, layout | RC netlist |
|---|---|---|---|---|---|---|
| gain | tt | 1.65 V | 48.97 dB | 48.80 dB | 48.97 dB | 48.80 dB |
| gain | tt_3v6_125 | 1.3 V | 46.23 dB | 46.08 dB | 46.23 dB | 46.08 dB |
| gain | ss_3v6_125 | 1.3 V | | | 40.85 dB | 40.33 dB |
| ugf | tt | 1.65 V | 14.68 MHz | 14.79 MHz | 14.27 MHz | 14.27 MHz |
| ugf | tt_3v6_125 | 1.3 V | 11.14 MHz | 11.16 MHz | 10.87 MHz | 10.80 MHz |
| ugf | fs_3v0_125 | 1.3 V | | | 10.55 MHz | 10.50 MHz |
| pm | ss_3v0_m40 | 1.65 V | 67.41 degrees | 66.94 degrees | 63.55 degrees | 62.30 degrees |
| pm | tt_3v6_125 | 1.3 V | 71.80 degrees | 71.26 degrees | 68.11 degrees | 67.00 degrees |
| pm | ss_3v6_m40 | 2.3 V | | | 61.87 degrees | 60.67 degrees |
| idd | ss_3v6_125 | 2.3 V | | | 41.04 µA | 40.98 µA |
| offset sigma | tt_3v0_125 | | 2.44 mV | 2.34 mV (40 samples) | 2.44 mV | 2.87 mV (40 samples) |

On the layout the model reads the phase margin 1.1 to 1.3 degrees high and the gain at the worst point 0.5 dB high. The two 40-sample offset figures differ by 23 % although the model gives one sigma for both, because the extracted netlist holds one instance per finger and so draws other random numbers. One sigma of a 40-sample estimate is 11 % of the figure.

`make size-check` fails when the gain (in V/V) or the unity-gain frequency is more than 20 % off, when the phase margin is off by more than a quarter of the phase that the simulated loop gives up, or when the offset ratio leaves 0.7 to 1.4. A copy of the model with B inverted (tests/faults/sizing_b_inverted.patch) misses the unity-gain frequency by 41 % and must fail. Because `signoff sim` exits with status 1 when a binding row is missed on the schematic, the check accepts that status only when every line that `signoff sim` prints is a run's figures, a row met or missed, or its closing line.

### 1.3 Layout

The layout is generated by cells/aartil_ota/layout.tcl from the rows of the aartil library and written by Magic as build/gds/aartil_ota.gds. Four rows are stacked, each in its own guard ring, from the bottom: the bias row (M10, M9, M10), the input pair, the pmos row in its n-well, and the nmos mirror. The pair is interdigitated as AABBBBAA by fingers (ABBA by finger pairs), twice, and the pmos row is placed symmetrically as M5 M6 M3 M4 M6 M5. Every row has a shorted dummy at each end, and fingers 2k and 2k+1 share a drain.

Each source and drain net of a row has a met2 track above the row, and each gate net a met2 track along its poly strap. The rows are aligned on the right, and all tracks run right into a channel of vertical met3 trunks, one per net, where the ports are labelled. The track and trunk orders keep n1 and n2 apart and put side by side only nets that move in phase, because coupling between the two sides of the mirror cost the most phase margin in the first extraction.

The outline lies 0.3 µm beyond every drawn shape, with its lower left corner at the origin, because Magic's GDS writer grows hvi and the implants up to 0.275 µm past the guard-ring taps. The LEF view (views/aartil_ota.lef) takes its size from that outline, and every layer of the GDS lies inside it. The pins are the met3 trunks of the six ports, and everything else is obstruction.

### 1.4 Figures

The figures below come from `signoff run signoff/ota.toml` in the CI run of commit 02efee0 (`bash .ci/run` on a clean clone with an empty HOME, under `taskset -c 0,1`), with the RC netlist that signoff extracts, at all 21 corners of the specification. The gain, ugf, pm, idd, psrr and noise rows hold at vcm 1.3, 1.65 and 2.3 V, so each of them is judged at 63 points. Each figure is the worst value over its points. The benches drive inp from an ideal voltage source, and the figures hold for that drive. A resistance in series with inp lowers the phase margin, because the gate-source capacitance of M2 then lets the tail move inp. The offset is the sigma of 40 mismatch samples, and the yield the share of those samples that meet gain, ugf, pm, idd and settling.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| gain | at least 40 dB | 40.33 dB | ss_3v6_125, vcm 1.3 V |
| ugf | at least 10 MHz | 10.50 MHz | fs_3v0_125, vcm 1.3 V |
| pm | at least 60 degrees | 60.67 degrees | ss_3v6_m40, vcm 2.3 V |
| idd | at most 50 µA | 40.98 µA | ss_3v6_125, vcm 2.3 V |
| offset | sigma at most 3 mV | 2.87 mV | tt_3v0_125 |
| settling | at most 500 ns | 151.4 ns | fs_3v0_125 |
| yield (stretch) | mean pass at least 0.99 | 0.975 (39 of 40), unmet | tt_3v0_125 |
| swing (stretch) | at least 1.5 V | 1.552 V | fs_3v0_125 |
| psrr (stretch) | at least 60 dB | 41.00 dB, unmet | ss_3v6_125, vcm 1.3 V, from vss |
| noise (stretch) | at most 50 nV/√Hz | 106.5 nV/√Hz, unmet | fs_3v6_125, vcm 1.3 V |
| area (stretch) | at most 3000 µm² | 3044.5 µm², unmet | |

The run ends in SIGNOFF PASS for the ota configuration, so aartil_ota is signed off at that commit. The CI run of commit ac2a119 (same conditions) gave every figure of the table above to the digits printed in report.json and also ended in SIGNOFF PASS for ota. Its rows are drawn through the extended aartil::mos of Section 3, and the OTA's Magic cell written at c67ca77 equals that of 6048b7b line for line but the timestamp. Lock, drc, lvs, pex, lef, rebuilt, spec and faults pass, with all ten faults caught, and goals is not applicable. Every binding row holds at all of its points. The worst points at each level are 40.33, 41.85 and 44.93 dB of gain (ss_3v6_125 at 1.3, 1.65 and 2.3 V), 10.50, 10.95 and 11.33 MHz of unity-gain frequency and 62.40, 61.64 and 60.67 degrees of phase margin (ss_3v6_m40). The margins on gain (0.33 dB), phase margin (0.67 degrees) and offset (0.13 mV) are thin, and doc/design_review.rst, Section 6, gives the trade that sets them. The psrr, noise, yield and area stretch rows are unmet, which gates nothing, and they stand in signoff/pending with their figures. The one sample of 40 that misses at tt_3v0_125 has 9.93 MHz of unity-gain frequency. The area grew from 2884 µm² because the pmos row is drawn with 4 µm fingers.

signoff/pending holds 58 rows. Besides the four stretch rows above it lists the capacitor array, the guard check, a tool row on signoff's lef check, the views still to be generated, the crossings, one fault still to be planted, every check and row of the DAC and the comparator, whose limits are locked in signoff/cdac10.limits.toml and signoff/comp.limits.toml, and the next-release blocks, and the project holds no release while it holds a row. A yield of 40 of 40 would bound the true yield only at 92.8 % (one-sided 95 %), and 200 samples at each corner are in Section 2.3.

The supply rejection is the worse of the two rails, and vss is the worse at every point of the run. The swing is the input range over which the follower's slope is at least 1 − 1/101 and its unity-gain frequency at least 10 MHz (benches/README.md, Section 5.1). Over the 21 corners the low end of the swing lies between 0.86 V (sf_3v0_m40) and 1.18 V (ss_3v6_125), and the high end between 2.64 V (sf_3v0_125) and 3.37 V (fs_3v6_m40).

signoff notes that an operating point of the large bench converged only through ngspice's transient fallback. In the run logs that is the first point of the swing's DC sweep (input at 0 V, where the buffer is off) at fs_3v6_m40, sf_3v6_m40, ss_3v0_m40 and tt_3v6_m40, and no ac or mc run needed it. The swing is read from vcm outwards, and the bench sets it to 0 when the sweep point at vcm lies more than 10 mV from the operating point, which happened at no corner.

The large bench also prints the static error of the 1 V step, step_err_mv, which has no row. It is worst at ss_3v6_125 with −7.18 mV, and lies between −2.76 mV and −7.18 mV over the 21 corners. At ff_3v6_125 the hand check of benches/README.md, Section 9, gives −4.34 mV from the loop gains at the step's levels against −4.10 mV from the bench, a ratio of 1.06.

The wiring capacitance of the inner nets in the same run's extracted netlist, read by `make caps` (build/reports/net_caps.md), is given in the table below, coupling to other signal nets included.

| Net | Wiring capacitance |
|---|---|
| n1 | 56.8 fF |
| n2 | 50.7 fF |
| n5 | 20.5 fF |
| out | 17.0 fF |
| tail | 44.4 fF |

## 2 Use

The project needs the machine's tools on PATH: Magic 8.3, netgen, xschem, ngspice, KLayout and `signoff`, with the sky130A kit under $PDK_ROOT.

    make          # netlists, layout and LEF from source, then signoff run signoff/ota.toml
    make test     # the test command of CI: unit tests, own checks, then the whole sign-off run

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which the run prints. The list holds every row, view, fault and block of the project that is not built or not met yet, the stretch rows that are unmet included, and no release is cut while it holds a row.

Other targets are `make netlist`, `make layout`, `make views`, `make adopt-views` (copies the built LEF into views/, which CI never writes) and `make caps`. The sizing of Section 1.2 has its own targets: `make lut` (device tables), `make size` (build/sizing/sizes.tcl and report.md), `make adopt-sizes` (copies the sizes into cells/aartil_ota, which CI never writes), `make size-check` (predictions against simulation) and `make wiring` (rewrites sizing/wiring.tcl from the last sign-off run). After a change of sizes, the layout, `make signoff` and `make wiring` are run, and then `make size` again until it returns the adopted sizes. Each of the four search parts of `make size` holds up to 4 GB of device tables, and the target runs no more of them at once than the free memory holds.

### 2.1 The symbol in a testbench

A testbench places cells/aartil_ota/aartil_ota.sym as aartil_ota/aartil_ota.sym or as aartil_ota.sym, the name that the benches use because CACE gives it to its own copy of the symbol (Section 2.4). The project's xschemrc sources the kit's xschemrc, puts cells/ and cells/aartil_ota on the library path and sources the sizes, so the testbench netlists with the sizes resolved. From the project's root:

    xschem --rcfile xschemrc tests/cases/symbol_tb/buffer_tb.sch
    xschem -n -s -q -x --rcfile xschemrc -o build/symbol_tb -N buffer_tb.spice tests/cases/symbol_tb/buffer_tb.sch

The first opens the testbench, and the second writes its netlist in batch. xschem in batch needs ~/.xschem. A value that xschem cannot resolve is written as `?` and xschem still exits 0, so scripts/netlist.sh, which runs the same command, refuses such a netlist and names each device. tests/cases/symbol_tb/buffer_tb.sch holds the OTA in unity gain at tt, and its operating point gives v(out) − v(inp) = −1.38 mV in tests/test_symbol.sh in the CI run of commit 8daa7d8 (`bash .ci/run` on a clean clone with an empty HOME, all cores), where the test holds it within 30 mV of inp.

### 2.2 The layout in Magic

After `make layout`, the layout is opened with the kit's Magic setup:

    cd build/layout
    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc aartil_ota.mag

`make finger-check` extracts the layout with `signoff extract` and compares the finger count and finger width of every transistor in the schematic netlist with the fingers of the extracted netlist (scripts/fingers.py). It is needed because lvs compares W and L after parallel fingers are merged, so a finger count or finger width that differs between schematic and layout passes lvs. Finger widths must agree within 0.5 nm. Shorted dummies, whose gate, drain and source are all on one net, are left out. A device with only its drain and source on one net (a MOS capacitor) is kept and compared. `make finger-test` runs the cases of the check, tests/test_fingers.sh.

### 2.3 Monte Carlo with 200 samples

`make mc200` builds the netlists, the layout, the LEF and build/ports.toml as `make signoff` does, without the sizing. It then runs the mc bench through `signoff sim` on the extracted netlist with 200 fixed-seed mismatch samples at both corners of the offset row (tt_3v0_m40 and tt_3v0_125), three runs at a time, and writes build/mc200/summary.md with scripts/mc_summary.py. The target is not part of `make test`. The sample count and the number of cores can be set on the command line:

    make mc200
    make mc200 MC200_SAMPLES=40 MC200_CORES=2

The summary gives, for each corner, the mean and sigma of vos_mv with the two-sided 95 % interval of sigma (chi-square with n − 1 degrees of freedom), the pass count k of n samples with its one-sided 95 % lower bound (Clopper-Pearson), and the worst value of each figure with the sample that gave it and the count of samples past the figure's limit. It names the commit, the command and the start and end of the run. No yield of 99 % is claimed from 40 or 200 samples. With no failed sample the bound is 92.8 % for 40 samples and 98.5 % for 200.

Every sample must print vos_mv, gain_db, ugf_mhz, pm_deg, idd_ua and settle_ns from the deck and pass (0 or 1) from the bench's post script. The summary is not written, and the target fails, when a run is missing or failed, the count of samples differs from the one asked for, or a figure is missing, printed twice or not a number. `signoff sim` also exits with status 1 when a row is missed, which is a result and not a failed run. Its status is therefore recorded in the summary, and a corner counts as run only when sim.log holds the line of figures that `signoff sim` prints for it. The files of a run are listed in the table below.

| File | Holds |
|---|---|
| build/mc200/runs/ | the folder of `signoff sim`, with each sample's deck, run.log and post.log under spec/mc |
| build/mc200/sim.log | the output of `signoff sim`, with its row verdicts |
| build/mc200/run.txt | the run record that make writes: folder, log, commit, start, end, command and exit status |
| build/mc200/summary.md | the summary |

The run of `make mc200 MC200_CORES=5` at commit 39b0492, with the sizes of Section 1.1, took 7.4 minutes on five cores and gave the figures in the table below. Its sigmas equal those that `signoff sim` printed for the same samples (2.26 mV and 2.60 mV), which is the second computation of the summary's figures. The statistics of the summary are held to hand values by tests/test_mc_summary.py.

| Corner | Sigma of vos_mv | 95 % interval | Passed | Lower bound of the yield | Least ugf | Least pm | Longest settling |
|---|---|---|---|---|---|---|---|
| tt_3v0_m40 | 2.260 mV | 2.058 to 2.506 mV | 200 of 200 | 98.5 % | 15.05 MHz | 60.83 degrees | 166.6 ns |
| tt_3v0_125 | 2.601 mV | 2.368 to 2.884 mV | 199 of 200 | 97.7 % | 9.93 MHz | 65.72 degrees | 165.5 ns |

The one failed sample at 125 °C is sample 3, with 9.93 MHz of unity-gain frequency, which is also the sample that misses in the 40-sample sign-off run. The 95 % interval of the offset sigma at 125 °C stays under the 3 mV row, and the 40-sample figure of the sign-off run (2.87 mV) lies near its top. The run of the same target at commit 40d222a, with the sizes before commit a79ebd1, gave 2.027 mV and 2.341 mV and 200 of 200 at both corners.

### 2.4 Characterisation with CACE

The bench schematics are also templates of CACE 2, so CACE runs the same schematics that signoff runs. Every value that signoff supplies is written CACE\{vdd\}, CACE\{vcm\}, CACE\{vlo\}, CACE\{vhi\} or CACE\{cload\} in the schematic, and the bias current is CACE\{ibias\}, a condition that only CACE sweeps. A second code block, named cace, holds the lines that only CACE needs: the combined model library at CACE\{corner\}, the cell's netlist at CACE\{DUT_path\}, the temperature and, in the mc bench, the seed of each sample. Echo lines in the control block write CACE's data file, wrdata lines write the curves of the loop gain and the step to files of their own, and the figures are still printed as `name = number` for signoff.

`make` builds each deck in two steps (scripts/bench_deck.sh). scripts/netlist.sh writes the netlist of the template into build/benches/template, and scripts/cace_deck.py translates it into build/benches/NAME.spice by the map in the table below.

| Placeholder | In the deck that signoff runs |
|---|---|
| vdd, vcm, vlo, vhi, cload | {name}, set by signoff at each corner |
| ibias | {ibias}, with `.param ibias=2u` after the title line |
| filename, simpath, root, templates, random, DUT_name, DUT_path, include_DUT, netlist_source, PDK, PDK_ROOT, jobs, N, corner, temperature, iterations | the line is dropped, with its continuation lines |

A placeholder outside the map, an expression CACE[...], a placeholder that xschem left escaped and an unclosed brace stop the translation with the file and line named, and no deck is left. The decks differ from the plain netlists of the benches only in the comment that names the translator, the .param line, {ibias} in place of 2u and the blank lines of the cace block.

The datasheet is benches/cace/aartil_ota.yaml. CACE looks for the cell's schematic, symbol and xschemrc in cells/aartil_ota, and that xschemrc sources the project's, so CACE's netlist of the cell has the sizes resolved. In each run folder CACE netlists the bench with the kit's xschemrc and a primitive copy of the symbol, and it includes the cell's netlist through CACE\{DUT_path\}. The parameters are listed in the table below.

| Parameter | Bench | Figures and limits | Conditions | Runs |
|---|---|---|---|---|
| ac | ac | idd_ua, gain_db, ugf_mhz and pm_deg at the limits of signoff/ota.limits.toml, psrr_db and vn_nv at theirs without failing (stretch rows), and the least psrr_vdd_db and psrr_vss_db without limits | tt, ss, ff, sf and fs; 3.0, 3.3 and 3.6 V; -40, 27 and 125 °C; vcm 1.3, 1.65 and 2.3 V | 135 |
| large | large | settle_ns at the limit of the settling row, swing_v at that of the swing row without failing (stretch row), and the swing's ends and their unity-gain frequencies, settle_rise_ns, settle_fall_ns and step_err_mv without limits | as ac, at vcm 1.65 V only | 45 |
| offset | mc | sigma of vos_mv (benches/cace/scripts/sigma.py, n − 1 in the denominator), at most 3 mV | tt_mm, 3.0 V, -40 and 125 °C, seeds 1 to 40 | 80 |
| loop_gain | ac | magnitude and phase of the loop gain against frequency, plotted, without limits | default (tt, 3.3 V, 27 °C) | 1 |
| step | large | input and output of the 1 V step against time, plotted, without limits | default | 1 |
| idd_sweep | ac | idd_ua | fs, 3.6 V, -40 °C; bias 1.6, 2.0 and 2.4 µA; load 1, 2, 3 and 4 pF | 12 |
| ugf_sweep | ac | ugf_mhz | sf, 3.0 V, 125 °C; the same bias and load | 12 |
| pm_sweep | ac | pm_deg | ss, 3.0 V, -40 °C; the same bias and load | 12 |

Each sweep is made at the corner where its row is worst. Its limit is shown and does not fail, because the specification holds the rows at 2 µA and 2 pF only. CACE scales a limit by the unit of its figure, while the benches print figures already scaled (idd_ua in µA), so the units stand in the display names and no figure has a unit field. The ac parameter runs at the three input levels at which the ac rows hold (`at` in signoff/ota.limits.toml), and the other parameters at the corner's vcm of 1.65 V. The limits, corners, levels and default conditions repeat those of signoff/ota.limits.toml, and tests/test_cace_datasheet.sh holds them equal.

CACE is installed from PyPI into .venv, outside build/, by `make cace-install`, which .ci/run calls. From the project's root:

    make cace-install   # .venv with cace 2.13
    make cace-smoke     # the ac parameter at tt on the schematic
    make datasheet      # every parameter on the schematic, three simulations at a time

`make cace-smoke` runs scripts/cace_smoke.py, which copies the ac parameter at the default conditions (tt, 3.3 V, 27 °C, vcm 1.65 V) into build/cace/smoke/smoke.yaml, runs CACE headless on it with two jobs, and writes the eight figures of the ac bench to build/cace/smoke/figures.txt. It fails when CACE exits with an error, when the run leaves no simulation summary (CACE exits 0 on a datasheet that it refuses) and when a figure is missing or not a number. It takes about 12 s. `make datasheet` is not run in CI. It writes its runs under build/cace/runs, with the CACE summary in summary.md of each run folder and the plots of the sweeps, the loop gain and the step beside their parameters. CACE runs on the schematic only, and the figures of the extracted layout are those of signoff.

`make datasheet` on the schematic of commit 39b0492, with the sizes of Section 1.1, took 6 min 48 s with three simulations at a time (298 runs), `make cace-install` included, and CACE reported no failure. The psrr and noise figures and the sweeps show their limits without failing. Over the 135 runs of the ac parameter (its conditions at vcm 1.3, 1.65 and 2.3 V) the worst values were 43.06 µA, 40.33 dB, 10.56 MHz, 65.56 degrees, 41.01 dB of supply rejection (from vss) and 106.7 nV/√Hz. The large parameter gave a swing of 1.629 V at least and a settling time of 146.5 ns at most, and the offset sigma of the 40 CACE samples was 1.99 mV at -40 °C and 2.34 mV at 125 °C. The sweeps gave the figures in the table below, at vcm = 1.65 V. The supply current does not depend on the load, and at the corner of the idd sweep it was 34.23 µA, 42.26 µA and 50.22 µA at 1.6 µA, 2.0 µA and 2.4 µA of bias. The run of the same target at commit 73fe209, with the sizes before commit a79ebd1 and the ac parameter at vcm 1.65 V only, gave 42.60 dB of gain at least.

| Bias | Load | ugf at sf_3v0_125 | pm at ss_3v0_m40 |
|---|---|---|---|
| 1.6 µA | 1 pF | 15.49 MHz | 54.56 degrees |
| 2.0 µA | 1 pF | 19.04 MHz | 52.38 degrees |
| 2.4 µA | 1 pF | 22.44 MHz | 50.52 degrees |
| 1.6 µA | 2 pF | 8.83 MHz | 68.58 degrees |
| 2.0 µA | 2 pF | 10.93 MHz | 66.94 degrees |
| 2.4 µA | 2 pF | 12.97 MHz | 65.50 degrees |
| 1.6 µA | 3 pF | 6.14 MHz | 74.85 degrees |
| 2.0 µA | 3 pF | 7.62 MHz | 73.61 degrees |
| 2.4 µA | 3 pF | 9.07 MHz | 72.49 degrees |
| 1.6 µA | 4 pF | 4.70 MHz | 78.35 degrees |
| 2.0 µA | 4 pF | 5.84 MHz | 77.35 degrees |
| 2.4 µA | 4 pF | 6.96 MHz | 76.46 degrees |

## 3 Library

The package aartil is loaded in Magic with `lappend auto_path aartil; package require aartil`. Shapes are planned as Tcl lists in nm, so that plans can be tested in plain tclsh, and are painted with Magic's own layers. No kit generator or kit cell is used. The procedures are listed in the table below.

| Procedure | Does |
|---|---|
| aartil::mos_plan, aartil::mos | a row of thick-oxide fingers with shared drains, gate straps on poly and li, met2 tracks and optional shorted dummies |
| aartil::pair_plan, aartil::pair | a common-centroid pair in 2 or 4 rows, with shorted dummies at every row end, its own ring and a met3 trunk for each net |
| aartil::mirror_plan, aartil::mirror, aartil::mirror_slots | a mirror of unit devices interdigitated in one row, with shorted dummies at both ends and at the centre where the counts need one, in its own ring |
| aartil::ring_plan, aartil::ring | a p+ tap ring or an n+ tap ring in n-well, with li and met1 over the band and a continuity check |
| aartil::trunks, aartil::track_to_trunk, aartil::ring_tie, aartil::join_tracks | met3 trunks and the met2 and via joins to them, and the trunks of the pair and the mirror, whose tracks run on to a common end |
| aartil::label_all, aartil::keep_outline, aartil::fix_outline | port labels with their direction and use, and the outline that the LEF takes as its size |

A row can strap a chosen gate net above it and the other below (-gates), run a net's track below the row or on both sides (-below), and hold inner dummy fingers, which rise through a gap in the top strap's poly to a contacted head of their own, tied to the source risers of their middle regions, while the strap's li runs on over the gap.

The pair is drawn in rows of finger pairs that share a drain. Each row holds k finger pairs of each side in the pattern ABBA repeated (ABBAAB for k = 3), and every second row has the two sides exchanged. Both centroids therefore fall on the centre of the array in x and y, and the rows are mirror images of each other with A and B exchanged. Side A straps its gate above each row and runs its drain up, and side B straps below and runs down, so no gate strap lies under the other side's drain risers. The source runs both ways, and the outer source tracks of neighbouring rows coincide. Every gate and drain track runs on to the far edge of the last trunk, so the two sides have equal track lengths and via counts, and each track crosses every trunk but its own. The unit count must be even, and units times fingers must give each row a whole number of finger pairs per side.

The mirror places whole units, each an even number of fingers sharing their drains, symmetrically about the centre of one row. A device of odd count takes the centre slot, or shares three pair positions a, b and a + b with a second device of odd count, one taking -(a + b), a and b and the other the mirror image, and a shorted dummy unit then fills the centre. For {M3 2 M5 3 M4 2 M6 3}, slots 0 to 10 hold M3 at 0 and 10, M4 at 1 and 9, M5 at 2, 6 and 7, M6 at 3, 4 and 8, and the dummy at 5. The other units are placed in mirrored pairs from the ends inward, device by device in turn. Two devices of a single unit each cannot both sit at the centre, so such counts stop with a message, and {M3 1 M5 2 M4 1 M6 2} must be drawn as {M3 2 M5 4 M4 2 M6 4}. Each drain runs to the side of its own gate's strap, the source runs up to one track, and where the body is the source net the source track is tied to the ring by a via on the band that it crosses.

Every rule value is held once in aartil/rules.tcl with its SKY130 rule name, and every drawing margin that is no rule value has a named entry in the margin block of the same file. A width under 0.42 µm, a length under 0.5 µm, a value off the 5 nm grid, nf under 1 or an unknown device type stops with an error that names the parameter, and so do an odd pair unit count, a row count other than 2 or 4, a unit count under 1 and a device named twice.

### 3.1 Primitive cells

A regression set of primitive cells holds the generators to the kit's rules over a spread of sizes, and it carries the two test cells of signoff/prims.limits.toml. The set is signed off in signoff/prims.toml. Every cell is drawn alone in its own ring by cells/prims/layout.tcl and written as build/gds/NAME.gds, and its schematic is one .subckt of cells/prims/prims.spice, written by cells/prims/schematic.tcl. The table is cells/prims/matrix.tcl. cells/prims/cells.tcl reads it for the layout, the schematics and build/prims/cells.toml, the cell list that the configuration includes. An entry with a missing, surplus or garbled column stops every reader with the entry and the parameter named, and so does a row set that leaves out a finger width, length, finger count or dummy setting of the spread for either device type. The sizes of aartil_pair_t, aartil_mirror_t and aartil_mirror_ota_pmos are names of cells/aartil_ota/sizes.tcl in the table, read together with overrides.tcl, so these cells follow the OTA's devices.

The cells are listed in the table below. In pairs and mirrors the width is given per unit, and a unit is drawn as fingers of equal width.

| Cells | Generator | Sizes | Ports |
|---|---|---|---|
| 8 nfet and 8 pfet rows, aartil_TYPE_wW_lL_nfN, with _dummies where end dummies are drawn | aartil::mos | finger width 0.42, 1, 7.5 and 20 µm, L 0.5, 2 and 8 µm, 1, 2 and 8 fingers, each value at least twice for each type, and half of each type with end dummies | d g s b |
| aartil_pair_n2 | aartil::pair | nfet, 2 units a side of two 1 µm fingers, L 1 µm, 2 rows | ga gb da db s b |
| aartil_pair_p8 | aartil::pair | pfet, 8 units a side of one 1 µm finger, L 0.5 µm, 4 rows | ga gb da db s b |
| aartil_pair_t | aartil::pair | the OTA's M1 and M2 (pair_w, pair_l, pair_units a side, pair_fingers), 2 rows | inn inp n1 n2 tail vss |
| aartil_mirror_1to1, aartil_mirror_1to2, aartil_mirror_1to6 | aartil::mirror | units {A 2 B 2} (nfet, L 1 µm), {A 1 B 2} (pfet, L 1 µm) and {A 1 B 6} (nfet, L 2 µm), two 1 µm fingers a unit | a b vss, a b vdd, a b vss |
| aartil_mirror_ota_pmos | aartil::mirror | the OTA's M3 to M6 at the committed sizes, {M3 3 M5 4 M4 3 M6 4} with a centre dummy | n1 n2 n5 out vdd |
| aartil_mirror_t | aartil::mirror | the 1:2 test mirror, {M3 2 M5 4 M4 2 M6 4} at the OTA's load_w, load_l and load_fingers | n1 n2 n5 out vdd |

A row's source (s) and body (b) are separate ports, and the body is the ring, with the substrate under an nfet row and the n-well under a pfet row. A mirror's source is vss or vdd and is tied to its ring. Rows are labelled on their met2 tracks and on the bottom side of the ring's met1 band, and pairs and mirrors on their met3 trunks and the same side of the band. A mirror's trunks join the gate and drain tracks of each diode inside the cell. aartil_pair_t and aartil_mirror_t are extracted with parasitics = "rc" and the other cells with "c".

The targets of the set are listed in the table below.

| Target | Does |
|---|---|
| make prims-layout | every cell's GDS, in one Magic run |
| make prims-schematic | build/prims/prims.spice |
| make adopt-prims | copies build/prims/prims.spice into cells/prims, which CI never writes, and a [[rebuilt]] entry of signoff/prims.toml holds the two equal |
| make prims-signoff | signoff run signoff/prims.toml, in `make test` after `make signoff` |
| make prims-test | tests/test_prims_matrix.tcl |

`signoff run signoff/prims.toml` in the CI run of commit ac2a119 (`bash .ci/run` on a clean clone with an empty HOME, under `taskset -c 0,1`) ended in SIGNOFF PASS for prims, so the primitive cells and the two test cells are signed off at that commit. Lock, drc, lvs, pex, rebuilt and spec pass on all 24 cells, and lef, goals and faults are not applicable. The three faults of Section 4 were added after that run. In the run of `bash .ci/run` at commit 3d515c8 (clean clone, empty HOME, all eight cores) all three were caught, and prims ended in SIGNOFF PASS again with the same two figures at every corner. The two rows were measured on the RC netlists at the three corners of signoff/prims.limits.toml, as given in the table below.

| Row | Limit | tt | ss_3v0_125 | ff_3v6_m40 |
|---|---|---|---|---|
| pair_vos, aartil_pair_t | at most 100 µV | 0.082 µV | 0.091 µV | 0.078 µV |
| mirror_err, aartil_mirror_t | at most 0.5 % | 0.049 % | 0.042 % | 0.058 % |

The mirror's error is of opposite sign on its two sides, −0.027 % on side a (M5 against M3) and +0.049 % on side b (M6 against M4) at tt, as the run logs give them. The units of the two sides sit at different distances from the row centre (M3 at both ends, M6 nearest the centre), and the drains of side a run up while those of side b run down. Which of these sets the difference was not run down, and both sides stay under an eighth of the limit. The pair's offset is under 1 µV, which signoff's unit check would take for a figure printed without its prefix, so the pair bench lists vos_uv in as_printed. scripts/fingers.py, run on each cell's .subckt against the extracted netlist of a drc, lvs and pex run at commit 88dd4f5, found every finger count and finger width equal, which lvs does not compare. It is not part of `make test`.

## 4 Tests

`make test` runs the tests below before the sign-off run, except make settling-hand and make step-error-hand, which read that run. Each prints one line per case and fails on any failed case. The tcltest files share error_of and listed_miss from tests/lib.tcl.

| Test | Checks |
|---|---|
| tests/test_aartil.tcl | gate area W x L x nf of both types, shared drains, every out-of-rule parameter, ring continuity (closed, a 5 nm gap, a missing side), trunk joins, port labels with a direction or use out of their lists |
| tests/test_prims_matrix.tcl | the primitive cell table reader on a small table (tests/cases/prims/base.tcl): cell names and port orders, the test cells' sizes read from a sizes file and moved with it, finger widths from unit widths, the schematic lines (W as finger width times fingers), each row, pair and mirror entry with a column missing, surplus or garbled or just past its limit (0 fingers, 3 rows, dummies 2, a unit that does not split into its fingers), rows that leave out a value of the spread, and missing or garbled tables and sizes, each of which must stop with the parameter named, and the committed table's test cells against cells/aartil_ota/sizes.tcl |
| tests/test_matched.tcl | the pair's centroids within 1 nm of each other in x and y for both types, 2 to 12 units and 2 and 4 rows, with each finger's device taken once from the generator's list of fingers and once from the drawn shapes (the li strap over its poly contact and the riser of its drain region), so that a finger strapped to the wrong gate fails, equal gate and drain track lengths and via1 and via2 counts of the two sides, no gate strap under the other side's drain risers (a one-row pair with every drain run up must show the crossing), the mirror's device centroids within 1 nm of the group centre for eight unit lists, both ways, the 2:3 example slot by slot, dummies, straps, the source tie, the row options -gates and -below, inner dummies, and every bad input, each of which must stop with its parameter named |
| tests/test_mos_magic.tcl | rows of both types, two pairs and two mirrors drawn in Magic are clean in its full DRC and extract with the requested W, L and finger count per device; a planted poly spacing error is found |
| tests/test_netlist.sh | the netlister on the cell's schematic and on copies with swapped ports, a misspelled size, a dangling label and no file |
| tests/test_symbol.sh | a testbench that places the symbol, netlisted with the command of Section 2.1 and through scripts/netlist.sh, within 30 mV of inp at tt; copies without the sizes file, with one size missing, with an error in the sizes, with a garbled or missing port table, without PDK_ROOT or the kit, each of which must fail with the device or file named |
| tests/test_net_caps.sh | the per-net capacitance reading against a hand-worked netlist, its total just inside and past the extractor's, and garbled or missing input |
| tests/test_loopgain.sh | the loop-gain probe of the ac and mc benches against a toy loop with a closed-form loop gain, a loop with no crossing and a loop of the wrong sign, the mc bench's figures equal to the ac bench's, and the large bench's unity-gain frequency at both ends of its swing equal to the ac bench's |
| tests/test_ac_figures.sh | the ac bench's supply current, rejection from vdd and from vss, psrr_db as the worse rail in both orders, and input noise against a toy with closed-form values, and copies of the bench with a turned sign on either rail, a factor of 2, 6 dB, the wrong frequency, Vdd left on in the vss run, the better rail or one rail alone reported, each of which must miss, and a rail that reads nan, which must leave psrr_db not a number |
| tests/test_lef.sh | views/aartil_ota.lef placed in OpenROAD with the kit's technology LEF, each pin's direction and use against the port table of Section 1.1, copies with out as INPUT, vdd as a signal, no direction, a pin missing or a file cut short, and every GDS layer inside the LEF outline, with an outline 5 nm short on each side |
| tests/test_fingers.sh | the finger check on small netlist pairs, just inside and past its width tolerance in both directions, nf one off either way, unmatched devices, a capacitor-connected device (drain and source on one net, gate on another), which must fail, garbled or missing input, and the built aartil_ota |
| tests/test_layout_sizes.sh | the layout drawn with 4 mirror units and with an override of the tail, and refused with an odd, zero, fractional, negative, garbled or missing mirror count, or with overrides.tcl missing or in error |
| tests/test_mc_summary.py | the Clopper-Pearson bound (40 and 200 of 200, 195 of 200) and the sigma interval against hand values, a hand case of two corners in both sample orders, figures at and just past their limits, one sample short and one over, and missing, garbled, repeated or failed runs and figures, each of which must fail |
| tests/test_mc_bench.sh | the mc bench's offset with a source in series with inp, which must move it by the source (a turned sign, volts and a factor of 2 must miss), and missing, garbled or repeated readings |
| tests/test_large_bench.sh | the swing, settling and step-error measures of the large and mc benches against toy buffers with closed-form waveforms, slopes and unity-gain frequencies: the worse edge rising or falling in both input orders, settling at 499 ns and 501 ns, offsets of 29 mV and 31 mV, a latched buffer, swings just under and over 1.5 V with each end the nearer to vcm in turn, a flat slope just over and under the limit, an end bisected on the unity-gain frequency at each side and at both, a unity-gain frequency under the row at vcm, the step error in both input orders, the swing limits against the gain and ugf rows, the CACE data file in the datasheet's order, an input with fewer than two edges and a missing or one-point sweep, and copies of the measures with one defect each, which must miss |
| tests/test_prims_benches.sh | the pair and mirror benches of signoff/prims.toml on toy cells: offsets just inside and past the pair row in both signs, the servo's direction when cut short, mirror errors just inside and past the row on each side alone and against each other in both orders, copies of the decks with one defect each (benches/README.md, Section 10.3), which must miss, and failed runs and missing or garbled figures, which must fail |
| tests/test_pass.sh | the mc bench's pass script on logs with every figure at its limit, each just past it, a negative supply current, and missing, garbled or repeated figures, an ngspice error line and missing or incomplete limits, which must exit non-zero |
| tests/test_settling_hand.sh | the hand check of the settling on stored sizes and values, just inside and past its band, a factor of 2 in each input, and missing or garbled inputs |
| tests/test_step_error_hand.sh | the hand check of the step error on stored values and logs: the hand figure against a second evaluation and against 40 dB at every level, just inside and past each edge of its band, the bench figure doubled, halved, in volts and with its sign turned, 6 dB more gain at every level, the levels in another order, turned between the ends or beyond the step, a step that falls first, and missing, garbled, repeated or misplaced figures, logs and levels, each of which must fail |
| tests/test_lut.tcl | the table reader on hand tables: interpolation in current, drain and body voltage, isub and its slope, the width shift and the junctions against hand values, 10 nA/µm just refused and just taken, every edge of the table, missing or garbled files, and tables read two lines or one line at a time, where a fault past the first block must name its own line and a point must come out the same |
| tests/test_lut_sim.tcl | the built tables against ngspice at seven devices of both types at tt_27 and ss_m40 (current 2 %, gm/ID and gate capacitance 3 %, VEA 10 %), junction capacitance, impact-ionization current and its slope, and the width shift |
| tests/test_sizing.tcl | the limits reader, the margins just inside and past each bound, the least margin and the tie-break by row area in both orders, the idd screen, the sizes, wiring and search-part readers on missing or garbled files, the track lengths against sizing/wiring.tcl, the model's gain, unity-gain frequency, phase margin, offset and supply current against hand values, points at an input level read and garbled ones refused, rows held at levels expanded to each corner and level with the lower of two levels binding in both orders, levels that cannot be read, and survivors that leave the tables dropped and counted while any other error stops |
| tests/test_cace_deck.sh | the bench translator on a netlist that holds every name of its map: each signoff parameter mapped, the sweep variable at its nominal value in one .param line, the lines with a CACE-only name dropped with their continuation lines, and an unknown name, a name with a default, an expression, an escaped or unclosed placeholder, an empty or missing input, each of which must stop without leaving a deck |
| tests/test_cace_datasheet.sh | the limits of benches/cace/aartil_ota.yaml against every row of signoff/ota.limits.toml (stretch rows without failing), its corners and default conditions against the corners, and the nominal bias current against the translator, the vcm levels of the ac parameter against the `at` of each ac row, the columns that the echo lines of each template write against the parameter's variables, and copies with a limit moved, a level moved, the levels dropped, vcm swept in the large parameter, two columns turned round, a stretch row made binding, a process or the top supply left out, the load or bias moved, or a garbled file, and a missing limits file, each of which must fail |
| tests/test_cace_smoke.sh | the figure reader of the smoke run on a missing, garbled, nan, repeated or short figure and a missing file, runs with an unknown parameter, a datasheet that CACE refuses and a missing template, each of which must fail, and the eight figures of `make cace-smoke` against `signoff sim` of the ac bench at tt and vcm 1.65 V on the schematic within 1 %, which copies scaled by 2 and by 1/2 must miss |
| tests/test_size_check.sh | make size-check on stored figures just inside and past each of its limits in both directions at both input levels, missing or garbled runs, runs and predictions of another level, the level passed to the predictor, the output and exit status of signoff sim, and the model with B inverted, which must fail |
| make size-check | the predictions of the adopted sizes against the schematic runs of Section 1.2 |
| make settling-hand | after the sign-off run, the settling at tt against the closed form of slew plus linear settling (benches/README.md, Section 8) |
| make step-error-hand | after the sign-off run, the step error of the large bench at ff_3v6_125 against the integral of 1/(1 + A) over the loop gains at the step's levels (benches/README.md, Section 9) |

The faults in tests/faults are planted by signoff in a copy of the project, as [[fault]] entries of signoff/ota.toml. They are listed in the table below.

| Fault | Change | Must fail |
|---|---|---|
| output_mirror_open | the drain track of M8 left off the out trunk | lvs |
| pair_length | M1 and M2 drawn one 5 nm step past 1 % long (1.015 µm) | lvs |
| poly_spacing | rows drawn to a poly spacing of 0.15 µm, under the 0.21 µm of poly.2 | drc |
| inputs_swapped_gain | inp and inn labels exchanged on the layout | spec:gain |
| inputs_swapped_settling | the same patch | spec:settling (1000 ns, the whole window, at every corner) |
| tail_half_width | M10 at half its unit count, through overrides.tcl | spec:ugf |
| voltage_probe_only | the ac bench reads the loop gain from the voltage probe alone | tests/test_loopgain.sh |
| idd_sign | the ac bench reads the supply current with its sign turned | tests/test_ac_figures.sh |
| schematic_fingers | M9 at nf = 4 on the schematic only, W kept | make finger-check |
| fingers_tied_drain | the finger check drops every device whose drain and source share a net, whatever its gate | tests/test_fingers.sh (a capacitor-connected device must fail with "no schematic device") |

Three faults of the matched generators are [[fault]] entries of signoff/prims.toml. They are listed in the table below.

| Fault | Change | Must fail |
|---|---|---|
| pair_rows_unswapped | every row of a pair drawn with the first row's pattern | tests/test_matched.tcl (pair-centroid-n12-f1-r2 among others) |
| pair_drains_up | both sides' drains run up, over side A's gate strap | tests/test_matched.tcl (pair-straps-n12-f1-r2 among others) |
| mirror_odd_outside | the odd partners' units at pair position a placed on the wrong sides | tests/test_matched.tcl (mirror-centroid-M3-3-M5-4-M4-3-M6-4 among others) |

tests/faults/sizing_b_inverted.patch is applied by tests/test_size_check.sh to a copy of sizing/, not by signoff. The model then takes B inverted, and make size-check must fail.

One case of tests/test_matched.tcl fails and stays in as a listed miss. It asks for every device of {M3 1 M5 2 M4 1 M6 2} to centre on the group, which no placement of whole units can give, since the single units of M3 and M4 would both have to sit at the centre. aartil::mirror stops on these counts.

Two cases of tests/test_lut.tcl fail and stay in as listed misses, printed apart, that do not fail the run. At a grid body voltage lut::at_vgs blends the two drain sweeps at the fixed gate voltage, which is faster and within 0.2 % of ngspice at vsb = 0, so it is not the exact inverse of lut::at there. The cases at_vgs-vds and at_vgs-inverse-two_segments expect the inverse.

## 5 Documents

The documents beside this README are listed in the table below.

| File | Holds |
|---|---|
| benches/README.md | the ac, large and mc benches, their elements, loop probe, measures and printed figures, the pass script, the checks of the probe and the measures, the hand check of the settling, and the pair and mirror benches of the primitive cells |
| benches/checks/ | run_loopgain.sh and its decks, which compare the loop probe with a loaded open loop on the OTA netlist at tt and ss_3v0_m40 in plain ngspice (run on its own, outside `make test`), and settling_hand.tcl, the hand check of the settling that `make test` runs after the sign-off run |
| benches/cace/ | aartil_ota.yaml, the CACE datasheet of Section 2.4, and the script that takes the sigma of its offset samples |
| doc/design_review.rst | the review findings and later cases, each with its failing case, severity, fix and the test that covers it |
| doc/ci_time.md | the time of each part of CI on two cores and on all cores |
