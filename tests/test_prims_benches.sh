#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_prims_benches.sh  Pair and mirror benches against toy cells
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/prims_benches
pair_deck=$root/benches/prims/pair.spice
mirror_deck=$root/benches/prims/mirror.spice
limits=$root/signoff/prims.limits.toml
run=$root/build/tests/prims_benches
export OMP_NUM_THREADS=1

rm -rf "$run"
mkdir -p "$run"
cd "$run"

source "$root/tests/lib.sh"

# ============================================================================
# Limits and planted values
# ============================================================================
# limit FIGURE: the max of the row that judges FIGURE
limit() {
    python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as file:
    rows = tomllib.load(file)["spec"]
print(*[row["max"] for row in rows if row["figure"] == sys.argv[2]])' "$limits" "$1"
}

pair_limit=$(limit pair.vos_uv || true)
mirror_limit=$(limit mirror.err_pct || true)
status=0
number "$pair_limit" && number "$mirror_limit" || status=1
report limits "$status" "pair.vos_uv <= $pair_limit, mirror.err_pct <= $mirror_limit"
if [ "$status" -ne 0 ]; then
    summary
    exit 1
fi

# The planted values lie one step either side of each limit, and a reading
# must come within half a step, so it stays on its own side of the limit.
pair_step=1
mirror_step=0.01
pair_tolerance=0.5
mirror_tolerance=0.005

offset() {
    awk -v limit="$1" -v step="$2" -v sign="$3" 'BEGIN { print limit + sign * step }'
}
pair_inside=$(offset "$pair_limit" "$pair_step" -1)
pair_past=$(offset "$pair_limit" "$pair_step" 1)
mirror_inside=$(offset "$mirror_limit" "$mirror_step" -1)
mirror_past=$(offset "$mirror_limit" "$mirror_step" 1)

# ============================================================================
# Runs
# ============================================================================
# true when ngspice exits cleanly with no error or warning in its log; the
# echo of the title line is left out, because the mirror's names an error
runs_clean() {
    local status=0
    ngspice -b "$1" > "$2" 2>&1 || status=1
    awk '!/^Circuit: / && tolower($0) ~ /error|warning|abort|too small/ { found = 1 }
        END { exit !found }' "$2" && status=1
    return "$status"
}

# compose FOLDER DECK TOY NAME=VALUE...: the deck's title line, the toy, a
# .param line for each planted value, then the rest of the deck
compose() {
    local folder=$1 deck=$2 toy=$3 parameter
    shift 3
    mkdir -p "$folder"
    {
        head -n 1 "$deck"
        cat "$toy"
        for parameter in "$@"; do
            echo ".param $parameter"
        done
        tail -n +2 "$deck"
    } > "$folder/deck.spice"
}

# copy NAME DECK EDIT: a defect copy of DECK, which fails when EDIT matches
# no line
copy() {
    sed "$3" "$2" > "$1.spice"
    if cmp -s "$2" "$1.spice"; then
        echo "$1: the edit matched no line of $(basename "$2")" >&2
        return 1
    fi
}

# simulate FOLDER DECK TOY NAME=VALUE...: one folder per ngspice run
simulate() {
    compose "$@"
    (cd "$1" && runs_clean deck.spice run.log)
}

# agrees LOG FIGURE EXPECTED TOLERANCE: a number within tolerance
agrees() {
    local figure
    figure=$(value "$2" "$1")
    number "$figure" && near "$figure" "$3" "$4"
}

# caught LOG FIGURE EXPECTED TOLERANCE: a number outside tolerance. A
# missing or garbled figure is no catch.
caught() {
    local figure
    figure=$(value "$2" "$1")
    number "$figure" && ! near "$figure" "$3" "$4"
}

magnitude() {
    awk -v x="$1" 'BEGIN { print (x < 0) ? -x : x }'
}

readings() {
    local log=$1 name detail=""
    shift
    for name in "$@"; do
        detail+="$name = $(value "$name" "$log") "
    done
    echo "${detail% }"
}

# ============================================================================
# Pair offset
# ============================================================================
pair_toy=$cases/pair_toy.spice

# pair_reads FOLDER DECK PLANTED: runs clean and reads the planted offset
pair_reads() {
    local magnitude
    magnitude=$(magnitude "$3")
    simulate "$1" "$2" "$pair_toy" "planted_uv=$3" &&
        agrees "$1/run.log" vos_signed_uv "$3" "$pair_tolerance" &&
        agrees "$1/run.log" vos_uv "$magnitude" "$pair_tolerance"
}

