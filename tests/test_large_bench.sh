#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_large_bench.sh  Swing and settling measures against toy buffers
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/large
slew_toy=$cases/slew_toy.spice
bowed_toy=$cases/bowed_toy.spice
limits=$root/signoff/ota.limits.toml
work=$root/build/tests/large_bench
export OMP_NUM_THREADS=1

# The toys meet their closed forms within 0.04 ns and 1 uV in ngspice 45.
# The settling tolerance keeps the 499 ns and 501 ns cases on their own
# sides of 500 ns, and catches an edge time taken from the last sample
# before the midpoint (0.2 ns late on the toy). The swing of the bowed toy
# reads 0.17 mV short (see its header).
settle_tolerance=0.1
swing_tolerance=0.0002
window=1000

rm -rf "$work"
mkdir -p "$work"
cd "$work"
source "$root/tests/lib.sh"

# ============================================================================
# Cases
# ============================================================================
# Settling on the slew toy, whose closed forms its header derives. Rising
# first is vlo 1.3 V and vhi 2.3 V, falling first the two turned round. The
# latched buffer is the toy with inp and inn swapped, which ends at a rail.
#   case                      vlo  vhi  iup      idn  vos  inputs   rise      fall
settling_cases="
    rise_worse                1.3  2.3  4u       6u  5m   normal   571.4631  392.5949
    rise_worse_falling_first  2.3  1.3  4u       6u  5m   normal   571.4631  392.5949
    fall_worse                1.3  2.3  7u       5u  5m   normal   341.9121  463.9201
    fall_worse_falling_first  2.3  1.3  7u       5u  5m   normal   341.9121  463.9201
    limit_499                 1.3  2.3  4.6224u  6u  5m   normal   498.9987  392.5949
    limit_501                 1.3  2.3  4.6026u  6u  5m   normal   500.9989  392.5949
    offset_29mv               1.3  2.3  6u       6u  29m  normal   392.5949  392.5949
    offset_31mv               1.3  2.3  6u       6u  31m  normal   $window   $window
    latched                   1.3  2.3  6u       6u  5m   swapped  $window   $window
"

# Swing on the bowed follower, and whether it meets the row. An offset at
# vcm past the 30 mV latch test gives 0 without a sweep.
#   case          low     high    vos  swing   meets
swing_cases="
    swing_under   0.5500  2.0490  20m  1.4990  0
    swing_over    0.5500  2.0510  20m  1.5010  1
    swing_vos_29  0.5500  2.0510  29m  1.5010  1
    swing_vos_31  0.5500  2.0510  31m  0       0
"

# ============================================================================
# Row limits and control blocks
# ============================================================================

# row_limit NAME SIDE: the min or max of a row of the limits file
row_limit() {
    python3 - "$limits" "$1" "$2" <<'EOF'
import sys, tomllib
path, name, side = sys.argv[1:]
with open(path, "rb") as handle:
    rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == name]
if len(rows) != 1 or side not in rows[0]:
    sys.exit(f"{path} has no single row {name} with a {side}")
print(rows[0][side])
EOF
}

status=0
settle_max=$(row_limit settling max) && swing_min=$(row_limit swing min) || status=1
report row_limits "$status" "settling at most ${settle_max:-?} ns, swing at least ${swing_min:-?} V"

for bench in large mc; do
    status=1
    sed -n '/^\.control$/,/^\.endc$/p' "$root/build/benches/$bench.spice" > $bench.control 2> /dev/null &&
        grep -q '^print settle_ns$' $bench.control && status=0
    report ${bench}_control "$status"
done

# The toys carry the bench's stimulus, so the closed forms hold for it.
pulse() {
    grep -o -m1 '^Vinp .*PULSE([^)]*)' "$1" 2> /dev/null | grep -o 'PULSE(.*'
}
toy_pulse=$(pulse "$slew_toy")
for bench in large mc; do
    status=1
    bench_pulse=$(pulse "$root/build/benches/$bench.spice")
    [ -n "$toy_pulse" ] && [ "$toy_pulse" = "$bench_pulse" ] && [ "$(pulse "$bowed_toy")" = "$toy_pulse" ] &&
        status=0
    report stimulus_$bench "$status" "${bench_pulse:-no Vinp pulse}"
done

# ============================================================================
# Decks
# ============================================================================

# with_line FILE PREFIX LINE: LINE in place of the one line that starts
# with PREFIX
with_line() {
    [ "$(grep -c "^$2" "$1")" -eq 1 ] || {
        echo "$1: no single line starts with $2" >&2
        return 1
    }
    awk -v prefix="$2" -v line="$3" 'index($0, prefix) == 1 { $0 = line } { print }' "$1" > "$1.new" &&
        mv "$1.new" "$1"
}

# edited FILE EDIT: FILE after the sed EDIT, which must change it
edited() {
    sed "$2" "$1" > "$1.new"
    if cmp -s "$1" "$1.new"; then
        echo "$1: the edit '$2' matched no line" >&2
        return 1
    fi
    mv "$1.new" "$1"
}

