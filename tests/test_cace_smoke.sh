#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cace_smoke.sh  CACE smoke run, its failures, and signoff sim at tt
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/cace
work=build/tests/cace_smoke
smoke=build/cace/smoke/figures.txt
python=.venv/bin/python
tolerance=1%
figures="idd_ua gain_db ugf_mhz pm_deg psrr_vdd_db psrr_vss_db psrr_db vn_nv"
export OMP_NUM_THREADS=1
source tests/lib.sh

rm -rf "$work"
mkdir -p "$work"

# NAME pass|fail TEXT ARGUMENTS...: cace_smoke.py must end as told, with TEXT
# in its output
expect() {
    local name=$1 want=$2 text=$3
    shift 3
    expect_exit "$name" "$want" "$text" "$python" scripts/cace_smoke.py "$@"
}

# summary reader
expect summary-one-run     pass "gain_db = 49.578" --summary $cases/summary_one_run.csv idd_ua gain_db
expect summary-missing     fail "no figure gain_db" --summary $cases/summary_missing.csv idd_ua gain_db
expect summary-garbled     fail "gain_db is '49.5x'" --summary $cases/summary_garbled.csv idd_ua gain_db
expect summary-nan         fail "gain_db is nan" --summary $cases/summary_nan.csv idd_ua gain_db
expect summary-two-runs    fail "3 lines" --summary $cases/summary_two_runs.csv idd_ua
expect summary-short-row   fail "3 columns in the header, 2 in the run" --summary $cases/summary_short_row.csv gain_db
expect summary-header-only fail "1 lines" --summary $cases/summary_header_only.csv idd_ua
expect summary-absent      fail "cannot read" --summary $cases/absent.csv idd_ua

# runs that must fail
# CACE exits 0 on a datasheet that it refuses, so only the missing run
# folder can fail that case.
expect unknown-parameter   fail "no parameter dc" $cases/no_pdk.yaml dc $work/unknown
expect refused-datasheet   fail "0 simulation summaries of ac" $cases/no_pdk.yaml ac $work/refused
expect missing-template    fail "cace exited with status 1" $cases/no_template.yaml ac $work/template
expect absent-datasheet    fail "cannot read" $cases/absent.yaml ac $work/absent

# CACE against signoff sim
# Both run ac.sch at tt on the schematic, CACE through its own netlists of
# the bench and cell, signoff through the translated deck. The ac rows hold
# at three input levels, so signoff is run at the level of the smoke run.
vcm=$("$python" -c 'import sys, yaml; print(yaml.safe_load(open(sys.argv[1]))["default_conditions"]["vcm"]["typical"])' \
    build/cace/smoke/smoke.yaml 2> $work/vcm.txt)
number "$vcm"
report smoke-vcm $? "vcm '$vcm' of build/cace/smoke/smoke.yaml"
log=build/signoff/ota.sim.ac/spec/ac/tt_vcm_$vcm/run.log
rm -f "$log"
signoff sim signoff/ota.toml ac --schematic --corner tt --at vcm=$vcm > $work/signoff.txt 2>&1
report signoff-sim $? "see $work/signoff.txt"
[ -s "$log" ]
report signoff-log $? "$log"
[ -s "$smoke" ]
report smoke-figures $? "$smoke"

# A copy of the CACE figures scaled by 2 and by 1/2 must miss every figure,
# so the tolerance catches a factor of 2 either way.
for scale in 2 0.5; do
    awk -v scale=$scale '$2 == "=" { $3 = $3 * scale } { print }' "$smoke" > $work/scaled_$scale.txt 2>/dev/null
done
for figure in $figures; do
    cace=$(value $figure "$smoke")
    sim=$(value $figure "$log")
    near "$cace" "$sim" $tolerance
    report "signoff-$figure" $? "CACE $cace, signoff sim $sim"
    for scale in 2 0.5; do
        scaled=$(value $figure $work/scaled_$scale.txt)
        ! near "$scaled" "$sim" $tolerance && number "$scaled" && number "$sim"
        report "scaled-$scale-$figure" $? "scaled CACE $scaled, signoff sim $sim"
    done
done

summary
