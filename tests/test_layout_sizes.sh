#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_layout_sizes.sh  Sizes and overrides as the layout script reads them
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/tests/layout_sizes
rm -rf "$work"
mkdir -p "$work"
source "$root/tests/lib.sh"

# copy_project FOLDER: library, cell and scripts, without build/
copy_project() {
    mkdir -p "$1"
    cp -R "$root/aartil" "$root/cells" "$root/scripts" "$1/"
}

# draw FOLDER: runs the layout script in FOLDER, log in FOLDER/layout.log
draw() {
    (cd "$1" && AARTIL_SCRIPT=cells/aartil_ota/layout.tcl magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" scripts/magic_batch.tcl) \
        > "$1/layout.log" 2>&1
}

# set_size FOLDER NAME VALUE
set_size() {
    sed -i "s/^set $2 .*/set $2 $3/" "$1/cells/aartil_ota/sizes.tcl"
}

# GDS with the dates of the library and cells zeroed
undated() {
    python3 - "$1" <<'PYTHON'
import sys
data = bytearray(open(sys.argv[1], "rb").read())
at = 0
while at + 4 <= len(data):
    length = int.from_bytes(data[at:at + 2], "big")
    if length < 4:
        break
    if data[at + 2] in (0x01, 0x05):
        data[at + 4:at + length] = bytes(length - 4)
    at += length
sys.stdout.buffer.write(data)
PYTHON
}

# drawn NAME FOLDER: the layout script ends cleanly and writes the GDS
drawn() {
    local status=0
    draw "$2" || status=1
    [ -s "$2/build/gds/aartil_ota.gds" ] || status=1
    report "$1" "$status" "$(grep -m1 '^aartil_ota:' "$2/layout.log" || tail -3 "$2/layout.log")"
}

# refused NAME FOLDER PATTERN: the layout script fails, writes no GDS and
# prints PATTERN
refused() {
    local status=0
    draw "$2" && status=1
    [ -e "$2/build/gds/aartil_ota.gds" ] && status=1
    grep -qE -- "$3" "$2/layout.log" || status=1
    report "$1" "$status" "$(grep -m1 -E '^error: ' "$2/layout.log")"
}

# ============================================================================
# Mirror unit count
# ============================================================================

folder=$work/mirror_4
copy_project "$folder"
set_size "$folder" mirror_units 4
drawn mirror_4 "$folder"

for case in mirror_3:3 mirror_0:0 mirror_fraction:2.5 mirror_negative:-2 mirror_garbled:two; do
    name=${case%%:*}
    folder=$work/$name
    copy_project "$folder"
    set_size "$folder" mirror_units "${case#*:}"
    refused "$name" "$folder" "mirror_units must be an even whole number"
done

folder=$work/mirror_missing
copy_project "$folder"
sed -i '/^set mirror_units /d' "$folder/cells/aartil_ota/sizes.tcl"
refused mirror_missing "$folder" 'can.t read "mirror_units"'

# ============================================================================
# Overrides
# ============================================================================

# An override must draw exactly what the same value in sizes.tcl draws.
folder=$work/tail_sized
copy_project "$folder"
set_size "$folder" tail_units 4
drawn tail_sized "$folder"

folder=$work/tail_overridden
copy_project "$folder"
echo 'set tail_units 4' >> "$folder/cells/aartil_ota/overrides.tcl"
drawn tail_overridden "$folder"

folder=$work/tail_unchanged
copy_project "$folder"
drawn tail_unchanged "$folder"

sized=$(undated "$work/tail_sized/build/gds/aartil_ota.gds" | md5sum)
overridden=$(undated "$work/tail_overridden/build/gds/aartil_ota.gds" | md5sum)
unchanged=$(undated "$work/tail_unchanged/build/gds/aartil_ota.gds" | md5sum)
[ "$overridden" = "$sized" ]
report override_drawn $?
[ "$overridden" != "$unchanged" ]
report override_differs_from_sizes $?

folder=$work/overrides_missing
copy_project "$folder"
rm "$folder/cells/aartil_ota/overrides.tcl"
refused overrides_missing "$folder" 'couldn.t read file ".*overrides\.tcl"'

folder=$work/overrides_error
copy_project "$folder"
echo 'error "deliberate test error"' >> "$folder/cells/aartil_ota/overrides.tcl"
refused overrides_error "$folder" 'deliberate test error'

summary
