# ----------------------------------------------------------------------------
# test_sizing.tcl  Unit tests of the gm/ID sizing of aartil_ota
# ----------------------------------------------------------------------------
# Runs in plain tclsh. The model's operating point and the figures are
# replaced by stubs, so no device table is read.

package require tcltest
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {}

# every case prints ok or FAIL and its name
rename test {}
proc test {name args} {
    set failed $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    puts [expr {$::tcltest::numTests(Failed) > $failed ? "FAIL $name" : "ok $name"}]
}

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases sizing]
set work [file join $project build tests sizing]
file delete -force $work
file mkdir $work

set size_ota_library 1
source [file join $project sizing size_ota.tcl]

# The table folder is the case folder, which holds no table, so that a
# lookup that slips past the stubs stops instead of reading build/lut.
set options [dict create targets [file join $cases targets.tcl] lut $cases \
                 limits [file join $cases limits.toml]]
setup

# a fixed point, so that the cases do not move with the adopted sizes
set sizes_files [list [file join $cases sizes.tcl] \
                      [file join $project cells aartil_ota overrides.tcl]]
set case_point [design_of [read_sizes $sizes_files]]

# the adopted sizes, which the wiring file and the rebuilt check follow
set adopted_files [list [file join $project cells aartil_ota sizes.tcl] \
                        [file join $project cells aartil_ota overrides.tcl]]
set adopted [design_of [read_sizes $adopted_files]]

