#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_symbol.sh  The OTA symbol in a testbench through the project xschemrc
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
bench=tests/cases/symbol_tb/buffer_tb.sch
work=$root/build/tests/symbol
limit_mv=30
export OMP_NUM_THREADS=1
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work/home/.xschem"
source "$root/tests/lib.sh"

# true when VALUE is a number and |VALUE| < limit_mv
within_limit() {
    number "$1" || return 1
    awk -v value="$1" -v limit="$limit_mv" 'BEGIN {
        if (value < 0) value = -value
        exit !(value < limit)
    }'
}

# documented command
# It runs from the project root with a private HOME, because CI starts with an
# empty one. The empty pipe on stdin keeps xschem's messages, which it drops
# in batch otherwise.
netlist_documented() {
    local schematic=$1 folder=$2
    (cd "$root" && HOME=$work/home &&
        : | xschem -n -s -q -x --rcfile xschemrc -o "${folder#"$root"/}" -N buffer_tb.spice "$schematic")
}

netlist_script() {
    local schematic=$1 folder=$2
    "$root/scripts/netlist.sh" "$root/$schematic" "$folder/buffer_tb.spice"
}

# measure MODE SCHEMATIC FOLDER
# Netlists SCHEMATIC with MODE (documented or script), runs the operating
# point in FOLDER/run and prints v(out) - v(inp) in mV. Any step that does not
# complete returns 1 with the reason.
measure() {
    local mode=$1 schematic=$2 folder=$3
    local deck=$folder/buffer_tb.spice run=$folder/run
    mkdir -p "$run"

    # netlist
    if ! "netlist_$mode" "$schematic" "$folder" > "$folder/netlist.log" 2>&1; then
        echo "netlist failed, see $folder/netlist.log"
        return 1
    fi
    if [ ! -s "$deck" ]; then
        echo "no netlist $deck"
        return 1
    fi
    if grep -q '?' "$deck"; then
        echo "netlist holds ? on line $(grep -n -m1 '?' "$deck" | cut -d: -f1)"
        return 1
    fi
    if grep -q 'IS MISSING' "$deck" || ! grep -q '^\.subckt aartil_ota ' "$deck"; then
        echo "netlist has no aartil_ota subcircuit"
        return 1
    fi

    # operating point
    # The kit needs the hsa compatibility mode, which ngspice reads only from
    # .spiceinit, before the deck.
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"
    if ! (cd "$run" && ngspice -b "$deck" > run.log 2>&1); then
        echo "ngspice failed, see $run/run.log"
        return 1
    fi
    # The title line holds the schematic path, which may hold the word.
    if grep -v '^Circuit: ' "$run/run.log" | grep -qi 'error'; then
        echo "ngspice error, see $run/run.log"
        return 1
    fi

    # offset
    local values
    values=$(awk '$1 == "offset_mv" && $2 == "=" { print $3 }' "$run/run.log")
    if [ "$(printf '%s' "$values" | grep -c .)" -ne 1 ]; then
        echo "no single offset_mv in $run/run.log"
        return 1
    fi
    echo "$values"
}

# bench_case NAME MODE
bench_case() {
    local name=$1 mode=$2
    local folder=$work/$name result status=0
    mkdir -p "$folder"
    result=$(measure "$mode" "$bench" "$folder") || status=1
    if [ "$status" -eq 0 ]; then
        within_limit "$result" || status=1
        result="v(out) - v(inp) = $result mV, limit $limit_mv mV"
    fi
    report "$name" "$status" "$result"
}

# copy_project FOLDER
# The project rcfile, cells and scripts, without build/
copy_project() {
    mkdir -p "$1"
    cp -R "$root/xschemrc" "$root/cells" "$root/scripts" "$1/"
}

# refused NAME FOLDER SCHEMATIC PATTERN COUNT
# FOLDER/scripts/netlist.sh must fail on SCHEMATIC, write nothing and print
# COUNT lines that match PATTERN.
refused() {
    local name=$1 folder=$2 schematic=$3 pattern=$4 count=$5
    local status=0 lines
    "$folder/scripts/netlist.sh" "$schematic" "$folder/out/buffer_tb.spice" \
        > "$folder/log" 2>&1 && status=1
    [ -e "$folder/out/buffer_tb.spice" ] && status=1
    lines=$(grep -cE "$pattern" "$folder/log")
    [ "$lines" -eq "$count" ] || status=1
    report "$name" "$status" "$lines of $count lines match, $(grep -m1 -E "$pattern" "$folder/log")"
    [ "$status" -eq 0 ] || sed 's/^/    /' "$folder/log"
}

# ============================================================================
# Testbench, netlisted both ways
# ============================================================================

bench_case documented_command documented
bench_case netlist_script script

# from another working directory
folder=$work/other_directory
mkdir -p "$folder"
status=0
(cd "$folder" && HOME=$work/home &&
    : | xschem -n -s -q -x --rcfile "$root/xschemrc" -o . -N buffer_tb.spice "$root/$bench") \
    > "$folder/netlist.log" 2>&1 || status=1
grep -q '^\.subckt aartil_ota ' "$folder/buffer_tb.spice" 2>/dev/null || status=1
grep -qE '\?|IS MISSING' "$folder/buffer_tb.spice" 2>/dev/null && status=1
report other_directory "$status"

# ============================================================================
# Inputs that must fail
# ============================================================================

# missing testbench
for mode in documented script; do
    folder=$work/missing_$mode
    mkdir -p "$folder"
    status=0
    result=$(measure "$mode" tests/cases/symbol_tb/none.sch "$folder") && status=1
    report "missing_testbench_$mode" "$status" "$result"
done

