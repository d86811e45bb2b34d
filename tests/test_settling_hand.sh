#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_settling_hand.sh  Hand settling check on fixed sizes and values
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/settling_hand
check=$root/benches/checks/settling_hand.tcl
work=$root/build/tests/settling_hand

# Hand figure of the case sizes (tail ratio 8, mirror 4/3, 2 uA, 2 pF, 1 V
# step) at ugf 14.154910713 MHz, evaluated by python3 from the formula in
# benches/README.md.
hand_ns=136.3296
ugf=14.154910713

rm -rf "$work"
mkdir -p "$work"
cd "$work"
source "$root/tests/lib.sh"
label=settling_hand

# run NAME ARGUMENT...: the check on the case files, output in NAME.out
run() {
    local name=$1
    shift
    tclsh "$check" --sizes "$cases/sizes.tcl" --overrides "$cases/overrides.tcl" \
        --bench "$cases/bench.spice" "$@" > "$name.out" 2>&1
}

# ============================================================================
# Hand figure and band
# ============================================================================

values current "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,140.58504662,ns,layout" \
    "settling,ss_3v0_m40,140.55895023,ns,layout"
passes current --values current.csv
status=1
near "$(awk '$1 == "hand_ns" { print $2 }' current.out)" "$hand_ns" 0.001 && status=0
report hand_figure "$status" "$(grep hand_ns current.out)"

# The ugf row is held at three input levels, and the check takes the one at
# the corner's vcm, whatever the order of the table.
values levels "ugf,tt vcm=1.3,28.309821426,MHz,layout" "ugf,tt vcm=1.65,$ugf,MHz,layout" \
    "ugf,tt vcm=2.3,7.0774553565,MHz,layout" "settling,tt,140.58504662,ns,layout"
passes levels --values levels.csv
values levels_turned "ugf,tt vcm=2.3,$ugf,MHz,layout" "ugf,tt vcm=1.65,28.309821426,MHz,layout" \
    "ugf,tt vcm=1.3,$ugf,MHz,layout" "settling,tt,140.58504662,ns,layout"
fails levels_turned "ratio 0.79" --values levels_turned.csv
values ugf_no_level "ugf,tt,$ugf,MHz,layout" "settling,tt,140.58504662,ns,layout"
fails ugf_no_level "no row ugf at tt vcm=1.65" --values ugf_no_level.csv

# signoff sim writes one table for each bench
values ac "ugf,tt vcm=1.65,$ugf,MHz,layout" "gain,tt,49.584257447,dB,layout"
values large "settling,tt,140.58504662,ns,layout" "swing,tt,2.4577425194,V,layout"
passes two_tables --values ac.csv --values large.csv

# A loop slow enough that Vlin passes the step settles by tau alone, here
# tau ln(1 V / 1 mV) at 1 MHz.
values linear_only "ugf,tt vcm=1.65,1,MHz,layout" "settling,tt,1100,ns,layout"
passes linear_only --values linear_only.csv
status=1
near "$(awk '$1 == "hand_ns" { print $2 }' linear_only.out)" 1099.40 0.01 && status=0
report linear_only_figure "$status" "$(grep hand_ns linear_only.out)"

# bench figure at the band's edges, hand / bench = 1.149, 1.151, 0.851, 0.849
for case in "ratio_1149 118.6506 0" "ratio_1151 118.4445 1" "ratio_0851 160.1993 0" "ratio_0849 160.5767 1"; do
    read -r name settle outside <<< "$case"
    values $name "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,$settle,ns,layout"
    if [ "$outside" -eq 1 ]; then
        fails $name "ratio" --values $name.csv
    else
        passes $name --values $name.csv
    fi
done

# ============================================================================
# Factors of 2
# ============================================================================

