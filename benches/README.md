# Benches of aartil_ota

## 1 ac bench

The ac bench (benches/ac.sch) holds aartil_ota in unity gain with its 2 pF load and measures the operating point, the loop gain, the rejection from both rails and the input noise in one ngspice deck. It is netlisted with the cell as below, and signoff runs the deck with its own models, temperature, seed and corner parameters.

    scripts/netlist.sh cells/aartil_ota/aartil_ota.sch build/netlist/aartil_ota.spice --subckt
    scripts/bench_deck.sh benches/ac.sch build/benches/ac.spice
    signoff sim signoff/ota.toml ac --schematic --corner tt

The schematic is also a CACE template. Its parameters are written CACE\{name\}, and its cace block and echo lines serve CACE alone. scripts/bench_deck.sh netlists it and translates the netlist into the deck (README, Section 2.4), which sets no model, temperature or corner parameter. The elements of the deck are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| Vdd | vdd, ground | {vdd}, AC 1 in the vdd rejection run only |
| Vss | vss, ground | 0 V, AC 1 in the vss rejection run only |
| Vinp | inp, ground | {vcm} |
| Ibias | from vdd into ibias | {ibias}, 2 µA |
| Cload | out, ground | {cload} |
| Vinj | inn (+), out (−) | 0 V, AC 1 in the voltage-injection run only |
| Iinj | from ground into inn | AC 1 in the current-injection run only |

The bias current is drawn from vdd, so the supply current read at Vdd includes it. Vss lies between the cell's vss pin and ground, while Vinp and Cload stay on ground and Ibias on vdd, so each rejection run moves one rail of the cell alone. Every AC source is at 0 in the noise run.

## 2 Loop probe

The loop is broken at inn by Middlebrook's double injection, with Vinj in series between out and inn and Iinj into inn. Two AC runs are made, one for each source, and the load capacitor stays at out in both.

The voltage run gives Tv = −v(out)/v(inn). The current run gives Ti = −i1/i2, where i1 = −i(Vinj) is the current from out into inn through the probe and i2 = i1 + 1 is the current into the gate of M1. The loop gain is

    T = (Tv Ti − 1) / (Tv + Ti + 2)

A voltage probe alone returns Tv. Its source supplies the current into inn, so out no longer carries the input capacitance of inn (0.23 pF at tt), and the phase margin reads about 4 degrees high (Section 4).

The unity-gain frequency is the first frequency where |T| falls through 0 dB, interpolated in dB against log f. The phase of T is taken continuous from 1 Hz, the phase margin is 180 degrees plus that phase, and a margin above 180 degrees is reduced by 360. When |T| has no such crossing, the deck prints 0 for both figures instead of failing a measure, so a latched buffer fails its rows and does not void the run.

## 3 Printed figures

Each figure is printed as `name = number` on its own line, and the echo lines write them to CACE's data file in the same order. The figures are listed in the table below.

| Figure | Unit | Analysis | Definition |
|---|---|---|---|
| idd_ua | µA | operating point | current drawn from Vdd, bias included |
| gain_db | dB | AC, 1 Hz to 1 GHz, 40 points a decade | \|T\| at 10 Hz |
| ugf_mhz | MHz | same | first 0 dB crossing of \|T\| |
| pm_deg | degrees | same | 180 + phase of T at ugf_mhz |
| psrr_vdd_db | dB | AC at 10 kHz, AC 1 on Vdd | −20 log10 \|v(out)/v(vdd)\| |
| psrr_vss_db | dB | AC at 10 kHz, AC 1 on Vss | −20 log10 \|v(out)/v(vss)\| |
| psrr_db | dB | same | the smaller of psrr_vdd_db and psrr_vss_db |
| vn_nv | nV/√Hz | noise at 10 kHz | output noise referred to Vinp |

The smaller rejection is taken as (a + b − \|a − b\|)/2, so a rail that reads nan leaves psrr_db nan. A comparison would return the other rail's figure instead.

## 4 Checks of the probe

tests/test_loopgain.sh runs tests/cases/loopgain_toy.spice, a two-pole loop of ideal transconductors with 0.2 pF at the probe node, whose loop gain is written out in the deck. The injection result must match it within 0.5 degrees of phase margin and 1 % of unity-gain frequency, and the voltage probe must miss it by more than 0.5 degrees. The script also runs the control block of the ac deck, as scripts/bench_deck.sh builds it, on the toy and on a copy whose loop gain never reaches 0 dB, which must print zeros without an ngspice error.

tests/test_ac_figures.sh runs the same control block on tests/cases/ac_toy.spice, a buffer of one ideal transconductor (gm = 1 mS) in unity gain. A 100 kΩ resistor is placed across the 3.3 V supply, a source of ks v(vdd) with ks = 0.01 is placed in series with the non-inverting input, and a 10 kΩ source resistor is the only element with noise. The 1 MΩ output resistance Ro returns to vss, so vss reaches out through Ro and the loop divides it by 1 + T. The closed-loop pole is at 15.9 kHz, so the rejection at 10 kHz differs from that at 1 kHz by 1.4 dB on either rail. The closed-form values and the limits are given in the table below, with C = 10 nF the capacitance at out and inn and A0 = 1000. tests/cases/ac_toy_equivalent.spice draws the same closed loop as one stage without feedback and must give the same values.

| Figure | Closed form | Value | Limit |
|---|---|---|---|
| idd_ua | 3.3 V / 100 kΩ | 33.000 µA | 0.5 % |
| psrr_vdd_db | −20 log10 \|ks T/(1 + T)\| at 10 kHz | 41.451 dB | 0.1 dB |
| psrr_vss_db | 20 log10 \|1 + A0 + jω Ro C\| at 10 kHz | 61.451 dB | 0.1 dB |
| psrr_db | the smaller, from vdd | 41.451 dB | 0.1 dB |
| vn_nv | √(4kTR) of 10 kΩ at 27 °C | 12.8748 nV/√Hz | 0.5 % |

