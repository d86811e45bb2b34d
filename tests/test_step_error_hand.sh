#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_step_error_hand.sh  Step error check on fixed values and logs
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/step_error_hand
check=$root/benches/checks/step_error_hand.tcl
limits=$root/signoff/ota.limits.toml
work=$root/build/tests/step_error_hand

# Loop gains of the RC netlist of 3ab414c at ff_3v6_125, and the hand figure
# of the exponential integral between them, evaluated by python3.
gain_low=34.65525274
gain_mid=42.699153134
gain_high=48.532204527
hand_mv=-7.615371

rm -rf "$work"
mkdir -p "$work"
cd "$work"
source "$root/tests/lib.sh"
label=step_error_hand

# gains NAME LOW MID HIGH: the gain row at the three levels of ff_3v6_125
gains() {
    values "$1" "gain,ff_3v6_125 vcm=1.3,$2,dB,layout" "gain,ff_3v6_125 vcm=1.65,$3,dB,layout" \
        "gain,ff_3v6_125 vcm=2.3,$4,dB,layout"
}

# bench NAME VALUE: a run log that prints step_err_mv = VALUE
bench() {
    sed "s/^step_err_mv = .*/step_err_mv = $2/" "$cases/run.log" > "$1.log"
}

run() {
    local name=$1
    shift
    tclsh "$check" "$@" > "$name.out" 2>&1
}

hand_of() {
    awk '$1 == "hand_mv" { print $2 }' "$1.out"
}

gains current $gain_low $gain_mid $gain_high

# ============================================================================
# Hand figure and band
# ============================================================================

passes measured --values current.csv --log "$cases/run.log"
status=1
near "$(hand_of measured)" "$hand_mv" 0.0001 && status=0
report hand_figure "$status" "$(grep hand_mv measured.out)"

# 40 dB at every level gives exactly -(1 V)/101.
gains flat 40 40 40
bench flat -9.90099
passes flat --values flat.csv --log flat.log
status=1
near "$(hand_of flat)" -9.90099 0.00001 && status=0
report flat_figure "$status" "$(grep hand_mv flat.out)"

# bench figure at the band's edges, hand / bench = 1.329, 1.331, 0.751, 0.749
for case in "ratio_1329 -5.730151 0" "ratio_1331 -5.721541 1" "ratio_0751 -10.140308 0" "ratio_0749 -10.167385 1"; do
    read -r name value outside <<< "$case"
    bench $name $value
    if [ "$outside" -eq 1 ]; then
        fails $name "ratio" --values current.csv --log $name.log
    else
        passes $name --values current.csv --log $name.log
    fi
done

# ============================================================================
# Factors of 2, signs and order
# ============================================================================

bench doubled -13.56
fails bench_doubled "ratio 0.562" --values current.csv --log doubled.log
bench halved -3.39
fails bench_halved "ratio 2.246" --values current.csv --log halved.log
bench turned 6.78
fails bench_turned "ratio -1.123" --values current.csv --log turned.log
bench volts -0.00678
fails bench_volts "ratio" --values current.csv --log volts.log
gains gain_6db $(awk -v a=$gain_low -v b=$gain_mid -v c=$gain_high 'BEGIN { print a + 6, b + 6, c + 6 }')
fails gain_6db "ratio 0.56" --values gain_6db.csv --log "$cases/run.log"

# The table may list the levels in any order.
values reordered "gain,ff_3v6_125 vcm=2.3,$gain_high,dB,layout" "gain,ff_3v6_125 vcm=1.3,$gain_low,dB,layout" \
    "gain,ff_3v6_125 vcm=1.65,$gain_mid,dB,layout"
passes reordered --values reordered.csv --log "$cases/run.log"
status=1
near "$(hand_of reordered)" "$hand_mv" 0.0001 && status=0
report reordered_figure "$status"

# The gains turned between the low and the high level move the figure.
gains levels_turned $gain_high $gain_mid $gain_low
run levels_turned --values levels_turned.csv --log "$cases/run.log"
status=1
number "$(hand_of levels_turned)" && ! near "$(hand_of levels_turned)" "$hand_mv" 0.1 && status=0
report levels_turned_figure "$status" "$(grep hand_mv levels_turned.out)"

# A step that falls first has the same levels, so the same error.
sed 's/vlo = 1.3, vhi = 2.3/vlo = 2.3, vhi = 1.3/' "$limits" > falling_first.toml
passes falling_first --values current.csv --log "$cases/run.log" --limits falling_first.toml
status=1
near "$(hand_of falling_first)" "$hand_mv" 0.0001 && status=0
report falling_first_figure "$status"

