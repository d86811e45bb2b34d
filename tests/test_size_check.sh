#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_size_check.sh  Limits and inputs of the sizing acceptance check
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/size_check
check=$root/sizing/check.tcl
stub=$root/tests/cases/size_check/predictor_stub.tcl
signoff_stub=$root/tests/cases/size_check/signoff_stub.sh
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
# base case passes with no difference. The 1.3 V figures are those of signoff
# sim on the schematic of commit 5d245b4 at tt_3v6_125 vcm=1.3. The 40 offset
# samples are the mean plus and minus spread, which puts their sigma (n - 1)
# at sim_sigma.

sim_gain_tt=49.74827919
sim_ugf_tt=15.33914160
sim_pm_ss=67.01952
sim_gain_1v3=37.269906963
sim_ugf_1v3=11.089773484
sim_pm_1v3=73.954022068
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
        "$sim_gain_tt" "$sim_ugf_tt" > "$folder/predicted/tt_vcm_1.65.log"
    printf 'gain_db = 51.4\nugf_mhz = 19.4\npm_deg = %s\nvos_mv = 2.1\nidd_ua = 38.2\n' \
        "$sim_pm_ss" > "$folder/predicted/ss_3v0_m40_vcm_1.65.log"
    printf 'gain_db = %s\nugf_mhz = %s\npm_deg = %s\nvos_mv = 2.0\nidd_ua = 39.8\n' \
        "$sim_gain_1v3" "$sim_ugf_1v3" "$sim_pm_1v3" > "$folder/predicted/tt_3v6_125_vcm_1.3.log"
    printf 'gain_db = 46.9\nugf_mhz = 12.1\npm_deg = 70.2\nvos_mv = %s\nidd_ua = 37.1\n' \
        "$sim_sigma" > "$folder/predicted/tt_3v0_125.log"

    ngspice_log "$folder/simulated/ac/tt_vcm_1.65/run.log" idd_ua=3.786107e+01 \
        gain_db="$sim_gain_tt" ugf_mhz="$sim_ugf_tt" pm_deg=6.886061e+01 psrr_db=5.069498e+01
    ngspice_log "$folder/simulated/ac/ss_3v0_m40_vcm_1.65/run.log" idd_ua=3.818214e+01 \
        gain_db=5.136525e+01 ugf_mhz=1.940300e+01 pm_deg="$sim_pm_ss" psrr_db=1.075165e+02
    ngspice_log "$folder/simulated/ac/tt_3v6_125_vcm_1.3/run.log" idd_ua=3.976600e+01 \
        gain_db="$sim_gain_1v3" ugf_mhz="$sim_ugf_1v3" pm_deg="$sim_pm_1v3" psrr_db=4.093876e+01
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

# The comparisons by the names that cases give in WANT, and the label of
# each in the check's output
names=(gain ugf pm gain_1v3 ugf_1v3 pm_1v3 offset)
declare -A label=(
    [gain]="gain tt vcm=1.65"
    [ugf]="ugf tt vcm=1.65"
    [pm]="pm ss_3v0_m40 vcm=1.65"
    [gain_1v3]="gain tt_3v6_125 vcm=1.3"
    [ugf_1v3]="ugf tt_3v6_125 vcm=1.3"
    [pm_1v3]="pm tt_3v6_125 vcm=1.3"
    [offset]="offset tt_3v0_125"
)
every="${names[*]}"
ac_all="gain ugf pm gain_1v3 ugf_1v3 pm_1v3"

# verdict_lines LOG NAME: the lines of LOG that give the verdict of NAME
verdict_lines() {
    awk -v text="${label[$2]}:" 'index($0, "pass " text) == 1 || index($0, "fail " text) == 1' "$1"
}