A copy of the toy with ks = 0.0001 makes vss the worse rail, with 81.451 dB from vdd and psrr_db = psrr_vss_db = 61.451 dB, so the choice of the worse rail is checked in both orders.

The script also runs copies of the control block with one defect each, and every copy must run clean and read its figure outside the limit. The defects are listed in the table below with the readings of the script in ngspice 45.

| Defect | Toy | Figure | Reading | Closed form |
|---|---|---|---|---|
| idd_ua with its sign turned | ks = 0.01 | idd_ua | −33.000 µA | 33.000 µA |
| psrr_db with its sign turned | ks = 0.01 | psrr_db | −41.451 dB | 41.451 dB |
| vdd rejection 6 dB low | ks = 0.01 | psrr_db | 35.431 dB | 41.451 dB |
| vn_nv doubled | ks = 0.01 | vn_nv | 25.750 nV/√Hz | 12.8748 nV/√Hz |
| both rejection runs at 1 kHz | ks = 0.01 | psrr_db | 40.026 dB | 41.451 dB |
| noise read at the output | ks = 0.01 | vn_nv | 10.894 nV/√Hz | 12.8748 nV/√Hz |
| vdd rejection with its sign turned | ks = 0.01 | psrr_vdd_db | −41.451 dB | 41.451 dB |
| vss rejection with its sign turned | ks = 0.01 | psrr_vss_db | −61.451 dB | 61.451 dB |
| vss run at 1 kHz | ks = 0.01 | psrr_vss_db | 60.026 dB | 61.451 dB |
| Vdd left at AC 1 in the vss run | ks = 0.01 | psrr_vss_db | 40.623 dB | 61.451 dB |
| better rail reported | ks = 0.01 | psrr_db | 61.451 dB | 41.451 dB |
| better rail reported | ks = 0.0001 | psrr_db | 81.451 dB | 61.451 dB |
| vss rail alone | ks = 0.01 | psrr_db | 61.451 dB | 41.451 dB |
| vdd rail alone | ks = 0.0001 | psrr_db | 81.451 dB | 61.451 dB |

A copy that makes either rail read nan must leave psrr_db not a number, and copies that drop the print of vn_nv or psrr_vss_db must fail the comparison. A figure that is missing or not a number and an ngspice error fail the comparison. A source left at AC 1 in the noise run is not caught, because ngspice 45 read the same vn_nv on the toy with Vss left at AC 1.

benches/checks/run_loopgain.sh compares the probe methods on the OTA netlist at tt and ss_3v0_m40 in plain ngspice. The reference is an open loop with its loading kept. A copy of the OTA has inn driven through 1 F and its DC loop closed through 1 GH, so the operating point is that of the buffer while the AC loop is open. Its output carries the load capacitor and the inn of a biased replica OTA, which is loaded in turn by a second replica. The script prints every figure and fails when the injection differs from the two-replica open loop by more than 0.5 degrees or 1 %. The runs need the hsa compatibility mode of ngspice, so the script writes a .spiceinit into each run folder.

The results for the first-cut sizes are given in the table below.

| Method | UGF at tt (MHz) | PM at tt (deg) | UGF at ss_3v0_m40 (MHz) | PM at ss_3v0_m40 (deg) |
|---|---|---|---|---|
| double injection | 15.34 | 68.86 | 19.40 | 67.02 |
| voltage probe | 16.48 | 73.21 | 20.80 | 71.34 |
| open loop, two replicas | 15.34 | 68.86 | 19.40 | 67.02 |
| open loop, one replica | 15.34 | 68.86 | 19.40 | 67.02 |
| open loop, no replica | 17.00 | 66.31 | 21.53 | 64.21 |

The double injection agrees with the loaded open loop within 0.0001 degrees. The open loop without a replica leaves out the inn load, so it reads the margin low.

## 5 large bench

The large bench (benches/large.sch) holds aartil_ota in unity gain with the 2 pF load, the 2 µA bias from vdd and the loop probe of Section 2 between out and inn. One deck makes a DC sweep of the input and loop-gain runs at points of it for the swing, and a 1 V step for the settling and the step error. signoff runs it at every corner of the specification.

    scripts/bench_deck.sh benches/large.sch build/benches/large.spice
    signoff sim signoff/ota.toml large --corner tt

The bench elements are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| Vdd | vdd, ground | {vdd} |
| Vinp | inp, ground | DC {vcm}, PULSE from {vlo} to {vhi} at 10 ns, 1 ns edges, 999 ns wide, period 8 µs |
| Ibias | from vdd into ibias | 2 µA |
| Cload | out, ground | {cload} |
| Vinj | inn (+), out (−) | 0 V, AC 1 in the voltage-injection runs only |
| Iinj | from ground into inn | AC 1 in the current-injection runs only |

The printed figures are given in the table below. swing_v and settle_ns are judged by the swing and settling rows, and the other figures have no row.

| Figure | Unit | Analysis | Definition |
|---|---|---|---|
| swing_v | V | DC sweep of Vinp from 0 to vdd in 20 mV steps, AC from 1 Hz to 1 GHz at points of it | range of inp around vcm over which the slope of out is at least 1 − 1/101 and the unity-gain frequency at least 10 MHz |
| swing_low_v, swing_high_v | V | same | the two ends of that range |
| swing_ugf_low_mhz, swing_ugf_high_mhz | MHz | same | the unity-gain frequency at each end |
| settle_rise_ns | ns | transient to 2011 ns, step limit 1 ns, reltol 1e-4 | settling of the edge that ends high |
| settle_fall_ns | ns | same | settling of the edge that ends low |
| settle_ns | ns | same | the larger of the two |
| step_err_mv | mV | same | settled output step less the input step |

