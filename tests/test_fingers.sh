#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_fingers.sh  Cases of the finger check
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/fingers
source tests/lib.sh

# NAME pass|fail TEXT SCHEMATIC LAYOUT, where TEXT must be in the output
expect() {
    expect_exit "$1" "$2" "$3" python3 scripts/fingers.py "$4" "$5"
}

# passing pairs
expect equal            pass "fingers: PASS, 4 devices" $cases/sch_equal.spice  $cases/lay_equal.spice
expect swapped          pass "fingers: PASS, 4 devices" $cases/sch_equal.spice  $cases/lay_swapped.spice
expect shorted-dummy    pass "fingers: PASS, 4 devices" $cases/sch_equal.spice  $cases/lay_dummy.spice
expect within-wide      pass "fingers: PASS"            $cases/sch_equal.spice  $cases/lay_within_wide.spice
expect within-narrow    pass "fingers: PASS"            $cases/sch_equal.spice  $cases/lay_within_narrow.spice
expect suffix           pass "fingers: PASS"            $cases/sch_suffix.spice $cases/lay_equal.spice
expect multiplier       pass "fingers: PASS"            $cases/sch_multiplier.spice $cases/lay_equal.spice

# finger width
expect wide-first       fail "M3: schematic nf=3 finger w=1 um, layout nf=3 finger w=1/1.005 um" \
                                                        $cases/sch_equal.spice  $cases/lay_wide_first.spice
expect wide-last        fail "M3: schematic nf=3 finger w=1 um, layout nf=3 finger w=1/1.005 um" \
                                                        $cases/sch_equal.spice  $cases/lay_wide_last.spice
expect narrow-first     fail "M3: schematic nf=3 finger w=1 um, layout nf=3 finger w=0.995/1 um" \
                                                        $cases/sch_equal.spice  $cases/lay_narrow_first.spice
expect narrow-last      fail "M3: schematic nf=3 finger w=1 um, layout nf=3 finger w=0.995/1 um" \
                                                        $cases/sch_equal.spice  $cases/lay_narrow_last.spice
expect past-wide        fail "M3:"                      $cases/sch_equal.spice  $cases/lay_past_wide.spice
expect past-narrow      fail "M3:"                      $cases/sch_equal.spice  $cases/lay_past_narrow.spice
expect schematic-wide   fail "M3: schematic nf=3 finger w=1.005 um, layout nf=3 finger w=1 um" \
                                                        $cases/sch_wide.spice   $cases/lay_equal.spice
expect schematic-narrow fail "M3: schematic nf=3 finger w=0.995 um, layout nf=3 finger w=1 um" \
                                                        $cases/sch_narrow.spice $cases/lay_equal.spice
expect suffix-si        fail "M3:"                      $cases/sch_suffix_si.spice $cases/lay_equal.spice

# finger count
expect nf-layout-more   fail "M1: schematic nf=2 finger w=2 um, layout nf=3 finger w=2 um" \
                                                        $cases/sch_equal.spice  $cases/lay_nf_more.spice
expect nf-layout-fewer  fail "M3: schematic nf=3 finger w=1 um, layout nf=2 finger w=1 um" \
                                                        $cases/sch_equal.spice  $cases/lay_nf_fewer.spice
expect nf-sch-more      fail "M1: schematic nf=3 finger w=2 um, layout nf=2 finger w=2 um" \
                                                        $cases/sch_nf_more.spice $cases/lay_equal.spice
expect nf-sch-fewer     fail "M3: schematic nf=2 finger w=1 um, layout nf=3 finger w=1 um" \
                                                        $cases/sch_nf_fewer.spice $cases/lay_equal.spice

# unmatched
expect no-layout-group  fail "M5: schematic nf=1 finger w=2 um, no layout fingers" \
                                                        $cases/sch_extra.spice  $cases/lay_equal.spice
expect no-schematic     fail "layout X10, X11: nf=2"    $cases/sch_equal.spice  $cases/lay_extra.spice
expect tied-drain       fail "layout X10: nf=1 finger w=2 um with sky130_fd_pr__pfet_g5v0d10v5 L=2 gate vdd, drain/source n1, no schematic device" \
                                                        $cases/sch_equal.spice  $cases/lay_tied_drain.spice

# unreadable input
expect sch-garbled      fail "M3 w: '3..0' is not a number" $cases/sch_garbled.spice $cases/lay_equal.spice
expect lay-garbled      fail "X4 w: '1e' is not a number"   $cases/sch_equal.spice   $cases/lay_garbled.spice
expect sch-nf-fraction  fail "M3 nf=2.5 is not a whole number" $cases/sch_nf_fraction.spice $cases/lay_equal.spice
expect sch-no-nf        fail "M3 has no nf"             $cases/sch_no_nf.spice  $cases/lay_equal.spice
expect lay-no-l         fail "X4 has no l"              $cases/sch_equal.spice  $cases/lay_no_l.spice
expect sch-no-subckt    fail "outside a .subckt"        $cases/no_subckt.spice  $cases/lay_equal.spice
expect sch-empty        fail "no .subckt"               $cases/empty.spice      $cases/lay_equal.spice
expect lay-empty        fail "no .subckt"               $cases/sch_equal.spice  $cases/empty.spice
expect sch-missing      fail "No such file"             $cases/none.spice       $cases/lay_equal.spice
expect lay-missing      fail "No such file"             $cases/sch_equal.spice  $cases/none.spice

# aartil_ota as built
# The target extracts the layout afresh before the check, and remakes a
# stale netlist or GDS first.
output=$(make --no-print-directory finger-check 2>&1)
status=$?
if [ $status -eq 0 ] && grep -q "^fingers: PASS, 10 devices$" <<<"$output"; then
    report real-ota 0
else
    report "real-ota (status $status): $output" 1
fi

# counts and finger widths of M10 and M1 as sizes.tcl gives them
mkdir -p build/tests
printf '%s\n' "source cells/aartil_ota/sizes.tcl" \
    'set tail [expr {$tail_units * $bias_fingers}]' \
    'set tail_w [expr {$bias_w / double($bias_fingers)}]' \
    'set pair [expr {$pair_units * $pair_fingers}]' \
    'set pair_fw [expr {$pair_w / double($pair_fingers)}]' \
    'puts "M10 $tail [format %g $tail_w] $tail [format %g $tail_w] ok"' \
    'puts "M1 $pair [format %g $pair_fw] $pair [format %g $pair_fw] ok"' > build/tests/finger_counts.tcl
mapfile -t rows < <(tclsh build/tests/finger_counts.tcl)
[ ${#rows[@]} -eq 2 ] || report "real-ota-count sizes unread" 1
for row in "${rows[@]}"; do
    name=${row%% *}
    found=$(awk -v name="$name" '$1 == name { print $1, $6, $7, $8, $9, $10 }' <<<"$output")
    if [ "$found" = "$row" ]; then
        report "real-ota-count $name" 0
    else
        report "real-ota-count $name: '$found', not '$row'" 1
    fi
done

summary
