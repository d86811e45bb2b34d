#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench_deck.sh  Sign-off deck of a bench schematic
# ----------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: scripts/bench_deck.sh SCHEMATIC DECK" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$2
template=$(dirname "$deck")/template/$(basename "$deck")

# The bench is also a CACE template, so its netlist goes through the
# translator.
rm -f "$deck"
"$root/scripts/netlist.sh" "$1" "$template"
python3 "$root/scripts/cace_deck.py" "$template" "$deck"