### 5.1 Swing

A follower with a loop gain A has a slope d(out)/d(inp) of A/(1 + A), so the 40 dB of the gain row sets the slope limit at 1 − 1/101. The swing is the range of inp around vcm over which the slope stays at or above that limit and the unity-gain frequency meets the ugf row, so the buffer meets both rows over it.

The slope of each segment of the sweep, (out[k+1] − out[k])/(inp[k+1] − inp[k]), is assigned to the segment's midpoint, where a quadratic output has exactly that derivative. From the segment nearest vcm the range runs down and up to the first segment whose slope is under the limit, and each end is interpolated linearly between the midpoint of that segment and that of the last one inside. A slope that comes back above the limit beyond an end does not extend the range. A range that reaches the end of the sweep ends at the midpoint of its last segment, 10 mV inside the rail.

The unity-gain frequency is then read at vcm and at both ends, each time from a voltage-injection and a current-injection run with the loop-gain lines of the ac bench (Section 2). An end whose unity-gain frequency is under 10 MHz is moved towards vcm by bisection between vcm and the end. The bisection makes six steps and keeps the last point that met the row, so the end lies inside the 10 MHz crossing by at most 1/64 of its distance from vcm (11 mV for an end 0.7 V from vcm). It assumes a single crossing between vcm and the end. When the unity-gain frequency at vcm is itself under the row, both ends are vcm, both frequencies are that at vcm, and the swing is 0.

The slope limit, the ugf limit and the number of steps stand in the control block as slope_min, ugf_min and bisections. tests/test_large_bench.sh holds slope_min to 1 − 1/(1 + 10^(gain/20)) with the gain row's minimum, and ugf_min to the ugf row's minimum.

A run makes six AC sweeps in the normal case, two each at vcm and at the two ends, and at most 30, when both ends are bisected. One AC sweep of the RC netlist costs about 0.55 s of CPU in the hsa mode. The CPU time of one run is compared with that of the earlier bench, which read the swing from a 10 mV band on out − inp, in the table below. Each deck and netlist that `signoff sim` wrote was run again in ngspice under /usr/bin/time, with signoff's .spiceinit (hsa mode), two processes at a time.

| Corner | AC sweeps | CPU, earlier bench | CPU, this bench |
|---|---|---|---|
| tt | 6 | 11.0 s | 15.2 s |
| ss_3v6_m40 | 6 | 14.7 s | 18.2 s |
| ss_3v0_125 | 18 | 10.6 s | 19.8 s |

At all 21 corners `signoff sim signoff/ota.toml large -j 2` took 3 min 10 s (6 min 9 s of CPU) against 2 min 4 s (3 min 58 s) with the earlier bench, and made 234 AC sweeps. The nine corners at 3.0 V bisect their low end, where the unity-gain frequency falls under 10 MHz, and the other twelve end on the slope at both ends.

The sweep takes 20 mV steps because each DC point costs about 0.1 s of CPU on the RC netlist in the hsa mode that signoff runs ngspice in (331 points at 10 mV took 39 s at tt, against 2 s without hsa). It converges to a reltol of 1e-6, because a slope is the difference of two neighbouring points. At the default reltol single points of the RC netlist were up to 20 µV off, which moved the high end at tt by 17 mV between two extractions of the same layout and cut the range at tt_3v0_125 to 1.20 V at one stray segment. The tighter tolerance cost no measurable CPU time (14.65 s and 14.76 s at tt).

When the output at vcm is more than 30 mV from the input, the latch test of Section 5.2, the buffer does not follow and the swing is 0 without a sweep, which also spares the slow sweep of a latched buffer. When the sweep point at vcm is itself more than 10 mV from the operating point, as when the sweep lands on another solution than the operating point did, or when the slope at vcm is under the limit, the swing is 0 without an AC run. Every swing figure prints 0 in these three cases. A sweep with fewer than three points stops the deck with an error and exit status 1 before any swing figure is printed, and a deck without the sweep leaves errors in its log, which void the run (Section 5.2).

Every ngspice analysis makes a plot of its own. The swing keeps its values in the const plot, which every plot can read, and each reading of the unity-gain frequency clears the other plots first, so that its two runs are ac1 and ac2 as in the ac bench. `alter vinp dc` moves the operating point of the AC runs but not that of the step, because the transient starts from the pulse's value at time 0 (a test deck whose input was altered to 0.5 V still started its transient at vlo in ngspice 45). The settling cases of Section 7 run after the AC runs and meet their closed forms.

The figures of `signoff sim signoff/ota.toml large --corner tt -j 2` and of the same command at ss_3v6_m40, after `make netlist layout views build/ports.toml`, are given in the table below with the swing of the earlier bench on the same layout.

| Corner | swing_v | swing_low_v | swing_high_v | swing_ugf_low_mhz | swing_ugf_high_mhz | step_err_mv | swing_v, earlier bench |
|---|---|---|---|---|---|---|---|
| tt | 1.8754 V | 1.0870 V | 2.9624 V | 12.844 MHz | 14.600 MHz | −3.347 mV | 2.4570 V |
| ss_3v6_m40 | 2.1297 V | 1.1818 V | 3.3115 V | 16.235 MHz | 18.417 MHz | −3.344 mV | 2.8902 V |

Over the 21 corners the swing was least at fs_3v0_125 (1.467 V) and ss_3v0_125 (1.477 V), both under the 1.5 V of the stretch row, where the earlier bench read no less than 2.128 V (ff_3v0_125).

### 5.2 Settling

