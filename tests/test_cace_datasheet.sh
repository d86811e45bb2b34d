#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cace_datasheet.sh  CACE datasheet against the specification
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
datasheet=benches/cace/aartil_ota.yaml
limits=signoff/ota.limits.toml
work=build/tests/cace_datasheet
python=.venv/bin/python
source tests/lib.sh

rm -rf "$work"
mkdir -p "$work"

# the datasheet as committed
"$python" tests/test_cace_datasheet.py "$datasheet" "$limits" > $work/datasheet.log 2>&1
report datasheet $? "see $work/datasheet.log"

# planted NAME LINE EDIT: a copy with EDIT on LINE of the datasheet must fail
# on the named case; an edit that changes nothing fails
planted() {
    local name=$1 copy=$work/$1.yaml
    if ! sed "$2s/$3" "$datasheet" > "$copy" || cmp -s "$datasheet" "$copy"; then
        report "$name (the edit failed or changed nothing)" 1
        return
    fi
    "$python" tests/test_cace_datasheet.py "$copy" "$limits" > $work/$name.log 2>&1
    if [ $? -eq 0 ]; then
        report "$name (passed)" 1
    else
        grep -q "^FAIL $4" $work/$name.log
        report "$name" $? "see $work/$name.log"
    fi
}

line() {
    grep -n -m1 -- "$1" "$datasheet" | cut -d: -f1
}

gain=$(($(line "gain_db:") + 4))
idd=$(($(line "idd_ua:") + 4))
psrr=$(($(line "psrr_db:") + 5))
planted gain-raised   $gain   "value: 40$/value: 40.5/"    row-gain-minimum
planted idd-lowered   $idd    "value: 50$/value: 49.9/"    row-idd-maximum
planted psrr-binding  $psrr   "fail: false/fail: true/"   row-psrr-minimum-fails
planted no-fs         "$(line 'enumerate: \[tt')" "sf, fs\]/sf]/" ac-corner-processes
planted vdd-short     "$(line 'maximum: 3.6')" "3.6/3.5/"  ac-corner-vdd-maximum
planted cload-1pf     "$(($(line 'display: Load$') + 2))" "typical: 2/typical: 1/" default-cload
planted ibias-2u4     "$(($(line 'display: Bias current$') + 2))" "typical: 2/typical: 2.4/" sweep-ibias
planted vcm-moved     "$(line 'enumerate: \[1.3, 1.65')" "2.3\]/2.2]/" row-gain-at-vcm
planted vcm-typical   "$(line 'enumerate: \[1.3, 1.65')" "enumerate: .*/typical: 1.65/" row-gain-at-vcm
planted vcm-in-large  "$(line 'temperature: \*temperature')" "temperature: \*temperature/&\n      vcm: {enumerate: [1.65]}/" row-settling-at-vcm
planted columns-turned "$(line 'psrr_vss_db, psrr_db')" "psrr_vss_db, psrr_db/psrr_db, psrr_vss_db/" ac-data-columns
planted garbled       1 "^/parameters: [/" read

"$python" tests/test_cace_datasheet.py "$datasheet" $work/absent.toml > $work/absent.log 2>&1
[ $? -ne 0 ] && grep -q "^FAIL read" $work/absent.log
report missing-limits $?

summary
