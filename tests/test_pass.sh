#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_pass.sh  Per-sample pass of the mc bench on fixed logs
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/pass
fixtures=$root/tests/fixtures/pass
limits=$root/signoff/ota.limits.toml
work=$root/build/tests/pass

rm -rf "$work"
mkdir -p "$work"
cd "$work"
source "$root/tests/lib.sh"

# run_pass NAME ARGUMENT...: pass.py's output in NAME.out, its status returned
run_pass() {
    local name=$1
    shift
    python3 "$root/benches/pass.py" "$@" > "$name.out" 2>&1
}

# judged NAME LOG WANT ?ROW?: pass.py exits 0 and prints pass = WANT once;
# with WANT 0 the one row it names as missed is ROW
judged() {
    local status=0
    run_pass "$1" "$limits" "$2" || status=1
    [ "$(grep -c '^pass = ' "$1.out")" -eq 1 ] && grep -qx "pass = $3" "$1.out" || status=1
    if [ "$3" -eq 0 ]; then
        [ "$(grep '^# .* missed' "$1.out")" = "$(grep -m1 "^# $4 missed" "$1.out")" ] &&
            grep -q "^# $4 missed" "$1.out" || status=1
    fi
    report "$1" "$status" "$(grep -m1 -e '^# ' -e '^pass' "$1.out")"
}

# refused NAME PATTERN ARGUMENT...: pass.py exits non-zero, prints no pass
# line and gives its reason in words that match PATTERN
refused() {
    local name=$1 pattern=$2 status=0
    shift 2
    run_pass "$name" "$@" && status=1
    grep -q '^pass = ' "$name.out" && status=1
    grep -q -- "^pass.py: .*$pattern" "$name.out" || status=1
    report "$name" "$status" "$(head -1 "$name.out")"
}

# ============================================================================
# Limits
# ============================================================================
# At its limit a figure meets its row. Just past it by one step of the
# ten-digit print, each figure alone fails the pass.

judged at_limits "$cases/at_limits.txt" 1
judged gain_under "$cases/gain_under.txt" 0 gain
judged ugf_under "$cases/ugf_under.txt" 0 ugf
judged pm_under "$cases/pm_under.txt" 0 pm
judged idd_over "$cases/idd_over.txt" 0 idd
judged settle_over "$cases/settle_over.txt" 0 settling

# A supply current read with its sign turned meets the lone maximum only by
# being negative.
judged idd_negative "$cases/idd_negative.txt" 0 idd

judged signoff_sample "$fixtures/mc_tt_3v0_125_sample_1.txt" 1

# ============================================================================
# Unreadable logs and limits
# ============================================================================

refused settle_missing "no figure settle_ns" "$limits" "$cases/settle_missing.txt"
refused gain_nan "gain_db is not a number" "$limits" "$cases/gain_nan.txt"
refused ugf_garbled "ugf_mhz is not a number" "$limits" "$cases/ugf_garbled.txt"
refused settle_twice "settle_ns printed twice" "$limits" "$cases/settle_twice.txt"
refused control_error "Error: RHS" "$limits" "$cases/control_error.txt"
refused log_missing "cannot read .*no_such.txt" "$limits" "$cases/no_such.txt"
refused limits_missing "cannot read .*no_such.limits.toml" "$cases/no_such.limits.toml" "$cases/at_limits.txt"
refused limits_no_settling "has no row settling" "$cases/no_settling.limits.toml" "$cases/at_limits.txt"
refused limits_pm_unbounded "row pm has neither min nor max" "$cases/pm_unbounded.limits.toml" "$cases/at_limits.txt"

# ============================================================================
# Log from the signoff run folder
# ============================================================================
# As signoff's post script, pass.py reads run.log in SIGNOFF_DIR.

mkdir -p folder
cp "$cases/at_limits.txt" folder/run.log
status=0
SIGNOFF_DIR=$work/folder python3 "$root/benches/pass.py" "$limits" > folder.out 2>&1 || status=1
grep -qx 'pass = 1' folder.out || status=1
report signoff_dir "$status" "$(head -1 folder.out)"

cp "$cases/settle_over.txt" folder/run.log
status=0
SIGNOFF_DIR=$work/folder python3 "$root/benches/pass.py" "$limits" > folder_over.out 2>&1 || status=1
grep -qx 'pass = 0' folder_over.out || status=1
report signoff_dir_over "$status" "$(grep -m1 '^#' folder_over.out)"

status=0
env -u SIGNOFF_DIR python3 "$root/benches/pass.py" "$limits" > no_folder.out 2>&1 && status=1
grep -q '^pass = ' no_folder.out && status=1
grep -q 'SIGNOFF_DIR is not set' no_folder.out || status=1
report no_signoff_dir "$status" "$(head -1 no_folder.out)"

summary
