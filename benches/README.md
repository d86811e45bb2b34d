# Benches of aartil_ota

## 1 ac bench

The ac bench (benches/ac.sch) holds aartil_ota in unity gain with its 2 pF load and measures the operating point, the loop gain, the supply rejection and the input noise in one ngspice deck. It is netlisted with the cell as below, and signoff runs the deck with its own models, temperature, seed and corner parameters.

    scripts/netlist.sh cells/aartil_ota/aartil_ota.sch build/netlist/aartil_ota.spice --subckt
    scripts/bench_deck.sh benches/ac.sch build/benches/ac.spice
    signoff sim signoff/ota.toml ac --schematic --corner tt

The schematic is also a CACE template. Its parameters are written CACE\{name\}, and its cace block and echo lines serve CACE alone. scripts/bench_deck.sh netlists it and translates the netlist into the deck (README, Section 2.3), which sets no model, temperature or corner parameter. The elements of the deck are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| Vdd | vdd, ground | {vdd}, AC 1 in the supply run only |
| Vinp | inp, ground | {vcm} |
| Ibias | from vdd into ibias | {ibias}, 2 µA |
| Cload | out, ground | {cload} |
| Vinj | inn (+), out (−) | 0 V, AC 1 in the voltage-injection run only |
| Iinj | from ground into inn | AC 1 in the current-injection run only |

The bias current is drawn from vdd, so the supply current read at Vdd includes it.

## 2 Loop probe

The loop is broken at inn by Middlebrook's double injection, with Vinj in series between out and inn and Iinj into inn. Two AC runs are made, one for each source, and the load capacitor stays at out in both.

The voltage run gives Tv = −v(out)/v(inn). The current run gives Ti = −i1/i2, where i1 = −i(Vinj) is the current from out into inn through the probe and i2 = i1 + 1 is the current into the gate of M1. The loop gain is

    T = (Tv Ti − 1) / (Tv + Ti + 2)

A voltage probe alone returns Tv. Its source supplies the current into inn, so out no longer carries the input capacitance of inn (0.23 pF at tt), and the phase margin reads about 4 degrees high (Section 4).

The unity-gain frequency is the first frequency where |T| falls through 0 dB, interpolated in dB against log f. The phase of T is taken continuous from 1 Hz, the phase margin is 180 degrees plus that phase, and a margin above 180 degrees is reduced by 360. When |T| has no such crossing, the deck prints 0 for both figures instead of failing a measure, so a latched buffer fails its rows and does not void the run.

## 3 Printed figures

Each figure is printed as `name = number` on its own line. The figures are listed in the table below.

| Figure | Unit | Analysis | Definition |
|---|---|---|---|
| idd_ua | µA | operating point | current drawn from Vdd, bias included |
| gain_db | dB | AC, 1 Hz to 1 GHz, 40 points a decade | \|T\| at 10 Hz |
| ugf_mhz | MHz | same | first 0 dB crossing of \|T\| |
| pm_deg | degrees | same | 180 + phase of T at ugf_mhz |
| psrr_db | dB | AC at 10 kHz, AC 1 on Vdd | −20 log10 \|v(out)/v(vdd)\| |
| vn_nv | nV/√Hz | noise at 10 kHz | output noise referred to Vinp |

## 4 Checks of the probe

tests/test_loopgain.sh runs tests/cases/loopgain_toy.spice, a two-pole loop of ideal transconductors with 0.2 pF at the probe node, whose loop gain is written out in the deck. The injection result must match it within 0.5 degrees of phase margin and 1 % of unity-gain frequency, and the voltage probe must miss it by more than 0.5 degrees. The script also runs the control block of the ac deck, as scripts/bench_deck.sh builds it, on the toy and on a copy whose loop gain never reaches 0 dB, which must print zeros without an ngspice error.

tests/test_ac_figures.sh runs the same control block on tests/cases/ac_toy.spice, a buffer of one ideal transconductor in unity gain. A 100 kΩ resistor is placed across the 3.3 V supply, a source of 0.01 v(vdd) is placed in series with the non-inverting input, and a 10 kΩ source resistor is the only element with noise. The closed-loop pole is at 15.9 kHz, so the rejection at 10 kHz differs from that at 1 kHz by 1.4 dB. The closed-form values and the limits are given in the table below. tests/cases/ac_toy_equivalent.spice draws the same closed loop as one stage without feedback and must give the same values.

| Figure | Closed form | Value | Limit |
|---|---|---|---|
| idd_ua | 3.3 V / 100 kΩ | 33.000 µA | 0.5 % |
| psrr_db | −20 log10 \|0.01 T/(1 + T)\| at 10 kHz | 41.451 dB | 0.1 dB |
| vn_nv | √(4kTR) of 10 kΩ at 27 °C | 12.8748 nV/√Hz | 0.5 % |

The script also runs copies of the control block with one defect each, and every copy must run clean and read its figure outside the limit. The defects are a turned sign of idd_ua, a turned sign of psrr_db, psrr_db 6 dB low, vn_nv doubled, the rejection read at 1 kHz and the noise read at the output. A figure that is missing or not a number and an ngspice error fail the comparison.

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

## 5 mc bench

The mc bench (benches/mc.sch) holds aartil_ota in unity gain with out tied to inn, the 2 pF load and the 2 µA bias from vdd, as the ac bench does without its probe. It makes one operating point and prints the offset. signoff runs the deck once for each mismatch sample with that sample's seed, at the corners of the offset row, and takes the sigma of the 40 samples.

    scripts/bench_deck.sh benches/mc.sch build/benches/mc.spice
    signoff sim signoff/ota.toml mc --schematic --corner tt_3v0_125 --samples 40

The bench elements are listed in the table below.

| Element | Nodes | Value |
|---|---|---|
| Vdd | vdd, ground | {vdd} |
| Vinp | inp, ground | {vcm} |
| Ibias | from vdd into ibias | {ibias}, 2 µA |
| Cload | out, ground | {cload} |

The printed figure is given in the table below.

| Figure | Unit | Analysis | Definition |
|---|---|---|---|
| vos_mv | mV | operating point | v(out) − v(inp) |

tests/test_mc_bench.sh checks the sign and the unit of vos_mv. It builds the bench's deck with scripts/bench_deck.sh, places a source Vseries between inp and the inp pin of x1, and runs the bench's control block at tt without mismatch in plain ngspice, with the source at +5 mV, 0 and −5 mV. The pin then sits 5 mV above inp, so vos_mv must rise by 5 mV less 1/(1 + A) of it. The shift must lie within 0.1 mV of the source in both directions, which holds for any loop gain above 40 dB. On the first-cut sizes vos_mv read −2.244 mV and moved by +4.985 mV and −4.983 mV. Copies of the control block with the sign turned and with the offset in volts must run clean and miss.

