#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_ac_figures.sh  Supply, rejection and noise figures against a toy
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
toy=$root/tests/cases/ac_toy.spice
equivalent=$root/tests/cases/ac_toy_equivalent.spice
bench=$root/benches/ac.sch
run=$root/build/tests/ac_figures
export OMP_NUM_THREADS=1

rm -rf "$run"
mkdir -p "$run"
cd "$run"

# closed-form values of the toy
closed_idd=33.000
closed_psrr=41.451
closed_psrr_vdd=41.451
closed_psrr_vss=61.451
closed_vn=12.8748

# the toy with ks at 0.0001, where vss is the worse rail
vss_worse_psrr=61.451
vss_worse_psrr_vdd=81.451
vss_worse_psrr_vss=61.451

# The toy is linear and ngspice prints six digits, so it meets the closed form
# to 0.01 % and 0.001 dB. The limits leave room for solver tolerances and
# stay far inside the turned signs, factors of 2 and 6 dB planted below.
idd_limit=0.5%
psrr_limit=0.1
vn_limit=0.5%

source "$root/tests/lib.sh"

# true when the figure is a number within tolerance of the closed form
agrees() {
    local figure
    figure=$(value "$1" "$2")
    number "$figure" && near "$figure" "$3" "$4"
}

check() {
    local status=0
    agrees "$2" "$3" "$4" "$5" || status=1
    report "$1" "$status"
}

# A planted defect is caught when its figure is a number outside tolerance.
# A missing or garbled figure is no catch.
caught() {
    local figure
    figure=$(value "$1" "$2")
    number "$figure" && ! near "$figure" "$3" "$4"
}

# true when ngspice exits cleanly with no error in its log
runs_clean() {
    local status=0
    ngspice -b "$1" > "$2" 2>&1 || status=1
    grep -qi 'error' "$2" && status=1
    return "$status"
}

# one folder per ngspice run
simulate() {
    local name=$1 status=0
    (cd "$name" && runs_clean deck.spice run.log) || status=1
    report "${name}_runs" "$status"
}

# splice FOLDER CONTROL ?TOY?
splice() {
    mkdir -p "$1"
    {
        sed '/^\.end$/d' "${3:-$toy}"
        cat "$2"
        echo ".end"
    } > "$1/deck.spice"
}

# the toy variant whose vss rail is the worse
sed 's/^\(Esupply .*\) 0\.01$/\1 0.0001/' "$toy" > vss_worse_toy.spice
status=0
cmp -s "$toy" vss_worse_toy.spice && status=1
report vss_worse_toy "$status"

# ============================================================================
# Comparison limits
# ============================================================================
mkdir limits
limit_case() {
    local figure=$1 closed=$2 tolerance=$3 inside=$4 past=$5 side sign status
    for side in low high; do
        sign=1
        [ "$side" = low ] && sign=-1
        awk -v name="$figure" -v c="$closed" -v s="$sign" -v d="$inside" \
            'BEGIN { print name " = " c + s * d }' > limits/inside.log
        awk -v name="$figure" -v c="$closed" -v s="$sign" -v d="$past" \
            'BEGIN { print name " = " c + s * d }' > limits/past.log

        status=0
        agrees "$figure" limits/inside.log "$closed" "$tolerance" || status=1
        report "limit_${figure}_${side}_inside" "$status"

        status=0
        caught "$figure" limits/past.log "$closed" "$tolerance" || status=1
        report "limit_${figure}_${side}_past" "$status"
    done
}

limit_case idd_ua "$closed_idd" "$idd_limit" 0.16 0.17
limit_case psrr_db "$closed_psrr" "$psrr_limit" 0.09 0.11
limit_case psrr_vdd_db "$closed_psrr_vdd" "$psrr_limit" 0.09 0.11
limit_case psrr_vss_db "$closed_psrr_vss" "$psrr_limit" 0.09 0.11
limit_case vn_nv "$closed_vn" "$vn_limit" 0.063 0.066

# ============================================================================
# Missing and garbled figures
# ============================================================================
# Each must fail the comparison and must not count as a catch either.
# unreadable_case NAME FIGURE CLOSED LIMIT TEXT
unreadable_case() {
    local status=0
    printf '%s\n' "$5" > limits/unreadable.log
    agrees "$2" limits/unreadable.log "$3" "$4" && status=1
    caught "$2" limits/unreadable.log "$3" "$4" && status=1
    report "$1" "$status"
}

