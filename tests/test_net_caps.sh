#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_net_caps.sh  Cases of the per-net capacitance reading
# ----------------------------------------------------------------------------
# Hand calculation for small.spice: n1 has 10 fF to vss and 5 fF to n2 (its
# 3 fF to its own piece is not counted), n2 has 2 fF to vdd, and all four
# capacitors add to 20 fF.
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/net_caps
passed=0
failed=0

expect() {
    local name=$1 want=$2
    shift 2
    local output status
    output=$(python3 scripts/net_caps.py "$@" 2>&1)
    status=$?
    if { [ "$want" = pass ] && [ $status -eq 0 ]; } || { [ "$want" = fail ] && [ $status -ne 0 ]; }; then
        echo "ok $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name (status $status): $output"
        failed=$((failed + 1))
    fi
    LAST=$output
}

expect hand-values pass $cases/small.spice n1 n2
for row in "| n1 | 10.00 | 5.00 | 15.00 |" "| n2 | 2.00 | 5.00 | 7.00 |" "All wiring capacitors: 20.00 fF"; do
    if grep -qF -- "$row" <<<"$LAST"; then
        echo "ok hand-row $row"; passed=$((passed + 1))
    else
        echo "FAIL hand-row $row not in: $LAST"; failed=$((failed + 1))
    fi
done
expect total-equal     pass $cases/small.spice n1 --total-ff 20.00
expect total-just-in   pass $cases/small.spice n1 --total-ff 20.04
expect total-past-high fail $cases/small.spice n1 --total-ff 20.06
expect total-past-low  fail $cases/small.spice n1 --total-ff 19.94
expect total-garbled   fail $cases/small.spice n1 --total-ff 2x
expect missing-file    fail $cases/none.spice n1
expect unknown-net     fail $cases/small.spice n7
expect garbled-value   fail $cases/garbled_value.spice n1
expect short-line      fail $cases/short_line.spice n1
expect no-subckt       fail $cases/no_subckt.spice n1
expect no-net-given    fail $cases/small.spice

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
