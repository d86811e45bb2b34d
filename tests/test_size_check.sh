#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_size_check.sh  Limits and inputs of the sizing acceptance check
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/size_check
check=$root/sizing/check.tcl
stub=$root/tests/cases/size_check/predictor_stub.tcl
predictor=$root/sizing/size_ota.tcl
inverted_patch=$root/tests/faults/sizing_b_inverted.patch
export OMP_NUM_THREADS=1

rm -rf "$work"
mkdir -p "$work"
cd "$work"
source "$root/tests/lib.sh"

# ============================================================================
# Fixture
# ============================================================================
# Figures of the first-cut schematic, with predictions equal to them, so the
# base case passes with no difference. The 40 offset samples are the mean
# plus and minus spread, which puts their sigma (n - 1) at sim_sigma.

sim_gain_tt=49.74827919
sim_ugf_tt=15.33914160
sim_pm_ss=67.01952
sim_sigma=2.5
sim_mean=-2.29

# ngspice_log FILE NAME=VALUE...: a run log in ngspice's form
ngspice_log() {
    local file=$1 pair
    shift
    mkdir -p "$(dirname "$file")"
    {
        printf '\nCircuit: * run at the fixture corner\n\nDoing analysis at TEMP = 27.000000\n\n'
        for pair in "$@"; do
            echo "${pair%%=*} = ${pair#*=}"
        done
        echo "Note: Simulation executed from .control section"
    } > "$file"
}

# fixture FOLDER: a copy of the template below
fixture() {
    cp -R "$work/template" "$1"
}

template() {
    local folder=$1 index value
    mkdir -p "$folder/predicted"
    printf 'gain_db = %s\nugf_mhz = %s\npm_deg = 68.86\nvos_mv = 2.2\nidd_ua = 37.9\n' \
        "$sim_gain_tt" "$sim_ugf_tt" > "$folder/predicted/tt.log"
    printf 'gain_db = 51.4\nugf_mhz = 19.4\npm_deg = %s\nvos_mv = 2.1\nidd_ua = 38.2\n' \
        "$sim_pm_ss" > "$folder/predicted/ss_3v0_m40.log"
    printf 'gain_db = 46.9\nugf_mhz = 12.1\npm_deg = 70.2\nvos_mv = %s\nidd_ua = 37.1\n' \
        "$sim_sigma" > "$folder/predicted/tt_3v0_125.log"

    ngspice_log "$folder/simulated/ac/tt_vcm_1.65/run.log" idd_ua=3.786107e+01 \
        gain_db="$sim_gain_tt" ugf_mhz="$sim_ugf_tt" pm_deg=6.886061e+01 psrr_db=5.069498e+01
    ngspice_log "$folder/simulated/ac/ss_3v0_m40_vcm_1.65/run.log" idd_ua=3.818214e+01 \
        gain_db=5.136525e+01 ugf_mhz=1.940300e+01 pm_deg="$sim_pm_ss" psrr_db=1.075165e+02
    for index in $(seq 1 40); do
        value=$(awk -v m="$sim_mean" -v s="$sim_sigma" -v i="$index" \
            'BEGIN { printf "%.15g", m + (i % 2 ? 1 : -1) * s * sqrt(39 / 40) }')
        ngspice_log "$folder/simulated/mc/tt_3v0_125_sample_$index/run.log" vos_mv="$value"
        printf '.option seed=%d\n' "$index" > "$folder/simulated/mc/tt_3v0_125_sample_$index/run.sp"
    done
}

template "$work/template"

# set_line FILE NAME VALUE: the line of NAME in FILE set to "NAME = VALUE";
# an edit that matches no line fails
set_line() {
    grep -q "^$2 = " "$1" || { echo "no $2 line in $1" >&2; return 1; }
    sed -i "s/^$2 = .*/$2 = $3/" "$1"
}

# scaled A FACTOR, plus A OFFSET, decibels_times DB FACTOR
scaled() { awk -v a="$1" -v f="$2" 'BEGIN { printf "%.15g", a * f }'; }
plus() { awk -v a="$1" -v d="$2" 'BEGIN { printf "%.15g", a + d }'; }
decibels_times() { awk -v a="$1" -v f="$2" 'BEGIN { printf "%.15g", a + 20 * log(f) / log(10) }'; }

# ============================================================================
# Verdicts
# ============================================================================

