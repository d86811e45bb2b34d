#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_large_bench.sh  Swing, settling and step error against toy buffers
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/large
slew_toy=$cases/slew_toy.spice
bowed_toy=$cases/bowed_toy.spice
limits=$root/signoff/ota.limits.toml
datasheet=$root/benches/cace/aartil_ota.yaml
template=$root/build/benches/template/large.spice
work=$root/build/tests/large_bench
export OMP_NUM_THREADS=1

# The toys meet their closed forms within 0.04 ns and 5 uV in ngspice 45.
# The settling tolerance keeps the 499 ns and 501 ns cases on their own
# sides of 500 ns, and catches an edge time taken from the last sample
# before the midpoint (0.2 ns late on the toy). The swing ends keep the
# 1.499 V and 1.501 V cases on their own sides of the row, and catch an end
# taken 10 mV off, at a segment's first point instead of its midpoint.
settle_tolerance=0.1
end_tolerance=0.0001
ugf_tolerance=0.01%
step_tolerance=0.001
window=1000

# vcm, C = Cload + Cin and the ugf row of the bowed toy
toy_vcm=1.65
toy_capacitance=2.2e-12
toy_ugf_row=10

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

# Swing on the bowed follower, whose closed forms its header derives. Its
# slope falls to 1 - 1/101 at low and high, and its ugf to 10 MHz at ulow
# and uhigh. An end marked b is bisected on the ugf and must lie inside
# that crossing by no more than the bisection's resolution; the other ends
# must lie within end_tolerance. An empty range reads 0 at both ends.
#   case               low    high   vos  tilt     gm0   ulow  uhigh  end_low  end_high  meets
swing_cases="
    high_nearer_under  0.550  2.049  20m  0        200u  -10   13.3   0.5500   2.0490    0
    high_nearer_over   0.550  2.051  20m  0        200u  -10   13.3   0.5500   2.0510    1
    low_nearer_under   1.251  2.750  20m  0        200u  -10   13.3   1.2510   2.7500    0
    low_nearer_over    1.249  2.750  20m  0        200u  -10   13.3   1.2490   2.7500    1
    slope_inside       -1000  1000   20m  -0.0098  200u  -10   13.3   0.0100   3.2900    1
    slope_outside      -1000  1000   20m  -0.0100  200u  -10   13.3   0        0         0
    swing_vos_29       0.550  2.051  29m  0        200u  -10   13.3   0.5500   2.0510    1
    swing_vos_31       0.550  2.051  31m  0        200u  -10   13.3   0        0         0
    ugf_low_under      0.550  2.750  20m  0        200u  1.0   13.3   b1.0     2.7500    1
    ugf_high_under     0.550  2.750  20m  0        200u  -10   2.3    0.5500   b2.3      1
    ugf_both_under     0.550  2.750  20m  0        200u  1.0   2.3    b1.0     b2.3      0
    ugf_vcm_under      0.550  2.750  20m  0        130u  -10   13.3   1.6500   1.6500    0
"

# Step error on the slew toy with ro = 1 M, so that A = gm ro = 200 and
# step_err = -(vhi - vlo)/(1 + A), in both orders of the levels.
#   case                vlo  vhi  ro    step_err
step_cases="
    step_rising_first   1.3  2.3  1Meg  -4.97512
    step_falling_first  2.3  1.3  1Meg  -4.97512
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
    if [ $bench = large ]; then
        grep -q '^print swing_v$' $bench.control && grep -q '^print step_err_mv$' $bench.control || status=1
    fi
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
# Limits of the swing
# ============================================================================
# The slope limit must be A/(1 + A) at the gain row's minimum and the ugf
# limit the ugf row's, and a copy with either moved must fail.

