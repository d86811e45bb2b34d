#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_mc_bench.sh  Sign and unit of the mc bench offset
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/mc_bench
limits=$root/signoff/ota.limits.toml
corner=tt
export OMP_NUM_THREADS=1
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit_library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# A source of source_mv in series with inp must move vos_mv by the same
# amount, less 1/(1 + A) of it. The 40 dB gain row bounds that loss at
# 0.05 mV, so a shift within shift_limit_mv of the source holds the sign and
# the unit, and misses a turned sign, volts and a factor of 2 by far.
source_mv=5
shift_limit_mv=0.1

rm -rf "$work"
mkdir -p "$work"
cd "$work"
source "$root/tests/lib.sh"

# ============================================================================
# Reading
# ============================================================================

# reading LOG CASE: the vos_mv printed after "case CASE", or missing,
# garbled or twice
reading() {
    awk -v wanted="$2" '
        $1 == "case" { name = $2; next }
        name == wanted && $1 == "vos_mv" && $2 == "=" {
            found = (found != "") ? "twice" : (NF == 3 ? $3 : "garbled")
        }
        END { print (found == "") ? "missing" : found }' "$1"
}

# shift LOG FROM TO: vos_mv of case TO less that of case FROM; fails
# unless both are numbers
shift_of() {
    local from to
    from=$(reading "$1" "$2")
    to=$(reading "$1" "$3")
    number "$from" && number "$to" || { echo "unread: $2 $from, $3 $to"; return 1; }
    awk -v a="$from" -v b="$to" 'BEGIN { printf "%.4f\n", b - a }'
}

# shift_agrees LOG CASE EXPECTED_MV: the shift from case zero to CASE lies
# within shift_limit_mv of EXPECTED_MV
shift_agrees() {
    local shift
    shift=$(shift_of "$1" zero "$2") || return 1
    near "$shift" "$3" "$shift_limit_mv"
}

# ============================================================================
# Hand-case decks
# ============================================================================

# tt corner of the limits file, as ngspice lines
header() {
    python3 - "$limits" "$corner" "$kit_library" <<'EOF'
import sys, tomllib
limits, name, library = sys.argv[1:]
with open(limits, "rb") as handle:
    corners = [c for c in tomllib.load(handle)["corner"] if c["name"] == name]
if len(corners) != 1:
    sys.exit(f"corner {name} is not in {limits} exactly once")
corner = corners[0]
print(f".lib {library} {corner['process']}")
print(f".temp {corner['temp']}")
print(f".param vdd={corner['vdd']}")
for key, value in corner["params"].items():
    print(f".param {key}={value}")
EOF
}

# hand_deck FOLDER BODY
# The bench with Vseries between inp and the pin of x1, at +source_mv, and
# BODY run at +source_mv, 0 and -source_mv. An edit that matches no line
# of the bench fails.
hand_deck() {
    local folder=$1 body=$2 step
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"
    {
        echo "* mc bench with a series source at inp"
        header || return 1
        sed '/^\.control$/,/^\.endc$/d; /^\.end$/d' mc.spice |
            sed "s/^x1 inp inn out /x1 inp_dut inn out /" |
            sed "/^x1 inp_dut /a Vseries inp_dut inp DC ${source_mv}m"
        echo ".control"
        for step in "plus ${source_mv}m" "zero 0" "minus -${source_mv}m"; do
            set -- $step
            echo "alter vseries dc=$2"
            echo "echo case $1"
            cat "$body"
        done
        echo ".endc"
        echo ".end"
    } > "$folder/deck.spice"
    grep -q '^Vseries inp_dut inp ' "$folder/deck.spice" || {
        echo "$folder: no x1 line with inp on its first pin in the bench" >&2
        return 1
    }
}

# true when ngspice exits cleanly with no error in its log
runs_clean() {
    (cd "$1" && ngspice -b deck.spice > run.log 2>&1) || return 1
    ! grep -v '^Circuit: ' "$1/run.log" | grep -qi 'error'
}

# ============================================================================
# Bench netlist and control block
# ============================================================================