# start FOLDER TOY: the toy without its .end, as FOLDER/circuit.spice
start() {
    rm -rf "$1"
    mkdir -p "$1"
    sed '/^\.end$/d' "$2" > "$1/circuit.spice"
}

# simulate FOLDER CONTROL: the deck and its run in FOLDER, with the status
# of ngspice
simulate() {
    { cat "$1/circuit.spice" "$2"; echo ".end"; } > "$1/deck.spice"
    (cd "$1" && ngspice -b deck.spice > run.log 2>&1 < /dev/null)
}

# finish FOLDER CONTROL: a clean run, which exits 0 with no error in its log
finish() {
    simulate "$1" "$2" && ! grep -qi 'error' "$1/run.log"
}

# case_deck FOLDER CASE: the toy at one case of the tables above
case_deck() {
    local line
    line=$(awk -v name="$2" '$1 == name' <<< "$settling_cases$swing_cases")
    [ -n "$line" ] || {
        echo "no case $2" >&2
        return 1
    }
    set -- "$1" $line
    if [ $# -eq 7 ]; then
        start "$1" "$bowed_toy" &&
            with_line "$1/circuit.spice" ".param low=" ".param low=$3 high=$4 vos=$5"
        return
    fi
    start "$1" "$slew_toy" &&
        with_line "$1/circuit.spice" ".param vlo=" ".param vlo=$3 vhi=$4" &&
        with_line "$1/circuit.spice" ".param iup=" ".param iup=$5 idn=$6 vos=$7" || return 1
    if [ "$8" = swapped ]; then
        edited "$1/circuit.spice" 's/^\(Bgm .*\)gm\*(v(inp) - v(inn) + vos)/\1gm*(v(inn) - v(inp) + vos)/'
    fi
}

# closed_form CASE FIGURE
closed_form() {
    awk -v name="$1" -v figure="$2" '$1 == name {
        if (NF == 6) { print $5; exit }
        if (figure == "settle_rise_ns") print $8
        else if (figure == "settle_fall_ns") print $9
        else print ($8 > $9) ? $8 : $9
        exit
    }' <<< "$settling_cases$swing_cases"
}

# ============================================================================
# Reading
# ============================================================================

# agrees NAME LOG FIGURE EXPECTED TOLERANCE: a case on one figure
agrees() {
    local figure status=1
    figure=$(value "$3" "$2")
    near "$figure" "$4" "$5" && status=0
    report "$1" "$status" "$3 ${figure:-missing}, closed form $4"
}

# judged NAME LOG FIGURE SIDE LIMIT WANT: the figure is a number and meets
# the row (WANT 1) or misses it (WANT 0)
judged() {
    local figure meets status=1
    figure=$(value "$3" "$2")
    if number "$figure"; then
        meets=$(awk -v v="$figure" -v side="$4" -v limit="$5" \
            'BEGIN { print (side == "max") ? (v <= limit) : (v >= limit) }')
        [ "$meets" -eq "$6" ] && status=0
    fi
    report "$1" "$status" "$3 ${figure:-missing} against $4 $5"
}

# caught NAME LOG FIGURE EXPECTED TOLERANCE: a planted defect reads its
# figure as a number outside tolerance; a missing figure is no catch
caught() {
    local figure status=1
    figure=$(value "$3" "$2")
    number "$figure" && ! near "$figure" "$4" "$5" && status=0
    report "$1" "$status" "$3 ${figure:-missing}, closed form $4"
}

# ============================================================================
# Settling
# ============================================================================
# Each case runs on the control blocks of both benches.

settling_figures="settle_rise_ns settle_fall_ns settle_ns"
for name in $(awk 'NF { print $1 }' <<< "$settling_cases"); do
    for bench in large mc; do
        folder=${bench}_$name
        status=0
        case_deck "$folder" "$name" && finish "$folder" $bench.control || status=1
        report ${folder}_runs "$status"
        for figure in $settling_figures; do
            agrees ${folder}_${figure%_ns} "$folder/run.log" $figure "$(closed_form $name $figure)" "$settle_tolerance"
        done
    done
done

for case in "limit_499 1" "limit_501 0" "latched 0"; do
    read -r name want <<< "$case"
    for bench in large mc; do
        judged ${bench}_${name}_row ${bench}_$name/run.log settle_ns max "$settle_max" "$want"
    done
done

# The pass script on the mc runs. The toy's loop meets the gain, ugf, pm
# and idd rows, so the step decides.
for case in "limit_499 1" "limit_501 0" "latched 0"; do
    read -r name want <<< "$case"
    status=1
    printed=$(python3 "$root/benches/pass.py" "$limits" mc_$name/run.log 2>&1)
    [ "$(grep -c '^pass = ' <<< "$printed")" -eq 1 ] && grep -qx "pass = $want" <<< "$printed" && status=0
    report mc_${name}_pass "$status" "$(grep -m1 -e '^pass' -e 'pass.py' <<< "$printed")"
done