# swing_limits CONTROL: exit 0 when the block holds both limits
swing_limits() {
    python3 - "$limits" "$1" <<'EOF'
import re, sys, tomllib
path, control = sys.argv[1:]
with open(path, "rb") as handle:
    rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
with open(control) as handle:
    text = handle.read()
wanted = {
    "slope_min": 1 - 1 / (1 + 10 ** (rows["gain"]["min"] / 20)),
    "ugf_min": rows["ugf"]["min"],
}
status = 0
for name, value in wanted.items():
    found = re.findall(rf"^let {name} = ([0-9.eE+\-*/() ]+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"{control}: no single line let {name} = NUMBER")
    held = eval(found[0], {"__builtins__": {}})
    good = abs(held - value) <= 1e-12 * abs(value)
    print(f"{name} = {found[0]} = {held:.10g}, row gives {value:.10g}")
    status |= not good
sys.exit(status)
EOF
}

printed=$(swing_limits large.control 2>&1)
report swing_limits $? "$(tr '\n' ';' <<< "$printed")"
for case in "slope_moved|s|^let slope_min = 1 - 1/101$|let slope_min = 1 - 1/100|" \
    "ugf_moved|s|^let ugf_min = 10$|let ugf_min = 9.9|"; do
    name=${case%%|*}
    status=1
    if sed "${case#*|}" large.control > $name.control && ! cmp -s large.control $name.control; then
        swing_limits $name.control > $name.log 2>&1 || status=0
    fi
    report swing_limits_$name "$status" "$(tr '\n' ';' < $name.log 2> /dev/null)"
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

# case_line CASE: the line of CASE in the tables above
case_line() {
    awk -v name="$1" '$1 == name' <<< "$settling_cases$swing_cases$step_cases"
}

# case_deck FOLDER CASE: the toy at one case of the tables above
case_deck() {
    local line
    line=$(case_line "$2")
    [ -n "$line" ] || {
        echo "no case $2" >&2
        return 1
    }
    set -- "$1" $line
    if [ $# -eq 12 ]; then
        start "$1" "$bowed_toy" &&
            with_line "$1/circuit.spice" ".param low=" ".param low=$3 high=$4 vos=$5 tilt=$6" &&
            with_line "$1/circuit.spice" ".param gm0=" ".param gm0=$7 ulow=$8 uhigh=$9"
        return
    fi
    if [ $# -eq 6 ]; then
        start "$1" "$slew_toy" &&
            with_line "$1/circuit.spice" ".param vlo=" ".param vlo=$3 vhi=$4" &&
            with_line "$1/circuit.spice" ".param iup=" ".param iup=20u idn=20u vos=5m" &&
            with_line "$1/circuit.spice" ".param ro=" ".param ro=$5"
        return
    fi
    start "$1" "$slew_toy" &&
        with_line "$1/circuit.spice" ".param vlo=" ".param vlo=$3 vhi=$4" &&
        with_line "$1/circuit.spice" ".param iup=" ".param iup=$5 idn=$6 vos=$7" || return 1
    if [ "$8" = swapped ]; then
        edited "$1/circuit.spice" 's/^\(Bgm .*\)gm\*(v(inp) - v(inn) + vos)/\1gm*(v(inn) - v(inp) + vos)/'
    fi
}

# closed_form CASE FIGURE: the settling, the end of the swing (with its b
# mark), the swing or the step error of a case
closed_form() {
    case_line "$1" | awk -v figure="$2" '{
        if (NF == 5) { print $5; exit }
        if (NF == 11) {
            low = $9; high = $10
            if (figure == "swing_low_v") print low
            else if (figure == "swing_high_v") print high
            else { sub(/^b/, "", low); sub(/^b/, "", high); printf "%.6f\n", high - low }
            exit
        }
        if (figure == "settle_rise_ns") print $8
        else if (figure == "settle_fall_ns") print $9
        else print ($8 > $9) ? $8 : $9
    }'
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

# The bisection count is read from the bench, since the resolution of a
# bisected end follows from it.
bisections=$(awk '$1 == "let" && $2 == "bisections" && $3 == "=" { print $4 }' large.control)
status=1
[[ $bisections =~ ^[1-9][0-9]*$ ]] && status=0
report bisections "$status" "${bisections:-none}"

# end_holds VALUE EXPECTED SIDE SLOPE_END: an end within end_tolerance of
# its closed form, or, marked b, a bisected end inside its crossing by at
# most |SLOPE_END - vcm| / 2^bisections
end_holds() {
    number "$1" || return 1
    case $2 in
        b*) awk -v v="$1" -v u="${2#b}" -v side="$3" -v slope_end="$4" -v vcm=$toy_vcm -v steps="$bisections" '
                BEGIN {
                    resolution = (slope_end > vcm ? slope_end - vcm : vcm - slope_end) / 2^steps
                    inside = (side == "low") ? (v >= u) : (v <= u)
                    exit !(inside && (v - u)^2 <= resolution^2)
                }' ;;
        *) near "$1" "$2" "$end_tolerance" ;;
    esac
}

# toy_ugf CASE END: the ugf of the bowed toy at END, in MHz
toy_ugf() {
    case_line "$1" | awk -v v="$2" -v vcm=$toy_vcm -v c=$toy_capacitance -v row=$toy_ugf_row '
        function si(text) {
            if (text ~ /u$/) return substr(text, 1, length(text) - 1) * 1e-6
            return text + 0
        }
        {
            pi = atan2(0, -1)
            gm0 = si($6); g10 = 2 * pi * c * row * 1e6
            if (v < vcm) gm = gm0 - (gm0 - g10) * (vcm - v) / (vcm - $7)
            else gm = gm0 - (gm0 - g10) * (v - vcm) / ($8 - vcm)
            printf "%.6f\n", gm / (2 * pi * c) / 1e6
        }'
}

# ============================================================================
# Settling and step error
# ============================================================================
# Each settling case runs on the control blocks of both benches.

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

# The step error on the loop with a gain of 200, and on the latched buffer,
# whose output stays at its rail, so that its step error is the whole
# input step.
for name in $(awk 'NF { print $1 }' <<< "$step_cases"); do
    folder=large_$name
    status=0
    case_deck "$folder" "$name" && finish "$folder" large.control || status=1
    report ${folder}_runs "$status"
    agrees ${folder}_step_err "$folder/run.log" step_err_mv "$(closed_form $name step_err_mv)" "$step_tolerance"
done
agrees large_latched_step_err large_latched/run.log step_err_mv -1000 "$step_tolerance"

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

# swing_checks NAME LOG CASE: the ends, the swing and the ugf at the ends
swing_checks() {
    local line low high reading status figure expected side slope_end
    line=$(case_line "$3")
    set -- "$1" "$2" "$3" $line
    low=$(value swing_low_v "$2")
    high=$(value swing_high_v "$2")
    for side in low high; do
        if [ $side = low ]; then
            figure=$low expected=${12} slope_end=$5
        else
            figure=$high expected=${13} slope_end=$6
        fi
        status=1
        end_holds "$figure" "$expected" $side "$slope_end" && status=0
        report ${1}_$side "$status" "swing_${side}_v ${figure:-missing}, closed form $expected"
    done

    # The swing is the range between the ends read, and their ugf is that
    # of the toy there, or 0 on an empty range.
    status=1
    reading=$(value swing_v "$2")
    if number "$low" && number "$high"; then
        near "$reading" "$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.7f\n", b - a }')" 0.000002 && status=0
    fi
    report ${1}_swing "$status" "swing_v ${reading:-missing}, ends ${low:-missing} and ${high:-missing}"
    for side in low high; do
        figure=$low
        [ $side = high ] && figure=$high
        expected=0
        if number "$figure" && [ "$(awk -v v="$figure" 'BEGIN { print (v != 0) }')" = 1 ]; then
            expected=$(toy_ugf "$3" "$figure")
        fi
        agrees ${1}_ugf_$side "$2" swing_ugf_${side}_mhz "$expected" "$ugf_tolerance"
    done
}

