#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_net_caps.sh  Cases of the per-net capacitance reading
# ----------------------------------------------------------------------------
# Hand calculation for small.spice: n1 has 10 fF to vss and 5 fF to n2 (its
# 3 fF to its own piece is not counted), n2 has 2 fF to vdd, and all four
# capacitors add to 20 fF. In wiring.spice n1 has 18 fF to vss and 2 fF to
# n5, so n1 is 20 fF, n2 15 fF, n5 10 fF and out 5 fF, 48 fF in all.
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/net_caps
work=build/tests/net_caps
rm -rf "$work"
mkdir -p "$work"
source tests/lib.sh

# expect NAME pass|fail ARGUMENTS...
expect() {
    local name=$1 want=$2 status=0
    shift 2
    LAST=$(python3 scripts/net_caps.py "$@" 2>&1) || status=1
    if [ "$want" = fail ]; then
        status=$((1 - status))
    fi
    report "$name" "$status" "$([ "$status" -eq 0 ] || echo "$LAST")"
}

# has NAME TEXT: TEXT is a line of the last output
has() {
    local status=0
    grep -qxF -- "$2" <<< "$LAST" || status=1
    report "$1" "$status" "$([ "$status" -eq 0 ] || echo "'$2' not in: $LAST")"
}

# ============================================================================
# Reading
# ============================================================================

expect hand-values pass $cases/small.spice n1 n2
has hand-row-n1 "| n1 | 10.00 | 5.00 | 15.00 |"
has hand-row-n2 "| n2 | 2.00 | 5.00 | 7.00 |"
has hand-total  "All wiring capacitors: 20.00 fF"
expect total-equal     pass $cases/small.spice n1 --total-ff 20.00
expect total-just-in   pass $cases/small.spice n1 --total-ff 20.04
expect total-past-high fail $cases/small.spice n1 --total-ff 20.06
expect total-past-low  fail $cases/small.spice n1 --total-ff 19.94
expect total-garbled   fail $cases/small.spice n1 --total-ff 2x
expect missing-file    fail $cases/none.spice n1
expect unknown-net     fail $cases/small.spice n7
expect garbled-value   fail $cases/garbled_value.spice n1
expect short-line      fail $cases/short_line.spice n1
expect no-subckt       fail $cases/no_subckt.spice n1
expect no-net-given    fail $cases/small.spice

# ============================================================================
# Wiring file, compared
# ============================================================================

expect wiring-exact pass $cases/wiring.spice n1 n2 n5 out --total-ff 48 --against $cases/wiring_exact.tcl
has wiring-row-n1 "| n1 | 20.00 | 20.00 | +0.00 | ok |"
has wiring-row-n5 "| n5 | 10.00 | 10.00 | +0.00 | ok |"