# sizes file missing, every device unresolved
folder=$work/sizes_missing
copy_project "$folder"
rm "$folder/cells/aartil_ota/sizes.tcl"
refused sizes_missing "$folder" "$root/$bench" \
    '^netlist\.sh: unresolved value on XM[0-9]+ in subcircuit aartil_ota, line [0-9]+:' 10

# one size missing, only the bias row unresolved
folder=$work/size_one_missing
copy_project "$folder"
sed -i '/^set bias_l /d' "$folder/cells/aartil_ota/sizes.tcl"
refused size_one_missing "$folder" "$root/$bench" \
    '^netlist\.sh: unresolved value on XM(9|10) in subcircuit aartil_ota, line [0-9]+: L=\? XW=[0-9]+$' 2

# a Tcl error in the sizes file after every size is set
folder=$work/sizes_error
copy_project "$folder"
echo 'error "deliberate test error"' >> "$folder/cells/aartil_ota/sizes.tcl"
refused sizes_error "$folder" "$root/$bench" \
    '(deliberate test error|^netlist\.sh: error in .*xschemrc$)' 2

# an override wins over the sized value
folder=$work/override_applied
copy_project "$folder"
echo 'set tail_units 4' >> "$folder/cells/aartil_ota/overrides.tcl"
status=0
"$folder/scripts/netlist.sh" "$folder/cells/aartil_ota/aartil_ota.sch" "$folder/out/aartil_ota.spice" \
    --subckt > "$folder/log" 2>&1 || status=1
line=$(grep -m1 '^XM10 ' "$folder/out/aartil_ota.spice" 2>/dev/null)
grep -q ' W=8 nf=8 ' <<< "$line" || status=1
report override_applied "$status" "$line"

# overrides file missing, which must stop xschem in both modes
folder=$work/overrides_missing
copy_project "$folder"
rm "$folder/cells/aartil_ota/overrides.tcl"
refused overrides_missing "$folder" "$root/$bench" \
    '^ *xschemrc: no overrides file at .*/cells/aartil_ota/overrides\.tcl$' 1
status=0
(cd "$folder" && : | HOME=$work/home xschem -n -s -q -x --rcfile xschemrc \
    -o "$folder/documented" -N buffer_tb.spice "$root/$bench") > "$folder/documented.log" 2>&1 && status=1
[ -e "$folder/documented/buffer_tb.spice" ] && status=1
grep -q '^xschemrc: no overrides file' "$folder/documented.log" || status=1
report overrides_missing_documented "$status" "$(grep -m1 '^xschemrc:' "$folder/documented.log")"

# a Tcl error in the overrides file
folder=$work/overrides_error
copy_project "$folder"
echo 'error "deliberate test error"' >> "$folder/cells/aartil_ota/overrides.tcl"
refused overrides_error "$folder" "$root/$bench" \
    '(deliberate test error|^netlist\.sh: error in .*xschemrc$)' 2

# unresolved values at the top level, one ? and one {?}
folder=$work/bench_values
copy_project "$folder"
sed 's/name=Vinp value=1.65/name=Vinp value="tcleval($vcm_unset)"/; s/name=Cload m=1 value=2p/name=Cload m=1 value=\\{?\\}/' \
    "$root/$bench" > "$folder/buffer_tb.sch"
refused bench_values "$folder" "$folder/buffer_tb.sch" \
    '^netlist\.sh: unresolved value on (Vinp in the top level, line [0-9]+: \?|Cload in the top level, line [0-9]+: \{\?\})$' 2

# port table garbled or missing
folder=$work/ports_garbled
copy_project "$folder"
sed -i 's/^    vss     inout   ground$/    vss     inout/' "$folder/cells/aartil_ota/ports.tcl"
status=0
"$folder/scripts/netlist.sh" "$folder/cells/aartil_ota/aartil_ota.sch" "$folder/out/aartil_ota.spice" \
    --subckt > "$folder/log" 2>&1 && status=1
grep -q 'ports holds 17 words' "$folder/log" || status=1
report ports_garbled "$status" "$(tail -1 "$folder/log")"

folder=$work/ports_missing
copy_project "$folder"
rm "$folder/cells/aartil_ota/ports.tcl"
status=0
"$folder/scripts/netlist.sh" "$folder/cells/aartil_ota/aartil_ota.sch" "$folder/out/aartil_ota.spice" \
    --subckt > "$folder/log" 2>&1 && status=1
grep -q 'no port order known for aartil_ota' "$folder/log" || status=1
report ports_missing "$status" "$(tail -1 "$folder/log")"

# PDK_ROOT unset, and a kit folder with no sky130A
for case in "pdk_root_unset|env -u PDK_ROOT|PDK_ROOT is not set" \
            "kit_missing|env PDK_ROOT=$work/nokit|no kit xschemrc at $work/nokit/"; do
    IFS='|' read -r name environment message <<< "$case"
    folder=$work/$name
    mkdir -p "$folder"
    status=0
    (cd "$root" && : | HOME=$work/home $environment xschem -n -s -q -x --rcfile xschemrc \
        -o "$folder" -N buffer_tb.spice "$bench") > "$folder/log" 2>&1 && status=1
    [ -e "$folder/buffer_tb.spice" ] && status=1
    grep -qF "xschemrc: $message" "$folder/log" || status=1
    report "$name" "$status" "$(grep -m1 '^xschemrc:' "$folder/log")"
done

# ============================================================================
# Offset limit
# ============================================================================

for case in "limit_inside 29.9 0" "limit_inside_negative -29.9 0" \
            "limit_past 30.1 1" "limit_past_negative -30.1 1" \
            "limit_garbled 1.2.3 1" "limit_empty '' 1"; do
    read -r name value want <<< "$case"
    [ "$value" = "''" ] && value=
    status=0
    within_limit "$value" || status=1
    [ "$status" -eq "$want" ]
    report "$name" $?
done

summary