while read -r name rest; do
    [ -n "$name" ] || continue
    folder=large_$name
    status=0
    case_deck "$folder" "$name" && finish "$folder" large.control || status=1
    report ${folder}_runs "$status"
    swing_checks "$folder" "$folder/run.log" "$name"
    judged ${folder}_row "$folder/run.log" swing_v min "$swing_min" "${rest##* }"
done <<< "$swing_cases"

# A sweep that is missing, or that holds a single point, must fail the run
# with an ngspice error or a non-zero exit.
for case in "sweep_removed|control|/^  dc vinp 0 /d" "sweep_one_point|toy|s/^\.param vdd=3.3 /.param vdd=0 /"; do
    IFS='|' read -r name where edit <<< "$case"
    folder=large_$name
    status=1
    cp large.control $name.control
    if case_deck "$folder" high_nearer_over; then
        if [ $where = control ]; then
            edited $name.control "$edit"
        else
            edited "$folder/circuit.spice" "$edit"
        fi && ! finish "$folder" $name.control && status=0
    fi
    report ${folder}_fails "$status" "$(grep -m1 -i 'error' "$folder/run.log" 2> /dev/null)"
done

# ============================================================================
# CACE data file
# ============================================================================
# The template's control block writes the figures in the order of the
# variables of the datasheet's large parameter.

variables=$(awk '
    $1 == "template:" { large = ($2 == "large.sch"); data = 0 }
    large && $1 == "suffix:" { data = ($2 == ".data") }
    large && data && $1 == "variables:" { reading = 1; sub(/^ *variables:/, "") }
    reading {
        list = list " " $0
        if (/\]/) { gsub(/[][,]/, " ", list); print list; exit }
    }' "$datasheet" | xargs)