# judged CASE WANT ?PATTERN?: the check's output in CASE/check.log holds
# one line for each comparison and no other verdict, the comparisons in WANT
# (space separated) fail and the others pass, the exit status agrees, and
# PATTERN, when given, is found in the output
judged() {
    local folder=$1 want=$2 pattern=${3:-} figure line status=0
    local log=$folder/check.log
    [ "$(grep -cE '^(pass|fail) ' "$log")" -eq "${#names[@]}" ] || status=1
    for figure in "${names[@]}"; do
        line=$(verdict_lines "$log" "$figure")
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
    local first=${want%% *}
    report "$name" "$status" "$(verdict_lines "$name/check.log" "${first:-gain}" 2> /dev/null | head -1)"
}

# ============================================================================
# Agreement
# ============================================================================

# bound_cases NAME FILE FIGURE RULE SIMULATED: predictions in FILE just
# inside and just past each bound of RULE around SIMULATED, the past ones
# failing NAME. The gain is bounded at 20 % in V/V and the ugf at 20 %
# either way, the phase margin at a quarter of 90 - pm_sim either way.
bound_cases() {
    local name=$1 file=$2 figure=$3 rule=$4 sim=$5 tolerance
    local high_inside high_past low_inside low_past
    case $rule in
        gain)
            high_inside=$(decibels_times "$sim" 1.2) high_past=$(decibels_times "$sim" 1.2001)
            low_inside=$(decibels_times "$sim" 0.8) low_past=$(decibels_times "$sim" 0.7999) ;;
        ratio)
            high_inside=$(scaled "$sim" 1.2) high_past=$(scaled "$sim" 1.2001)
            low_inside=$(scaled "$sim" 0.8) low_past=$(scaled "$sim" 0.7999) ;;
        phase)
            tolerance=$(awk -v s="$sim" 'BEGIN { printf "%.15g", 0.25 * (90 - s) }')
            high_inside=$(plus "$sim" "$tolerance") high_past=$(plus "$sim" "$(plus "$tolerance" 0.001)")
            low_inside=$(plus "$sim" "-$tolerance") low_past=$(plus "$sim" "-$(plus "$tolerance" 0.001)") ;;
        *)
            report "${name}_bounds" 1 "no rule $rule"; return ;;
    esac
    comparison_case "${name}_high_inside" "" "set_line $file $figure $high_inside"
    comparison_case "${name}_high_past" "$name" "set_line $file $figure $high_past"
    comparison_case "${name}_low_inside" "" "set_line $file $figure $low_inside"
    comparison_case "${name}_low_past" "$name" "set_line $file $figure $low_past"
}

comparison_case base "" ":"

bound_cases gain predicted/tt_vcm_1.65.log gain_db gain "$sim_gain_tt"
bound_cases ugf predicted/tt_vcm_1.65.log ugf_mhz ratio "$sim_ugf_tt"
bound_cases pm predicted/ss_3v0_m40_vcm_1.65.log pm_deg phase "$sim_pm_ss"

# The printed form of the thesis with B = 2 reads 6 dB high.
comparison_case gain_printed_form gain "set_line predicted/tt_vcm_1.65.log gain_db $(plus $sim_gain_tt 6.02)"

# A second pole at half or twice its frequency roughly doubles or halves the
# phase that it takes from 90 degrees.
comparison_case pm_second_pole_half pm \
    "set_line predicted/ss_3v0_m40_vcm_1.65.log pm_deg $(awk -v s="$sim_pm_ss" 'BEGIN { print 90 - 2 * (90 - s) }')"
comparison_case pm_second_pole_double pm \
    "set_line predicted/ss_3v0_m40_vcm_1.65.log pm_deg $(awk -v s="$sim_pm_ss" 'BEGIN { print 90 - (90 - s) / 2 }')"

# offset sigma, ratio 0.7 to 1.4
comparison_case offset_high_inside "" "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 1.4)"
comparison_case offset_high_past offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 1.4001)"
comparison_case offset_low_inside "" "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 0.7)"
comparison_case offset_low_past offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 0.6999)"
comparison_case offset_half offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 0.5)"
comparison_case offset_double offset "set_line predicted/tt_3v0_125.log vos_mv $(scaled $sim_sigma 2)"