unreadable_case figure_missing vn_nv "$closed_vn" "$vn_limit" "psrr_db = 4.145130e+01"
unreadable_case figure_empty vn_nv "$closed_vn" "$vn_limit" "vn_nv = "
unreadable_case figure_cut vn_nv "$closed_vn" "$vn_limit" "vn_nv = 1.287481e+"
unreadable_case figure_nan vn_nv "$closed_vn" "$vn_limit" "vn_nv = nan"
unreadable_case figure_unit vn_nv "$closed_vn" "$vn_limit" "vn_nv = 1.287481e+01 nV"
unreadable_case figure_word vn_nv "$closed_vn" "$vn_limit" "vn_nv = not"
unreadable_case rail_missing psrr_vss_db "$closed_psrr_vss" "$psrr_limit" \
    "psrr_vdd_db = 4.145130e+01
psrr_db = 4.145130e+01"
unreadable_case rail_nan psrr_vss_db "$closed_psrr_vss" "$psrr_limit" "psrr_vss_db = -nan"
unreadable_case rail_garbled psrr_vdd_db "$closed_psrr_vdd" "$psrr_limit" "psrr_vdd_db = 4.14.5130e+01"

# ============================================================================
# Closed forms in a second topology
# ============================================================================
mkdir equivalent
cp "$equivalent" equivalent/deck.spice
simulate equivalent
check equivalent_idd idd_ua equivalent/run.log "$closed_idd" "$idd_limit"
check equivalent_psrr psrr_db equivalent/run.log "$closed_psrr" "$psrr_limit"
check equivalent_psrr_vdd psrr_vdd_db equivalent/run.log "$closed_psrr_vdd" "$psrr_limit"
check equivalent_psrr_vss psrr_vss_db equivalent/run.log "$closed_psrr_vss" "$psrr_limit"
check equivalent_vn vn_nv equivalent/run.log "$closed_vn" "$vn_limit"

# ============================================================================
# Control block of the ac bench on the toy
# ============================================================================
# The block is read from the deck that signoff runs, netlisted and
# translated, so the lines that only CACE runs are not in it.
"$root/scripts/bench_deck.sh" "$bench" "$run/deck/ac.spice" > netlist.log 2>&1 || true
sed -n '/^\.control/,/^\.endc/p' "$run/deck/ac.spice" > control.spice 2> /dev/null || true
status=1
grep -q '^\.endc' control.spice && status=0
report bench_control "$status"

splice bench control.spice
simulate bench
check bench_idd idd_ua bench/run.log "$closed_idd" "$idd_limit"
check bench_psrr psrr_db bench/run.log "$closed_psrr" "$psrr_limit"
check bench_psrr_vdd psrr_vdd_db bench/run.log "$closed_psrr_vdd" "$psrr_limit"
check bench_psrr_vss psrr_vss_db bench/run.log "$closed_psrr_vss" "$psrr_limit"
check bench_vn vn_nv bench/run.log "$closed_vn" "$vn_limit"

# the worse rail in the other order
splice vss_worse control.spice vss_worse_toy.spice
simulate vss_worse
check vss_worse_psrr psrr_db vss_worse/run.log "$vss_worse_psrr" "$psrr_limit"
check vss_worse_psrr_vdd psrr_vdd_db vss_worse/run.log "$vss_worse_psrr_vdd" "$psrr_limit"
check vss_worse_psrr_vss psrr_vss_db vss_worse/run.log "$vss_worse_psrr_vss" "$psrr_limit"

# ============================================================================
# Planted defects in copies of the control block
# ============================================================================
# Each copy must run clean and read its figure outside tolerance. An edit
# that matches no line of the block fails its case.
# plant FOLDER EDIT ?TOY?
plant() {
    mkdir -p "$1"
    sed "$2" control.spice > "$1/control.spice"
    if cmp -s control.spice "$1/control.spice"; then
        echo "$1: the edit matched no line of the control block" >&2
        return 1
    fi
    splice "$1" "$1/control.spice" "${3:-}"
}

# planted_case NAME FIGURE CLOSED LIMIT EDIT ?TOY?
planted_case() {
    local status=1
    if plant "$1" "$5" "${6:-}" && (cd "$1" && runs_clean deck.spice run.log) &&
        caught "$2" "$1/run.log" "$3" "$4"; then
        status=0
    fi
    report "$1" "$status"
}

