==========================================
aartil_ota design review findings
==========================================

1 Findings of the first review
==============================

The design description of aartil_ota had one review before design work started. Its eleven
findings are held in the table below with the failing case, the severity, the
fix or the reason there is none, what covers the finding in this project, and
whether that cover is built. "Run" means the sign-off run of the first layout,
``signoff run signoff/ota.toml``, whose figures README.md gives.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 25 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - With inp and inn swapped the buffer latches at a rail. The step bench
       read a flat output as settled, and the loop bench could void its run
       when the loop gain has no 0 dB crossing.
     - high
     - The ac bench prints ugf_mhz = 0 and pm_deg = 0 with no crossing, and
       gain_db, ugf_mhz and pm_deg = 0 when the loop feeds back in phase at
       1 Hz. The large and mc benches give an edge the whole window
       (1000 ns) when the output ends more than 30 mV from the input.
     - Faults inputs_swapped_gain (spec:gain) and inputs_swapped_settling
       (spec:settling, 1000 ns at all 21 corners); tests/test_loopgain.sh (no
       crossing, wrong sign); tests/test_large_bench.sh (a latched toy, an
       offset of 29 mV and 31 mV, and a copy without the latch test, which
       reads 474 ns and must miss).
     - built
   * - 2
     - The locked pending list could not hold the rows during the
       schematic-only period.
     - high
     - ROW/schematic rows were added to the locked list. The next-release
       rows keep the list from emptying, on purpose.
     - The lock check of signoff run, which compares the pending list with
       the locked one where ../shared/lock is present (a clean clone for CI
       has none, and there the check is N/A). The /schematic rows of gain,
       ugf, pm, idd, offset and settling were dropped once the layout
       existed.
     - built
   * - 3
     - The offset budget was checked at 27 °C while the row is judged at
       tt_3v0_m40 and tt_3v0_125, and at 125 °C sigma comes to about 2.97 mV.
     - high
     - Size with the per-device coefficients for 2.5 mV at tt_3v0_125.
     - The sizing report against the mc bench, and make mc200.
     - Sizing built (make size sizes for 2.5 mV at tt_3v0_125 and predicts
       2.31 mV there), acceptance check in make test (the prediction within
       0.7 to 1.4 times a 40-sample schematic run). The RC figures are in
       README.md Section 1.4. make mc200 at commit 40d222a gave 2.03 mV at
       tt_3v0_m40 and 2.34 mV at tt_3v0_125 from 200 samples, with 95 %
       intervals up to 2.25 mV and 2.60 mV (README.md Section 2.3).
   * - 4
     - Junctions and wiring on n1 and n2 take the phase margin at ss_3v0_m40
       below 60 degrees, and more bias current does not buy it back.
     - high
     - The layout keeps n1, n2 and n5 short, spaces the met2 tracks 0.5 µm
       apart, keeps n1 and n2 on separate tracks and trunks with a quiet net
       between them, aligns the rows on the trunk side, and reports the
       capacitance. The first extraction gave 58.67 degrees at ss_3v0_m40;
       with these changes the run gives 61.14 degrees.
     - spec:pm on the RC netlist at 21 corners (met by 1.14 degrees in the
       run of the first layout, by 3.01 degrees on the sized layout); make
       caps (n1 29.5 fF, n2 26.8 fF, n5 13.0 fF of wiring on the first
       layout, coupling included).
     - built. The sizing takes the extracted wiring of sizing/wiring.tcl,
       scaled by track length, in place of the 20 fF allowance (case 4 of
       Section 4).
   * - 5
     - The OTA would have been signed off on a C-only netlist.
     - medium
     - parasitics = "rc" on aartil_ota.
     - Every spec row of the run is measured on the RC netlist.
     - built for aartil_ota. The test pair and test mirror are not built yet.
   * - 6
     - The views could not be built in the planned order, and the LEF would
       have been compared with itself.
     - medium
     - The LEF is built into build/views before signoff; views/ holds the
       committed copy, which CI never writes.
     - [[rebuilt]] on views/aartil_ota.lef, and the lef check (both pass in
       the run).
     - LEF built. Symbol, Verilog-A model and datasheet are not built yet.
   * - 7
     - A plain rewrite of CACE placeholders broke the signoff decks.
     - medium
     - A translator with an explicit map.
     - Its unit tests.
     - built (scripts/cace_deck.py, tests/test_cace_deck.sh), with the CACE
       smoke run in make test.
   * - 8
     - The crossings at 1 pF and 4 pF were certain misses.
     - medium
     - The crossings stay inside the specification; the load and bias sweeps
       move to the datasheet.
     - The datasheet's sweep tables.
     - the sweeps are built in the CACE datasheet (make datasheet, README.md
       Section 2.4); the generated datasheet is not (aartil:crossings,
       aartil:views:datasheet).
   * - 9
     - Supply current and unity-gain frequency margins vanished over the
       bias range.
     - medium
     - The tail ratio is sized with the rest (8 at the adopted point) and
       held in sizes.tcl.
     - spec:idd and spec:ugf at 21 corners (README.md Section 1.4); fault
       tail_half_width (spec:ugf).
     - built. The bias sweep is in the CACE datasheet (README.md Section
       2.3).
   * - 10
     - 40 or 200 samples cannot support a 99 % yield claim.
     - medium
     - make mc200 prints the count with its one-sided 95 % bound.
     - Unit tests of the bound and of the sigma interval
       (tests/test_mc_summary.py).
     - built. make mc200 at commit 40d222a passed 200 of 200 samples at
       both corners, a one-sided 95 % lower bound of 98.5 %; no 99 % yield
       is claimed.
   * - 11
     - The CI time budget had no 2-core figure.
     - medium
     - The benches are merged into three decks, and the budget is checked
       under ``taskset -c 0,1``.
     - doc/ci_time.md.
     - built for the parts that exist. With the three benches, the CACE
       smoke run and the nine faults, CI took 38.6 minutes on two cores at
       commit 40d222a; its sign-off run took 23 minutes against the 20
       set aside for it. With the ac rows at three input levels (63 ac runs)
       CI took 23.8 minutes on two cores at commit 3a3b6ce, and its spec and
       faults checks 993 s.