# ============================================================================
# Agreement at 1.3 V
# ============================================================================
# tt_3v6_125 at vcm 1.3 V, where M6 has the most drain voltage, within the
# bounds of the 1.65 V comparisons

at_1v3=predicted/tt_3v6_125_vcm_1.3.log
bound_cases gain_1v3 $at_1v3 gain_db gain "$sim_gain_1v3"
bound_cases ugf_1v3 $at_1v3 ugf_mhz ratio "$sim_ugf_1v3"
bound_cases pm_1v3 $at_1v3 pm_deg phase "$sim_pm_1v3"

# The 1.65 V gain of the same corner is 7.5 dB higher, so a prediction read
# at the wrong level misses by far more than the bound.
comparison_case gain_1v3_at_1v65 gain_1v3 "set_line $at_1v3 gain_db 44.77"

# ============================================================================
# Missing and garbled predictions
# ============================================================================

comparison_case predicted_missing_line ugf "sed -i '/^ugf_mhz /d' predicted/tt_vcm_1.65.log" "no line 'ugf_mhz = number'"
comparison_case predicted_garbled_unit ugf "set_line predicted/tt_vcm_1.65.log ugf_mhz '15.3 MHz'" "garbled line"
comparison_case predicted_garbled_nan pm "set_line predicted/ss_3v0_m40_vcm_1.65.log pm_deg nan" "garbled line"
comparison_case predicted_empty_value offset "set_line predicted/tt_3v0_125.log vos_mv ''" "garbled line"
comparison_case predicted_twice gain "echo 'gain_db = 50.1' >> predicted/tt_vcm_1.65.log" "printed 2 times"
comparison_case predicted_no_file pm "rm predicted/ss_3v0_m40_vcm_1.65.log" "no file"
comparison_case predicted_no_folder "$every" "rm -r predicted" "no file"
comparison_case predicted_overflow gain "set_line predicted/tt_vcm_1.65.log gain_db 1e308" "fail gain"
comparison_case predicted_1v3_no_file "gain_1v3 ugf_1v3 pm_1v3" "rm $at_1v3" "no file"
comparison_case predicted_1v3_garbled pm_1v3 "set_line $at_1v3 pm_deg '74 deg'" "garbled line"

# A prediction of another level, or one with no level, must not stand in
# for the 1.3 V prediction, and its presence must not change the verdicts.
comparison_case predicted_1v3_only_other_level "gain_1v3 ugf_1v3 pm_1v3" \
    "mv $at_1v3 predicted/tt_3v6_125_vcm_1.65.log" "tt_3v6_125_vcm_1.3.log"
comparison_case predicted_1v3_only_no_level "gain_1v3 ugf_1v3 pm_1v3" \
    "mv $at_1v3 predicted/tt_3v6_125.log" "tt_3v6_125_vcm_1.3.log"
comparison_case predicted_1v3_other_levels "" \
    "sed 's/^gain_db = .*/gain_db = 44.77/' $at_1v3 > predicted/tt_3v6_125_vcm_1.65.log;
     sed 's/^gain_db = .*/gain_db = 44.77/' $at_1v3 > predicted/tt_3v6_125.log"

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
comparison_case simulated_1v3_no_run "gain_1v3 ugf_1v3 pm_1v3" "rm -r simulated/ac/tt_3v6_125_vcm_1.3" "no file"
comparison_case simulated_1v3_missing_line ugf_1v3 \
    "sed -i '/^ugf_mhz /d' simulated/ac/tt_3v6_125_vcm_1.3/run.log" "no line 'ugf_mhz = number'"
comparison_case simulated_1v3_error "gain_1v3 ugf_1v3 pm_1v3" \
    "sed -i '1i Error: no such vector gain_db' simulated/ac/tt_3v6_125_vcm_1.3/run.log" "ngspice error"