The deck selects the KLU solver. On the RC netlist at tt, run in plain ngspice without the hsa mode, it cut the 4 µs transient from 36 s to 13 s and changed no sample of the output by more than 10 nV. The ac bench keeps the default solver, because its noise analysis stops without a message under KLU.

Each edge starts where the input crosses the midpoint of its two levels, interpolated between samples, so the rising edge of the bench starts at 10.5 ns and the falling edge at 1010.5 ns. The first level ends at the last sample at least 2 ns before the second edge, clear of its ramp, and the second level ends with the run. The settled value of an edge is the output at the end of its level. Its settling time runs from the edge to the last time within the level that the output is more than 1 mV from that value, interpolated between samples. The edge is called rising when the input ends its level above the midpoint, so the labels hold for either order of vlo and vhi.

When the output ends a level more than 30 mV from the input, the edge is given the whole window between the two edges (1000 ns). A latched buffer therefore reads 1000 ns even though its output is flat, and a buffer that slews out of range does the same. Each level lasts 1000 ns, twice the 500 ns limit. Levels of 2000 ns were tried first; they doubled the transient that every mc sample makes, while the output settles within about 150 ns at every corner of the RC netlist.

An input with fewer than two edges stops the deck with an error and exit status 1 before any settling figure is printed. An error in the control block (an index out of range, for one) is printed in the log, but ngspice still exits 0 and prints the figures it holds, which can be 0. signoff voids a run with an error in its log, and the tests treat any error as a failed run. benches/pass.py refuses a log with an error line as well.

### 5.3 Step error

step_err_mv is the settled output step less the input step, (out_high − out_low) − (in_high − in_low), in mV. It takes the output and the input at the last sample of each level, where Section 5.2 takes the settled values, and it calls the levels high and low by the input, as the settling labels its edges, so it holds for either order of vlo and vhi. For a loop gain A it is −(vhi − vlo)/(1 + A), which is −9.90 mV at the 40 dB of the gain row. The figure has no row and is printed at every corner, also for a latched buffer, whose flat output gives the whole input step (−1000 mV). The −3.347 mV at tt in the table of Section 5.1 is a gain of 49.5 dB over the step, against the 49.58 dB of gain_db at vcm (README, Section 1.2).

## 6 mc bench

The mc bench (benches/mc.sch) holds the ac bench's circuit with its probe at inn and the large bench's step on the input, in one deck that signoff runs once for each mismatch sample with that sample's seed. It prints the offset at vcm, the supply current, the loop-gain figures of Section 2 and the settling figures of Section 5.2. The deck's post script, benches/pass.py, then prints the per-sample pass from the same run log.

    scripts/bench_deck.sh benches/mc.sch build/benches/mc.spice
    signoff sim signoff/ota.toml mc --schematic --corner tt_3v0_125 --samples 40

The bench elements are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| Vdd | vdd, ground | {vdd}, AC 0 |
| Vinp | inp, ground | DC {vcm}, AC 0, the pulse of the large bench |
| Ibias | from vdd into ibias | {ibias}, 2 µA |
| Cload | out, ground | {cload} |
| Vinj | inn (+), out (−) | 0 V, AC 1 in the voltage-injection run only |
| Iinj | from ground into inn | AC 1 in the current-injection run only |

The printed figures are given in the table below. The loop-gain and settling figures are computed by the same lines as in the ac and large benches.

| Figure | Unit | Analysis | Definition |
|---|---|---|---|
| vos_mv | mV | operating point | v(out) − v(inp) |
| idd_ua | µA | operating point | current drawn from Vdd, bias included |
| gain_db, ugf_mhz, pm_deg | dB, MHz, degrees | AC, 1 Hz to 1 GHz | as in the ac bench (Section 3) |
| settle_rise_ns, settle_fall_ns, settle_ns | ns | transient | as in the large bench (Section 5.2) |
| pass | 0 or 1 | post script | 1 when gain_db, ugf_mhz, pm_deg, idd_ua and settle_ns all meet their rows |

benches/pass.py reads the rows gain, ugf, pm, idd and settling from signoff/ota.limits.toml and takes each figure's name from the row's figure key, so every limit is written once. A figure meets its row at the limit itself. A figure that meets a lone maximum only by being negative (a supply current with its sign turned) fails, as it does in signoff. A missing figure, a value that is not a number, a figure printed twice, an error line in the log, an unreadable limits file or a missing row stops the script with status 1 and no pass line. The offset row is a population figure and is not part of the pass.

tests/test_mc_bench.sh checks the sign and the unit of vos_mv. It builds the bench's deck with scripts/bench_deck.sh, places a source Vseries between inp and the inp pin of x1, and runs the bench's control block up to the offset at tt without mismatch in plain ngspice, with the source at +5 mV, 0 and −5 mV. The pin then sits 5 mV above inp, so vos_mv must rise by 5 mV less 1/(1 + A) of it. The shift must lie within 0.1 mV of the source in both directions, which holds for any loop gain above 40 dB. On the first-cut sizes vos_mv read −2.244 mV and moved by +4.985 mV and −4.983 mV. Copies of the control block with the sign turned and with the offset in volts must run clean and miss.


## 7 Checks of the large-signal measures

tests/test_large_bench.sh runs the control blocks of build/benches/large.spice and build/benches/mc.spice on toy buffers in tests/cases/large, whose waveforms are known in closed form. Each toy carries the bench's input pulse, and the script fails when the pulse of either bench differs from it.