2 Cases of the second review
============================

Two more cases were raised by reading the design description. Each was run or placed as
the table below says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Run
     - State
   * - 1
     - A voltage-only loop probe reads the phase margin high, because the
       probe source feeds the gate capacitance of inn (0.23 pF at tt)
       instead of out.
     - benches/checks/run_loopgain.sh on the schematic: the voltage probe
       read 73.21 and 71.34 degrees at tt and ss_3v0_m40, where double
       injection and a loaded open loop both read 68.86 and 67.02.
     - Fixed. The ac bench uses Middlebrook's double injection with the load
       kept at out. The case stays in signoff/ota.toml as the fault
       voltage_probe_only, which puts the voltage probe back into the bench
       and must be caught by tests/test_loopgain.sh on its toy loop.
   * - 2
     - A Verilog-A model with an internal pole and a stiff output can match
       gain and unity-gain frequency at 2 pF while missing the load response
       at 4 pF, the recovery from a charge kick and the slew rate.
     - Not run: the model and the large bench are not built.
     - Not built yet. The rule is held in the reason of the pending row
       aartil:views:verilog_a: a current-limited transconductor with its own
       output conductance and capacitance, compared with the extracted
       netlist at 1, 2 and 4 pF and in slew on both edges.

3 Cases of the first layout
===========================