proc rounded {value {digits 6}} {
    return [format "%.${digits}f" $value]
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

proc load_limits {name} {
    limits::load [file join $::cases $name]
}

test limits-corner "a corner's supply and inline table are read" -body {
    load_limits limits.toml
    set corner [limits::corner tt]
    list [dict get $corner vdd] [dict get $corner temp] [dict get $corner params cload] \
         [dict get $corner params vcm]
} -result {3.3 27.0 1e-12 1.65}
test limits-bound-min "a min row gives its side and bound" -body {
    limits::bound gain
} -result {min 40.0}
test limits-bound-max "a max row gives its side and bound" -body {
    limits::bound idd
} -result {max 50.0}
test limits-bound-offset "the offset row keeps the limit, not the target" -body {
    limits::bound offset
} -result {max 3.0}
test limits-both-bounds "a row with a min and a max stops" -body {
    error_of {limits::bound both}
} -result "limits: row both has both a min and a max"
test limits-no-bound "a row with neither stops" -body {
    error_of {limits::bound unbounded}
} -result "limits: row unbounded has no bound"
test limits-unknown-corner "an unknown corner stops" -body {
    error_of {limits::corner tt_5v0_27}
} -result "limits: no corner named tt_5v0_27"
test limits-unknown-row "an unknown row stops" -body {
    error_of {limits::row noise}
} -result "limits: no row named noise"
test limits-missing-file "a missing file stops" -body {
    error_of {load_limits none.toml}
} -result "limits: no limits file at $cases/none.toml"
test limits-at "an inline table holding arrays is read whole" -body {
    dict get [limits::row gain] at
} -result {vcm {1.3 1.65 2.3} cload {1p 4p}}
test limits-unclosed "an array left open inside an inline table stops" -body {
    error_of {load_limits limits_unclosed.toml}
} -result "$cases/limits_unclosed.toml:12: unclosed bracket, brace or string in 'vcm = \[1.3, 1.65'"
test limits-garbled-line "a line without = stops with its line" -body {
    error_of {load_limits limits_garbled.toml}
} -result "$cases/limits_garbled.toml:12: cannot read 'min    40'"
test limits-garbled-value "a value that is no number stops" -body {
    error_of {load_limits limits_garbled_value.toml}
} -result "$cases/limits_garbled_value.toml:12: cannot read the value '4O'"
test limits-key-twice "a key given twice stops" -body {
    error_of {load_limits limits_twice.toml}
} -result "$cases/limits_twice.toml:13: min is given twice"
test limits-corner-no-vdd "a corner without vdd stops" -body {
    error_of {load_limits limits_no_vdd.toml}
} -result "limits: a corner has no vdd"
test limits-no-row "a file without rows stops" -body {
    error_of {load_limits limits_no_row.toml}
} -result "limits: $cases/limits_no_row.toml holds no row"
test limits-other-table "a table other than corner and spec stops" -body {
    error_of {load_limits limits_table.toml}
} -result "$cases/limits_table.toml:9: table '\[spec\]' is not read by the sizing"

load_limits limits.toml

# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

# gain is min 40, idd max 50, offset max 3 with a target of 2.5
foreach {name row value expected} {
    min-just-inside   gain    40.04   0.001000
    min-just-past     gain    39.96   -0.001000
    max-just-inside   idd     49.95   0.001000
    max-just-past     idd     50.05   -0.001000
    offset-inside     offset  2.4975  0.001000
    offset-past       offset  2.5025  -0.001000
    offset-under-3mV  offset  2.9     -0.160000
    offset-at-3mV     offset  3.0     -0.200000
} {
    test margin-$name "margin of $row at $value" -body {
        rounded [margin $row $value]
    } -result $expected
}

# ----------------------------------------------------------------------------
# Evaluation of a point
# ----------------------------------------------------------------------------

# Default figures give the margins gain 0.5, ugf 1.0, pm 0.333, idd 0.4
# and offset 0.6 at every corner. The arguments change single figures,
# each given as corner, figure and value.
rename ota::figures ota::model_figures
proc stub_figures {args} {
    global stub
    set stub {}
    foreach corner {tt tt_3v0_m40 tt_3v0_125 ss_3v0_m40 ss_3v0_125 sf_3v0_125 ff_3v6_125 fs_3v6_m40} {
        dict set stub $corner [dict create gain_db 60.0 ugf_mhz 20.0 pm_deg 80.0 idd_ua 30.0 vos_mv 1.0]
    }
    foreach {corner figure value} $args {
        dict set stub $corner $figure $value
    }
}
# A figure given for "CORNER vcm=LEVEL" stands at that level alone.
proc ota::figures {design corner view wiring diffusion} {
    global stub stub_views stub_outside_tail stub_broken_tail stub_levels
    lappend stub_views $view
    set name [dict get $corner name]
    set level [format_value [dict get $corner params vcm]]
    lappend stub_levels "$name vcm=$level"
    if {[info exists stub_outside_tail] && [dict get $design tail_units] == $stub_outside_tail} {
        error "lut: nfet ss_m40 at 9 nA/um is under the table"
    }
    if {[info exists stub_broken_tail] && [dict get $design tail_units] == $stub_broken_tail} {
        error "can't read \"gm3\": no such variable"
    }
    set figures [dict get $stub $name]
    if {[dict exists $stub "$name vcm=$level"]} {
        set figures [dict merge $figures [dict get $stub "$name vcm=$level"]]
    }
    return $figures
}

proc evaluated {result} {
    set names {}
    dict for {row corners} [dict get $result rows] {
        foreach corner [dict keys $corners] {
            lappend names "$row $corner"
        }
    }
    return $names
}

set fresh {unset -nocomplain ::checks; set ::stub_views {}}

test evaluate-all-rows "with no floor every row and corner is evaluated on the layout" -setup $fresh -body {
    stub_figures
    set result [evaluate $case_point -Inf]
    list [evaluated $result] [dict exists $result stopped] [lsort -unique $stub_views]
} -result {{{gain ff_3v6_125} {ugf sf_3v0_125} {ugf ss_3v0_125} {pm ss_3v0_m40} {idd fs_3v6_m40} {offset tt_3v0_m40} {offset tt_3v0_125}} 0 layout}
test evaluate-row-entry "each entry holds the figure and its margin" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 11.0
    lassign [dict get [evaluate $case_point -Inf] rows ugf sf_3v0_125] value m
    list $value [rounded $m]
} -result {11.0 0.100000}
test evaluate-least-corners-first "the smaller of two corners binds, first corner smaller" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 11.0 ss_3v0_125 ugf_mhz 12.0
    set result [evaluate $case_point -Inf]
    list [rounded [dict get $result least]] [dict get $result binding]
} -result {0.100000 {ugf at sf_3v0_125}}
test evaluate-least-corners-second "the smaller of two corners binds, second corner smaller" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 12.0 ss_3v0_125 ugf_mhz 11.0
    set result [evaluate $case_point -Inf]
    list [rounded [dict get $result least]] [dict get $result binding]
} -result {0.100000 {ugf at ss_3v0_125}}
test evaluate-least-rows-last "the smaller of two rows binds, last row smaller" -setup $fresh -body {
    stub_figures ff_3v6_125 gain_db 44.0 tt_3v0_125 vos_mv 2.3
    set result [evaluate $case_point -Inf]
    list [rounded [dict get $result least]] [dict get $result binding]
} -result {0.080000 {offset at tt_3v0_125}}
test evaluate-least-rows-first "the smaller of two rows binds, first row smaller" -setup $fresh -body {
    stub_figures ff_3v6_125 gain_db 42.0 tt_3v0_125 vos_mv 2.3
    set result [evaluate $case_point -Inf]
    list [rounded [dict get $result least]] [dict get $result binding]
} -result {0.050000 {gain at ff_3v6_125}}