# judged CASE WANT ?PATTERN?: the check's output in CASE/check.log holds
# one line for each of the four figures, the figures in WANT (space
# separated) fail and the others pass, the exit status agrees, and PATTERN,
# when given, is found in the output
judged() {
    local folder=$1 want=$2 pattern=${3:-} figure line status=0
    local log=$folder/check.log
    for figure in gain ugf pm offset; do
        line=$(grep -E "^(pass|fail) $figure " "$log")
        [ "$(printf '%s' "$line" | grep -c .)" -eq 1 ] || { status=1; continue; }
        if [[ " $want " == *" $figure "* ]]; then
            [[ $line == fail* ]] || status=1
        else
            [[ $line == pass* ]] || status=1
        fi
    done
    if [ -z "$want" ]; then
        [ "$(cat "$folder/exit")" -eq 0 ] || status=1
    else
        [ "$(cat "$folder/exit")" -ne 0 ] || status=1
    fi
    [ -z "$pattern" ] || grep -qF -- "$pattern" "$log" "$folder/report.md" 2> /dev/null || status=1
    return "$status"
}

# compare CASE: runs the check on the logs of CASE
compare() {
    local folder=$1
    tclsh "$check" --predicted "$folder/predicted" --simulated "$folder/simulated" \
        --work "$folder/work" --report "$folder/report.md" > "$folder/check.log" 2>&1
    echo $? > "$folder/exit"
}

# comparison_case NAME WANT EDIT ?PATTERN?: a fixture with EDIT (a shell
# command run in it), compared
comparison_case() {
    local name=$1 want=$2 edit=$3 pattern=${4:-} status=0
    fixture "$name"
    (cd "$name" && eval "$edit") || status=1
    [ "$status" -eq 0 ] && compare "$name" && judged "$name" "$want" "$pattern" || status=1
    report "$name" "$status" "$(grep -E "^(pass|fail) (${want// /|}) " "$name/check.log" 2> /dev/null | head -1)"
}

# ============================================================================
# Agreement
# ============================================================================

comparison_case base "" ":"

# DC gain in V/V, 20 % either way
comparison_case gain_high_inside "" "set_line predicted/tt.log gain_db $(decibels_times $sim_gain_tt 1.2)"
comparison_case gain_high_past gain "set_line predicted/tt.log gain_db $(decibels_times $sim_gain_tt 1.2001)"
comparison_case gain_low_inside "" "set_line predicted/tt.log gain_db $(decibels_times $sim_gain_tt 0.8)"
comparison_case gain_low_past gain "set_line predicted/tt.log gain_db $(decibels_times $sim_gain_tt 0.7999)"

# The printed form of the thesis with B = 2 reads 6 dB high.
comparison_case gain_printed_form gain "set_line predicted/tt.log gain_db $(plus $sim_gain_tt 6.02)"

# unity-gain frequency, 20 % either way
comparison_case ugf_high_inside "" "set_line predicted/tt.log ugf_mhz $(scaled $sim_ugf_tt 1.2)"
comparison_case ugf_high_past ugf "set_line predicted/tt.log ugf_mhz $(scaled $sim_ugf_tt 1.2001)"
comparison_case ugf_low_inside "" "set_line predicted/tt.log ugf_mhz $(scaled $sim_ugf_tt 0.8)"
comparison_case ugf_low_past ugf "set_line predicted/tt.log ugf_mhz $(scaled $sim_ugf_tt 0.7999)"

# phase margin, a quarter of 90 - pm_sim either way
pm_tolerance=$(awk -v s="$sim_pm_ss" 'BEGIN { printf "%.15g", 0.25 * (90 - s) }')
comparison_case pm_high_inside "" "set_line predicted/ss_3v0_m40.log pm_deg $(plus $sim_pm_ss $pm_tolerance)"
comparison_case pm_high_past pm "set_line predicted/ss_3v0_m40.log pm_deg $(plus $sim_pm_ss "$(plus $pm_tolerance 0.001)")"
comparison_case pm_low_inside "" "set_line predicted/ss_3v0_m40.log pm_deg $(plus $sim_pm_ss -$pm_tolerance)"
comparison_case pm_low_past pm "set_line predicted/ss_3v0_m40.log pm_deg $(plus $sim_pm_ss "-$(plus $pm_tolerance 0.001)")"

# A second pole at half or twice its frequency roughly doubles or halves the
# phase that it takes from 90 degrees.
comparison_case pm_second_pole_half pm \
    "set_line predicted/ss_3v0_m40.log pm_deg $(awk -v s="$sim_pm_ss" 'BEGIN { print 90 - 2 * (90 - s) }')"
comparison_case pm_second_pole_double pm \
    "set_line predicted/ss_3v0_m40.log pm_deg $(awk -v s="$sim_pm_ss" 'BEGIN { print 90 - (90 - s) / 2 }')"

# offset sigma, ratio 0.7 to 1.4
comparison_case offset_high_inside "" "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 1.4)"
comparison_case offset_high_past offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 1.4001)"
comparison_case offset_low_inside "" "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 0.7)"
comparison_case offset_low_past offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 0.6999)"
comparison_case offset_half offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 0.5)"
comparison_case offset_double offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 2)"