The first layout's views were tried in the tools a user of the block has,
and a random draw of 24 mutations was run against CI (a score, not a gate).
Five cases came out of it. Each is held in the table below with its failing
case, the severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A testbench that places cells/aartil_ota/aartil_ota.sym, netlisted
       with the kit's xschemrc, gets every device as ``L=?``. xschem exits
       0, and ngspice stops on ``unknown subckt: x1.xw={?}``.
     - high
     - The project's xschemrc sources the kit's, puts cells/ on the library
       path and sources the sizes. scripts/netlist.sh uses it and fails on
       any unresolved value with the device named.
     - tests/test_symbol.sh: a testbench in tests/cases that places the
       symbol, netlisted with the README's command and run at tt, holds out
       within 30 mV of inp; a copy without the sizes file fails with the
       device named.
   * - 2
     - views/aartil_ota.lef had no DIRECTION or USE, so OpenROAD read all six
       pins as INPUT SIGNAL. The GDS reached past the outline (hvi by up to
       0.275 µm, nsdm by 0.125 µm).
     - medium
     - The port table cells/aartil_ota/ports.tcl gives each port its
       direction and use, which the layout sets on its labels. The outline
       lies 0.3 µm beyond every drawn shape and is the LEF's size.
     - tests/test_lef.sh: the LEF placed with place_inst in OpenROAD with
       the kit's technology LEF, each pin against the README's port table
       (a copy with out as INPUT must fail), and every GDS layer inside the
       outline (an outline 5 nm short on any side must fail).
   * - 3
     - README.md did not give the block's sign-off state and described the
       pair as AABBBBAA by finger pairs.
     - low
     - The README gives the verdict and the pending count of the run under
       its figures, the pattern as AABBBBAA by fingers (ABBA by finger
       pairs), a map of the documents, and how to open the layout.
     - Reading; no test.
   * - 4
     - With ``let idd_ua = i(vdd)*1e6`` in benches/ac.sch idd reads
       -39.5 µA, so the idd row can never fail.
     - high
     - The ac bench's operating-point, supply-rejection and noise figures
       are held to a toy with closed-form values.
     - tests/test_ac_figures.sh; the fault idd_sign in signoff's fault run.
   * - 5
     - With M9's nf doubled on the schematic only (W kept), lvs passes
       because parallel fingers are merged, every signed figure is
       unchanged, and the schematic simulates 12 % low in supply current and
       unity-gain frequency.
     - high
     - A finger check compares each device's finger count and finger width
       between the schematic netlist and the extracted layout.
     - tests/test_fingers.sh and make finger-check; the fault
       schematic_fingers in signoff's fault run.

4 Cases of the sizing
=====================

The gm/ID model of sizing/model.tcl was compared with the ac bench on the
schematic and with the sign-off runs on the RC netlist while the sizing was
built. Each disagreement that came out of it is held in the table below
with its failing case, the severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model gave 48.8 dB of gain at ff_3v6_125 on the first cut, the
       bench 44.5 dB. BSIM4's gds leaves out the impact-ionization current,
       which the thick-oxide pfet passes from drain to body: 50 nA in M6 and
       0.87 µA in M5 (vds 2.9 V) at that corner, and about as much drain
       conductance again as gds.
     - high
     - The sweep writes isub_w, the reader returns it and its slope in vds
       (gisub_w), and the model adds both to each drain.
     - tests/test_lut_sim.tcl (isub_w within 30 %, gisub_w within 20 % and
       the total drain conductance within 10 % of ngspice).
   * - 2
     - The tail current came out 3 % low and the supply current 8 % high at
       some process corners. The kit scales its corner shift of the
       threshold with the width of each instance, so a multi-finger device
       differs from the one-finger table device, and the schematic (one
       instance of the whole width) differs from the extracted netlist (one
       instance per finger): 42.3 µA against 39.3 µA at fs_3v6_m40.
     - medium
     - make lut probes the shift against total width (TYPE_CORNER_width.csv).
       The schematic view applies it at each device's width and the layout
       view at one finger's.
     - tests/test_lut_sim.tcl (width shift within 20 % or 1 mV of ngspice);
       the layout predictions against the RC run in README.md Section 1.2.
   * - 3
     - The model counted each drain's gate-drain overlap twice (cgd beside
       cdd, which holds it), took the Miller gain at the output as gm3/gm1
       where the output moves 2 gm3/gm1 times n2 at the crossing, and left
       out M1's overlap from inn into n1. The errors cancelled to within
       0.7 degrees at ss_3v0_m40 on one design and not on another.
     - medium
     - Overlap counted once at drains, Miller factors taken at the crossing,
       and M1's overlap added at n1 with its right-half-plane zero at
       gm1/(2 cgd1). The model then reads the schematic's phase margin 0.6
       degrees high and the RC netlist's 1.1 to 1.4 degrees high.
     - make size-check (phase margin at ss_3v0_m40 within a quarter of the
       phase the loop gives up); tests/test_sizing.tcl holds the gain, the
       unity-gain frequency and the phase margin with one far and one near
       pole to hand values, with the gate-drain terms left at zero.
   * - 4
     - A fixed wiring per net let the search prefer long rows, whose wiring
       it did not see: the wiring extracted at B = 2 (n1 29.5 fF) was 52.7
       fF at B = 4/3 with 12 pair units.
     - medium
     - The wiring of each net is scaled by its metal2 track length in the
       rows of each point (cells/aartil_ota/rows.tcl, read by the layout and
       the sizing). Scaled from the B = 4/3 layout, n1 was predicted at
       41.0 fF for the B = 1 layout and extracted at 41.3 fF, n2 at 35.3 fF
       (37.9 fF), n5 at 13.7 fF (16.5 fF).
     - make caps fails when n1, n2 or n5 is more than 2 fF from
       sizing/wiring.tcl; tests/test_sizing.tcl holds the track lengths of
       the adopted sizes to those of the wiring file.
   * - 5
     - The search judged each row at a few corners, and a design's worst
       corner moved: the B = 1 point was worst in unity-gain frequency at
       fs_3v0_125 (10.41 MHz) and in gain at ss_3v6_125.
     - medium
     - make lut sweeps every process at both temperatures, and the points
       that the search hands on are judged at every corner of each row.
     - The adopted point's worst corner per row in build/sizing/report.md.