test evaluate-stop "a point stops at the first row under the floor" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 9.0 ss_3v0_m40 pm_deg 50.0
    set result [evaluate $case_point 0.0]
    list [evaluated $result] [dict get $result stopped] [rounded [dict get $result least]] \
         [dict get $result binding]
} -result {{{gain ff_3v6_125} {ugf sf_3v0_125}} 1 -0.100000 {ugf at sf_3v0_125}}
test evaluate-stop-order "the stop moves that check to the front" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 9.0
    evaluate $case_point 0.0
    set checks
} -result {{ugf sf_3v0_125} {gain ff_3v6_125} {ugf ss_3v0_125} {pm ss_3v0_m40} {idd fs_3v6_m40} {offset tt_3v0_m40} {offset tt_3v0_125}}
test evaluate-stop-next "the next point is checked there first" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 9.0
    evaluate $case_point 0.0
    evaluated [evaluate $case_point 0.0]
} -result {{ugf sf_3v0_125}}
test evaluate-stop-again "a later stop moves its own check ahead of the earlier one" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 9.0
    evaluate $case_point 0.0
    stub_figures ss_3v0_m40 pm_deg 50.0
    evaluate $case_point 0.0
    lrange $checks 0 2
} -result {{pm ss_3v0_m40} {ugf sf_3v0_125} {gain ff_3v6_125}}
test evaluate-floor-just-past "a margin just under the floor stops" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 10.99
    dict exists [evaluate $case_point 0.1] stopped
} -result 1
test evaluate-floor-equal "a margin equal to the floor goes on" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 11.0
    dict exists [evaluate $case_point 0.1] stopped
} -result 0
test evaluate-floor-just-inside "a margin just over the floor goes on" -setup $fresh -body {
    stub_figures sf_3v0_125 ugf_mhz 11.01
    set result [evaluate $case_point 0.1]
    list [dict exists $result stopped] [llength [evaluated $result]]
} -result {0 7}

# ----------------------------------------------------------------------------
# Input levels
# ----------------------------------------------------------------------------

foreach {name point expected} {
    own      tt                         {tt 1.65}
    level    {tt_3v0_125 vcm=1.3}       {tt_3v0_125 1.3}
    exponent {ff_3v6_125 vcm=2.3e0}     {ff_3v6_125 2.3}
} {
    test point-$name "the point '$point' names its corner and level" -body {
        set corner [point_corner $point]
        list [dict get $corner name] [format_value [dict get $corner params vcm]]
    } -result $expected
}
foreach {name point message} {
    garbled  {tt vcm=x}              "size_ota: cannot read 'vcm=x' in the point 'tt vcm=x'"
    empty    {tt vcm=}               "size_ota: cannot read 'vcm=' in the point 'tt vcm='"
    other    {tt cload=1p}           "size_ota: cannot read 'cload=1p' in the point 'tt cload=1p'"
    three    {tt vcm=1.3 vcm=2.3}    "size_ota: cannot read the point 'tt vcm=1.3 vcm=2.3'"
    nothing  {}                      "size_ota: cannot read the point ''"
    unknown  {nokit_tt vcm=1.3}      "limits: no corner named nokit_tt"
} {
    test point-$name "the point '$point' stops" -body {
        error_of {point_corner $point}
    } -result $message
}

set levels_setup {
    load_limits limits_levels.toml
    unset -nocomplain ::checks ::all_checks
    set ::stub_levels {}
}
set levels_cleanup {
    load_limits limits.toml
    unset -nocomplain ::checks ::all_checks
}

test levels-row "a row held at two levels gives them in order" -setup $levels_setup -body {
    list [limits::row_levels gain] [limits::row_levels ugf]
} -cleanup $levels_cleanup -result {{1.3 2.3} {}}
test levels-points "each corner of a row is taken at each of its levels" -setup $levels_setup -body {
    list [row_points gain] [row_points ugf] [row_points offset]
} -cleanup $levels_cleanup -result {{{ss_3v0_125 vcm=1.3} {ss_3v0_125 vcm=2.3} {ff_3v6_125 vcm=1.3} {ff_3v6_125 vcm=2.3}} {ss_3v0_125 ff_3v6_125} ss_3v0_125}
test levels-evaluated "every level reaches the model" -setup $levels_setup -body {
    stub_figures
    evaluate_all $case_point
    lsort -unique $stub_levels
} -cleanup $levels_cleanup -result {{ff_3v6_125 vcm=1.3} {ff_3v6_125 vcm=1.65} {ff_3v6_125 vcm=2.3} {ss_3v0_125 vcm=1.3} {ss_3v0_125 vcm=1.65} {ss_3v0_125 vcm=2.3}}
test levels-least-first "the lower of two levels binds, first level lower" -setup $levels_setup -body {
    stub_figures {ff_3v6_125 vcm=1.3} gain_db 41.0 {ff_3v6_125 vcm=2.3} gain_db 42.0
    set result [evaluate_all $case_point]
    list [rounded [dict get $result least]] [dict get $result binding]
} -cleanup $levels_cleanup -result {0.025000 {gain at ff_3v6_125 vcm=1.3}}
test levels-least-second "the lower of two levels binds, second level lower" -setup $levels_setup -body {
    stub_figures {ff_3v6_125 vcm=1.3} gain_db 42.0 {ff_3v6_125 vcm=2.3} gain_db 41.0
    set result [evaluate_all $case_point]
    list [rounded [dict get $result least]] [dict get $result binding]
} -cleanup $levels_cleanup -result {0.025000 {gain at ff_3v6_125 vcm=2.3}}
test levels-own-not-judged "the corner's own vcm does not judge a row held at levels" -setup $levels_setup -body {
    stub_figures ff_3v6_125 gain_db 30.0 {ff_3v6_125 vcm=1.3} gain_db 50.0 {ff_3v6_125 vcm=2.3} gain_db 50.0 \
        ss_3v0_125 gain_db 30.0 {ss_3v0_125 vcm=1.3} gain_db 50.0 {ss_3v0_125 vcm=2.3} gain_db 50.0
    dict get [evaluate_all $case_point] rows gain
} -cleanup $levels_cleanup -result {{ss_3v0_125 vcm=1.3} {50.0 0.25} {ss_3v0_125 vcm=2.3} {50.0 0.25} {ff_3v6_125 vcm=1.3} {50.0 0.25} {ff_3v6_125 vcm=2.3} {50.0 0.25}}
test levels-search-point "a point of the search at a level is judged there" -setup {
    unset -nocomplain ::checks
    set ::stub_levels {}
    set saved_rows $target(rows)
    set target(rows) {gain {{ff_3v6_125 vcm=1.3}}}
} -body {
    stub_figures {ff_3v6_125 vcm=1.3} gain_db 39.0
    set result [evaluate $case_point -Inf]
    list [dict get $result binding] [lsort -unique $stub_levels]
} -cleanup {
    set target(rows) $saved_rows
    unset -nocomplain ::checks
} -result {{gain at ff_3v6_125 vcm=1.3} {{ff_3v6_125 vcm=1.3}}}

