# ----------------------------------------------------------------------------
# lib.sh  Case counting and figure reading for the shell tests
# ----------------------------------------------------------------------------

passed=0
failed=0

# report NAME STATUS ?DETAIL?
report() {
    local detail=${3:-}
    if [ "$2" -eq 0 ]; then
        echo "ok $1${detail:+: $detail}"
        passed=$((passed + 1))
    else
        echo "FAIL $1${detail:+: $detail}"
        failed=$((failed + 1))
    fi
}

# last value printed as "name = number"; a line of another shape reads as
# garbled so that it never passes
value() {
    awk -v name="$1" '$1 == name && $2 == "=" { found = (NF == 3) ? $3 : "garbled" }
        END { print found }' "$2"
}

number() {
    [[ $1 =~ ^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]
}

# near A B TOLERANCE: true when both are numbers and |a - b| <= tolerance,
# or when tolerance ends in % and |a / b - 1| <= tolerance / 100
near() {
    number "$1" && number "$2" || return 1
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN {
        if (tolerance ~ /%$/) {
            limit = substr(tolerance, 1, length(tolerance) - 1) / 100
            difference = (b == 0) ? a : a / b - 1
        } else {
            limit = tolerance
            difference = a - b
        }
        if (difference < 0) difference = -difference
        exit !(difference <= limit)
    }'
}

# expect_exit NAME pass|fail TEXT COMMAND...: COMMAND exits 0 for pass or 1
# for fail, and prints TEXT
expect_exit() {
    local name=$1 want=$2 text=$3 output status
    shift 3
    output=$("$@" 2>&1)
    status=$?
    if { [ "$want" = pass ] && [ $status -eq 0 ]; } || { [ "$want" = fail ] && [ $status -eq 1 ]; }; then
        if grep -qF -- "$text" <<<"$output"; then
            report "$name" 0
        else
            report "$name (no '$text' in: $output)" 1
        fi
    else
        report "$name (status $status): $output" 1
    fi
}

# ----------------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------------
# A test of a hand check defines run NAME ARGUMENT... and sets label to the
# check's name as it prints it (settling_hand).

# values NAME ROW...: a values table of signoff with the header and ROWs
values() {
    local name=$1
    shift
    { echo "row,where,value,unit,netlist"; printf '%s\n' "$@"; } > "$name.csv"
}

# passes NAME ARGUMENT...: exit 0 and an ok line
passes() {
    local name=$1 status=0
    run "$@" || status=1
    grep -q "^ok $label: " "$name.out" || status=1
    report "$name" "$status" "$(tail -1 "$name.out")"
}

# fails NAME PATTERN ARGUMENT...: exit 1 and a FAIL line that matches PATTERN
fails() {
    local name=$1 pattern=$2 status=0
    shift 2
    run "$name" "$@" && status=1
    grep -q -- "^FAIL $label: .*$pattern" "$name.out" || status=1
    grep -q '^ok' "$name.out" && status=1
    report "$name" "$status" "$(tail -1 "$name.out")"
}

# the closing line, and a status that fails on any failed case
summary() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
}