slew_toy.spice is a transconductor of 200 µS, clipped at +iup and −idn, into 2.2 pF (the 2 pF load and 0.2 pF at inn) with an input offset vos. An edge of step V (1 V) and ramp time Tr (1 ns) settles in a linear start, a slew at SR = I/C and a linear tail with τ = C/gm = 11 ns, where I is iup on a rising edge and idn on a falling one. From the start of the ramp,

    ts = −τ ln(1 − Vlin / (a τ))                  a = V / Tr, Vlin = I / gm
    te = ts + (V − Vlin − (a ts − Vlin)) / SR
    t  = te + τ ln(Vlin / 1 mV)

and the settling is t − Tr/2. The same toy with inp and inn swapped latches at a rail. With ro at 1 MΩ in place of 50 GΩ, and iup and idn at 20 µA so that the current into ro does not clip, the loop gain is gm ro = 200 and the step error −(vhi − vlo)/201 = −4.97512 mV.

bowed_toy.spice is a transconductor loop whose target is the input plus an offset vos and a bow quadratic in vinp − vcm, with one coefficient below vcm and one above. Its slope falls linearly away from vcm and reaches 1 − 1/101 at the voltages low and high, so its swing is high − low. The secant slope of each segment of the sweep is the derivative at the midpoint, so the bench reads the ends exactly, and in ngspice 45 within 5 µV. A tilt adds a constant to the slope, which gives a flat slope just over or just under the limit. Its gm falls linearly from gm0 at vcm to 138.23 µS at the voltages ulow and uhigh, so its unity-gain frequency gm/(2π × 2.2 pF) is 14.4686 MHz at vcm (gm0 = 200 µS) and 10 MHz at ulow and uhigh. The loop gain gm Ro is over 1e9.

The cases are listed in the table below. Each settling case runs on both benches.

| Case | Toy | settle_rise_ns | settle_fall_ns | Checks |
|---|---|---|---|---|
| rise_worse | iup 4 µA, idn 6 µA | 571.4631 | 392.5949 | the worse edge rising, rising first |
| rise_worse_falling_first | same, vlo and vhi turned round | 571.4631 | 392.5949 | the worse edge rising, falling first |
| fall_worse | iup 7 µA, idn 5 µA | 341.9121 | 463.9201 | the worse edge falling, rising first |
| fall_worse_falling_first | same, vlo and vhi turned round | 341.9121 | 463.9201 | the worse edge falling, falling first |
| limit_499 | iup 4.6224 µA | 498.9987 | 392.5949 | meets the 500 ns row, and pass = 1 from pass.py |
| limit_501 | iup 4.6026 µA | 500.9989 | 392.5949 | misses the row, and pass = 0 |
| offset_29mv | vos 29 mV | 392.5949 | 392.5949 | settles normally inside the 30 mV latch test |
| offset_31mv | vos 31 mV | 1000 | 1000 | the whole window just past the latch test |
| latched | inp and inn swapped | 1000 | 1000 | the whole window on a flat output, misses the row, pass = 0 |
| one_edge, no_edge | pulse 8 µs wide, or no pulse | | | the run fails with no settling figure |

The settling figures must lie within 0.1 ns of the closed form, and the toys meet it within 0.04 ns in ngspice 45. The step-error cases run the large bench on the slew toy with ro at 1 MΩ, rising first (step_rising_first) and falling first (step_falling_first), and must read −4.97512 mV within 0.001 mV. The latched case must read −1000 mV.

The swing cases are given in the table below. An end that is not bisected must lie within 0.1 mV of its closed form. A bisected end must lie inside the 10 MHz crossing by no more than the bisection's resolution, the distance of its slope end from vcm over 2^6 (17.2 mV for the 1.1 V of these cases). swing_v must equal swing_high_v − swing_low_v, and swing_ugf_low_mhz and swing_ugf_high_mhz must equal the toy's unity-gain frequency at the ends read within 0.01 %, or 0 on an empty range.

| Case | Toy | swing_low_v | swing_high_v | swing_v | Row of 1.5 V |
|---|---|---|---|---|---|
| high_nearer_under | low 0.550 V, high 2.049 V | 0.5500 V | 2.0490 V | 1.4990 V | missed |
| high_nearer_over | low 0.550 V, high 2.051 V | 0.5500 V | 2.0510 V | 1.5010 V | met |
| low_nearer_under | low 1.251 V, high 2.750 V | 1.2510 V | 2.7500 V | 1.4990 V | missed |
| low_nearer_over | low 1.249 V, high 2.750 V | 1.2490 V | 2.7500 V | 1.5010 V | met |
| slope_inside | flat slope of 0.9902 | 0.0100 V | 3.2900 V | 3.2800 V | met |
| slope_outside | flat slope of 0.9900 | 0 | 0 | 0 | missed |
| swing_vos_29 | as high_nearer_over, vos 29 mV | 0.5500 V | 2.0510 V | 1.5010 V | met |
| swing_vos_31 | as high_nearer_over, vos 31 mV | 0 | 0 | 0 | missed |
| ugf_low_under | low 0.550 V, high 2.750 V, ulow 1.0 V | 1.01406 V, bisected | 2.7500 V | 1.73594 V | met |
| ugf_high_under | the same, uhigh 2.3 V | 0.5500 V | 2.28594 V, bisected | 1.73594 V | met |
| ugf_both_under | the same, ulow 1.0 V and uhigh 2.3 V | 1.01406 V, bisected | 2.28594 V, bisected | 1.27188 V | missed |
| ugf_vcm_under | the same, gm0 130 µS (9.4046 MHz) | 1.6500 V | 1.6500 V | 0 | missed |

The slope limit and the ugf limit of the control block must equal 1 − 1/(1 + 10^(gain/20)) and the ugf minimum of signoff/ota.limits.toml, and copies of the block with 1 − 1/100 and with 9.9 MHz must fail the comparison. A block without its DC sweep and a toy with a supply of 0 V, whose sweep holds one point, must fail the run. The first leaves ngspice errors in the log (ngspice still exits 0 and prints zeros), and the second stops with the bench's message and exit status 1 before any swing figure. The echo lines of the template, with CACE's placeholders filled in, must write the data file in the order of the variables of the datasheet's large parameter, each column equal to its printed figure, and a copy with swing_low_v and swing_high_v turned round must miss.