foreach {row message} {
    pm  "limits: row pm is held at no vcm"
    idd "limits: row idd is held at vcm 'high', not a number"
    ugf "limits: row ugf is held at temp, which the sizing does not vary"
} {
    test levels-garbled-$row "a row whose levels cannot be read stops" -setup {
        load_limits limits_levels_garbled.toml
    } -body {
        error_of {row_points $row}
    } -cleanup $levels_cleanup -result $message
}
test levels-other-parameter "a row held at vcm and another parameter stops" -body {
    error_of {limits::row_levels gain}
} -result "limits: row gain is held at cload, which the sizing does not vary"

# The report's output-conductance table is taken at the highest supply and
# the gain row's lowest level, read in both orders.
foreach {file expected} {
    limits_levels.toml          {3.6 1.3}
    limits_levels_reversed.toml {3.6 1.3}
} {
    test conductance-point-$file "the highest supply and lowest level of $file" -setup {
        load_limits $file
    } -body {
        lassign [conductance_point] vdd level
        list [format_value $vdd] [format_value $level]
    } -cleanup $levels_cleanup -result $expected
}
test conductance-point-no-level "a gain row held at no level stops" -setup {
    load_limits limits_levels_garbled.toml
} -body {
    error_of conductance_point
} -cleanup $levels_cleanup -result "size_ota: the gain row is held at no input level"

# ----------------------------------------------------------------------------
# Survivors
# ----------------------------------------------------------------------------

# Two parts of one survivor each, tail 6 and tail 8.
proc survivor_parts {} {
    global case_point
    set parts {}
    foreach tail {6 8} count {10 20} {
        lappend parts [dict create ratio {3 4} count $count outside 1 screened 2 survived 1 \
            kept [list [list 0.1 [dict replace $case_point tail_units $tail]]]]
    }
    return $parts
}
set survivors_setup {
    load_limits limits_levels.toml
    unset -nocomplain ::all_checks ::stub_outside_tail ::stub_broken_tail
    stub_figures
}
set survivors_cleanup {
    load_limits limits.toml
    unset -nocomplain ::all_checks ::stub_outside_tail ::stub_broken_tail
}

