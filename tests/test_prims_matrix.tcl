# ----------------------------------------------------------------------------
# test_prims_matrix.tcl  Unit tests of the primitive cell table reader
# ----------------------------------------------------------------------------

package require tcltest
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells prims schematic.tcl]

set cases [file join $root tests cases prims]
set work [file join $root build tests prims]
file delete -force $work
file mkdir $work
set base [file join $cases base.tcl]
set test_sizes [list [file join $cases sizes.tcl]]
set real_sizes $prims::sizes_files

# copy FROM NAME WITH: base.tcl, or FROM, with the line FROM_LINE replaced
# by WITH, written to NAME.tcl in the work folder
proc variant {name from_line with {from ""}} {
    global base work
    if {$from eq ""} { set from $base }
    set text [read [set file [open $from]]]
    close $file
    set lines [split $text \n]
    set at [lsearch -exact $lines $from_line]
    if {$at < 0} {
        error "variant $name: no line '$from_line' in $from"
    }
    set path [file join $work $name.tcl]
    set file [open $path w]
    puts -nonewline $file [join [lreplace $lines $at $at {*}[split $with \n]] \n]
    close $file
    return $path
}

# message of reading a changed copy of base.tcl against the test sizes
proc refused {name from_line with} {
    global test_sizes
    set prims::sizes_files $test_sizes
    return [error_of [list prims::read_matrix [variant $name $from_line $with]]]
}

proc cell {cells name} {
    foreach cell $cells {
        if {[dict get $cell name] eq $name} { return $cell }
    }
    error "no cell $name"
}

# ----------------------------------------------------------------------------
# The base table
# ----------------------------------------------------------------------------

set prims::sizes_files $test_sizes
set cells [prims::read_matrix $base]

test base-names "names follow type, sizes and dummies" -body {
    lmap cell $cells {dict get $cell name}
} -result {aartil_nfet_w1_l1_nf1 aartil_nfet_w0p42_l0p5_nf2_dummies aartil_pfet_w1_l2_nf2_dummies aartil_pfet_w0p42_l8_nf1 aartil_pair_n2 aartil_pair_t aartil_mirror_1to2 aartil_mirror_t}
test base-ports "port orders of rows, pairs and mirrors" -body {
    lmap name {aartil_nfet_w1_l1_nf1 aartil_pair_n2 aartil_pair_t aartil_mirror_1to2 aartil_mirror_t} {
        dict get [cell $cells $name] ports
    }
} -result {{d g s b} {ga gb da db s b} {inn inp n1 n2 tail vss} {a b vdd} {n1 n2 n5 out vdd}}
test base-pair-sized "the test pair takes its sizes from the sizes file" -body {
    set pair [cell $cells aartil_pair_t]
    dict with pair {}
    list $w $l $fingers $units $rows $source $body
} -result {7.5 1 1 12 2 tail vss}
test base-mirror-sized "the test mirror's finger is the unit width over its fingers" -body {
    set mirror [cell $cells aartil_mirror_t]
    dict with mirror {}
    list $w $l $fingers $units $source
} -result {4 2 2 {M3 2 M5 4 M4 2 M6 4} vdd}
test base-pair-finger "a pair unit of 2 um in 2 fingers has 1 um fingers" -body {
    dict get [cell $cells aartil_pair_n2] w
} -result 1
test sizes-moved "a size changed in the sizes file moves the test pair" -body {
    set prims::sizes_files [list [variant sizes_long {set pair_l          1} {set pair_l          2.5} \
                                       [file join $cases sizes.tcl]]]
    set cell [cell [prims::read_matrix $base] aartil_pair_t]
    set prims::sizes_files $test_sizes
    dict get $cell l
} -result 2.5

# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

proc instance_sizes {cell} {
    set found {}
    foreach line [split [prims::subckt $cell] \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) L=(\S+) W=(\S+) nf=(\S+)$} $line -> \
                 name drain gate source body model l w nf]} {
            lappend found [list $name $drain $gate $source $body $model $l $w $nf]
        }
    }
    return $found
}