# 2 fF off either way passes, 2.01 fF fails, on each compared net
for entry in n1:20 n2:15 n5:10; do
    net=${entry%%:*}
    held=${entry#*:}
    for offset in 2.0:above:pass 2.01:above:fail 2.0:below:pass 2.01:below:fail; do
        IFS=: read -r difference side want <<< "$offset"
        value=$(awk -v a="$held" -v b="$difference" -v side="$side" \
            'BEGIN { printf "%.2f", side == "above" ? a + b : a - b }')
        file=$work/wiring_${net}_${difference}_${side}.tcl
        sed "s/^set wiring($net) .*/set wiring($net)      $value/" $cases/wiring_exact.tcl > "$file"
        expect "wiring-$net-held-$difference-$side" "$want" $cases/wiring.spice n1 n2 n5 out --against "$file"
    done
done

# the miss names the net, both values and the difference
sed 's/^set wiring(n1) .*/set wiring(n1)      22.01/' $cases/wiring_exact.tcl > $work/wiring_message.tcl
expect wiring-message fail $cases/wiring.spice n1 --against $work/wiring_message.tcl
has wiring-message-line "error: n1 wiring is 20.00 fF extracted and 22.01 fF in $work/wiring_message.tcl, a difference of -2.01 fF, past the 2 fF allowed"

# out is held for the sizing but not compared
sed 's/^set wiring(out) .*/set wiring(out)     15.0/' $cases/wiring_exact.tcl > $work/wiring_out.tcl
expect wiring-out-not-compared pass $cases/wiring.spice n1 --against $work/wiring_out.tcl

expect wiring-missing-file   fail $cases/wiring.spice n1 --against $cases/none.tcl
expect wiring-no-n5          fail $cases/wiring.spice n1 --against $cases/wiring_no_n5.tcl
expect wiring-no-commit      fail $cases/wiring.spice n1 --against $cases/wiring_no_commit.tcl
expect wiring-garbled-value  fail $cases/wiring.spice n1 --against $cases/wiring_garbled_value.tcl
expect wiring-garbled-line   fail $cases/wiring.spice n1 --against $cases/wiring_garbled_line.tcl
expect wiring-net-twice      fail $cases/wiring.spice n1 --against $cases/wiring_twice.tcl
expect wiring-unknown-net    fail $cases/wiring.spice n1 --against $cases/wiring_unknown_net.tcl
expect wiring-netlist-no-n5  fail $cases/small.spice n1 --against $cases/wiring_exact.tcl
expect wiring-no-file-given  fail $cases/wiring.spice n1 --against

status=0
python3 -c 'import sys; sys.path.insert(0, "scripts"); import net_caps; net_caps.read_wiring("sizing/wiring.tcl")' \
    > $work/committed.log 2>&1 || status=1
report committed-wiring-reads "$status" "$(cat $work/committed.log)"

# ============================================================================
# Wiring file, written
# ============================================================================

written=$work/written.tcl
expect write pass $cases/wiring.spice n1 n2 n5 out --total-ff 48 --write $written --commit abc1234
status=0
for line in "set wiring_commit   abc1234" "set wiring(n1)      20.0" "set wiring(n2)      15.0" \
            "set wiring(n5)      10.0" "set wiring(out)     5.0" \
            "# Generated by make wiring from the last sign-off run's extracted netlist."; do
    grep -qxF -- "$line" $written 2>/dev/null || status=1
done
report write-lines "$status" "$([ "$status" -eq 0 ] || cat $written)"
expect write-read-back pass $cases/wiring.spice n1 --against $written

status=0
read_back=$(echo 'source '"$written"'; puts "$wiring_commit $wiring(n1) $wiring(n2) $wiring(n5) $wiring(out)"' | tclsh 2>&1) || status=1
[ "$read_back" = "abc1234 20.0 15.0 10.0 5.0" ] || status=1
report write-sourced-by-tclsh "$status" "$read_back"

expect write-dirty pass $cases/wiring.spice n1 --write $work/dirty.tcl --commit abc1234-dirty
grep -qxF "set wiring_commit   abc1234-dirty" $work/dirty.tcl 2>/dev/null
report write-dirty-line $?

# a failed write leaves the file it would replace as it was
cp $written $work/kept.tcl
expect write-garbled-commit  fail $cases/wiring.spice n1 --write $work/kept.tcl --commit 584520x
expect write-garbled-netlist fail $cases/garbled_value.spice n1 --write $work/kept.tcl --commit abc1234
expect write-netlist-no-n5   fail $cases/small.spice n1 --write $work/kept.tcl --commit abc1234
expect write-total-past      fail $cases/wiring.spice n1 --total-ff 48.06 --write $work/kept.tcl --commit abc1234
cmp -s $written $work/kept.tcl
report write-failed-kept $?
expect write-no-commit       fail $cases/wiring.spice n1 --write $work/other.tcl
expect write-and-against     fail $cases/wiring.spice n1 --write $work/other.tcl --commit abc1234 --against $written
[ ! -e $work/other.tcl ]
report write-refused-nothing $?

# ============================================================================
# Track lengths
# ============================================================================

lengths=n1=82.54,n2=75.34,n5=84.44,out=63.06
expect lengths-write pass $cases/wiring.spice n1 --write $work/lengths.tcl --commit abc1234 --lengths $lengths
status=0
for line in "# metal2 track length of each net in the rows of that layout, in um" \
            "set wiring_length(n1)   82.54" "set wiring_length(n2)   75.34" \
            "set wiring_length(n5)   84.44" "set wiring_length(out)  63.06"; do
    grep -qxF -- "$line" $work/lengths.tcl 2>/dev/null || status=1
done
report lengths-write-lines "$status" "$([ "$status" -eq 0 ] || cat $work/lengths.tcl)"
expect lengths-read-back pass $cases/wiring.spice n1 --against $work/lengths.tcl
expect lengths-hand-file pass $cases/wiring.spice n1 --against $cases/wiring_lengths.tcl

# the sizing's own reader takes the written file
printf '%s\n' 'set size_ota_library 1' 'source sizing/size_ota.tcl' \
    'set wiring [read_wiring [lindex $argv 0]]' \
    'puts [lmap net {n1 n2 n5 out} {dict get $wiring wiring_length($net)}]' > $work/read_lengths.tcl
status=0
read_back=$(tclsh $work/read_lengths.tcl $work/lengths.tcl 2>&1) || status=1
[ "$read_back" = "82.54 75.34 84.44 63.06" ] || status=1
report lengths-read-by-sizing "$status" "$read_back"

! grep -q wiring_length $written
report write-without-lengths $?

# a refused --lengths writes nothing
while read -r name value message; do
    expect "lengths-$name" fail $cases/wiring.spice n1 --write $work/refused.tcl --commit abc1234 --lengths "$value"
    has "lengths-$name-message" "error: $message"
done <<'LIST'
missing   n1=1,n2=2,n5=3                   --lengths names no out
twice     n1=1,n2=2,n5=3,out=4,n1=5        --lengths names n1 twice
unknown   n1=1,n2=2,n5=3,out=4,n6=5        --lengths net n6 is none of n1, n2, n5, out
garbled   n1=1,n2=2,n5=3x,out=4            --lengths item 'n5=3x' is not NET=UM
zero      n1=1,n2=2,n5=0.00,out=4          --lengths gives n5 no length
no-value  n1=1,n2=2,n5=,out=4              --lengths item 'n5=' is not NET=UM
LIST
[ ! -e $work/refused.tcl ]
report lengths-refused-nothing $?
expect lengths-without-write fail $cases/wiring.spice n1 --lengths n1=1,n2=2,n5=3,out=4
has lengths-without-write-message "error: --lengths goes with --write"
expect lengths-with-against  fail $cases/wiring.spice n1 --against $cases/wiring_lengths.tcl --lengths n1=1,n2=2,n5=3,out=4
expect lengths-no-text       fail $cases/wiring.spice n1 --write $work/refused.tcl --commit abc1234 --lengths

# wiring files whose lengths are wrong
expect wiring-length-twice   fail $cases/wiring.spice n1 --against $cases/wiring_length_twice.tcl
has wiring-length-twice-message "error: $cases/wiring_length_twice.tcl, line 11: wiring_length(n2) set twice"
expect wiring-length-unknown fail $cases/wiring.spice n1 --against $cases/wiring_length_unknown.tcl
has wiring-length-unknown-message "error: $cases/wiring_length_unknown.tcl, line 9: wiring_length(n6) is none of n1, n2, n5, out"
expect wiring-length-garbled fail $cases/wiring.spice n1 --against $cases/wiring_length_garbled.tcl
has wiring-length-garbled-message "error: $cases/wiring_length_garbled.tcl, line 9: wiring_length(n5) '60.00um' is not a length above zero in um"
expect wiring-length-zero    fail $cases/wiring.spice n1 --against $cases/wiring_length_zero.tcl
has wiring-length-zero-message "error: $cases/wiring_length_zero.tcl, line 9: wiring_length(n5) '0.00' is not a length above zero in um"
expect wiring-length-some    fail $cases/wiring.spice n1 --against $cases/wiring_length_some.tcl
has wiring-length-some-message "error: $cases/wiring_length_some.tcl: no wiring_length(n5), wiring_length(out)"

summary