comparison_case simulated_1v3_only_other_level "gain_1v3 ugf_1v3 pm_1v3" \
    "mv simulated/ac/tt_3v6_125_vcm_1.3 simulated/ac/tt_3v6_125_vcm_1.65" "tt_3v6_125_vcm_1.3/run.log"
comparison_case simulated_1v3_other_levels "" \
    "for level in 1.65 2.3; do cp -r simulated/ac/tt_3v6_125_vcm_1.3 simulated/ac/tt_3v6_125_vcm_\$level;
     set_line simulated/ac/tt_3v6_125_vcm_\$level/run.log gain_db 48.7 || exit 1; done"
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

# A new report holds the section once, with a row for each comparison, its
# level, and the seed note of the samples.
status=1
if [ -f base/report.md ] && [ "$(grep -c '^## Prediction against simulation$' base/report.md)" -eq 1 ] &&
    [ "$(grep -cE '^\| (gain|ugf|pm|offset) \|' base/report.md)" -eq "${#names[@]}" ] &&
    grep -qE '^\| gain \| tt_3v6_125 \| 1\.3 V \|.*\| pass \|$' base/report.md &&
    grep -qE '^\| offset \| tt_3v0_125 \| - \|' base/report.md &&
    grep -q 'seeds 1 to 40' base/report.md && grep -q '^Every figure agrees' base/report.md; then
    status=0
fi
report report_created "$status"

# An existing report keeps its own sections, and a second check replaces
# its section in place of adding another.
fixture report_kept
printf '# Sizing report\n\n## 1 Passes\n\nPass 1 text.\n' > report_kept/report.md
compare report_kept
set_line report_kept/predicted/tt_vcm_1.65.log ugf_mhz "$(scaled $sim_ugf_tt 2)"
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
predictor_case predictor_fails pm "$stub" "rm predicted/ss_3v0_m40_vcm_1.65.log" "predictor failed at ss_3v0_m40 vcm=1.65"
predictor_case predictor_fails_1v3 "gain_1v3 ugf_1v3 pm_1v3" "$stub" "rm $at_1v3" "predictor failed at tt_3v6_125 vcm=1.3"
predictor_case predictor_1v3_only_other_level "gain_1v3 ugf_1v3 pm_1v3" "$stub" \
    "mv $at_1v3 predicted/tt_3v6_125_vcm_1.65.log" "predictor failed at tt_3v6_125 vcm=1.3"
predictor_case predictor_missing "$every" "$work/none/size_ota.tcl" ":" "no predictor"

# The stub keeps the arguments of each call, so the level that the
# predictor was given is read from the stub's own record: each ac point
# once with its --vcm, and the mc point once without.
calls=predictor_stub/predicted/calls.log
status=0
[ -f "$calls" ] && [ "$(grep -c . "$calls")" -eq 4 ] || status=1
for call in "tt --vcm 1.65" "ss_3v0_m40 --vcm 1.65" "tt_3v6_125 --vcm 1.3" "tt_3v0_125"; do
    [ "$(grep -c -- " --corner $call --view schematic\$" "$calls" 2> /dev/null)" -eq 1 ] || status=1
done
report predictor_vcm "$status" "$(grep -- '--corner tt_3v6_125 ' "$calls" 2> /dev/null)"

# The stub refuses a level that is not a number and an option it does not
# know, so a call out of the predictor's form cannot pass.
stub_call() {
    (cd "$root" && AARTIL_PREDICTIONS=$work/base/predicted tclsh "$stub" predict --root "$root" \
        --sizes cells/aartil_ota/sizes.tcl --overrides cells/aartil_ota/overrides.tcl "$@") > /dev/null 2>&1
    echo $?
}
[ "$(stub_call --corner tt_3v6_125 --vcm 1.3 --view schematic)" -eq 0 ]
report stub_form_vcm $?
[ "$(stub_call --corner tt_3v6_125 --vcm low --view schematic)" -eq 2 ]
report stub_form_vcm_garbled $?
[ "$(stub_call --corner tt_3v6_125 --vdd 3.6 --view schematic)" -eq 2 ]
report stub_form_unknown $?
[ "$(stub_call --corner tt_3v6_125 --vcm --view schematic)" -eq 2 ]
report stub_form_vcm_no_value $?