status=0
"$root/scripts/bench_deck.sh" "$root/benches/mc.sch" "$work/mc.spice" > netlist.log 2>&1 || status=1
report bench_netlist "$status"

# The body is the control block from its start to the offset, without its
# own .control, so the hand deck can run it once for each source value. The
# loop gain and the step that follow have their own tests
# (tests/test_loopgain.sh and tests/test_large_bench.sh).
sed -n '/^\.control$/,/^print vos_mv$/p' mc.spice 2> /dev/null | sed '1d' > body.spice
status=1
grep -q '^print vos_mv$' body.spice && status=0
report bench_control "$status"

# ============================================================================
# Planted defects
# ============================================================================

# plant NAME EDIT: a copy of the body with EDIT; one that matches no line fails
plant() {
    sed "$2" body.spice > "$1.spice"
    if cmp -s body.spice "$1.spice"; then
        echo "$1: the edit matched no line of the control block" >&2
        return 1
    fi
}

planted=ok
plant sign_turned 's/^let vos_mv = (v(out) - v(inp))\*1e3$/let vos_mv = (v(inp) - v(out))*1e3/' || planted=
plant volts 's/^let vos_mv = (v(out) - v(inp))\*1e3$/let vos_mv = v(out) - v(inp)/' || planted=
report planted_edits "$([ -n "$planted" ]; echo $?)"

# ============================================================================
# Hand case
# ============================================================================
# The three decks are independent and run side by side, one thread each.

declare -A ran
for name in bench sign_turned volts; do
    body=$name.spice
    [ "$name" = bench ] && body=body.spice
    if [ -s "$body" ] && hand_deck "$name" "$body"; then
        runs_clean "$name" &
        ran[$name]=$!
    fi
done
for name in bench sign_turned volts; do
    status=1
    [ -n "${ran[$name]:-}" ] && wait "${ran[$name]}" && status=0
    ran[$name]=$status
done

report bench_runs "${ran[bench]}"
for case in "plus $source_mv" "minus -$source_mv"; do
    read -r step expected <<< "$case"
    status=1
    [ "${ran[bench]}" -eq 0 ] && shift_agrees bench/run.log "$step" "$expected" && status=0
    report "bench_$step" "$status" "shift $(shift_of bench/run.log zero "$step") mV, source $expected mV"
done

# Each planted copy must run clean and read a shift outside the limit.
for name in sign_turned volts; do
    status=1
    if [ "${ran[$name]}" -eq 0 ] && shift_of "$name/run.log" zero plus > /dev/null &&
        ! shift_agrees "$name/run.log" plus "$source_mv"; then
        status=0
    fi
    report "caught_$name" "$status" "shift $(shift_of "$name/run.log" zero plus) mV"
done

# ============================================================================
# Shift limit and unreadable logs
# ============================================================================

# case_log FILE PLUS ZERO: a log with the two readings, each line given whole
case_log() {
    printf 'case plus\n%s\ncase zero\n%s\n' "$2" "$3" > "$1"
}

mkdir -p limits
for case in "limit_high_inside 5.09 0" "limit_high_past 5.11 1" \
            "limit_low_inside 4.91 0" "limit_low_past 4.89 1"; do
    read -r name value want <<< "$case"
    case_log limits/$name.log "vos_mv = $(awk -v v="$value" 'BEGIN { print v - 2.24 }')" "vos_mv = -2.24"
    status=0
    shift_agrees limits/$name.log plus "$source_mv" || status=1
    [ "$status" -eq "$want" ]
    report "$name" $?
done

for case in "unread_missing|vos_mv = -2.24|" \
            "unread_garbled|vos_mv = 2.74 mV|vos_mv = -2.24" \
            "unread_nan|vos_mv = nan|vos_mv = -2.24" \
            "unread_empty|vos_mv = |vos_mv = -2.24" \
            "unread_twice|vos_mv = 2.74\nvos_mv = 2.75|vos_mv = -2.24"; do
    IFS='|' read -r name plus zero <<< "$case"
    case_log "limits/$name.log" "$(printf '%b' "$plus")" "$zero"
    status=0
    shift_agrees "limits/$name.log" plus "$source_mv" && status=1
    report "$name" "$status"
done

summary
