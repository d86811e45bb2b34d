#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_lef.sh  The block LEF as OpenROAD reads it, and its outline
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
tech=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
lef=$root/views/aartil_ota.lef
gds=$root/build/gds/aartil_ota.gds
python=${PYTHON_EXE:-python3}
work=$root/build/tests/lef
rm -rf "$work"
mkdir -p "$work"
source "$root/tests/lib.sh"

# ============================================================================
# Port table of the README
# ============================================================================
# readme_ports FILE: rows of the table headed | Position | Port | Direction |
# Use |, as "name DIRECTION USE"; fails unless there are six well-formed rows.
readme_ports() {
    awk -F'|' '
        /^\| *Position *\| *Port *\| *Direction *\| *Use *\|/ { inside = 1; next }
        inside && /^\|[- |]+\|$/ { next }
        inside && /^\|/ {
            gsub(/ /, "", $3); gsub(/ /, "", $4); gsub(/ /, "", $5)
            print $3, toupper($4), toupper($5)
            next
        }
        inside { exit }
    ' "$1" > "$2" || return 1
    [ "$(wc -l < "$2")" -eq 6 ] || return 1
    ! grep -qvE '^[a-z0-9_]+ (INPUT|OUTPUT|INOUT) (SIGNAL|POWER|GROUND)$' "$2"
}

status=0
readme_ports "$root/README.md" "$work/expected" || status=1
report readme_table $status

grep -v '^| 5 | vdd |' "$root/README.md" > "$work/readme_short.md"
status=0
readme_ports "$work/readme_short.md" "$work/short" && status=1
report readme_row_missing $status

sed 's/^| 5 | vdd | inout | power |/| 5 | vdd | inout | supply |/' "$root/README.md" > "$work/readme_garbled.md"
status=0
readme_ports "$work/readme_garbled.md" "$work/garbled" && status=1
report readme_use_garbled $status

# ============================================================================
# Pins in OpenROAD
# ============================================================================
# pins CASE LEF: places the block in OpenROAD and compares its pins with the
# README's table. Returns 0 when every pin matches, 1 when OpenROAD fails or
# does not place the block, and 2 when the pins differ.
pins() {
    local folder=$work/$1
    mkdir -p "$folder"
    TECH_LEF=$tech BLOCK_LEF=$2 WORK=$folder \
        openroad -exit -no_init "$root/tests/lef_pins.tcl" > "$folder/log" 2>&1 || return 1
    grep -q '^placed aartil_ota at .* status FIRM$' "$folder/log" || return 1
    grep '^pin ' "$folder/log" | cut -d' ' -f2- > "$folder/pins"
    diff "$work/expected" "$folder/pins" > "$folder/diff" || return 2
}

# must_fail CASE LEF HOW: passes when pins returns HOW
must_fail() {
    local status=0
    pins "$1" "$2"
    [ $? -eq "$3" ] || status=1
    report "$1" $status
}

status=0
pins committed "$lef" || status=1
report committed $status
[ $status -eq 0 ] || sed 's/^/    /' "$work/committed/log" "$work/committed/diff" 2>/dev/null | tail -20

# out read as an input
sed '/^  PIN out$/,/^  END out$/s/DIRECTION OUTPUT/DIRECTION INPUT/' "$lef" > "$work/out_input.lef"
must_fail out_input "$work/out_input.lef" 2

# vdd as a signal net
sed '/^  PIN vdd$/,/^  END vdd$/s/USE POWER/USE SIGNAL/' "$lef" > "$work/vdd_signal.lef"
must_fail vdd_signal "$work/vdd_signal.lef" 2

# no direction and no use, as Magic writes without port classes
grep -vE '^ +(DIRECTION|USE) ' "$lef" > "$work/bare.lef"
must_fail bare "$work/bare.lef" 2

# vss missing
sed '/^  PIN vss$/,/^  END vss$/d' "$lef" > "$work/no_vss.lef"
must_fail no_vss "$work/no_vss.lef" 2

# cut off halfway, and missing
head -n 30 "$lef" > "$work/cut.lef"
must_fail cut "$work/cut.lef" 1
must_fail missing "$work/none.lef" 1

# ============================================================================
# Outline over every GDS layer
# ============================================================================
status=0
"$python" "$root/tests/lef_outline.py" "$gds" "$lef" > "$work/outline.log" 2>&1 || status=1
report outline $status
cat "$work/outline.log"

# outline_fails CASE GDS LEF
outline_fails() {
    local status=0
    "$python" "$root/tests/lef_outline.py" "$2" "$3" > "$work/$1.log" 2>&1 && status=1
    report "$1" $status
}

# An outline on the GDS's own extent passes, and one with any side moved in
# by a 5 nm step fails.
read -r x1 y1 x2 y2 <<< "$("$python" - "$gds" <<'PYTHON'
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cells()[0].dbbox()
print(box.left, box.bottom, box.right, box.top)
PYTHON
)"

# outline_lef X1 Y1 X2 Y2: the committed LEF with that outline
outline_lef() {
    awk -v x1="$1" -v y1="$2" -v x2="$3" -v y2="$4" '
        /^ *ORIGIN / { printf "  ORIGIN %.3f %.3f ;\n", -x1, -y1; next }
        /^ *SIZE / { printf "  SIZE %.3f BY %.3f ;\n", x2 - x1, y2 - y1; next }
        { print }' "$lef"
}
step() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", a + b }'
}

outline_lef "$x1" "$y1" "$x2" "$y2" > "$work/tight.lef"
status=0
"$python" "$root/tests/lef_outline.py" "$gds" "$work/tight.lef" > "$work/tight.log" 2>&1 || status=1
report outline_tight $status

outline_lef "$(step "$x1" 0.005)" "$y1" "$x2" "$y2" > "$work/left_in.lef"
outline_fails outline_left_in "$gds" "$work/left_in.lef"
outline_lef "$x1" "$(step "$y1" 0.005)" "$x2" "$y2" > "$work/bottom_in.lef"
outline_fails outline_bottom_in "$gds" "$work/bottom_in.lef"
outline_lef "$x1" "$y1" "$(step "$x2" -0.005)" "$y2" > "$work/right_in.lef"
outline_fails outline_right_in "$gds" "$work/right_in.lef"
outline_lef "$x1" "$y1" "$x2" "$(step "$y2" -0.005)" > "$work/top_in.lef"
outline_fails outline_top_in "$gds" "$work/top_in.lef"
grep -v '^ *SIZE ' "$lef" > "$work/no_size.lef"
outline_fails outline_no_size "$gds" "$work/no_size.lef"
outline_fails outline_no_gds "$work/none.gds" "$lef"

summary