# ============================================================================
# Input with fewer than two edges
# ============================================================================
# ngspice must exit non-zero with the bench's message and no settling figure.

for case in "one_edge|s/999n 8000n)$/8000n 16000n)/" "no_edge|s/ PULSE(.*)$//"; do
    IFS='|' read -r name edit <<< "$case"
    for bench in large mc; do
        folder=${bench}_$name
        status=1
        if case_deck "$folder" rise_worse && edited "$folder/circuit.spice" "$edit" &&
            ! simulate "$folder" $bench.control; then
            grep -q 'fewer than two edges' "$folder/run.log" &&
                ! grep -q '^settle' "$folder/run.log" && status=0
        fi
        report ${folder}_fails "$status" "$(grep -m1 -i 'error' "$folder/run.log" 2> /dev/null)"
    done
done

# ============================================================================
# Swing
# ============================================================================

while read -r name low high vos swing want; do
    [ -n "$name" ] || continue
    folder=large_$name
    status=0
    case_deck "$folder" "$name" && finish "$folder" large.control || status=1
    report ${folder}_runs "$status"
    agrees ${folder}_swing "$folder/run.log" swing_v "$swing" "$swing_tolerance"
    judged ${folder}_row "$folder/run.log" swing_v min "$swing_min" "$want"
done <<< "$swing_cases"

# ============================================================================
# Planted defects in copies of the control blocks
# ============================================================================
# Each copy must run clean and read its figure outside tolerance on the case
# named. An edit that matches no line of a block fails its case.

# plant NAME BENCH EDIT: the control block of BENCH with EDIT, as NAME.control
plant() {
    cp $2.control "$1.control" && edited "$1.control" "$3"
}

# planted NAME BENCH CASE FIGURE EDIT
planted() {
    local folder=planted_${2}_$1 tolerance=$settle_tolerance status=0
    [ "$4" = swing_v ] && tolerance=$swing_tolerance
    plant "$folder" "$2" "$5" && case_deck "$folder" "$3" && finish "$folder" "$folder.control" || status=1
    report ${folder}_runs "$status"
    caught "$folder" "$folder/run.log" "$4" "$(closed_form "$3" "$4")" "$tolerance"
}

for bench in large mc; do
    planted band_2mv $bench rise_worse settle_ns \
        's/^\(    let away = abs(vout - final) gt \)1m$/\12m/; s/(d0 - 1m)/(d0 - 2m)/'
    planted latch_test_removed $bench latched settle_ns \
        's/^  if abs(final - vin\[last\]) le 30m$/  if 1/'
    planted latch_50mv $bench offset_31mv settle_ns \
        's/^\(  if abs(final - vin\[last\]) le \)30m$/\150m/'
    planted latch_20mv $bench offset_29mv settle_ns \
        's/^\(  if abs(final - vin\[last\]) le \)30m$/\120m/'
    planted from_level_end $bench rise_worse settle_ns \
        's/^      let settle\[edge\] = tk - tstart$/      let settle[edge] = time[last] - tk/'
    planted from_sample_before $bench rise_worse settle_ns \
        's/^let \(t[12]\) = \(time\[i[12]-1\]\) + .*/let \1 = \2/'
    planted level_end_past_edge $bench rise_worse settle_ns \
        's/^let e1 = vecmax(idx\*(time le t2 - 2n))$/let e1 = vecmax(idx*(time le t2 + 2n))/'
    planted labels_turned $bench rise_worse settle_rise_ns \
        's/^  let rising\[edge\] = vin\[last\] gt mid$/  let rising[edge] = vin[last] lt mid/'
    planted better_edge $bench rise_worse settle_ns \
        's/^let settle_ns = vecmax(settle)\*1e9$/let settle_ns = vecmin(settle)*1e9/'
    planted first_edge_only $bench rise_worse_falling_first settle_ns \
        's/^let settle_ns = vecmax(settle)\*1e9$/let settle_ns = settle[0]*1e9/'
done

planted swing_band_20mv large swing_under swing_v \
    '/^  let bad = dev gt 10m$/s/10m/20m/; /^      let r = .*dev\[/s/10m/20m/'
planted swing_offset_kept large swing_under swing_v \
    's/^  let dev = abs(v(out) - v(inp) - op1.vos)$/  let dev = abs(v(out) - v(inp))/'

# A band around the input's value is never entered when the buffer has an
# offset, so the interpolation reads past the last sample. That must show
# as an ngspice error. ngspice still exits 0 and prints the figures as 0,
# and it is signoff's voiding of a run with an error that keeps them out.
for bench in large mc; do
    folder=planted_${bench}_band_around_input
    status=1
    if plant "$folder" $bench 's/^  let final = vout\[last\]$/  let final = vin[last]/' &&
        case_deck "$folder" rise_worse && ! finish "$folder" "$folder.control"; then
        grep -q '^Error' "$folder/run.log" && status=0
    fi
    report "$folder" "$status" "$(grep -m1 '^Error' "$folder/run.log" 2> /dev/null)"
done

summary