values settle_double "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,281.17,ns,layout"
fails settle_double "ratio 0.48" --values settle_double.csv
values settle_half "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,70.29,ns,layout"
fails settle_half "ratio 1.94" --values settle_half.csv
values ugf_double "ugf,tt vcm=1.65,28.309821426,MHz,layout" "settling,tt,140.58504662,ns,layout"
fails ugf_double "ratio 0.79" --values ugf_double.csv
values ugf_half "ugf,tt vcm=1.65,7.0774553565,MHz,layout" "settling,tt,140.58504662,ns,layout"
fails ugf_half "ratio 1.38" --values ugf_half.csv
fails tail_double "ratio 0.69" --values current.csv --overrides "$cases/tail_double.tcl"
fails mirror_double "ratio 0.69" --values current.csv --overrides "$cases/mirror_double.tcl"

# ============================================================================
# Unreadable inputs
# ============================================================================

fails values_missing "no values table" --values no_such.csv
values ugf_missing "settling,tt,140.58504662,ns,layout"
fails ugf_missing "no row ugf at tt vcm=1.65" --values ugf_missing.csv
values settling_other_corner "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,ss_3v0_m40,140.55895023,ns,layout"
fails settling_other_corner "no row settling at tt" --values settling_other_corner.csv
values settling_nan "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,nan,ns,layout"
fails settling_nan "settling is not a number" --values settling_nan.csv
values ugf_garbled "ugf,tt vcm=1.65,1.2.3,MHz,layout" "settling,tt,140.58504662,ns,layout"
fails ugf_garbled "ugf is not a number" --values ugf_garbled.csv
values settling_negative "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,-140.58504662,ns,layout"
fails settling_negative "not a positive number" --values settling_negative.csv
values settling_twice "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,140.58504662,ns,layout" \
    "settling,tt,131.43207329,ns,layout"
fails settling_twice "settling at tt is given twice" --values settling_twice.csv
fails settling_two_tables "settling at tt is given twice" --values current.csv --values large.csv
values settling_us "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,0.14058504662,us,layout"
fails settling_us "settling is in 'us', not ns" --values settling_us.csv
values netlists_differ "ugf,tt vcm=1.65,$ugf,MHz,schematic" "settling,tt,140.58504662,ns,layout"
fails netlists_differ "different netlists" --values netlists_differ.csv
values short_line "ugf,tt vcm=1.65,$ugf,MHz" "settling,tt,140.58504662,ns,layout"
fails short_line "cannot read" --values short_line.csv
# signoff quotes the where field of a mismatch row, which holds a comma.
values quoted "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,140.58504662,ns,layout" \
    'offset,"tt_3v0_125, sigma of 40 samples",2.5531705396,mV,layout'
passes quoted --values quoted.csv
values quote_open "ugf,tt vcm=1.65,$ugf,MHz,layout" "settling,tt,140.58504662,ns,layout" \
    'offset,"tt_3v0_125, sigma of 40 samples,2.5531705396,mV,layout'
fails quote_open "cannot read" --values quote_open.csv
printf 'ugf,tt vcm=1.65,%s,MHz,layout\n' "$ugf" > no_header.csv
fails no_header "does not start with" --values no_header.csv

fails sizes_missing "no sizes file at" --values current.csv --sizes no_such.tcl
fails tail_missing "sets no tail_units" --values current.csv --sizes "$cases/no_tail.tcl"
fails tail_garbled "tail_units in .*tail_garbled.tcl is not a positive number" --values current.csv \
    --overrides "$cases/tail_garbled.tcl"
fails bias_missing "no single line 'Ibias" --values current.csv --bench "$cases/bench_no_bias.spice"
passes bias_plain --values current.csv --bench "$cases/bench_plain.spice"
passes bias_param --values current.csv --bench "$cases/bench_param.spice"
fails bias_param_missing "no single line '.param ibias=VALUE'" --values current.csv \
    --bench "$cases/bench_param_missing.spice"
fails bench_missing "no bench netlist" --values current.csv --bench no_such.spice
fails corner_missing "no corner named no_such_corner" --values current.csv --corner no_such_corner

summary