# ============================================================================
# Simulation runs
# ============================================================================
# signoff sim is replaced by a stub that prints the output below, in the form
# that signoff sim printed for the schematic of commit 5d245b4, and exits
# with the status given. The runs it names are the fixture's.

mkdir -p "$work/bin"
ln -s "$signoff_stub" "$work/bin/signoff"

# sim_output CASE: the stub's output and status of each bench in CASE/stub
sim_output() {
    local folder=$work/$1
    mkdir -p "$folder/stub"
    cat > "$folder/stub/ac.out" <<END
ac tt vcm=1.65: idd_ua=37.861, gain_db=49.748, ugf_mhz=15.339, pm_deg=68.861, psrr_db=50.695
ac ss_3v0_m40 vcm=1.65: idd_ua=38.182, gain_db=51.365, ugf_mhz=19.403, pm_deg=67.02, psrr_db=107.52
ac tt_3v6_125 vcm=1.3: idd_ua=39.766, gain_db=37.27, ugf_mhz=11.09, pm_deg=73.954, psrr_db=40.939
row gain, missed on the schematic: 37.26991 dB (at least 40) at tt_3v6_125 vcm=1.3; 3 values from 37.27 to 51.365, 1 outside
row ugf, met on the schematic: 11.08977 MHz (at least 10) at tt_3v6_125 vcm=1.3; 3 values from 11.09 to 19.403
row pm, met on the schematic: 67.01952 deg (at least 60) at ss_3v0_m40 vcm=1.65; 3 values from 67.02 to 73.954
row idd, met on the schematic: 39.7661 uA (at most 50) at tt_3v6_125 vcm=1.3; 3 values from 37.861 to 39.766
row psrr, missed on the schematic: 40.93876 dB (at least 60) at tt_3v6_125 vcm=1.3; 3 values from 40.939 to 107.52, 3 outside
Not a sign-off. Schematic of aartil_ota; runs in $folder/simulated
END
    echo 1 > "$folder/stub/ac.status"
    cat > "$folder/stub/mc.out" <<END
mc tt_3v0_125 mismatch: vos_mv=-4.8288..0.2488(sigma 2.5), pass=1
row offset, met on the schematic: 2.5 mV (at most 3) at tt_3v0_125, sigma of 40 samples
row yield, met on the schematic: 1 (at least 0.99) at tt_3v0_125, mean of 40 samples
Not a sign-off. Schematic of aartil_ota; runs in $folder/simulated
END
    echo 0 > "$folder/stub/mc.status"
}

# sim_case NAME WANT EDIT ?PATTERN?: the check run through the stub on the
# fixture's predictions, with EDIT run in the case's folder
sim_case() {
    local name=$1 want=$2 edit=$3 pattern=${4:-} status=0
    fixture "$name"
    sim_output "$name"
    (cd "$name" && eval "$edit") || status=1
    if [ "$status" -eq 0 ]; then
        (cd "$root" && PATH=$work/bin:$PATH SIGNOFF_STUB=$work/$name/stub tclsh "$check" \
            --predicted "$work/$name/predicted" --work "$work/$name/work" \
            --report "$work/$name/report.md") > "$name/check.log" 2>&1
        echo $? > "$name/exit"
        judged "$name" "$want" "$pattern" || status=1
    fi
    local first=${want%% *}
    report "$name" "$status" "$(verdict_lines "$name/check.log" "${first:-gain}" 2> /dev/null | head -1)"
}