Copies of the control blocks with one defect each must run clean and read their figure outside tolerance. The defects are listed in the table below with the reading of the large bench. The mc bench reads the same for the settling defects, and the swing and step-error defects are planted in the large bench alone.

| Defect | Case | Reading | Closed form |
|---|---|---|---|
| band of 2 mV | rise_worse | 563.83 ns | 571.46 ns |
| latch test removed | latched | 473.97 ns | 1000 ns |
| latch test at 50 mV | offset_31mv | 392.57 ns | 1000 ns |
| latch test at 20 mV | offset_29mv | 1000 ns | 392.59 ns |
| settling counted from the end of the level | rise_worse | 607.93 ns | 571.46 ns |
| edge taken at the last sample before the midpoint | rise_worse | 571.65 ns | 571.46 ns |
| first level read 2 ns past the second edge | rise_worse | 1000 ns | 571.46 ns |
| rising and falling labels turned | rise_worse | 392.57 ns rising | 571.46 ns |
| better edge reported | rise_worse | 392.57 ns | 571.46 ns |
| first edge reported | rise_worse_falling_first | 392.57 ns | 571.46 ns |
| slope limit at 1 − 1/11 | high_nearer_under | swing_high_v 3.2900 V | 2.0490 V |
| slope at the first point of a segment instead of its midpoint | high_nearer_under | swing_high_v 2.0390 V | 2.0490 V |
| ugf check removed | ugf_high_under | swing_high_v 2.7500 V | inside 2.3 V |
| bisected end at the outside point | ugf_low_under | swing_low_v 0.99688 V | inside 1.0 V |
| sweep point at vcm compared without the offset | high_nearer_under | swing_v 0 | 1.4990 V |
| step_err_mv with its sign turned | step_rising_first | 4.97512 mV | −4.97512 mV |
| step_err_mv in volts | step_rising_first | −0.004975 | −4.97512 mV |
| step_err_mv from the input alone | step_rising_first | 0 | −4.97512 mV |
| step_err_mv levels taken by order, not by the input | step_falling_first | 4.97512 mV | −4.97512 mV |

Without the latch test the latched toy reads 474 ns and meets the row, which is the failure the test was added for. A band around the input's value instead of the output's own is never entered by a buffer with an offset, so the interpolation reads past the last sample. That copy must show an ngspice error, and it does, although ngspice exits 0 and prints settle_ns = 0.

tests/test_loopgain.sh also runs the control block of the mc bench on the toy loop of Section 4, with the bench's pulse on its input. Its gain_db, ugf_mhz and pm_deg must equal those of the ac bench within 0.001 dB, 0.001 % and 0.001 degrees, the loop without a crossing and the loop of the wrong sign must print zeros, and a copy that takes the loop gain from the voltage probe alone must miss the phase margin. It runs the control block of the large bench on the same loop, whose slope of 200/201 holds over the whole sweep, and swing_ugf_low_mhz and swing_ugf_high_mhz must equal the ac bench's ugf_mhz within 0.001 %.

tests/test_pass.sh runs benches/pass.py on the logs in tests/cases/pass and on one run log of the mc bench from signoff (tests/fixtures/pass). Every figure at its limit gives pass = 1. Each of gain_db, ugf_mhz and pm_deg one step of the ten-digit print under its limit, idd_ua and settle_ns one step over, and a negative idd_ua give pass = 0 with that row alone named. A missing settle_ns, a value of nan or 1.2.3, settle_ns printed twice, an ngspice error line, a missing log, a missing limits file, a limits file without the settling row and a row without a bound each exit non-zero with no pass line. The script is also run as signoff runs it, on run.log in $SIGNOFF_DIR, and without a log or SIGNOFF_DIR it must fail.

## 8 Hand check of the settling

benches/checks/settling_hand.tcl estimates the settling at tt from slew and linear settling and compares it with the large bench. The output slews at the mirrored tail current until it is within Vlin of its final value, and then settles as a single pole at the unity-gain frequency.

    Itail = Ibias × tail_units / bias_units
    SR    = Itail × B / CL                  B = mirror_units / load_units
    τ     = 1 / (2π ugf)
    Vlin  = SR τ
    t     = (V − Vlin) / SR + τ ln(Vlin / 1 mV)

Ibias is read from the bench netlist, the unit counts from cells/aartil_ota/sizes.tcl after overrides.tcl, CL and the step V = vhi − vlo from the tt corner of signoff/ota.limits.toml, and ugf_mhz and settle_ns at tt from the values table that signoff writes. The ugf row is judged at three input levels, filed as "tt vcm=1.3" and so on, and the check takes the one at the corner's own vcm of 1.65 V, which both edges cross. benches/checks/values.tcl reads the tables for this check and for that of Section 9. The check fails when the hand figure over settle_ns leaves 0.85 to 1.15. A factor of 2 in the tail current, the mirror ratio or the load moves the hand figure by 29 % or more, and one in the unity-gain frequency by 18 % or more, so each lands outside the band. The hand model leaves out the second pole and the capacitance at out beyond the load.

    make settling-hand        # after make signoff, reads build/signoff/ota/spec/values.csv
    tclsh benches/checks/settling_hand.tcl --values build/signoff/ota.sim.ac/spec/values.csv \
        --values build/signoff/ota.sim.large/spec/values.csv

The figures in the table below come from the second command, after `signoff sim signoff/ota.toml large --corner tt` and `signoff sim signoff/ota.toml ac --corner tt` on the layout of commit 6a2d0c4 with the RC netlist that signoff extracts.