pair_case() {
    local status=0
    pair_reads "$1" "$pair_deck" "$2" || status=1
    report "$1" "$status" "planted $2, $(readings "$1/run.log" vos_signed_uv vos_uv)"
}

pair_case pair_inside "$pair_inside"
pair_case pair_past "$pair_past"
pair_case pair_inside_negative "-$pair_inside"
pair_case pair_past_negative "-$pair_past"

# ============================================================================
# Pair servo sign and settling
# ============================================================================
# Cut to 150 ns (about three time constants of the toy's loop), the servo
# must have moved from inp = inn towards the balance on the planted side,
# and vos_uv must read above the planted magnitude.
copy pair_short "$pair_deck" 's/^tran 10n 10u$/tran 10n 150n/' || true

partial() {
    local status=1 signed magnitude
    if simulate "$1" "$run/pair_short.spice" "$pair_toy" "planted_uv=$2"; then
        signed=$(value vos_signed_uv "$1/run.log")
        magnitude=$(value vos_uv "$1/run.log")
        if number "$signed" && number "$magnitude"; then
            awk -v signed="$signed" -v magnitude="$magnitude" -v planted="$2" 'BEGIN {
                toward = (planted > 0) ? (signed > 0 && signed < planted) : (signed < 0 && signed > planted)
                size = (planted < 0) ? -planted : planted
                exit !(toward && magnitude > size)
            }' && status=0
        fi
    fi
    report "$1" "$status" "planted $2, $(readings "$1/run.log" vos_signed_uv vos_uv)"
}

partial pair_settling "$pair_inside"
partial pair_settling_negative "-$pair_inside"

# n2 pulled 0.1 V low for 2 us moves the toy's balance by 161.8 uV (closed
# form in the toy). Inside the second half the largest change must be read
# wherever it lies, and before it no change may count.
drain_shift_uv=161.8

# disturbed NAME START EXPECTED_SETTLE
disturbed() {
    local status=1 magnitude
    magnitude=$(awk -v a="$pair_inside" -v b="$3" 'BEGIN { print a + b }')
    if copy "$1" "$pair_deck" "s/^\(Vn2 .*\) 0$/\1 PULSE(0 0.1 $2 10n 10n 2u 20u)/" &&
        simulate "$1" "$run/$1.spice" "$pair_toy" "planted_uv=$pair_inside" &&
        agrees "$1/run.log" vos_signed_uv "$pair_inside" "$pair_tolerance" &&
        agrees "$1/run.log" settle_uv "$3" "$pair_tolerance" &&
        agrees "$1/run.log" vos_uv "$magnitude" "$pair_tolerance"; then
        status=0
    fi
    report "$1" "$status" "planted $pair_inside, $(readings "$1/run.log" vos_signed_uv settle_uv vos_uv)"
}

disturbed pair_disturbed_late 6u "$drain_shift_uv"
disturbed pair_disturbed_early 1u 0

# ============================================================================
# Pair defects
# ============================================================================
# pair_missed NAME EDIT FIGURE PLANTED: a copy with EDIT runs clean and reads
# FIGURE outside tolerance of its true value
pair_missed() {
    local status=1 expected=$4
    [ "$3" = vos_uv ] && expected=$(magnitude "$4")
    if copy "$1" "$pair_deck" "$2" && simulate "$1" "$run/$1.spice" "$pair_toy" "planted_uv=$4" &&
        caught "$1/run.log" "$3" "$expected" "$pair_tolerance"; then
        status=0
    fi
    report "$1" "$status" "planted $4, $(readings "$1/run.log" "$3")"
}

pair_missed pair_servo_swapped 's/^\(Eservo *\)inp\( *\)inn /\1inn\2inp /' vos_uv "$pair_inside"
pair_missed pair_drains_apart 's/^\(Vn2 .*\) 0$/\1 0.1/' vos_uv "$pair_inside"
pair_missed pair_sign_turned 's/^let vos_signed_uv = vos/let vos_signed_uv = -vos/' \
    vos_signed_uv "$pair_inside"
pair_missed pair_volts 's/^\(let vos_signed_uv = .*\)\*1e6$/\1/' vos_signed_uv "$pair_inside"
pair_missed pair_signed_magnitude 's/^let vos_uv = abs(vos_signed_uv)/let vos_uv = vos_signed_uv/' \
    vos_uv "-$pair_inside"

# The largest change taken over the first half must miss the late disturbance.
status=1
if copy pair_first_half "$run/pair_disturbed_late.spice" 's/^let late = time ge /let late = time le /' &&
    simulate pair_first_half "$run/pair_first_half.spice" "$pair_toy" "planted_uv=$pair_inside" &&
    caught pair_first_half/run.log settle_uv "$drain_shift_uv" "$pair_tolerance"; then
    status=0