test survivors-kept "every survivor inside the tables is judged and kept" -setup $survivors_setup -body {
    lassign [judge_survivors [survivor_parts]] totals exact
    list $totals [lmap item $exact {dict get [lindex $item 1] tail_units}]
} -cleanup $survivors_cleanup -result {{count 30 outside 2 screened 4 survived 2 outside_exact 0} {6 8}}
foreach tail {6 8} {
    test survivors-outside-$tail "a survivor that leaves the tables is dropped and counted, tail $tail" -setup $survivors_setup -body {
        set ::stub_outside_tail $tail
        lassign [judge_survivors [survivor_parts]] totals exact
        list [dict get $totals outside_exact] [lmap item $exact {dict get [lindex $item 1] tail_units}]
    } -cleanup $survivors_cleanup -result [list 1 [expr {14 - $tail}]]
}
test survivors-other-error "an error other than a table's stops" -setup $survivors_setup -body {
    set ::stub_broken_tail 8
    error_of {judge_survivors [survivor_parts]}
} -cleanup $survivors_cleanup -result {can't read "gm3": no such variable}

# ----------------------------------------------------------------------------
# Tie among drawable points
# ----------------------------------------------------------------------------

# The load row is the widest, so the mirror count sets the row area. An
# odd count is drawn at the next even one.
set large $case_point
set small [dict replace $case_point mirror_units 2]
set odd [dict replace $case_point mirror_units 1]

test tie-areas "the cases rest on the odd and small points having less area" -body {
    list [expr {[row_area $small] < [row_area $large]}] [expr {[row_area $odd] == [row_area $small]}]
} -result {1 1}
test tie-small-second "least area wins within the tie, smaller second" -body {
    adopted_point [list [list 0.100 $large {}] [list 0.098 $small {}]]
} -result [list 0.098 $small {}]
test tie-small-first "least area wins within the tie, smaller first" -body {
    adopted_point [list [list 0.100 $small {}] [list 0.098 $large {}]]
} -result [list 0.100 $small {}]
test tie-just-inside "a smaller point just inside the tie wins" -body {
    set point [adopted_point [list [list 0.100 $large {}] [list 0.0951 $small {}]]]
    list [lindex $point 0] [dict get $tie count] [dict get $tie top]
} -result {0.0951 2 0.100}
test tie-just-past "a smaller point just past the tie loses" -body {
    set point [adopted_point [list [list 0.100 $large {}] [list 0.0949 $small {}]]]
    list [lindex $point 0] [dict get $tie count] [dict get $tie top]
} -result {0.100 1 0.100}
test tie-unsorted "points are taken by margin, not by list order" -body {
    lindex [adopted_point [list [list 0.0949 $small {}] [list 0.100 $large {}]]] 0
} -result 0.100
test tie-odd-best "an odd point of best margin and least area is not adopted" -body {
    set point [adopted_point [list [list 0.200 $odd {}] [list 0.100 $large {}] [list 0.090 $small {}]]]
    list [lindex $point 0] [dict get $tie top]
} -result {0.100 0.100}
test tie-odd-within "an odd point inside the tie is not adopted" -body {
    lindex [adopted_point [list [list 0.100 $large {}] [list 0.099 $odd {}]]] 0
} -result 0.100
test tie-odd-only "only odd points stop" -body {
    error_of {adopted_point [list [list 0.100 $odd {}]]}
} -result "size_ota: no drawable point survived the search"

# ----------------------------------------------------------------------------
# Supply current screen
# ----------------------------------------------------------------------------

# 2 uA bias, one bias unit: 2 (1 + tail (1 + B)) uA
foreach {load mirror tail expected} {
    3 4 8 39.3333
    1 2 8 50.0000
    2 3 6 32.0000
    2 4 4 26.0000
} {
    test nominal-idd-$mirror-$load-$tail "nominal supply current of B $mirror/$load, tail $tail" -body {
        rounded [nominal_idd $load $mirror $tail] 4
    } -result $expected
}

proc part_summary {part} {
    set tails [lmap item [dict get $part kept] {dict get [lindex $item 1] tail_units}]
    list [dict get $part count] [dict get $part screened] [dict get $part outside] [lsort $tails]
}

set fresh_search {unset -nocomplain ::checks ::stub_outside_tail; stub_figures}
set restore_bias {set target(bias_current) 2e-6}

# Ratio {1 2} with tails 6 and 8 puts tail 8 on the 50 uA limit at 2 uA,
# which rounds to 1e-14 under it, so the case cannot tell > from >=.
test screen-on-limit "a pair on the idd limit is evaluated" -setup $fresh_search -body {
    part_summary [search_part 0]
} -result {2 0 0 {6 8}}
test screen-just-past "a pair just past the idd limit is screened" -setup $fresh_search -body {
    set target(bias_current) 2.0004e-6
    part_summary [search_part 0]
} -cleanup $restore_bias -result {1 1 0 6}
test screen-just-inside "a pair just inside the idd limit is kept" -setup $fresh_search -body {
    set target(bias_current) 1.9996e-6
    part_summary [search_part 0]
} -cleanup $restore_bias -result {2 0 0 {6 8}}
test search-outside "a point outside the tables is counted and dropped" -setup $fresh_search -body {
    set stub_outside_tail 8
    part_summary [search_part 0]
} -cleanup {unset -nocomplain ::stub_outside_tail} -result {2 0 1 6}
test search-no-ratio "a ratio index past the list stops" -body {
    error_of {search_part 3}
} -result "size_ota: no ratio 3 (0 to 2)"

# ----------------------------------------------------------------------------
# Sizes, wiring and search parts
# ----------------------------------------------------------------------------

test read-sizes "the sizes of the case are read" -body {
    lmap name {pair_w pair_units mirror_units tail_units} {dict get $case_point $name}
} -result {7.5 12 4 8}
test read-sizes-missing-file "a missing sizes file stops" -body {
    error_of {read_sizes [list [file join $cases none.tcl]]}
} -result "size_ota: no sizes file at $cases/none.tcl"
test read-sizes-missing-name "a sizes file without a name stops" -body {
    error_of {read_sizes [list [file join $cases sizes_no_tail.tcl]]}
} -result "size_ota: $cases/sizes_no_tail.tcl sets no tail_units"
test read-sizes-garbled "a garbled size stops at the rows" -body {
    error_of {track_lengths [design_of [read_sizes [list [file join $cases sizes_garbled.tcl]]]]}
} -result "aartil::mos: L must be a number in um, not '1.O'"

test read-sizes-error "a sizes file in error stops, naming the file, and leaves no interpreter" -body {
    set before [llength [interp children]]
    set message [error_of {read_sizes [list [file join $cases sizes_error.tcl]]}]
    list [string match "size_ota: */sizes_error.tcl: *" $message] [expr {[llength [interp children]] - $before}]
} -result {1 0}

test read-wiring "a whole wiring file is read" -body {
    set read [read_wiring [file join $cases wiring_exact.tcl]]
    lmap name {commit wiring(n1) wiring(out) wiring_length(n5) wiring_length(out)} {dict get $read $name}
} -result {abc1234 50.0 10.0 60.00 50.00}
foreach {name file expected} {
    missing-file      none.tcl                  "no wiring file at $cases/none.tcl"
    no-n5             wiring_no_n5.tcl          "$cases/wiring_no_n5.tcl gives no wiring(n5)"
    no-length-out     wiring_no_length_out.tcl  "$cases/wiring_no_length_out.tcl gives no wiring_length(out)"
    garbled           wiring_garbled.tcl        "$cases/wiring_garbled.tcl gives wiring(n2) as '40.0f', not a number above zero"
    zero              wiring_zero.tcl           "$cases/wiring_zero.tcl gives wiring_length(n5) as '0', not a number above zero"
} {
    test read-wiring-$name "wiring file: $name stops" -body {
        error_of {read_wiring [file join $cases $file]}
    } -result "size_ota: [subst $expected]"
}

test read-parts "every ratio is read once, in the order of the list" -body {
    lmap line [read_parts [file join $cases parts good]] {dict get $line ratio}
} -result {{1 2} {2 3} {2 4}}
foreach {name expected} {
    missing_part   "no search part $cases/parts/missing_part/1.txt (make size writes it)"
    not_dict       "$cases/parts/not_dict/0.txt line 2 is not a dict"
    no_kept        "$cases/parts/no_kept/0.txt line 2 gives no kept"
    twice          "$cases/parts/twice/0.txt holds ratio {1 2} twice"
    other_part     "$cases/parts/other_part/0.txt line 3 holds ratio {2 3}, which is not of part 0"
    unknown_ratio  "$cases/parts/unknown_ratio/0.txt line 2 holds ratio {2 5}, which is not of part 0"
    ratio_missing  "the search parts in $cases/parts/ratio_missing hold no ratio {2 4}"
} {
    test read-parts-$name "search parts: $name stops" -body {
        error_of {read_parts [file join $cases parts $name]}
    } -result "size_ota: [subst $expected]"
}

test write-sizes-round-trip "sizes written are read back equal" -body {
    set design [dict replace $case_point pair_l 1.5 load_w 2 sink_l 0.5 mirror_units 6]
    set path [file join $work round_trip.tcl]
    write_sizes $path $design
    set read [read_sizes [list $path]]
    lmap name $aartil_ota::size_names {expr {[dict get $read $name] == [dict get $design $name]}}
} -result [lrepeat 18 1]
test write-sizes-committed "the committed sizes written again are the same text" -body {
    set path [file join $work committed.tcl]
    write_sizes $path [read_sizes [lrange $adopted_files 0 0]]
    set channel [open $path]
    set written [read $channel]
    close $channel
    set channel [open [lindex $adopted_files 0]]
    set held [read $channel]
    close $channel
    expr {$written eq $held}
} -result 1

# ----------------------------------------------------------------------------
# Track lengths and row area
# ----------------------------------------------------------------------------

# sizing/wiring.tcl holds the lengths of the layout it names, and the sizes
# file is the same at that commit and now.
test lengths-wiring-file "the committed sizes give the lengths of sizing/wiring.tcl" -body {
    set lengths [track_lengths $adopted]
    lmap net {n1 n2 n5 out} {
        expr {abs([dict get $lengths $net] - [dict get $wiring wiring_length($net)]) <= 0.005}
    }
} -result {1 1 1 1}
test lengths-wiring-commit "the sizes file is that of the layout sizing/wiring.tcl names" -body {
    set commit [dict get $wiring commit]
    set status [catch {exec git -C $project show $commit:cells/aartil_ota/sizes.tcl} then]
    set channel [open [lindex $adopted_files 0]]
    set now [string trimright [read $channel] \n]
    close $channel
    list $status [expr {$then eq $now}]
} -result {0 1}
test lengths-odd-mirror "an odd mirror count is taken at the next even one" -body {
    list [expr {[track_lengths [dict replace $case_point mirror_units 3]] eq [track_lengths $case_point]}] \
         [expr {[track_lengths [dict replace $case_point mirror_units 3]] eq [track_lengths $small]}] \
         [expr {[row_area [dict replace $case_point mirror_units 3]] == [row_area $case_point]}]
} -result {1 0 1}
test lengths-bigger-pair "a bigger pair lengthens n1 and n2 only" -body {
    set base [track_lengths $case_point]
    set more [track_lengths [dict replace $case_point pair_units 16]]
    lmap net {n1 n2 n5 out} {
        set step [expr {[dict get $more $net] - [dict get $base $net]}]
        expr {$step > 0 ? "longer" : $step == 0 ? "same" : "shorter"}
    }
} -result {longer longer same same}
test row-area-boxes "row area is the widest row by the summed heights" -body {
    set widest 0
    set height 0
    dict for {row plan} [aartil_ota::rows $case_point] {
        lassign [aartil::row_box $plan] x1 y1 x2 y2
        set widest [expr {max($widest, $x2 - $x1)}]
        set height [expr {$height + $y2 - $y1}]
    }
    rounded [expr {$widest * $height / 1e6 - [row_area $case_point]}] 9
} -result [rounded 0 9]
test row-area-wider-pair "a wider pair makes the rows taller" -body {
    expr {[row_area [dict replace $case_point pair_w 15]] > [row_area $case_point]}
} -result 1

# ----------------------------------------------------------------------------
# Model against a hand calculation
# ----------------------------------------------------------------------------
# Operating point of round numbers, junctions zero:
#   gm1 100, gm3 50, gm5 100, gm6 150, gm7 50, gm8 100 uS
#   gds6 = 30 uA / 30 V = 1 uS, gds8 = 20 uA / 10 V = 2 uS, CL = 1 pF
#   Gm = gm1/2 (gm6/gm3 + gm5 gm8 / (gm3 gm7)) = 50 (3 + 4) = 350 uS
#   A0 = 350 / 3 = 116.67, 41.339 dB
# With every other capacitance zero the loop has one pole:
#   ugf = sqrt(Gm^2 - gout^2) / (2 pi CL) = 55.702 MHz (Gm/(2 pi CL) 55.704)
#   pm = 90 + atan(gout / (2 pi ugf CL)) = 90.491 degrees
# With cgs3 on n1 and n2 both paths share the pole p = gm3 / cgs3, so
# (gout^2 + w^2 CL^2)(1 + w^2/p^2) = Gm^2 and
#   pm = 90 - atan(w/p) + atan(gout / (w CL))
#   cgs3  20 fF: p 397.89 MHz, ugf 55.174 MHz, pm 82.105 + 0.496 = 82.601
#   cgs3 200 fF: p  39.789 MHz, ugf 39.519 MHz, pm 45.195 + 0.692 = 45.887
# Offset, avt 8 (nfet) and 12 (pfet) mV um, areas 16, 9, 36, 4 um2 for M1,
# M3, M5, M7: sigmas 2, 4, 2, 4 mV referred by 1, 4/7 and 3/7, 4/7 and
# 3/7, 2/7, so var = 2 (2)^2 + 4^2 (25/49) + 2^2 (25/49) + 2 (4 2/7)^2
# = 1020/49 and the sigma is 4.5625 mV.
# idd = 2 + 20 + 20 + 30 = 72 uA. AV0 by the method is gm/ID1 VEA6 VEA8 /
# (VEA6 + VEA8) = 10 x 300 / 40 = 75, 37.501 dB, and as printed B = 2
# times that, 43.522 dB.

rename ota::op ota::model_op
rename lut::junction lut::table_junction
proc lut::junction {type corner vr} {
    return [dict create cj_area 0.0 cj_side 0.0 cj_gate 0.0]
}
proc ota::op {design corner {view schematic}} {
    return $::stub_op
}

proc device {w l id gm_id vea cgs_w {cgd_w 0.0} {cdd_w 0.0}} {
    return [dict create w $w l $l fw $w nf 2 id $id id_w [expr {$id / $w}] gm_id $gm_id \
        vea $vea gisub_w 0.0 cgg_w [expr {$cgs_w + $cgd_w}] cgs_w $cgs_w cgd_w $cgd_w \
        cdd_w $cdd_w vds 1.0 vsb 0.0]
}

proc stub_op {cgs3_w {cgd_w 0.0} {cdd_w 0.0}} {
    global stub_op
    set stub_op [dict create table tt_27 ibias 2e-6 vtail 0.5 \
        M1  [device 16  1    10e-6 10.0  20.0 0.0     $cgd_w $cdd_w] \
        M3  [device 10  0.9  10e-6 5.0   20.0 $cgs3_w $cgd_w $cdd_w] \
        M5  [device 18  2    20e-6 5.0   20.0 0.0     $cgd_w $cdd_w] \
        M6  [device 18  2    30e-6 5.0   30.0 0.0     $cgd_w $cdd_w] \
        M7  [device 4   1    20e-6 2.5   20.0 0.0     $cgd_w $cdd_w] \
        M8  [device 4   1    20e-6 5.0   10.0 0.0     $cgd_w $cdd_w] \
        M10 [dict create id 20e-6]]
}

set hand_design [dict create load_units 2 mirror_units 4 avt_nfet 8.0 avt_pfet 12.0]
set hand_corner [dict create name tt params [dict create cload 1e-12]]

proc hand_figures {cgs3_w {view schematic} {wiring {}}} {
    stub_op $cgs3_w
    return [ota::model_figures $::hand_design $::hand_corner $view $wiring 0.5]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

test model-gain "gain is Gm / (gds6 + gds8)" -body {
    near [dict get [hand_figures 0.0] gain_db] 41.3389 0.001
} -result ok
test model-ugf-one-pole "ugf with far poles is the one-pole value" -body {
    set figures [hand_figures 0.0]
    list [near [dict get $figures ugf_mhz] 55.7022 0.01] [near [dict get $figures ugf_mhz] 55.7042 0.05]
} -result {ok ok}
test model-pm-one-pole "phase margin with far poles is near 90" -body {
    near [dict get [hand_figures 0.0] pm_deg] 90.491 0.01
} -result ok
test model-pole-far "a pole at 7 times the ugf" -body {
    set figures [hand_figures 2e-15]
    list [near [dict get $figures p2_mhz] 397.887 0.01] [near [dict get $figures ugf_mhz] 55.1742 0.01] \
         [near [dict get $figures pm_deg] 82.601 0.01]
} -result {ok ok ok}
test model-pole-near "a pole at the ugf" -body {
    set figures [hand_figures 20e-15]
    list [near [dict get $figures c_n2_ff] 200.0 1e-6] [near [dict get $figures p2_mhz] 39.7887 0.001] \
         [near [dict get $figures ugf_mhz] 39.5195 0.01] [near [dict get $figures pm_deg] 45.887 0.01]
} -result {ok ok ok ok}
test model-offset "offset sigma is the hand sum" -body {
    near [dict get [hand_figures 0.0] vos_mv] 4.56249 0.0001
} -result ok
test model-idd "idd is the sum of the bias, tail and mirror currents" -body {
    near [dict get [hand_figures 0.0] idd_ua] 72.0 1e-9
} -result ok
test model-av0 "AV0 by the method and as printed, B apart" -body {
    set figures [hand_figures 0.0]
    list [near [dict get $figures av0_method_db] 37.5012 0.001] \
         [near [dict get $figures av0_printed_db] 43.5218 0.001] \
         [near [expr {[dict get $figures av0_printed_db] - [dict get $figures av0_method_db]}] \
               [expr {20 * log10([dict get $figures b])}] 1e-9]
} -result {ok ok ok}
test model-systematic-offset "systematic offset is (i6 - i8) / Gm" -body {
    near [dict get [hand_figures 0.0] vos_systematic_mv] 28.5714 0.0001
} -result ok
test model-wiring-out "layout wiring adds to the output node" -body {
    near [dict get [hand_figures 0.0 layout {n1 0.0 n2 0.0 n5 0.0 out 100.0}] c_out_ff] 1100.0 1e-6
} -result ok

# Gate-drain terms, cgd 0.1 fF/um and cdd 0.2 fF/um on every device, no
# other capacitance. The drain of a device takes its cdd alone, a gate
# takes cgd at its Miller factor: 1 + gm5/gm7 = 3 for M5 at n1,
# 1 + 2 gm3/gm1 = 2 for M6 at n2, 1 + 2 gm3 gm7/(gm1 gm5) = 1.5 for M8 at
# n5, and M1's overlap at n1 takes 2 gm3/gm1 = 1 more.
#   n1  cgd5 3 + cdd1 + cgd1 = 5.4 + 3.2 + 1.6 = 10.2 fF
#   n2  cgd6 2 + cdd1        = 3.6 + 3.2       =  6.8 fF
#   n5  cgd8 1.5 + cdd5      = 0.6 + 3.6       =  4.2 fF
#   out CL + cgg1 + cdd6 + cdd8 = 1000 + 1.6 + 3.6 + 0.8 = 1006.0 fF
test model-node-capacitance "node capacitances with gate-drain terms" -body {
    stub_op 0.0 1e-16 2e-16
    set figures [ota::model_figures $::hand_design $::hand_corner schematic {} 0.5]
    lmap {name expected} {c_n1_ff 10.2 c_n2_ff 6.8 c_n5_ff 4.2 c_out_ff 1006.0} {
        near [dict get $figures $name] $expected 1e-6
    }
} -result {ok ok ok ok}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