| Quantity | Value |
|---|---|
| Ibias, tail ratio | 2 µA, 8 |
| Itail | 16 µA |
| B | 4/3 |
| SR | 10.67 V/µs |
| ugf_mhz (ac bench) | 14.155 MHz |
| τ | 11.24 ns |
| Vlin | 0.120 V |
| slew time | 82.5 ns |
| linear settling | 53.8 ns |
| hand estimate | 136.3 ns |
| settle_rise_ns, settle_fall_ns (large bench) | 131.43 ns, 140.59 ns |
| hand estimate over settle_ns | 0.970 |

With a factor of 2 the ratio would be 0.69 (tail, mirror ratio or load doubled), 1.58 (halved), 0.79 (ugf doubled) or 1.38 (ugf halved). tests/test_settling_hand.sh runs the check on stored sizes and values tables at both edges of the band, at each of these factors, and on missing, garbled, repeated or mixed inputs, each of which must fail.

## 9 Hand check of the step error

benches/checks/step_error_hand.tcl compares the step error of the large bench with the loop gain that the ac bench measures at the step's levels. In unity gain the follower's slope is d(out)/d(inp) = A/(1 + A), where A is the DC loop gain at the operating point, so the output falls short of the input step by the integral of 1/(1 + A) over the input from the low level to the high one. The offset common to both levels cancels in the difference.

    step_err = −∫ dv / (1 + A(v))          from min(vlo, vhi) to max(vlo, vhi)

The gain row is judged at vcm = 1.3, 1.65 and 2.3 V, which include both step levels. Between two of these levels 1/(1 + A) is taken as exponential in the input (the gain in dB linear in the input), so each interval contributes (v2 − v1)(e1 − e2)/ln(e1/e2), with e = 1/(1 + A). The gains come from the values table that signoff writes, and step_err_mv from the large bench's run log at the same corner. The check runs at ff_3v6_125, where the error is largest, and fails when the hand figure over the bench figure leaves 0.75 to 1.33. A factor of 2 in the bench figure gives 0.56 or 2.25, 6 dB more gain at every level gives 0.57, and a turned sign gives a negative ratio.

    make step-error-hand      # after make signoff, reads build/signoff/ota/spec
    tclsh benches/checks/step_error_hand.tcl --values build/signoff/ota/spec/values.csv \
        --log build/signoff/ota/spec/large/ff_3v6_125/run.log

tests/test_step_error_hand.sh runs the check on stored values tables and logs. The hand figure of the gains of the table below must agree within 0.1 µV with a second evaluation of the same integral in python3 (−7.6154 mV), and 40 dB at every level must give −(1 V)/101. The cases also cover both edges of the band, the bench figure doubled, halved, in volts and with its sign turned, 6 dB more gain at every level, the levels listed in another order, the gains turned between the two ends, a level beyond the step, a step that falls first, and missing, garbled, repeated or misplaced figures, levels and logs, each of which must fail.

The loop gains in the table below are those of the CI run of commit 3a3b6ce on the RC netlist at ff_3v6_125, where the large bench printed step_err_mv = −6.783 mV and `make step-error-hand` gave a ratio of 1.123.

| vcm | gain_db | 1/(1 + A) |
|---|---|---|
| 1.3 V | 34.655 dB | 0.018167 |
| 1.65 V | 42.699 dB | 0.007276 |
| 2.3 V | 48.532 dB | 0.003730 |
| hand figure | | −7.615 mV |

## 10 Pair and mirror benches

signoff/prims.toml runs two benches on the test cells of the primitive regression set, benches/prims/pair.spice on aartil_pair_t and benches/prims/mirror.spice on aartil_mirror_t. Both are plain ngspice decks written as text, and like the OTA's decks they set no model, temperature or corner parameter.

    signoff sim signoff/prims.toml pair --corner tt
    signoff sim signoff/prims.toml mirror --corner tt

### 10.1 Pair

The pair bench holds the test pair at the operating point of the OTA's input pair and finds the input difference at which the two drain currents are equal. Its elements are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| x1 | inn, inp, n1, n2, tail, vss | aartil_pair_t |
| Vdrain | drain, ground | {vdd} − 1.2 V |
| Vn1, Vn2 | drain to n1, drain to n2 | 0 V, read for the drain currents |
| Vss | vss, ground | 0 V |
| Itail | from tail into vss | 16 µA |
| Vinn | inn, ground | 1.65 V |
| Bservo | from ground into servo | i(Vn1) − i(Vn2) |
| Cservo | servo, ground | 10 pF, 0 V at the start |
| Eservo | inp (+), inn (−) | v(servo) |

The drains are held 1.2 V under vdd, because the OTA's diode loads hold n1 and n2 there. An operating point of aartil_ota in unity gain at tt and vcm = 1.65 V, run on the schematic in plain ngspice, put them 1.193 V and 1.196 V under vdd. The tail carries the OTA's tail current.

Bservo integrates the difference of the drain currents on Cservo, and Eservo adds the integral to inn, so inp moves until the currents are equal. The deck runs the loop as a 10 µs transient from inp = inn. An operating point would find the same balance whatever the sign of the loop, while in the transient a loop of the wrong sign runs away. The time constant of the loop is Cservo/gm. On a copy of the pair with M2 1 % wider (W = 90.9 µm), open-loop DC sweeps in plain ngspice through the kit's combined library gave gm = 161 µS at tt, 123 µS at ss_3v0_125 and 206 µS at ff_3v6_m40, so the time constant is 81 ns at most and the run lasts more than 100 of them.

The printed figures are given in the table below.

