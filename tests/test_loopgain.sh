#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_loopgain.sh  Loop-gain probe against a toy loop
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
toy=$root/tests/cases/loopgain_toy.spice
bench=$root/benches/ac.sch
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
# The bench reads the supply current and supply rejection, so the toy gets a
# supply with a weak path to out. The 1 G path moves A0 by 0.1 %.
splice() {
    sed '/^\.control/,$d' "$toy"
    echo "Vdd     vdd     0       DC 3.3 AC 0"
    echo "Rsupply vdd     out     1G"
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

# A loop gain of 0.2 has no crossing and must still print zeros.
splice | sed 's/^\(G2 .*\) 200u$/\1 200n/' > flat.spice
clean_run flat_runs flat.spice flat.log
check flat_ugf "$(value ugf_mhz flat.log)" 0 0
check flat_pm "$(value pm_deg flat.log)" 0 0

# The same loop with its sign turned feeds back in phase and must print zeros.
splice | sed 's/^\(G2 .*\) 200u$/\1 -200u/' > inverted.spice
clean_run inverted_runs inverted.spice inverted.log
check inverted_gain "$(value gain_db inverted.log)" 0 0
check inverted_ugf "$(value ugf_mhz inverted.log)" 0 0
check inverted_pm "$(value pm_deg inverted.log)" 0 0

summary