# The gain row missed at 1.3 V makes signoff sim exit 1 with whole runs.
sim_case sim_gain_missed "" ":" "missed on the schematic: gain"
status=0
for call in "sim signoff/ota.toml ac --corner tt,ss_3v0_m40,tt_3v6_125 --schematic" \
            "sim signoff/ota.toml mc --corner tt_3v0_125 --schematic --samples 40"; do
    [ "$(grep -cxF -- "$call" sim_gain_missed/stub/calls.log 2> /dev/null)" -eq 1 ] || status=1
done
[ "$(grep -c . sim_gain_missed/stub/calls.log 2> /dev/null)" -eq 2 ] || status=1
report sim_calls "$status" "$(head -1 sim_gain_missed/stub/calls.log 2> /dev/null)"

sim_case sim_all_met "" "sed -i 's/^row gain, missed/row gain, met/' stub/ac.out; echo 0 > stub/ac.status"
sim_case sim_offset_missed "" "sed -i 's/^row offset, met/row offset, missed/' stub/mc.out; echo 1 > stub/mc.status"

# Any other exit 1 voids the bench's runs.
sim_case sim_stretch_missed_only "$ac_all" "sed -i 's/^row gain, missed/row gain, met/' stub/ac.out" \
    "missed no binding row"
sim_case sim_not_measured "$ac_all" \
    "sed -i 's/^row gain, missed on the schematic: .*/row gain, not measured: 1 of 3 runs gave no value/' stub/ac.out" \
    "unread line"
sim_case sim_run_error "$ac_all" \
    "sed -i 's/^ac tt_3v6_125 vcm=1.3: .*/ac tt_3v6_125 vcm=1.3: ngspice: Error: no such vector; see run.log/' stub/ac.out" \
    "run not read"
sim_case sim_unknown_line "$ac_all" "sed -i '1i Traceback (most recent call last):' stub/ac.out" "unread line"
sim_case sim_unknown_row "$ac_all" "sed -i 's/^row psrr,/row psrr_vss,/' stub/ac.out" "does not hold"
sim_case sim_no_closing "$ac_all" "sed -i '/^Not a sign-off/d' stub/ac.out" "no closing line"
sim_case sim_empty "$ac_all" ": > stub/ac.out" "no closing line"
sim_case sim_status_2 "$ac_all" "echo 2 > stub/ac.status" "status 2"
sim_case sim_mc_status_1 offset "echo 1 > stub/mc.status" "missed no binding row"

# ============================================================================
# Comparison levels
# ============================================================================
# A copy of the check with a level that the gain row is not held at (a
# deliberate test bug) must stop before it compares anything, since
# signoff sim makes no run folder of that level.

defect=$work/level_not_held
mkdir -p "$defect/sizing" "$defect/benches/checks" "$defect/signoff"
cp "$root/sizing/limits.tcl" "$defect/sizing/"
cp "$root/benches/checks/values.tcl" "$defect/benches/checks/"
cp "$root/signoff/ota.limits.toml" "$defect/signoff/"
sed 's/^\(    gain    tt_3v6_125  \)1\.3 /\11.30/' "$check" > "$defect/sizing/check.tcl"
status=1
if ! cmp -s "$check" "$defect/sizing/check.tcl"; then
    tclsh "$defect/sizing/check.tcl" --predicted "$work/base/predicted" --simulated "$work/base/simulated" \
        --work "$defect/work" --report "$defect/report.md" > "$defect/check.log" 2>&1
    [ $? -eq 2 ] && grep -q "compared at vcm '1.30'" "$defect/check.log" &&
        ! grep -qE '^(pass|fail) ' "$defect/check.log" && status=0
fi
report level_not_held "$status" "$(head -1 "$defect/check.log" 2> /dev/null)"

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
        grep -q '^fail ugf tt vcm=1.65: predicted [0-9.e+-]* MHz, simulated [0-9.e+-]* MHz, ' b_inverted.log && status=0
        detail=$(grep '^[a-z]* ugf tt vcm=1.65: ' b_inverted.log)
    else
        detail="the patch does not apply, see $work/b_inverted/patch.log"
    fi
fi
report b_inverted "$status" "$detail"

summary
