#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_netlist.sh  Cases of the batch netlister
# ----------------------------------------------------------------------------
# Each case is a copy of the cell's schematic with one change, netlisted in
# its own folder under the cell's own name.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
source_sch=$root/cells/aartil_ota/aartil_ota.sch
work=$root/build/tests/netlist
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

run_case() {
    local name=$1 want=$2 edit=$3
    local folder=$work/$name
    mkdir -p "$folder"
    sed "$edit" "$source_sch" > "$folder/aartil_ota.sch"
    local status=0
    "$root/scripts/netlist.sh" "$folder/aartil_ota.sch" "$folder/out.spice" --subckt \
        > "$folder/log" 2>&1 || status=$?
    if { [ "$want" = pass ] && [ $status -eq 0 ] && [ -s "$folder/out.spice" ]; } ||
       { [ "$want" = fail ] && [ $status -ne 0 ] && [ ! -e "$folder/out.spice" ]; }; then
        echo "ok $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name (status $status)"
        sed 's/^/    /' "$folder/log"
        failed=$((failed + 1))
    fi
}

run_case clean            pass 's/^//'
run_case ports_swapped    fail 's/{name=p1 lab=inp}/{name=p1 lab=inn}/; s/{name=p2 lab=inn}/{name=p2 lab=inp}/'
run_case size_misspelled  fail 's/\$pair_w /$pair_width /'
run_case label_unconnected fail '$a C {devices/lab_pin.sym} 900 900 0 0 {name=l99 sig_type=std_logic lab=dangling}'

# the clean netlist has the ports in order and both pair devices at the
# width and finger count of the sizes file
pair=$(printf 'source %s\nputs "[expr {$pair_w * $pair_units}] [expr {$pair_units * $pair_fingers}]"\n' \
    "$root/cells/aartil_ota/sizes.tcl" > "$work/pair.tcl" && tclsh "$work/pair.tcl")
read -r pair_width pair_nf <<< "$pair"
pair_width=${pair_width%.0}
line=$(grep -m1 '^\.subckt aartil_ota ' "$work/clean/out.spice" 2>/dev/null)
if [ -n "$pair_nf" ] && [ "$line" = ".subckt aartil_ota inp inn out ibias vdd vss" ] &&
   [ "$(grep -cE "^XM[12] .* W=${pair_width//./\\.}(\\.0)? nf=$pair_nf " "$work/clean/out.spice")" = 2 ]; then
    echo "ok clean_content"
    passed=$((passed + 1))
else
    echo "FAIL clean_content: $line"
    failed=$((failed + 1))
fi

# a schematic that does not exist
status=0
"$root/scripts/netlist.sh" "$work/none.sch" "$work/none.spice" --subckt > "$work/none.log" 2>&1 || status=$?
if [ $status -ne 0 ] && [ ! -e "$work/none.spice" ]; then
    echo "ok missing_schematic"
    passed=$((passed + 1))
else
    echo "FAIL missing_schematic"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