# columns NAME CONTROL: the data file of CONTROL on one swing case holds the
# printed figures in the datasheet's order
columns() {
    local folder=cace_$1 row count=0 column figure status=0
    case_deck "$folder" high_nearer_over && finish "$folder" "$2" || status=1
    row=$(cat "$folder/large_0.data" 2> /dev/null)
    set -- $row
    [ $# -eq "$(wc -w <<< "$variables")" ] && [ $# -gt 0 ] || status=1
    for column in $variables; do
        count=$((count + 1))
        figure=$(value "$column" "$folder/run.log")
        near "${!count:-}" "$figure" 0.001% || status=1
    done
    echo "$row"
    return $status
}

status=1
sed -n '/^\.control$/,/^\.endc$/p' "$template" 2> /dev/null |
    sed 's|CACE{simpath}|.|g; s|CACE{filename}|large|g; s|CACE{N}|0|g' > cace.control
grep -q 'large_0\.data' cace.control && [ -n "$variables" ] && status=0
report cace_control "$status" "variables: ${variables:-none}"
row=$(columns order cace.control)
report cace_columns $? "$row"

# The same block with two columns turned round must miss.
status=1
cp cace.control cace_turned.control
if edited cace_turned.control 's/\$&swing_low_v \$&swing_high_v/$\&swing_high_v $\&swing_low_v/'; then
    columns turned cace_turned.control > /dev/null || status=0
fi
report cace_columns_turned "$status"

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
    case $4 in
        swing_*) tolerance=$end_tolerance ;;
        step_err_mv) tolerance=$step_tolerance ;;
    esac
    plant "$folder" "$2" "$5" && case_deck "$folder" "$3" && finish "$folder" "$folder.control" || status=1
    report ${folder}_runs "$status"
    caught "$folder" "$folder/run.log" "$4" "$(closed_form "$3" "$4")" "$tolerance"
}

# planted_end NAME CASE SIDE EDIT: a defect of the swing that an end of a
# case must miss, bisected or not
planted_end() {
    local folder=planted_large_$1 line figure expected slope_end status=0
    line=$(case_line "$2")
    plant "$folder" large "$4" && case_deck "$folder" "$2" && finish "$folder" "$folder.control" || status=1
    report ${folder}_runs "$status"
    set -- "$1" "$2" "$3" $line
    if [ "$3" = low ]; then
        expected=${12} slope_end=$5
    else
        expected=${13} slope_end=$6
    fi
    figure=$(value swing_$3_v "$folder/run.log")
    status=1
    number "$figure" && ! end_holds "$figure" "$expected" "$3" "$slope_end" && status=0
    report "$folder" "$status" "swing_$3_v ${figure:-missing}, closed form $expected"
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

planted_end slope_limit_11 high_nearer_under high \
    's|^let slope_min = 1 - 1/101$|let slope_min = 1 - 1/11|'
planted_end slope_at_segment_start high_nearer_under high \
    's|^  let midpoint = (x\[0,m-1\] + x\[1,m\])/2$|  let midpoint = x[0,m-1]|'
planted_end ugf_check_removed ugf_high_under high \
    's/^    while stage lt 5$/    while stage lt 0/'
planted_end bisected_outside ugf_low_under low \
    's/^            let ends\[side\] = inside\[side\]$/            let ends[side] = outside[side]/'
planted swing_offset_kept large high_nearer_under swing_v \
    's/^  let stray = abs(y\[k0\] - x\[k0\] - vos)$/  let stray = abs(y[k0] - x[k0])/'

planted step_err_sign large step_rising_first step_err_mv \
    's/^let step_err_mv = ((vout\[high\] - vout\[low\]) - (vin\[high\] - vin\[low\]))\*1e3$/let step_err_mv = ((vin[high] - vin[low]) - (vout[high] - vout[low]))*1e3/'
planted step_err_volts large step_rising_first step_err_mv \
    's/^\(let step_err_mv = .*\)\*1e3$/\1/'
planted step_err_input_only large step_rising_first step_err_mv \
    's/^let step_err_mv = ((vout\[high\] - vout\[low\])/let step_err_mv = ((vin[high] - vin[low])/'
planted step_err_by_order large step_falling_first step_err_mv \
    's/^let high = .*/let high = e1/; s/^let low = .*/let low = e2/'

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