planted_case caught_idd_sign idd_ua "$closed_idd" "$idd_limit" \
    's/^let idd_ua = -i(vdd)\*1e6$/let idd_ua = i(vdd)*1e6/'
planted_case caught_psrr_sign psrr_db "$closed_psrr" "$psrr_limit" \
    's/^let psrr_db = (/let psrr_db = -(/'
planted_case caught_psrr_6db psrr_db "$closed_psrr" "$psrr_limit" \
    's/^let psrr_vdd_db = -db(ac3\.v(out)/let psrr_vdd_db = -db(2*ac3.v(out)/'
planted_case caught_vn_double vn_nv "$closed_vn" "$vn_limit" \
    's/^let vn_nv = inoise_spectrum\[0\]\*1e9$/let vn_nv = inoise_spectrum[0]*2e9/'
planted_case caught_psrr_1khz psrr_db "$closed_psrr" "$psrr_limit" \
    's/^ac lin 1 10k 10k$/ac lin 1 1k 1k/'
planted_case caught_vn_output vn_nv "$closed_vn" "$vn_limit" \
    's/^let vn_nv = inoise_spectrum/let vn_nv = onoise_spectrum/'

# each rail
planted_case caught_psrr_vdd_sign psrr_vdd_db "$closed_psrr_vdd" "$psrr_limit" \
    's/^let psrr_vdd_db = -db(/let psrr_vdd_db = db(/'
planted_case caught_psrr_vss_sign psrr_vss_db "$closed_psrr_vss" "$psrr_limit" \
    's/^let psrr_vss_db = -db(/let psrr_vss_db = db(/'
planted_case caught_psrr_vss_1khz psrr_vss_db "$closed_psrr_vss" "$psrr_limit" \
    '/^alter vss acmag=1$/,/^ac lin/s/^ac lin 1 10k 10k$/ac lin 1 1k 1k/'
planted_case caught_vdd_left_on psrr_vss_db "$closed_psrr_vss" "$psrr_limit" \
    '/^alter vdd acmag=0$/d'

# choice of the worse rail, in both orders
better='s/^let psrr_db = (psrr_vdd_db + psrr_vss_db - abs(/let psrr_db = (psrr_vdd_db + psrr_vss_db + abs(/'
planted_case caught_better_rail psrr_db "$closed_psrr" "$psrr_limit" "$better"
planted_case caught_better_rail_vss_worse psrr_db "$vss_worse_psrr" "$psrr_limit" "$better" \
    vss_worse_toy.spice
planted_case caught_vss_rail_only psrr_db "$closed_psrr" "$psrr_limit" \
    's/^let psrr_db = .*/let psrr_db = psrr_vss_db/'
planted_case caught_vdd_rail_only psrr_db "$vss_worse_psrr" "$psrr_limit" \
    's/^let psrr_db = .*/let psrr_db = psrr_vdd_db/' vss_worse_toy.spice

# A rail that reads nan must leave psrr_db no number, whichever rail it is.
for rail in vdd vss; do
    status=1
    if plant nan_$rail "s/^\(let psrr_${rail}_db = .*\)$/\1 + 1e308*10 - 1e308*10/" &&
        (cd nan_$rail && runs_clean deck.spice run.log); then
        figure=$(value psrr_db nan_$rail/run.log)
        [ -n "$figure" ] && ! number "$figure" && status=0
    fi
    report "nan_$rail" "$status" "psrr_db = $(value psrr_db nan_$rail/run.log)"
done

# A block that no longer prints a figure must fail its comparison.
status=1
if plant dropped_vn '/^print vn_nv$/d' && (cd dropped_vn && runs_clean deck.spice run.log) &&
    ! agrees vn_nv dropped_vn/run.log "$closed_vn" "$vn_limit"; then
    status=0
fi
report dropped_vn "$status"

status=1
if plant dropped_psrr_vss '/^print psrr_vss_db$/d' &&
    (cd dropped_psrr_vss && runs_clean deck.spice run.log) &&
    ! agrees psrr_vss_db dropped_psrr_vss/run.log "$closed_psrr_vss" "$psrr_limit"; then
    status=0
fi
report dropped_psrr_vss "$status"

# A noise run on a source that does not exist must show as an ngspice error.
status=1
if plant bad_source 's/^noise v(out) vinp /noise v(out) vmissing /' &&
    ! (cd bad_source && runs_clean deck.spice run.log); then
    status=0
fi
report bad_source "$status"

summary