test schematic-row "a row is one device of W = finger width x fingers" -body {
    instance_sizes [cell $cells aartil_nfet_w0p42_l0p5_nf2_dummies]
} -result {{M1 d g s b sky130_fd_pr__nfet_g5v0d10v5 0.5 0.84 2}}
test schematic-pair "the test pair's sides as M1 and M2 of the OTA (W 90, nf 12)" -body {
    instance_sizes [cell $cells aartil_pair_t]
} -result {{MA n1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 1 90 12} {MB n2 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 1 90 12}}
test schematic-mirror "each mirror device has units x fingers" -body {
    instance_sizes [cell $cells aartil_mirror_t]
} -result {{M3 n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 2 16 4} {M5 n5 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 2 32 8} {M4 n2 n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 2 16 4} {M6 out n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 2 32 8}}
test schematic-ports "each .subckt line holds the cell's ports" -body {
    lmap cell $cells {
        expr {[lindex [split [prims::subckt $cell] \n] 0] eq ".subckt [dict get $cell name] [join [dict get $cell ports]]"}
    }
} -result {1 1 1 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Rows: missing and garbled entries
# ----------------------------------------------------------------------------

set first_row {    nfet  1     1    1        0}
set row_cases [list \
    row-no-dummies  {    nfet  1     1    1}              "rows entry 1 has no dummies" \
    row-no-l        {    nfet  1}                          "rows entry 1 has no l" \
    row-extra       "$first_row  1"                        "rows entry 1 has 1 words past dummies" \
    row-w-garbled   {    nfet  1u    1    1        0}      "rows entry 1: w '1u' is no positive length in um" \
    row-w-zero      {    nfet  0     1    1        0}      "rows entry 1: w '0' is no positive length in um" \
    row-l-negative  {    nfet  1     -1   1        0}      "rows entry 1: l '-1' is no positive length in um" \
    row-fingers-0   {    nfet  1     1    0        0}      "rows entry 1: fingers '0' is no whole number of at least 1" \
    row-fingers-1p5 {    nfet  1     1    1.5      0}      "rows entry 1: fingers '1.5' is no whole number of at least 1" \
    row-dummies-2   {    nfet  1     1    1        2}      "rows entry 1: dummies '2' is neither 0 nor 1" \
    row-type        {    nokit 1     1    1        0}      "rows entry 1: type 'nokit' is neither nfet nor pfet" \
    row-brace       {    nfet  1 "1    1        0}        "rows entry 1 is no Tcl list" \
    row-twice       "$first_row\n$first_row"              "cell aartil_nfet_w1_l1_nf1 is listed twice" \
]
foreach {name with message} $row_cases {
    test $name "a row entry out of form stops with its parameter named" -body {
        refused $name $first_row $with
    } -match glob -result "*$message*"
}

# ----------------------------------------------------------------------------
# Spread of the rows
# ----------------------------------------------------------------------------

set spread_cases {
    spread-w        {    pfet  0.42  8    1        0}  {    pfet  1     8    1        0}  "no pfet at w 0.42"
    spread-fingers  {    pfet  1     2    2        1}  {    pfet  1     2    8        1}  "no pfet at fingers 2"
    spread-dummies  {    nfet  0.42  0.5  2        1}  {    nfet  0.42  0.5  2        0}  "no nfet at dummies 1"
    spread-type     {    pfet  1     2    2        1}  {    nfet  1     2    2        1}  "no pfet at w 1"
}
foreach {name from_line with message} $spread_cases {
    test $name "rows that leave a value of the spread out stop" -body {
        refused $name $from_line $with
    } -match glob -result "*the rows hold $message"
}
test spread-garbled "a spread that is no dict stops" -body {
    refused spread_garbled {    dummies  {0 1}} {    dummies}
} -match glob -result "*spread is no list of names and values"

# ----------------------------------------------------------------------------
# Pairs and mirrors
# ----------------------------------------------------------------------------

set pair_line {    aartil_pair_n2  nfet  2       1       2             2           2     plain}
set pair_t_line {    aartil_pair_t   nfet  pair_w  pair_l  pair_fingers  pair_units  2     ota}
set mirror_line {    aartil_mirror_1to2  pfet  2       1       2             {A 1 B 2}              plain}
set other_cases [list \
    pair-rows-3       $pair_line   {    aartil_pair_n2  nfet  2  1  2  2  3  plain}     "pairs entry 1: rows '3' is neither 2 nor 4" \
    pair-nets         $pair_line   {    aartil_pair_n2  nfet  2  1  2  2  2  other}     "pairs entry 1: nets 'other' is no entry of pair_nets" \
    pair-no-nets      $pair_line   {    aartil_pair_n2  nfet  2  1  2  2  2}            "pairs entry 1 has no nets" \
    pair-units-0      $pair_line   {    aartil_pair_n2  nfet  2  1  2  0  2  plain}     "pairs entry 1: units '0' is no whole number" \
    pair-split        $pair_line   {    aartil_pair_n2  nfet  1  1  3  2  2  plain}     "pairs entry 1: w of 1 um per unit does not split into 3 fingers" \
    pair-w-garbled    $pair_line   {    aartil_pair_n2  nfet  2,5  1  2  2  2  plain}   "pairs entry 1: w '2,5' is neither a number nor a size name" \
    pair-size-unknown $pair_t_line {    aartil_pair_t   nfet  pair_wide  pair_l  pair_fingers  pair_units  2  ota} "sets no pair_wide" \
    pair-net-count    {    plain  {gates {ga gb}   drains {da db}  source s     body b}} \
                      {    plain  {gates {ga}   drains {da db}  source s     body b}}   "pairs entry 1: pair_nets plain needs 2 nets under gates" \
    mirror-missing    $mirror_line {    aartil_mirror_1to2  pfet  2  1  2  {A 1}  plain}          "mirrors entry 1: units has no count for B" \
    mirror-unknown    $mirror_line {    aartil_mirror_1to2  pfet  2  1  2  {A 1 B 2 C 1}  plain}  "mirrors entry 1: units of C, a device that mirror_nets plain lacks" \
    mirror-garbled    $mirror_line {    aartil_mirror_1to2  pfet  2  1  2  {A 1 B}  plain}        "mirrors entry 1: units 'A 1 B' is no list of devices and counts" \
    mirror-count-0    $mirror_line {    aartil_mirror_1to2  pfet  2  1  2  {A 1 B 0}  plain}      "mirrors entry 1: units of B '0' is no whole number" \
    mirror-no-gate    {    plain  {A {gate a drain a} B {gate a drain b}}} \
                      {    plain  {A {gate a drain a} B {drain b}}}                             "mirrors entry 1: mirror_nets plain gives B no gate" \
]
foreach {name from_line with message} $other_cases {
    test $name "a pair or mirror entry out of form stops with its parameter named" -body {
        refused $name $from_line $with
    } -match glob -result "*$message*"
}
test size-garbled "a test cell's size that is no number stops with both names" -body {
    set prims::sizes_files [list [variant sizes_garbled {set pair_w          7.5} {set pair_w          seven} \
                                       [file join $cases sizes.tcl]]]
    set message [error_of {prims::read_matrix $base}]
    set prims::sizes_files $test_sizes
    set message
} -match glob -result "*pairs entry 2: w is pair_w, which the sizes set to 'seven', no number"
test size-file-missing "a missing sizes file stops" -body {
    set prims::sizes_files [list [file join $work nosizes.tcl]]
    set message [error_of {prims::read_matrix $base}]
    set prims::sizes_files $test_sizes
    set message
} -match glob -result "no sizes file at *nosizes.tcl"

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

test table-missing "a missing table stops" -body {
    error_of {prims::read_matrix [file join $work nomatrix.tcl]}
} -match glob -result "no cell table at *nomatrix.tcl"
test table-no-rows "a table without rows stops" -body {
    refused table_no_rows "set rows \{" "set other \{"
} -match glob -result "*sets no rows"
test table-syntax "a table that Tcl cannot read stops with the file named" -body {
    refused table_syntax "set pairs \{" "set pairs \{\{"
} -match glob -result "*table_syntax.tcl: missing close-brace"

# ----------------------------------------------------------------------------
# The committed table
# ----------------------------------------------------------------------------

set prims::sizes_files $real_sizes
set committed [prims::read_matrix]
test committed-rows "the committed table holds at least 12 rows" -body {
    expr {[llength [lsearch -all -exact [lmap cell $committed {dict get $cell kind}] row]] >= 12}
} -result 1
test committed-test-cells "the test cells are sized from cells/aartil_ota" -body {
    set sizes [aartil_ota::read_sizes $real_sizes {pair_w pair_l pair_units pair_fingers load_w load_l load_fingers}]
    dict with sizes {}
    set pair [cell $committed aartil_pair_t]
    set mirror [cell $committed aartil_mirror_t]
    list [expr {abs([dict get $pair w] - $pair_w / double($pair_fingers)) < 1e-9}] \
         [expr {[dict get $pair l] == $pair_l && [dict get $pair units] == $pair_units}] \
         [expr {abs([dict get $mirror w] - $load_w / double($load_fingers)) < 1e-9}] \
         [expr {[dict get $mirror l] == $load_l && [dict get $mirror fingers] == $load_fingers}] \
         [dict get $mirror units]
} -result {1 1 1 1 {M3 2 M5 4 M4 2 M6 4}}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
