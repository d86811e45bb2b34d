#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sweep.sh  One device sweep run into build/lut
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
export OMP_NUM_THREADS=1

if [ $# -ne 1 ]; then
    echo "usage: sizing/sweep.sh TYPE_CORNER" >&2
    exit 2
fi
run=$1
tables=$root/build/lut
folder=$tables/run/$run

stop() {
    echo "sweep $run: $1" >&2
    exit 1
}

rm -rf "$folder"
mkdir -p "$folder"
tclsh "$root/sizing/sweep.tcl" deck "$run" "$folder" || stop "no deck written"

# The kit needs the hsa compatibility mode, which ngspice reads only from
# .spiceinit, before the deck.
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"

cd "$folder"
for deck in deck width; do
    ngspice -b $deck.spice > $deck.log 2>&1 || stop "ngspice failed, see $folder/$deck.log"
    if grep -qiE 'error|no such vector|not found' $deck.log; then
        stop "ngspice reported an error, see $folder/$deck.log"
    fi
done
for file in sweep.txt junction.txt width.txt; do
    [ -s "$file" ] || stop "ngspice wrote no $file"
done

# the tables are written beside each other, the junction table last
awk -v run="$run" -f "$root/sizing/csv.awk" -f "$root/sizing/sweep_csv.awk" plan.txt sweep.txt > table.csv ||
    stop "device table not written"
awk -v run="$run" -f "$root/sizing/csv.awk" -f "$root/sizing/junction_csv.awk" plan.txt junction.txt > junction.csv ||
    stop "junction table not written"
awk -v run="$run" -f "$root/sizing/csv.awk" -f "$root/sizing/width_csv.awk" plan.txt width.txt > width.csv ||
    stop "width table not written"
rm sweep.txt
mv table.csv "$tables/$run.csv"
mv width.csv "$tables/${run}_width.csv"
mv junction.csv "$tables/${run}_junction.csv"