fi
report pair_first_half "$status" "planted $pair_inside, $(readings pair_first_half/run.log settle_uv)"

# Without the settling term a cut run reads low.
status=1
if copy pair_short_unguarded "$run/pair_short.spice" 's/^let vos_uv = .*/let vos_uv = abs(vos_signed_uv)/' &&
    simulate pair_short_unguarded "$run/pair_short_unguarded.spice" "$pair_toy" "planted_uv=$pair_inside"; then
    figure=$(value vos_uv pair_short_unguarded/run.log)
    number "$figure" && awk -v x="$figure" -v planted="$pair_inside" 'BEGIN { exit !(x < planted) }' &&
        status=0
fi
report pair_short_unguarded "$status" "planted $pair_inside, $(readings pair_short_unguarded/run.log vos_uv)"

# ============================================================================
# Mirror ratio error
# ============================================================================
mirror_toy=$cases/mirror_toy.spice

# worse A B: the larger magnitude
worse() {
    awk -v a="$1" -v b="$2" 'BEGIN { a = (a < 0) ? -a : a; b = (b < 0) ? -b : b; print (a > b) ? a : b }'
}

# mirror_reads FOLDER DECK A B: runs clean and reads both planted errors and
# the worse one
mirror_reads() {
    simulate "$1" "$2" "$mirror_toy" "planted_a_pct=$3" "planted_b_pct=$4" &&
        agrees "$1/run.log" err_a_pct "$3" "$mirror_tolerance" &&
        agrees "$1/run.log" err_b_pct "$4" "$mirror_tolerance" &&
        agrees "$1/run.log" err_pct "$(worse "$3" "$4")" "$mirror_tolerance"
}

mirror_case() {
    local status=0
    mirror_reads "$1" "$mirror_deck" "$2" "$3" || status=1
    report "$1" "$status" "planted $2 and $3, $(readings "$1/run.log" err_a_pct err_b_pct err_pct)"
}

mirror_case mirror_a_inside "$mirror_inside" 0
mirror_case mirror_a_past "$mirror_past" 0
mirror_case mirror_b_inside 0 "$mirror_inside"
mirror_case mirror_b_past 0 "$mirror_past"
mirror_case mirror_a_past_negative "-$mirror_past" 0
mirror_case mirror_b_past_negative 0 "-$mirror_past"
mirror_case mirror_a_worse_signs "-$mirror_past" "$mirror_inside"
mirror_case mirror_b_worse_signs "$mirror_inside" "-$mirror_past"

# ============================================================================
# Mirror defects
# ============================================================================
# mirror_missed NAME EDIT FIGURE A B: a copy with EDIT runs clean and reads
# FIGURE outside tolerance of its true value
mirror_missed() {
    local status=1 expected
    case $3 in
        err_a_pct) expected=$4 ;;
        err_b_pct) expected=$5 ;;
        *) expected=$(worse "$4" "$5") ;;
    esac
    if copy "$1" "$mirror_deck" "$2" &&
        simulate "$1" "$run/$1.spice" "$mirror_toy" "planted_a_pct=$4" "planted_b_pct=$5" &&
        caught "$1/run.log" "$3" "$expected" "$mirror_tolerance"; then
        status=0
    fi
    report "$1" "$status" "planted $4 and $5, $(readings "$1/run.log" "$3")"
}

one_a='s/^let err_pct = .*/let err_pct = abs(err_a_pct)/'
one_b='s/^let err_pct = .*/let err_pct = abs(err_b_pct)/'
better='s/^\(let err_pct = .*\) + abs(abs(err_a_pct) - abs(err_b_pct)))\/2$/\1 - abs(abs(err_a_pct) - abs(err_b_pct)))\/2/'
signed='s/^let err_pct = .*/let err_pct = (err_a_pct + err_b_pct + abs(err_a_pct - err_b_pct))\/2/'

mirror_missed mirror_ratio_one 's/^let ratio = 2$/let ratio = 1/' err_pct "$mirror_inside" 0
mirror_missed mirror_side_a_only "$one_a" err_pct 0 "$mirror_past"
mirror_missed mirror_side_b_only "$one_b" err_pct "$mirror_past" 0
mirror_missed mirror_better_side_a_worse "$better" err_pct "$mirror_past" 0
mirror_missed mirror_better_side_b_worse "$better" err_pct 0 "$mirror_past"
mirror_missed mirror_signed_a_worse "$signed" err_pct "-$mirror_past" "$mirror_inside"
mirror_missed mirror_signed_b_worse "$signed" err_pct "$mirror_inside" "-$mirror_past"
mirror_missed mirror_sign_turned 's/^let err_a_pct = 100\*(\(.*\) - 1)$/let err_a_pct = 100*(1 - \1)/' \
    err_a_pct "$mirror_inside" 0
