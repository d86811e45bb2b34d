#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_loopgain.sh  Loop-gain probe against a toy loop
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
toy=$root/tests/cases/loopgain_toy.spice
bench=$root/benches/ac.sch
mc_deck=$root/build/benches/mc.spice
large_deck=$root/build/benches/large.spice
run=$root/build/tests/loopgain
export OMP_NUM_THREADS=1

rm -rf "$run"
mkdir -p "$run"
cd "$run"

# hand values of the toy
hand_ugf=13.3434
hand_pm=67.567
hand_gain=46.021
light_ugf=14.4796
light_pm=65.854

source "$root/tests/lib.sh"

check() {
    local status=0
    near "$2" "$3" "$4" || status=1
    report "$1" "$status"
}

check_off() {
    local status=1
    [ -n "$2" ] && ! near "$2" "$3" "$4" && status=0
    report "$1" "$status"
}

clean_run() {
    local status=0
    ngspice -b "$2" > "$3" 2>&1 || status=1
    grep -qi 'error' "$3" && status=1
    report "$1" "$status"
}

# ============================================================================
# Toy deck on its own
# ============================================================================
clean_run toy_runs "$toy" toy.log

check hand_ugf "$(value true_ugf_mhz toy.log)" "$hand_ugf" 0.1%
check hand_pm "$(value true_pm_deg toy.log)" "$hand_pm" 0.05
check injection_ugf "$(value injection_ugf_mhz toy.log)" "$(value true_ugf_mhz toy.log)" 1%
check injection_pm "$(value injection_pm_deg toy.log)" "$(value true_pm_deg toy.log)" 0.5
check_off voltage_probe_off "$(value voltage_pm_deg toy.log)" "$(value true_pm_deg toy.log)" 0.5
check light_injection_pm "$(value light_injection_pm_deg toy.log)" "$light_pm" 0.5
check light_voltage_pm "$(value light_voltage_pm_deg toy.log)" "$light_pm" 0.5
check light_voltage_ugf "$(value light_voltage_ugf_mhz toy.log)" "$light_ugf" 1%

# ============================================================================
# Control block of the ac bench on the toy circuit
# ============================================================================
# The bench reads the supply current and the rejection from both rails, so
# the toy gets a supply with a weak path to out and a vss source with another.
# The two 1 G paths move A0 by 0.2 %.
splice() {
    sed '/^\.control/,$d' "$toy"
    echo "Vdd     vdd     0       DC 3.3 AC 0"
    echo "Rsupply vdd     out     1G"
    echo "Vss     vss     0       DC 0 AC 0"
    echo "Rground vss     out     1G"
    sed -n '/^\.control/,/^\.endc/p' "$run/deck/ac.spice"
    echo ".end"
}

# The block is read from the deck that signoff runs, netlisted and
# translated, so the lines that only CACE runs are not in it.
status=0
"$root/scripts/bench_deck.sh" "$bench" "$run/deck/ac.spice" > netlist.log 2>&1 || status=1
report bench_deck "$status"

splice > bench.spice
clean_run bench_runs bench.spice bench.log
check bench_gain "$(value gain_db bench.log)" "$hand_gain" 0.1
check bench_ugf "$(value ugf_mhz bench.log)" "$hand_ugf" 1%
check bench_pm "$(value pm_deg bench.log)" "$hand_pm" 0.5

# zero_cases PREFIX SPLICE
# A loop gain of 0.2 has no crossing, and the same loop with its sign turned
# feeds back in phase. Both must still print zeros.
zero_cases() {
    $2 | sed 's/^\(G2 .*\) 200u$/\1 200n/' > ${1}flat.spice
    clean_run ${1}flat_runs ${1}flat.spice ${1}flat.log
    check ${1}flat_ugf "$(value ugf_mhz ${1}flat.log)" 0 0
    check ${1}flat_pm "$(value pm_deg ${1}flat.log)" 0 0

    $2 | sed 's/^\(G2 .*\) 200u$/\1 -200u/' > ${1}inverted.spice
    clean_run ${1}inverted_runs ${1}inverted.spice ${1}inverted.log
    check ${1}inverted_gain "$(value gain_db ${1}inverted.log)" 0 0
    check ${1}inverted_ugf "$(value ugf_mhz ${1}inverted.log)" 0 0
    check ${1}inverted_pm "$(value pm_deg ${1}inverted.log)" 0 0
}