5 Cases of the bench set
========================

A designer's reading of the three benches, with runs on the RC netlist of
commit 3ab414c, raised the cases below, and a random draw of mutations left
one survivor in the finger check. The locked limits file now holds the ac
rows at vcm 1.3, 1.65 and 2.3 V. Each case is held in the table below with
its failing case, the severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain was read at vcm = 1.65 V only, while the step uses 1.3 V and
       2.3 V. At 1.3 V it is 34.66 dB at ff_3v6_125 and under 40 dB at every
       3.6 V corner but ss_3v6_m40, because M6 then has 2.3 V across it.
     - high
     - The ac rows are held at vcm 1.3, 1.65 and 2.3 V in the limits file.
       Until the re-sizing of Section 6 the row stood in signoff/pending
       with its worst figure, and so did the fault inputs_swapped_gain,
       which cannot catch while the row fails without it.
     - spec:gain at 63 points; the fault inputs_swapped_gain.
   * - 2
     - The swing counted levels where the buffer has switched off. The range
       over which out − inp stays within 10 mV of its value at vcm gave
       0.524 V to 3.445 V at ss_3v6_m40 on the schematic, where the buffer
       draws 2.07 µA at 0.6 V and has 28 dB of gain at 3.4 V.
     - medium
     - The range runs from vcm while the follower's slope on the 20 mV sweep,
       taken at each segment's midpoint, stays at or above 1 − 1/101 (the
       gain row's 40 dB). The unity-gain frequency is read at vcm and at both
       ends with the ac bench's loop-gain lines, and an end under the ugf
       row's 10 MHz is moved towards vcm in six bisection steps. The sweep
       converges to a reltol of 1e-6, because single points of the RC
       netlist were 20 µV off at the default and moved an end by 17 mV. On
       the layout the nine 3.0 V corners bisect their low end, and the
       stretch row misses at fs_3v0_125 and ss_3v0_125 (signoff/pending).
     - tests/test_large_bench.sh: a bowed follower with a closed-form slope
       and unity-gain frequency, swings just under and over 1.5 V with each
       end the nearer in turn, an end bisected at each side and at both, a
       ugf under the row at vcm, a missing or one-point sweep, the two limits
       held to the gain and ugf rows, and defect copies (slope limit
       1 − 1/11, slope at the segment's first point, ugf check removed, the
       outer bisection point taken). tests/test_loopgain.sh holds the ugf
       at both ends equal to the ac bench's on the toy loop.
   * - 3
     - The supply rejection was measured from vdd only. On the schematic at
       tt and vcm 1.65 V it is 60.6 dB from vdd and 47.7 dB from vss, and on
       the layout at ff_3v6_125 and vcm 1.3 V 45.8 dB from vdd and 37.9 dB
       from vss.
     - medium
     - A source Vss between the cell's vss pin and ground. The ac bench
       injects on vdd and on vss in turn and prints psrr_vdd_db, psrr_vss_db
       and the worse of the two as psrr_db.
     - tests/test_ac_figures.sh: a toy with closed-form rejection from each
       rail, a variant in which each rail is the worse, and copies with a
       turned sign on either rail, the better rail or one rail alone
       reported and Vdd left on in the vss run, each of which must miss.
   * - 4
     - The step's static error, which the SAR sees as a gain error, was
       printed nowhere. The 1 V step lands 6.78 mV short at ff_3v6_125.
     - medium
     - The large bench prints step_err_mv = (out_hi − out_lo) − (vhi − vlo)
       at every corner, as a figure with no row. A hand check compares it at
       ff_3v6_125 with the integral of 1/(1 + A) over the loop gains at the
       step's levels (benches/README.md, Section 9).
     - tests/test_large_bench.sh: the slew toy with an output resistance
       (A = gm Ro) in both orders of the levels, and copies with a turned
       sign, volts, the input alone and labels by order; make
       step-error-hand and tests/test_step_error_hand.sh.
   * - 5
     - A mutant of scripts/fingers.py that drops every device with drain and
       source on one net, whatever its gate, survived CI: a MOS capacitor
       would vanish from the check. The check itself drops only devices with
       gate, drain and source on one net, but no case held it to that.
     - low
     - The case lay_tied_drain.spice, lay_dummy.spice with a pfet whose drain
       and source are on n1 and whose gate is on vdd, must fail with "no
       schematic device".
     - tests/test_fingers.sh (tied-drain); the fault fingers_tied_drain in
       signoff's fault run.
   * - 6
     - With the ac rows held at three levels, signoff files each of their
       figures as "CORNER vcm=LEVEL" and runs each level in a folder of its
       own. The sizing's limits reader stopped on the nested inline table,
       the settling hand check found no ugf at tt, and make size-check and
       the CACE smoke test looked for run folders named by the corner alone.
     - high
     - The limits reader splits inline tables and arrays only at their own
       commas. The hand checks read a row's figure at the corner's own vcm
       through one reader (benches/checks/values.tcl), and size-check and
       the smoke test read the run of the corner's vcm.
     - tests/test_sizing.tcl (an inline table that holds arrays, an array
       left open), tests/test_settling_hand.sh (the three levels in both
       orders, a ugf without a level), tests/test_size_check.sh (another
       level's run present, or alone), tests/test_cace_smoke.sh.


6 Cases of the re-sizing over the input range
==============================================

With the ac rows held at vcm 1.3, 1.65 and 2.3 V, the gain of the sizes of
commit 3ab414c fell to 34.66 dB at ff_3v6_125 and 1.3 V, and nine of the 63
points missed. The sizing was made to judge every ac row at the three levels,
and the block was re-sized, drawn and extracted until the wiring it was sized
on was its own. Each case that came out of it is held in the table below with
its failing case, the severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 30 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M6 set the gain at 1.3 V and 3.6 V. The kit's pfet_g5v0d10v5 at
       L = 2 µm with 2 µm fingers, as M3 to M6 were drawn, loses its Early
       voltage above about 1.6 V of VSD. At ff_125 and 0.33 µA/µm the device
       tables give VEA = 3.7 V at 2.3 V, where the same device has 26.4 V
       with 4 µm fingers, 27.8 V at L = 2.5 µm and 46.2 V at L = 3 µm. The
       model gave M6 79 % to 92 % of the output conductance at the ten 3.6 V
       corners (make size at commit 44ba57d, committed sizes of 3ab414c).
     - high
     - The sizing judges every ac row at each level of the limits file, the
       tables hold L = 2.5 µm, and the search takes load and sink lengths of
       2.5 µm. It adopted 4 µm load fingers at L = 2 µm (8 µm per unit). M6
       still carries 51 % to 77 % of the output conductance, most at ss,
       where the model gives VEA6 = 9.0 V to 10.2 V.
     - Section 4 of build/sizing/report.md (gds and VEA of M6 and M8 at
       every 3.6 V corner and vcm = 1.3 V); make size-check at tt_3v6_125
       and 1.3 V; spec:gain at 63 points.
   * - 2
     - The nfet tables ended at 1.2 V of body voltage, and at vcm = 2.3 V
       the tail sits at up to 1.31 V (ff_3v6_125), so the model could not
       judge that level at most corners.
     - high
     - Body voltages 0 to 2.0 V in 0.4 V steps.
     - The adopted point is judged at all 63 points in the report.
   * - 3
     - With the larger tables each search process grew to 4.4 GB, and
       three of eight processes on this 23 GB machine were ended by the
       kernel's out-of-memory killer. The reader split a whole table at once, and an
       nfet table of 51 MB took 670 MB.
     - medium
     - The tables are read in blocks of 20,000 lines and kept as doubles
       (357 MB for the same table, 3.5 GB for one search part), and make
       size runs no more search parts at once than MemAvailable holds at 4
       GB each.
     - tests/test_lut.tcl (faults past the first block of two lines name
       their line; one-line blocks give the same point).
   * - 4
     - A point that survived the search could leave the tables at a level
       the search had not judged (the pair at 0.096 V of VDS at fs_3v0_m40
       and 1.3 V), and make size stopped.
     - medium
     - Such a survivor is dropped and counted, as the search drops points
       that leave the tables, and any other error still stops.
     - tests/test_sizing.tcl (survivors-outside-6, survivors-outside-8,
       survivors-other-error).
   * - 5
     - signoff sim exits with status 1 when a binding row misses on the
       schematic, as the gain did at tt_3v6_125 and 1.3 V, and make
       size-check read that status as a failed simulation.
     - medium
     - size-check accepts status 1 only when every printed line is a run's
       figures, a row met or missed, or the closing line, and a binding row
       is among the missed.
     - tests/test_size_check.sh (signoff sim output and exit cases).
   * - 6
     - The re-sized block has thin margins on the RC netlist: 0.33 dB of
       gain at ss_3v6_125 and 1.3 V, 0.67 degrees of phase margin at
       ss_3v6_m40 and 2.3 V, and 0.13 mV of offset sigma at tt_3v0_125.
       One of the 40 samples at tt_3v0_125 has 9.93 MHz of unity-gain
       frequency, so the yield stretch row reads 0.975.
     - medium
     - None yet. The supply current limit fixes the tail and mirror
       currents, the unity-gain frequency at 125 °C then fixes B and the
       pair, and the phase margin at −40 °C, where the pair's gm/ID is 1.7
       times that at 125 °C, and the offset pull the load's width and length
       against each other. The model's best drawable point has a smallest
       margin of 2.1 %. The levers left are the wiring of n1 and n2 (56.8
       fF of 337 fF and 50.7 fF of 298 fF at ss_3v6_m40), B = 3/2 with a dummy unit
       (aartil::mirror), and larger bias devices for the tail's mismatch.
     - The figures of README.md, Section 1.4; aartil:stretch:yield in
       signoff/pending.

The sizing loop took two passes, listed in the table below. Each pass ran
make size, drew and extracted the layout and ran `signoff sim
signoff/ota.toml ac` at all 63 points on the RC netlist.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Pass
     - Sizes and the wiring they were sized on
     - Worst figures on the RC netlist
   * - 1
     - Load 8/2 µm, sink 1 x 2/2.5 µm, B = 4/3, tail 8, pair 12 x 7.5/1 µm,
       on the wiring of layout 48ff0b9 (n1 52.7 fF, n2 46.7 fF).
     - Gain 40.60 dB (ss_3v6_125, 1.3 V), ugf 10.45 MHz (fs_3v0_125, 1.3
       V), phase margin 59.9996 degrees (sf_3v6_m40, 2.3 V), one point
       under the row. The taller pmos row raised n1 to 56.8 fF and n2 to
       50.7 fF.
   * - 2
     - Load 8/2 µm, sink 1 x 2/2 µm, the rest as pass 1, on the wiring of
       layout a79ebd1 (pass 1). make size on the wiring of this layout
       (c5a6aa0) returns the same sizes.
     - Gain 40.33 dB, ugf 10.50 MHz, phase margin 60.67 degrees
       (ss_3v6_m40, 2.3 V), supply current 40.98 µA, every point met. The
       CI run of commit 02efee0 gave the same figures.