# A level of the gain row outside the step is no part of the integral.
sed '/^name   = "gain"/,/^min/s/^at .*/at     = {vcm = [1.0, 1.3, 1.65, 2.3]}/' "$limits" > gain_wider.toml
values wider "gain,ff_3v6_125 vcm=1.0,20,dB,layout" "gain,ff_3v6_125 vcm=1.3,$gain_low,dB,layout" \
    "gain,ff_3v6_125 vcm=1.65,$gain_mid,dB,layout" "gain,ff_3v6_125 vcm=2.3,$gain_high,dB,layout"
passes wider --values wider.csv --log "$cases/run.log" --limits gain_wider.toml
status=1
near "$(hand_of wider)" "$hand_mv" 0.0001 && status=0
report wider_figure "$status"

# ============================================================================
# Unreadable inputs
# ============================================================================

fails values_missing "no values table" --values no_such.csv --log "$cases/run.log"
values level_missing "gain,ff_3v6_125 vcm=1.3,$gain_low,dB,layout" "gain,ff_3v6_125 vcm=2.3,$gain_high,dB,layout"
fails level_missing "no row gain at ff_3v6_125 vcm=1.65" --values level_missing.csv --log "$cases/run.log"
values other_corner "gain,ff_3v6_m40 vcm=1.3,$gain_low,dB,layout" "gain,ff_3v6_125 vcm=1.65,$gain_mid,dB,layout" \
    "gain,ff_3v6_125 vcm=2.3,$gain_high,dB,layout"
fails other_corner "no row gain at ff_3v6_125 vcm=1.3" --values other_corner.csv --log "$cases/run.log"
gains gain_garbled $gain_low 4x.2 $gain_high
fails gain_garbled "gain is not a number" --values gain_garbled.csv --log "$cases/run.log"
values gain_twice "gain,ff_3v6_125 vcm=1.3,$gain_low,dB,layout" "gain,ff_3v6_125 vcm=1.65,$gain_mid,dB,layout" \
    "gain,ff_3v6_125 vcm=2.3,$gain_high,dB,layout" "gain,ff_3v6_125 vcm=2.3,$gain_mid,dB,layout"
fails gain_twice "given twice" --values gain_twice.csv --log "$cases/run.log"
values gain_ratio "gain,ff_3v6_125 vcm=1.3,53.6,V/V,layout" "gain,ff_3v6_125 vcm=1.65,$gain_mid,dB,layout" \
    "gain,ff_3v6_125 vcm=2.3,$gain_high,dB,layout"
fails gain_unit "gain is in 'V/V', not dB" --values gain_ratio.csv --log "$cases/run.log"
printf 'gain,ff_3v6_125 vcm=1.3,%s,dB,layout\n' "$gain_low" > no_header.csv
fails no_header "does not start with" --values no_header.csv --log "$cases/run.log"

fails log_missing "no file .*no_such.log" --values current.csv --log no_such.log
fails log_no_figure "no line 'step_err_mv = number'" --values current.csv --log "$cases/run_no_figure.log"
fails log_garbled "garbled line 'step_err_mv = 1.2.3'" --values current.csv --log "$cases/run_garbled.log"
fails log_error "ngspice error in .*run_error.log: Error: no such vector vout" --values current.csv --log "$cases/run_error.log"
fails log_zero "step error of 0" --values current.csv --log "$cases/run_zero.log"
{ cat "$cases/run.log"; echo "step_err_mv = -6.5"; } > twice.log
fails log_twice "step_err_mv printed 2 times" --values current.csv --log twice.log

sed '/^name   = "gain"/,/^min/{/^at/d}' "$limits" > gain_no_levels.toml
fails gain_no_levels "not held at several vcm" --values current.csv --log "$cases/run.log" \
    --limits gain_no_levels.toml
sed '/^name   = "gain"/,/^min/s/^at .*/at     = {vcm = [1.65, 2.3]}/' "$limits" > gain_no_low.toml
fails gain_no_low "not held at the step level 1.3 V" --values current.csv --log "$cases/run.log" \
    --limits gain_no_low.toml
fails corner_missing "no corner named no_such_corner" --values current.csv --log "$cases/run.log" \
    --corner no_such_corner
fails limits_missing "no limits file" --values current.csv --log "$cases/run.log" --limits no_such.toml

summary