# ============================================================================
# Missing and garbled predictions
# ============================================================================

comparison_case predicted_missing_line ugf "sed -i '/^ugf_mhz /d' predicted/tt.log" "no line 'ugf_mhz = number'"
comparison_case predicted_garbled_unit ugf "set_line predicted/tt.log ugf_mhz '15.3 MHz'" "garbled line"
comparison_case predicted_garbled_nan pm "set_line predicted/ss_3v0_m40.log pm_deg nan" "garbled line"
comparison_case predicted_empty_value offset "set_line predicted/tt_3v0_125.log vos_mv ''" "garbled line"
comparison_case predicted_twice gain "echo 'gain_db = 50.1' >> predicted/tt.log" "printed 2 times"
comparison_case predicted_no_file pm "rm predicted/ss_3v0_m40.log" "no file"
comparison_case predicted_no_folder "gain ugf pm offset" "rm -r predicted" "no file"
comparison_case predicted_overflow gain "set_line predicted/tt.log gain_db 1e308" "fail gain"

# ============================================================================
# Missing and garbled simulations
# ============================================================================

comparison_case simulated_missing_line gain "sed -i '/^gain_db /d' simulated/ac/tt_vcm_1.65/run.log" "no line 'gain_db = number'"
comparison_case simulated_garbled ugf "set_line simulated/ac/tt_vcm_1.65/run.log ugf_mhz '1.5e+'" "garbled line"
comparison_case simulated_error pm \
    "sed -i '1i Error: no such vector pm_deg' simulated/ac/ss_3v0_m40_vcm_1.65/run.log" "ngspice error"
comparison_case simulated_no_run "gain ugf" "rm -r simulated/ac/tt_vcm_1.65" "no file"
# The ac rows are run at three input levels, and the level of the corner's
# vcm is the one predicted; another level's run must not stand in for it.
comparison_case simulated_other_level "" \
    "cp -r simulated/ac/tt_vcm_1.65 simulated/ac/tt_vcm_1.3; set_line simulated/ac/tt_vcm_1.3/run.log gain_db 30"
comparison_case simulated_only_other_level "gain ugf" "mv simulated/ac/tt_vcm_1.65 simulated/ac/tt_vcm_1.3" "no file"
comparison_case simulated_latched "gain ugf" \
    "set_line simulated/ac/tt_vcm_1.65/run.log gain_db 0; set_line simulated/ac/tt_vcm_1.65/run.log ugf_mhz 0" "not positive"
comparison_case simulated_pm_zero pm "set_line simulated/ac/ss_3v0_m40_vcm_1.65/run.log pm_deg 0" "outside 0 to 90"
comparison_case simulated_pm_over_90 pm "set_line simulated/ac/ss_3v0_m40_vcm_1.65/run.log pm_deg 95" "outside 0 to 90"
comparison_case simulated_out_of_range gain "set_line simulated/ac/tt_vcm_1.65/run.log gain_db 1e400" "out of range"
comparison_case sample_out_of_range offset "set_line simulated/mc/tt_3v0_125_sample_5/run.log vos_mv -1e400" "out of range"
comparison_case samples_fewer offset "rm -r simulated/mc/tt_3v0_125_sample_40" "39 sample runs"
comparison_case samples_more offset "cp -r simulated/mc/tt_3v0_125_sample_40 simulated/mc/tt_3v0_125_sample_41" "41 sample runs"
comparison_case sample_garbled offset "set_line simulated/mc/tt_3v0_125_sample_7/run.log vos_mv 'x'" "garbled line"
comparison_case sample_missing offset "sed -i '/^vos_mv /d' simulated/mc/tt_3v0_125_sample_12/run.log" "no line 'vos_mv = number'"
comparison_case sample_error offset \
    "sed -i '1i doAnalyses: TRAN:  Timestep too small; error' simulated/mc/tt_3v0_125_sample_3/run.log" "ngspice error"
