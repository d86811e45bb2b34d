#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cace_deck.sh  Cases of the CACE template translator
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/cace
work=build/tests/cace_deck
source tests/lib.sh

rm -rf "$work"
mkdir -p "$work"

# NAME INPUT EXPECTED: the deck must equal EXPECTED
expect_deck() {
    local name=$1 deck=$work/$1.spice output
    if ! output=$(python3 scripts/cace_deck.py "$2" "$deck" 2>&1); then
        report "$name (translator failed: $output)" 1
    elif ! output=$(diff "$3" "$deck"); then
        report "$name (deck differs from $3: $output)" 1
    else
        report "$name" 0
    fi
}

# NAME INPUT TEXT: the translator must stop with TEXT and write no deck, even
# over a deck left from an earlier run
expect_stop() {
    local name=$1 deck=$work/$1.spice output status
    echo "stale" > "$deck"
    output=$(python3 scripts/cace_deck.py "$2" "$deck" 2>&1)
    status=$?
    if [ $status -ne 1 ]; then
        report "$name (status $status, expected 1: $output)" 1
    elif [ -e "$deck" ]; then
        report "$name (a deck was left)" 1
    elif ! grep -qF -- "$3" <<<"$output"; then
        report "$name (no '$3' in: $output)" 1
    else
        report "$name" 0
    fi
}

# translations
expect_deck every-name  $cases/every_name.spice $cases/every_name_expected.spice
expect_deck no-sweep    $cases/no_sweep.spice   $cases/no_sweep_expected.spice

# every name of the map has its case
# The map is read from the translator, so a name added there without a line
# in every_name.spice fails here.
names=$(python3 -c 'import sys; sys.path.insert(0, "scripts"); import cace_deck as d
print(" ".join(("signoff:" + n for n in d.SIGNOFF)))
print(" ".join(("sweep:" + n for n in d.SWEEP)))
print(" ".join(("cace:" + n for n in d.CACE_ONLY)))') || names=""
[ -n "$names" ]
report map-read $?
for entry in $names; do
    kind=${entry%%:*} name=${entry#*:}
    if ! grep -qF "CACE{$name}" $cases/every_name.spice; then
        report "$kind-$name (no CACE{$name} in $cases/every_name.spice)" 1
        continue
    fi
    deck=$work/every-name.spice
    case $kind in
        signoff) grep -qF "{$name}" "$deck" && ! grep -qF "CACE{$name}" "$deck" ;;
        sweep)   [ "$(grep -cx "\.param $name=[^ ]*" "$deck")" -eq 1 ] && grep -qF " {$name}" "$deck" ;;
        cace)    ! grep -qF "$name}" "$deck" ;;
    esac
    report "$kind-$name" $?
done

# stops
expect_stop unknown          $cases/unknown.spice         "line 3: unknown placeholder CACE{vcmm}"
expect_stop unknown-dropped  $cases/unknown_dropped.spice "line 3: unknown placeholder CACE{cornr}"
expect_stop expression       $cases/expression.spice      "line 3: expression CACE[CACE{vdd} / 2]"
expect_stop expression-plus  $cases/continued.spice       "line 4: expression CACE[2*1]"
expect_stop unclosed         $cases/unclosed.spice        "line 2: unclosed or garbled placeholder CACE{vdd"
expect_stop unclosed-end     $cases/unclosed_end.spice    "line 3: unclosed or garbled placeholder CACE{vcm"
expect_stop escaped          $cases/escaped.spice         "line 2: escaped placeholder"
expect_stop default-value    $cases/default.spice         "line 3: unknown placeholder CACE{ibias=2u}"
expect_stop only-cace        $cases/only_cace.spice       "no line is left"
expect_stop empty            $cases/empty.spice           "no line is left"
expect_stop missing-input    $cases/absent.spice          "cannot read $cases/absent.spice"

python3 scripts/cace_deck.py $cases/every_name.spice > /dev/null 2>&1
[ $? -eq 2 ]
report usage $?

summary