zero_cases "" splice

# ============================================================================
# Control block of the mc bench on the toy circuit
# ============================================================================
# The mc bench ends with a step, so the toy's input gets the bench's pulse,
# read from its deck, and levels. The step leaves the loop gain alone, which
# must equal that of the ac bench.
pulse=$(grep -o 'PULSE(.*)' "$mc_deck" 2> /dev/null | head -1)
# stepped_splice DECK: the toy with the pulse and the control block of DECK
stepped_splice() {
    sed '/^\.control/,$d' "$toy" |
        sed "s/^\\(Vinp .*\\)\$/\\1 $pulse/"
    echo ".param vlo=1.3 vhi=2.3"
    echo "Vdd     vdd     0       DC 3.3 AC 0"
    echo "Rsupply vdd     out     1G"
    echo "Vss     vss     0       DC 0 AC 0"
    echo "Rground vss     out     1G"
    sed -n '/^\.control/,/^\.endc/p' "$1" 2> /dev/null || true
    echo ".end"
}

mc_splice() {
    stepped_splice "$mc_deck"
}

status=1
grep -q '^print pm_deg$' "$mc_deck" 2> /dev/null && grep -q '^print settle_ns$' "$mc_deck" &&
    [ -n "$pulse" ] && status=0
report mc_control "$status" "$pulse"

mc_splice > mc.spice
clean_run mc_runs mc.spice mc.log
check mc_gain "$(value gain_db mc.log)" "$(value gain_db bench.log)" 0.001
check mc_ugf "$(value ugf_mhz mc.log)" "$(value ugf_mhz bench.log)" 0.001%
check mc_pm "$(value pm_deg mc.log)" "$(value pm_deg bench.log)" 0.001
check mc_hand_ugf "$(value ugf_mhz mc.log)" "$hand_ugf" 1%
check mc_hand_pm "$(value pm_deg mc.log)" "$hand_pm" 0.5

zero_cases mc_ mc_splice

# A copy of the block with the voltage probe alone must miss the margin.
mc_splice | sed 's/^let loopgain = (ac1\.tv\*ti - 1)\/(ac1\.tv + ti + 2)$/let loopgain = ac1.tv/' > mc_voltage.spice
status=1
cmp -s mc.spice mc_voltage.spice || status=0
report mc_voltage_planted "$status"
clean_run mc_voltage_runs mc_voltage.spice mc_voltage.log
check_off mc_voltage_off "$(value pm_deg mc_voltage.log)" "$hand_pm" 0.5

# ============================================================================
# Control block of the large bench on the toy circuit
# ============================================================================
# The large bench reads the ugf at vcm and at the ends of its swing with
# the lines of the ac bench. The toy loop is linear, with a slope of 200/201
# over the whole sweep, so the ugf at both ends must equal the ac bench's.
# It takes the mc bench's toy, pulse and levels.
status=1
grep -q '^print swing_ugf_low_mhz$' "$large_deck" 2> /dev/null &&
    grep -q '^print swing_ugf_high_mhz$' "$large_deck" && status=0
report large_control "$status"

stepped_splice "$large_deck" > large.spice
clean_run large_runs large.spice large.log
check large_ugf_low "$(value swing_ugf_low_mhz large.log)" "$(value ugf_mhz bench.log)" 0.001%
check large_ugf_high "$(value swing_ugf_high_mhz large.log)" "$(value ugf_mhz bench.log)" 0.001%

summary