comparison_case samples_equal offset \
    "for f in simulated/mc/*/run.log; do set_line \$f vos_mv -2.29; done" "no mismatch was sampled"

# ============================================================================
# Report
# ============================================================================

# A new report holds the section once, with a row for each figure and the
# seed note of the samples.
status=1
if [ -f base/report.md ] && [ "$(grep -c '^## Prediction against simulation$' base/report.md)" -eq 1 ] &&
    [ "$(grep -cE '^\| (gain|ugf|pm|offset) \|' base/report.md)" -eq 4 ] &&
    grep -q 'seeds 1 to 40' base/report.md && grep -q '^Every figure agrees' base/report.md; then
    status=0
fi
report report_created "$status"

# An existing report keeps its own sections, and a second check replaces
# its section in place of adding another.
fixture report_kept
printf '# Sizing report\n\n## 1 Passes\n\nPass 1 text.\n' > report_kept/report.md
compare report_kept
set_line report_kept/predicted/tt.log ugf_mhz "$(scaled $sim_ugf_tt 2)"
compare report_kept
status=1
if grep -q '^Pass 1 text\.$' report_kept/report.md &&
    [ "$(grep -c '^## Prediction against simulation$' report_kept/report.md)" -eq 1 ] &&
    grep -qE '^\| ugf \| tt \|.*\| fail \|$' report_kept/report.md &&
    tail -1 report_kept/report.md | grep -q 'do not agree'; then
    status=0
fi
report report_kept "$status"

# ============================================================================
# Predictor runs
# ============================================================================
# The stub prints the fixture's predictions, so these cases run the
# predictor's command line and keep the fixture's simulations.

# predictor_case NAME WANT PREDICTOR EDIT ?PATTERN?
predictor_case() {
    local name=$1 want=$2 script=$3 edit=$4 pattern=${5:-} status=0
    fixture "$name"
    (cd "$name" && eval "$edit") || status=1
    if [ "$status" -eq 0 ]; then
        (cd "$root" && AARTIL_PREDICTIONS=$work/$name/predicted tclsh "$check" --predictor "$script" \
            --simulated "$work/$name/simulated" --work "$work/$name/work" \
            --report "$work/$name/report.md") > "$name/check.log" 2>&1
        echo $? > "$name/exit"
        judged "$name" "$want" "$pattern" || status=1
    fi
    report "$name" "$status"
}

predictor_case predictor_stub "" "$stub" ":" "--corner tt_3v0_125 --view schematic"
predictor_case predictor_fails pm "$stub" "rm predicted/ss_3v0_m40.log" "predictor failed at ss_3v0_m40"
predictor_case predictor_missing "gain ugf pm offset" "$work/none/size_ota.tcl" ":" "no predictor"

# ============================================================================
# Inverted mirror ratio
# ============================================================================
# The whole check runs once with the sizing script and once with a copy to
# which the deliberate test bug is applied (fT with 1/B), reusing the first
# run's simulations. It must hold without the bug and fail ugf with it.

if [ ! -f "$predictor" ]; then
    report b_control 1 "no $predictor"
else
    (cd "$root" && tclsh "$check" --work "$work/b_control/work" --report "$work/b_control/report.md") \
        > b_control.log 2>&1
    report b_control $? "$(tail -1 b_control.log)"
fi

status=1
detail="no $inverted_patch"
if [ -f "$predictor" ] && [ -f "$inverted_patch" ]; then
    mkdir -p b_inverted
    cp -R "$root/sizing" b_inverted/
    if patch -p1 -d b_inverted < "$inverted_patch" > b_inverted/patch.log 2>&1; then
        (cd "$root" && tclsh "$check" --predictor "$work/b_inverted/sizing/size_ota.tcl" \
            --simulated "$work/b_control/work/simulated" --work "$work/b_inverted/work" \
            --report "$work/b_inverted/report.md") > b_inverted.log 2>&1
        grep -q '^fail ugf tt: predicted [0-9.e+-]* MHz, simulated [0-9.e+-]* MHz, ' b_inverted.log && status=0
        detail=$(grep '^[a-z]* ugf ' b_inverted.log)
    else
        detail="the patch does not apply, see $work/b_inverted/patch.log"
    fi
fi
report b_inverted "$status" "$detail"

summary