| Figure | Unit | Definition |
|---|---|---|
| vos_signed_uv | µV | v(inp) − v(inn) at the end of the run |
| settle_uv | µV | largest change of v(inp) − v(inn) over the second half of the run |
| vos_uv | µV | \|vos_signed_uv\| + settle_uv, judged by the row pair_vos |

signoff fails a figure that meets a lone maximum only by being negative, so the row takes the magnitude. The settling term is added so that a servo that has not settled reads high, never low. In a first-order loop run for more than 1.4 time constants, the change over the second half is larger than the error left at the end.

On the copy with M2 1 % wider, the bench read −481.438 µV at tt, −641.094 µV at ss_3v0_125 and −371.809 µV at ff_3v6_m40, with settle_uv at 3.2e-6 µV at most. The DC sweeps of inp in 10 µV steps, with the crossing of the drain currents interpolated, gave the same figures to the six digits printed.

### 10.2 Mirror

The mirror bench draws a reference current from each diode of the test mirror and holds each output at its own diode's voltage, so each side is read at equal gate and drain voltages. Its elements are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| x1 | n1, n2, n5, out, vdd | aartil_mirror_t |
| Vdd | vdd, ground | {vdd} |
| Vm3, Iref1 | n1 to ref1, ref1 to ground | 0 V, and iref drawn from n1 |
| Vm4, Iref2 | n2 to ref2, ref2 to ground | 0 V, and iref drawn from n2 |
| E5, Vm5 | hold5 at v(n1), n5 to hold5 | 0 V between them |
| E6, Vm6 | hold6 at v(n2), out to hold6 | 0 V between them |

The reference current iref is 16/3 µA. The OTA runs 8 µA per side through its 3 load units, and each test diode has 2 units, so the test diodes run at the OTA's current density.

The printed figures are given in the table below. Every current is read through its 0 V source.

| Figure | Unit | Definition |
|---|---|---|
| err_a_pct | % | 100 (I(M5) / (2 I(M3)) − 1) |
| err_b_pct | % | 100 (I(M6) / (2 I(M4)) − 1) |
| err_pct | % | the larger magnitude of the two, judged by the row mirror_err |

The larger magnitude is taken as (a + b + \|a − b\|)/2 of the two magnitudes, so a side that reads nan leaves err_pct nan.

### 10.3 Checks of the benches

tests/test_prims_benches.sh runs both decks in plain ngspice on toy cells of the same names and ports, made of behavioural sources with no model. The header of each toy (tests/cases/prims_benches) gives vdd = 3.3 V and the planted values and is placed after the deck's title line. A run counts only when ngspice exits 0 with no error or warning in its log.

The toy pair is a tanh pair of about 0.22 mS at balance, whose inp side sees its gate lowered by the planted offset, so the bench must read that offset exactly. Its currents grow with the drain voltage, so drains held apart move the balance. Offsets of +99, +101, −99 and −101 µV, one step either side of the row's limit, must be read within 0.5 µV with their sign, so that each reading stays on its own side. Cut to 150 ns, about three time constants of the toy's loop, the servo must have moved from 0 towards the planted offset on its side, and vos_uv must read above it. With n2 pulled 0.1 V low for 2 µs from 6 µs, settle_uv must read the toy's closed-form shift of 161.8 µV, and with the same pulse from 1 µs it must read 0.

The toy mirror carries twice each diode's current times the planted error, with an output conductance, and its two diodes sit 47 mV apart. Errors of 0.49 % and 0.51 % on side a only and on side b only, −0.51 % on either side, and −0.51 % on one side against 0.49 % on the other in both orders must be read within 0.005 %.

Copies of the decks with one defect each must run clean and read the figure outside its limit. They are listed in the table below with the readings of the script in ngspice 45.

| Defect | Planted | Figure | Reading | True value |
|---|---|---|---|---|
| inp and inn swapped in Eservo | 99 µV | vos_uv | 2.36e7 µV | 99 µV |
| n2 held 0.1 V under n1 | 99 µV | vos_uv | 260.8 µV | 99 µV |
| vos_signed_uv with its sign turned | 99 µV | vos_signed_uv | −99 µV | 99 µV |
| vos_signed_uv in volts | 99 µV | vos_signed_uv | 9.9e-5 | 99 µV |
| vos_uv without the magnitude | −99 µV | vos_uv | −99 µV | 99 µV |
| settling term left out, run cut to 150 ns | 99 µV | vos_uv | 95.6 µV | above 99 µV |
| settling taken over the first half, n2 pulsed from 6 µs | 99 µV | settle_uv | 99 µV | 161.8 µV |
| ratio 1 in place of 2 | a 0.49 % | err_pct | 100.98 % | 0.49 % |
| side a read only | b 0.51 % | err_pct | 0 | 0.51 % |
| side b read only | a 0.51 % | err_pct | 0 | 0.51 % |
| better side reported | a 0.51 % | err_pct | 0 | 0.51 % |
| better side reported | b 0.51 % | err_pct | 0 | 0.51 % |
| larger signed error reported | a −0.51 %, b 0.49 % | err_pct | 0.49 % | 0.51 % |
| larger signed error reported | a 0.49 %, b −0.51 % | err_pct | 0.49 % | 0.51 % |
| err_a_pct with its sign turned | a 0.49 % | err_a_pct | −0.49 % | 0.49 % |
| n5 held at side b's diode | a 0.49 % | err_a_pct | 0.724 % | 0.49 % |
| out held at side a's diode | b 0.49 % | err_b_pct | 0.256 % | 0.49 % |

A side that reads nan must leave err_pct not a number. Missing, empty, cut, nan, garbled and unit-suffixed figures must fail the reading, and so must copies of either deck whose run stops on an ngspice error, that print an ngspice error after the last figure, or that leave out the figure's print line.
