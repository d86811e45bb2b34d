#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# netlist.sh  Batch netlist of an xschem schematic
# ----------------------------------------------------------------------------
set -euo pipefail

usage() {
    echo "usage: scripts/netlist.sh SCHEMATIC OUTPUT [--subckt]" >&2
    exit 2
}

fail() {
    echo "netlist.sh: $*" >&2
    rm -f "$scratch"
    exit 1
}

# arguments
subckt=0
positional=()
for argument in "$@"; do
    case $argument in
        --subckt) subckt=1 ;;
        -*)       usage ;;
        *)        positional+=("$argument") ;;
    esac
done
[ ${#positional[@]} -eq 2 ] || usage

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
sizes=$root/cells/aartil_ota/sizes.tcl

schematic=$(realpath -m "${positional[0]}")
output=$(realpath -m "${positional[1]}")
outdir=$(dirname "$output")
scratch=$outdir/.$(basename "$output").tmp

[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$rcfile" ] || fail "no xschemrc at $rcfile"
[ -f "$sizes" ] || fail "no sizes file $sizes"
mkdir -p "$outdir"
rm -f "$output" "$scratch"

# private home for xschem
# CI starts with an empty HOME, and xschem will not run without ~/.xschem.
export HOME=$root/build/xschem/home
mkdir -p "$HOME/.xschem"

# netlist
# The library path is appended after the kit's xschemrc has set it, so the
# benches can place cells/NAME/NAME.sym as NAME/NAME.sym.
setup="set undo_type memory"
setup+="; source {$sizes}"
setup+="; append XSCHEM_LIBRARY_PATH {:$root/cells}"
setup+="; set top_is_subckt $subckt"

status=0
xschem -n -s -q -x --rcfile "$rcfile" --tcl "$setup" \
    -o "$outdir" -N "$(basename "$scratch")" "$schematic" || status=$?
[ "$status" -eq 0 ] || fail "xschem exited with status $status on $schematic"

# checks on the deck
[ -s "$scratch" ] || fail "xschem wrote no netlist for $schematic"
if grep -n 'tcleval(' "$scratch" >&2; then
    fail "unresolved tcleval in $schematic"
fi
if grep -n '\$[A-Za-z_{]' "$scratch" >&2; then
    fail "unresolved variable in $schematic"
fi
if grep -n 'IS MISSING' "$scratch" >&2; then
    fail "missing symbol or schematic in $schematic"
fi
if grep -n '=?' "$scratch" >&2; then
    fail "attribute with no value in $schematic"
fi

# port order of the cell
if [ "$subckt" -eq 1 ]; then
    cell=$(basename "$schematic" .sch)
    case $cell in
        aartil_ota) ports="inp inn out ibias vdd vss" ;;
        *)          fail "no port order known for $cell" ;;
    esac
    line=$(grep -m1 -i "^\.subckt $cell " "$scratch" || true)
    [ -n "$line" ] || fail "no .subckt $cell line in the netlist"
    found=$(echo "$line" | cut -d' ' -f3- | tr -s ' ' | sed 's/ *$//')
    [ "$found" = "$ports" ] ||
        fail "port order of $cell is '$found', expected '$ports'"
fi

mv "$scratch" "$output"
echo "netlist.sh: wrote $output"