mirror_missed mirror_other_diode_a 's/^\(E5 .*\)n1\( .*\)$/\1n2\2/' err_a_pct "$mirror_inside" 0
mirror_missed mirror_other_diode_b 's/^\(E6 .*\)n2\( .*\)$/\1n1\2/' err_b_pct 0 "$mirror_inside"

# A side that reads nan must leave err_pct no number, whichever side it is.
for side in a b; do
    status=1
    if copy mirror_nan_$side "$mirror_deck" "s/^\(let err_${side}_pct = .*\)$/\1 + 1e308*10 - 1e308*10/" &&
        simulate mirror_nan_$side "$run/mirror_nan_$side.spice" "$mirror_toy" \
            "planted_a_pct=$mirror_inside" "planted_b_pct=0"; then
        figure=$(value err_pct mirror_nan_$side/run.log)
        [ -n "$figure" ] && ! number "$figure" && status=0
    fi
    report "mirror_nan_$side" "$status" "$(readings mirror_nan_$side/run.log err_pct)"
done

# ============================================================================
# Failed runs, missing and garbled figures
# ============================================================================
# Each must fail the reading and must not count as a catch either.
mkdir unreadable
unreadable_case() {
    local status=0
    printf '%s\n' "$5" > unreadable/run.log
    agrees unreadable/run.log "$2" "$3" "$4" && status=1
    caught unreadable/run.log "$2" "$3" "$4" && status=1
    report "$1" "$status"
}

unreadable_case vos_missing vos_uv "$pair_inside" "$pair_tolerance" "vos_signed_uv = $pair_inside"
unreadable_case vos_empty vos_uv "$pair_inside" "$pair_tolerance" "vos_uv = "
unreadable_case vos_cut vos_uv "$pair_inside" "$pair_tolerance" "vos_uv = 9.900000e+"
unreadable_case vos_nan vos_uv "$pair_inside" "$pair_tolerance" "vos_uv = nan"
unreadable_case vos_unit vos_uv "$pair_inside" "$pair_tolerance" "vos_uv = 9.900000e+01 uV"
unreadable_case vos_word vos_uv "$pair_inside" "$pair_tolerance" "vos_uv = not"
unreadable_case err_missing err_pct "$mirror_inside" "$mirror_tolerance" \
    "err_a_pct = $mirror_inside
err_b_pct = 0"
unreadable_case err_garbled err_pct "$mirror_inside" "$mirror_tolerance" "err_pct = 4.9.0e-01"
unreadable_case err_nan err_pct "$mirror_inside" "$mirror_tolerance" "err_pct = -nan"

# Copies whose ngspice run fails, or that print no figure, must fail the
# reading of a correct deck.
fails_reading() {
    local status=0
    "$2" "$1" "${@:3}" && status=1
    report "$1" "$status" "$(tail -n 1 "$1/run.log" 2> /dev/null)"
}

copy pair_error "$pair_deck" 's/i(Vn2)$/i(Vmissing)/' || true
fails_reading pair_error pair_reads "$run/pair_error.spice" "$pair_inside"
copy pair_no_print "$pair_deck" '/^print vos_uv$/d' || true
fails_reading pair_no_print pair_reads "$run/pair_no_print.spice" "$pair_inside"
copy mirror_error "$mirror_deck" 's/^\(Iref2 .*\){iref}$/\1{iref_missing}/' || true
fails_reading mirror_error mirror_reads "$run/mirror_error.spice" "$mirror_inside" 0
copy mirror_no_print "$mirror_deck" '/^print err_pct$/d' || true
fails_reading mirror_no_print mirror_reads "$run/mirror_no_print.spice" "$mirror_inside" 0

# An error after the last figure must fail the reading too.
copy pair_late_error "$pair_deck" 's/^print vos_uv$/&\nprint vos_missing/' || true
fails_reading pair_late_error pair_reads "$run/pair_late_error.spice" "$pair_inside"
copy mirror_late_error "$mirror_deck" 's/^print err_pct$/&\nprint err_missing/' || true
fails_reading mirror_late_error mirror_reads "$run/mirror_late_error.spice" "$mirror_inside" 0

summary
