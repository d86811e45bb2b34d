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
    rm -f "$scratch" "$log"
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
rcfile=$root/xschemrc

schematic=$(realpath -m "${positional[0]}")
output=$(realpath -m "${positional[1]}")
outdir=$(dirname "$output")
scratch=$outdir/.$(basename "$output").tmp
log=$outdir/.$(basename "$output").log

[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$rcfile" ] || fail "no xschemrc at $rcfile"
mkdir -p "$outdir"
rm -f "$output" "$scratch" "$log"

# private home for xschem
# CI starts with an empty HOME, and xschem will not run without ~/.xschem.
export HOME=$root/build/xschem/home
mkdir -p "$HOME/.xschem"

# netlist
# xschem drops its own messages in batch unless stdin is a pipe, so it is
# given an empty one and the messages go to the log.
setup="set undo_type memory; set top_is_subckt $subckt"
status=0
: | xschem -n -s -q -x --rcfile "$rcfile" --tcl "$setup" \
    -o "$outdir" -N "$(basename "$scratch")" "$schematic" > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    sed 's/^/    /' "$log" >&2
    fail "xschem exited with status $status on $schematic"
fi

# errors in the xschemrc
# xschem reports them and netlists on, so the deck checks below still run
# and name what the error left unset.
rc_error=0
if grep -A3 'Tcl_AppInit() error' "$log" | sed 's/^/    /' >&2; then
    rc_error=1
fi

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

# unresolved values
# xschem writes a value it cannot resolve as ? or {?}. A device with
# spiceprefix=X also breaks its line there, and the pieces come out as lines
# such as XW=?, which are charged to the device above them.
awk '
    NF == 0 || /^\*/ { next }
    tolower($1) == ".subckt" { cell = "subcircuit " $2; next }
    tolower($1) == ".ends"   { cell = ""; next }
    {
        stray = ($1 ~ /=/ && $1 !~ /^[+.]/)
        if (!stray && $1 !~ /^\+/) device = $1
        for (i = 1; i <= NF; i++) {
            value = $i
            sub(/^[^=]*=/, "", value)
            if (value ~ /^\{?\?\}?$/ || (stray && i == 1)) {
                key = device " in " (cell == "" ? "the top level" : cell)
                if (!(key in fields)) {
                    keys[++count] = key
                    first_line[key] = NR
                }
                fields[key] = fields[key] " " $i
            }
        }
    }
    END {
        for (i = 1; i <= count; i++)
            printf "netlist.sh: unresolved value on %s, line %d:%s\n", keys[i], first_line[keys[i]], fields[keys[i]]
        exit count > 0
    }' "$scratch" >&2 || fail "unresolved values in $schematic"

[ "$rc_error" -eq 0 ] || fail "error in $rcfile"

# port order of the cell
if [ "$subckt" -eq 1 ]; then
    cell=$(basename "$schematic" .sch)
    port_table=$root/cells/$cell/ports.tcl
    [ -f "$port_table" ] || fail "no port order known for $cell, $port_table is missing"
    ports=$(tclsh "$root/scripts/port_order.tcl" "$port_table" 2>&1) ||
        fail "cannot read $port_table: ${ports%%$'\n'*}"
    line=$(grep -m1 -i "^\.subckt $cell " "$scratch" || true)
    [ -n "$line" ] || fail "no .subckt $cell line in the netlist"
    found=$(echo "$line" | cut -d' ' -f3- | tr -s ' ' | sed 's/ *$//')
    [ "$found" = "$ports" ] ||
        fail "port order of $cell is '$found', expected '$ports'"
fi

mv "$scratch" "$output"
rm -f "$log"
echo "netlist.sh: wrote $output"
