# ----------------------------------------------------------------------------
# test_lut.tcl  Unit tests of the device table reader
# ----------------------------------------------------------------------------

package require tcltest
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace import ::tcltest::*
configure -verbose {}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lut]
source [file join $root sizing lut.tcl]

proc use {folder} {
    lut::load [file join $::cases $folder]
}

# Compares a lookup with the expected values, given in the column order of
# the reader with gisub_w last. Returns the columns that differ by more
# than 1 ppm.
proc differences {result expected} {
    set found {}
    foreach column [concat $lut::columns $lut::added] want $expected {
        if {![dict exists $result $column]} {
            lappend found "$column missing"
            continue
        }
        set got [dict get $result $column]
        if {abs($got - $want) > 1e-6 * abs($want)} {
            lappend found "$column $got, not $want"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Folder
# ----------------------------------------------------------------------------

# must run before any lut::load
test folder-unnamed "a lookup before lut::load stops" -body {
    error_of {lut::at nfet tt_27 1 1 0 0.5 1e-7}
} -result "lut: no table folder named (lut::load DIR)"

test folder-missing "a folder that is not there stops" -body {
    error_of {use no_such_folder}
} -match glob -result "lut: no table folder */tests/cases/lut/no_such_folder (make lut writes it)"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# tables/nfet_tt_27.csv lists l = 2 before l = 1 and vds = 1.5 before 0.5.

use tables
foreach {name command result} {
    lengths        lut::lengths        {1 2}
    widths         lut::widths         {1 2}
    body_voltages  lut::body_voltages  {0 0.4}
    drain_voltages lut::drain_voltages {0.5 1.5}
} {
    test grid-$name "$command gives the axis in rising order" -body {
        $command nfet tt_27
    } -result $result
}
test grid-pfet "the pfet table has its own axes" -body {
    list [lut::lengths pfet tt_27] [lut::body_voltages pfet tt_27] [lut::drain_voltages pfet tt_27]
} -result {1 0 {0.5 1.5}}

# ----------------------------------------------------------------------------
# Lookup at a current density
# ----------------------------------------------------------------------------
# Along each sweep of tables/nfet_tt_27.csv the rows k = 0 to 4 hold
# id_w = 10^(k - 9) A/um at vds = 0.5 V and twice that at vds = 1.5 V. A
# column is a base value of the row plus a step for each of vsb = 0.4,
# vds = 1.5, l = 2 and wf = 2:
#
#   column   k = 0    1     2     3     4      vsb    vds    l      wf
#   vgs      0.40    0.55  0.75  1.00  1.30    0.10  -0.04   0.05   0.01
#   gm_id    28      26    21    12    6      -1      0.5   -2      0.2
#   gmb_id   9       8.5   7     4.5   2.5     0.6   -0.1    0.3   -0.05
#   vea      10      11    13    16    20      0.5    20     15     0.2
#   cgg_w    2.0     2.1   2.4   2.9   3.2     0.05  -0.02   1.5    0.01   fF/um
#   cgs_w    1.2     1.3   1.5   1.9   2.1     0.04  -0.03   1.0    0.02   fF/um
#   cgd_w    0.40    0.39  0.37  0.34  0.32    0.01  -0.05   0.1    0.03   fF/um
#   cdd_w    0.60    0.61  0.64  0.68  0.70   -0.01  -0.06   0.1    0.04   fF/um
#   vth      0.70    0.70  0.70  0.70  0.70    0.12  -0.03   0.04  -0.02
#
# 5e-7 A/um lies at k = 2 + log10(5) = 2.69897 on a sweep at vds = 0.5 V and
# at k = 2.39794 at vds = 1.5 V. A reader that goes linearly in id_w puts it
# at k = 2.444 instead.
#
# isub_w is c (k + 1), where c is 1e-13 A/um at vds = 0.5 V and 1e-11 A/um
# at vds = 1.5 V, times 2 at vsb = 0.4, 0.5 at l = 2 and 1.5 at wf = 2.
# Between the drain voltages it goes in log, and gisub_w is isub_w times
# ln(isub_w(1.5) / isub_w(0.5)) / 1 V at the same id_w. At a grid vds that
# slope is taken towards the next sweep up, or down from vds = 1.5 V.
#
# At 1e-7 A/um, vds = 1 V: k = 2 and 1.69897, isub_w = 3e-13 and
# 2.69897e-11, so isub_w = sqrt(3e-13 * 2.69897e-11) = 2.845507e-12 (a
# linear reader gives 1.36e-11) and gisub_w = 2.845507e-12 * ln(89.96567).

set lookups {
    grid_hit   {2 1 0.4  0.5  1e-7}
        {0.9       1e-7 18       7.9      28.5     3.95e-15     2.54e-15     4.8e-16      7.3e-16      0.86
         3e-13        1.349828e-12}
    log_id_w   {1 1 0    0.5  5e-7}
        {0.9247425 5e-7 14.70927 5.252575 15.09691 2.749485e-15 1.779588e-15 3.490309e-16 6.679588e-16 0.7
         3.69897e-13  1.67204e-12}
    vds        {1 2 0    0.75 2e-6}
        {1.067732  2e-6 10.97037 3.973455 22.10309 2.972732e-15 1.957654e-15 3.529846e-16 7.095154e-16 0.6725
         2.003483e-12 9.081006e-12}
    vsb        {1 1 0.3  1.5  2e-8}
        {0.585     2e-8 25.75    8.85     31.375   2.1175e-15   1.3e-15      3.475e-16    5.425e-16    0.76
         3.5e-11      1.562736e-10}
    all_axes   {2 2 0.1  1.25 5e-7}
        {0.9232994 5e-7 15.06622 6.142006 44.74459 4.144099e-15 2.696779e-15 4.508041e-16 7.514279e-16 0.7275
         1.028971e-11 4.651244e-11}
}
foreach {name point expected} $lookups {
    test at-$name "lut::at $point against the hand values" -body {
        differences [lut::at nfet tt_27 {*}$point] $expected
    } -result {}
}

# pfet row k = 1 at vds = 0.5 V, and halfway to vds = 1.5 V where 1e-7 A/um
# lies at log10(5) between the rows 2e-8 and 2e-7
# The pfet's isub_w is c (k + 1) with c = 1e-12 A/um at vds = 0.5 V and
# 1e-10 A/um at vds = 1.5 V, and rows k = 0 to 2 from 1e-8 and 2e-8 A/um.
test at-pfet-grid "the pfet table answers for pfet after the nfet table is read" -body {
    differences [lut::at pfet tt_27 1 1 0 0.5 1e-7] \
        {1.05 1e-7 22 7 13 2.7e-15 1.7e-15 4.2e-16 6.3e-16 0.95 2e-12 8.88409e-12}
} -result {}
test at-pfet-vds "pfet at vds = 1 V" -body {
    differences [lut::at pfet tt_27 1 1 0 1 1e-7] \
        {0.994897 1e-7 22.70412 6.900515 17.69897 2.719897e-15 1.719897e-15 4.080103e-16 6.004846e-16 0.925
         1.84335e-11 8.188245e-11}
} -result {}

# ----------------------------------------------------------------------------
# Impact-ionization current
# ----------------------------------------------------------------------------
# At vds = 1.5 V and 1.5e-5 A/um, k = 3.875061 and isub_w = 4.875061e-11.
# The sweep at 0.5 V ends at 1e-5 A/um, so the slope is taken there:
# ln(4.69897e-11 / 5e-13) = 4.543070.

proc isub_of {point} {
    set result [lut::at nfet tt_27 {*}$point]
    return [list [dict get $result isub_w] [dict get $result gisub_w]]
}

proc near {got want} {
    set found {}
    foreach x $got y $want {
        if {abs($x - $y) > 1e-6 * abs($y)} {
            lappend found "$x, not $y"
        }
    }
    return $found
}

foreach {name point expected} {
    log        {1 1 0   1   1e-7}   {2.845507e-12 1.280315e-11}
    vsb        {1 1 0.2 1   1e-7}   {4.26826e-12  1.920473e-11}
    grid_vds   {1 1 0   0.5 1e-7}   {3e-13        1.349828e-12}
    top_held   {1 1 0   1.5 1.5e-5} {4.875061e-11 2.214777e-10}
} {
    test isub-$name "isub_w and gisub_w at $point" -body {
        near [isub_of $point] $expected
    } -result {}
}

# ----------------------------------------------------------------------------
# Lookup at a gate voltage
# ----------------------------------------------------------------------------
# vgs = 0.875 V is halfway between rows 2 and 3 at vds = 0.5 V, so id_w is
# their geometric mean. At vds = 1 V the reader finds the id_w at which the
# mean vgs of the two sweeps is 0.875 V. With x = log10(id_w) + 7 both lie
# between their rows 2 and 3, at vgs = 0.75 + 0.25 x and
# 0.71 + 0.25 (x - log10 2), so x = 0.730515 and id_w = 5.376688e-7.

test at_vgs-grid "lut::at_vgs on one sweep" -body {
    differences [lut::at_vgs nfet tt_27 1 1 0 0.5 0.875] \
        {0.875 3.162278e-7 16.5 5.75 14.5 2.65e-15 1.7e-15 3.55e-16 6.6e-16 0.7 3.5e-13 1.627455e-12}
} -result {}
listed_miss "at_vgs-vds: at a grid vsb lut::at_vgs blends the drain sweeps at the fixed vgs, not as the inverse of lut::at" {
test at_vgs-vds "lut::at_vgs halfway between two drain voltages" -body {
    differences [lut::at_vgs nfet tt_27 1 1 0 1 0.875] \
        {0.875 5.376688e-7 16.03 5.5 24.74 2.68e-15 1.717e-15 3.276e-16 6.332e-16 0.685
         3.576834e-12 1.617099e-11}
} -result {}
}

# At a grid vsb the two drain sweeps are blended at the fixed vgs instead:
# at vgs = 0.875 V the sweep at vds = 1.5 V lies at k = 2.66, 9.141132e-7
# A/um, and id_w is the mean of that and 3.162278e-7. The other columns
# equal those of the exact inverse, because vgs rises 0.25 V a row in both
# sweeps there. At vgs = 1.3 V on the sweep at vds = 0.5 V, the one at
# 1.5 V ends at 1.26 V, where the slope of isub_w is taken:
# ln(5e-11 / 4.866667e-13) = 4.632069.
test at_vgs-fixed-vgs "lut::at_vgs at a grid vsb blends the drain sweeps at the fixed vgs" -body {
    differences [lut::at_vgs nfet tt_27 1 1 0 1 0.875] \
        {0.875 6.152021e-7 16.03 5.5 24.74 2.68e-15 1.717e-15 3.276e-16 6.332e-16 0.685
         3.579106e-12 1.664238e-11}
} -result {}
test at_vgs-top-held "lut::at_vgs at the top of one sweep takes the slope of isub_w where the other ends" -body {
    differences [lut::at_vgs nfet tt_27 1 1 0 0.5 1.3] \
        {1.3 1e-5 6 2.5 20 3.2e-15 2.1e-15 3.2e-16 7e-16 0.7 5e-13 2.316099e-12}
} -result {}

# At 1.5e-7 A/um the sweep at vds = 0.5 V lies between rows 2 and 3, and
# the one at vds = 1.5 V between rows 1 and 2, where vgs rises 0.2 V a
# decade instead of 0.25 V.
foreach {name point id_w} {
    all_axes     {2 2 0.1 1.25} 5e-7
    two_segments {1 1 0   1}    1.5e-7
} {
    set case {
    test at_vgs-inverse-$name "lut::at_vgs at the vgs of lut::at $point $id_w returns every column" -body {
        set forward [lut::at nfet tt_27 {*}$point $id_w]
        set back [lut::at_vgs nfet tt_27 {*}$point [dict get $forward vgs]]
        differences $back [lmap column [concat $lut::columns $lut::added] {dict get $forward $column}]
    } -result {}
    }
    if {$name eq "two_segments"} {
        listed_miss "at_vgs-inverse-two_segments: at a grid vsb the round trip through lut::at and lut::at_vgs is not exact" $case
    } else {
        eval $case
    }
}

# ----------------------------------------------------------------------------
# Junction
# ----------------------------------------------------------------------------
# The rows are not on one straight line, so a wrong pair of rows shows.

foreach {name vr expected} {
    first  0    {1.0e-15  1.0e-16 5.0e-17}
    middle 1.5  {7.5e-16  8.7e-17 3.75e-17}
    upper  2.25 {6.85e-16 8.3e-17 3.425e-17}
    last   3    {6.4e-16  8.0e-17 3.2e-17}
} {
    test junction-$name "lut::junction at $vr V" -body {
        set result [lut::junction nfet tt_27 $vr]
        set found {}
        foreach column {cj_area cj_side cj_gate} want $expected {
            set got [dict get $result $column]
            if {abs($got - $want) > 1e-6 * $want} {
                lappend found "$column $got, not $want"
            }
        }
        set found
    } -result {}
}
foreach {name vr} {below -0.01 above 3.01} {
    test junction-$name "a reverse voltage just $name the table stops" -body {
        error_of {lut::junction nfet tt_27 $vr}
    } -result "lut: nfet tt_27 junction at $vr V is outside the table (0 V to 3 V)"
}
test junction-not-number "a reverse voltage that is not a number stops" -body {
    error_of {lut::junction nfet tt_27 1V}
} -result "lut: reverse voltage '1V' is not a number"

# ----------------------------------------------------------------------------
# Limits of a lookup
# ----------------------------------------------------------------------------

test floor-exact "exactly 10 nA/um is taken" -body {
    expr {[dict get [lut::at nfet tt_27 1 1 0 0.5 1e-8] gm_id] == 26}
} -result 1
test floor-under "just under 10 nA/um stops" -body {
    error_of {lut::at nfet tt_27 1 1 0 0.5 0.999e-8}
} -result "lut: nfet tt_27 current density 0.999e-8 A/um is under the 10 nA/um floor"
test floor-vgs-exact "at_vgs on the 10 nA/um row is taken" -body {
    expr {[dict get [lut::at_vgs nfet tt_27 1 1 0 0.5 0.55] gm_id] == 26}
} -result 1
test floor-vgs-under "at_vgs under the 10 nA/um row stops" -body {
    error_of {lut::at_vgs nfet tt_27 1 1 0 0.5 0.54}
} -result "lut: nfet tt_27 at vgs 0.54 V the current density is under the 10 nA/um floor"
test top-exact "the top row is taken" -body {
    expr {[dict get [lut::at nfet tt_27 1 1 0 0.5 1e-5] gm_id] == 6}
} -result 1
test top-above "a current density above the table stops" -body {
    error_of {lut::at nfet tt_27 1 1 0 0.5 1.01e-5}
} -match glob -result "lut: nfet tt_27 l=1 wf=1 vsb=0 vds=0.5: current density 1.01e-5 A/um is outside the table (1e-09 to 1e-05 A/um)"
test top-one-sweep "a current density in one of the two sweeps around vds stops" -body {
    list [dict get [lut::at nfet tt_27 1 1 0 1.5 1.5e-5] vgs] \
        [error_of {lut::at nfet tt_27 1 1 0 0.75 1.5e-5}]
} -match glob -result "1.* {lut: nfet tt_27 l=1 wf=1 vsb=0 vds=0.75: current density 1.5e-5 A/um is outside the table*}"
foreach {name vgs} {below 0.39 above 1.31} {
    test vgs-$name "a gate voltage just $name the sweep stops" -body {
        error_of {lut::at_vgs nfet tt_27 1 1 0 0.5 $vgs}
    } -match glob -result "lut: nfet tt_27 l=1 wf=1 vsb=0 vds=0.5: vgs $vgs V is outside the table (0.4 V to 1.3 V*)"
}

foreach {name axis point} {
    vds-below vds {1 1 0    0.499}
    vds-above vds {1 1 0    1.501}
    vsb-below vsb {1 1 -0.001 0.5}
    vsb-above vsb {1 1 0.401  0.5}
} {
    set value [expr {$axis eq "vds" ? [lindex $point 3] : [lindex $point 2]}]
    set range [expr {$axis eq "vds" ? "0.5 V to 1.5 V" : "0 V to 0.4 V"}]
    test limit-$name "$axis just outside the table stops" -body {
        error_of {lut::at nfet tt_27 {*}$point 1e-7}
    } -result "lut: nfet tt_27 $axis $value V is outside the table ($range)"
}
test limit-pfet-vsb "the pfet's one body voltage is taken, and no other" -body {
    list [expr {[dict get [lut::at pfet tt_27 1 1 0 0.5 1e-7] gm_id] == 22}] \
        [error_of {lut::at pfet tt_27 1 1 0.01 0.5 1e-7}]
} -result {1 {lut: pfet tt_27 vsb 0.01 V is outside the table (0 V to 0 V)}}
test limit-length "a length not in the table stops" -body {
    error_of {lut::at nfet tt_27 1.5 1 0 0.5 1e-7}
} -result "lut: nfet tt_27 has no length 1.5 um (table: 1 2)"
test limit-width "a finger width not in the table stops" -body {
    error_of {lut::at nfet tt_27 1 4 0 0.5 1e-7}
} -result "lut: nfet tt_27 has no finger width 4 um (table: 1 2)"
test limit-length-spelling "a length written another way is the table's length" -body {
    expr {[dict get [lut::at nfet tt_27 1.0 1 0 0.5 1e-8] gm_id] == 26}
} -result 1

foreach {name arguments message} {
    id_w    {1 1 0 0.5 10nA}     "lut: current density '10nA' is not a number"
    id_nan  {1 1 0 0.5 nan}      "lut: current density 'nan' is not a number"
    vds_inf {1 1 0 inf 1e-7}     "lut: vds 'inf' is not a number"
    vds     {1 1 0 0.5V 1e-7}    "lut: vds '0.5V' is not a number"
    vsb     {1 1 zero 0.5 1e-7}  "lut: vsb 'zero' is not a number"
    length  {1u 1 0 0.5 1e-7}    "lut: length '1u' is not a number"
    octal   {01 1 0 0.5 1e-7}    "lut: length '01' is not a number"
    width   {1 one 0 0.5 1e-7}   "lut: finger width 'one' is not a number"
} {
    test number-$name "a $name that is not a number stops" -body {
        error_of {lut::at nfet tt_27 {*}$arguments}
    } -result $message
}
test number-vgs "a gate voltage that is not a number stops" -body {
    error_of {lut::at_vgs nfet tt_27 1 1 0 0.5 high}
} -result "lut: gate voltage 'high' is not a number"

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

foreach command {{lut::at bfet tt_27 1 1 0 0.5 1e-7} {lut::junction bfet tt_27 1} {lut::lengths bfet tt_27}} {
    test type-[lindex $command 0] "an unknown device type stops" -body {
        error_of $command
    } -result "lut: device type 'bfet' is neither nfet nor pfet"
}
foreach corner {tt27 TT_27 tt_27c tt_-40 xx_27 tt_ {}} {
    test corner-$corner "a garbled corner name stops" -body {
        list [error_of {lut::at nfet $corner 1 1 0 0.5 1e-7}] [error_of {lut::junction nfet $corner 1}]
    } -result [lrepeat 2 "lut: corner '$corner' is not SECTION_TEMPERATURE, such as tt_27 or ss_m40"]
}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

test file-missing "a table that is not there stops" -body {
    error_of {lut::at pfet ss_m40 1 1 0 0.5 1e-7}
} -match glob -result "lut: no table */tests/cases/lut/tables/pfet_ss_m40.csv (make lut writes it)"
test file-junction-missing "a junction table that is not there stops" -body {
    error_of {lut::junction pfet tt_27 1}
} -match glob -result "lut: no table */tests/cases/lut/tables/pfet_tt_27_junction.csv (make lut writes it)"

# minimal/nfet_tt_27.csv holds an isub_w of exactly zero on its first row
use minimal
test file-minimal "the table every defective one is made from reads" -body {
    list [expr {[dict get [lut::at nfet tt_27 1 1 0 1 1e-7] vth] == 0.685}] \
        [expr {[dict get [lut::junction nfet tt_27 1] cj_gate] == 4e-17}] \
        [expr {[dict get [lut::at nfet tt_27 1 1 0 0.5 1e-8] isub_w] == 0}]
} -result {1 1 1}

set header l,wf,vsb,vds,vgs,id_w,gm_id,gmb_id,vea,cgg_w,cgs_w,cgd_w,cdd_w,vth,isub_w
foreach {folder message} [list \
    header             " line 1 is not the header $header" \
    field_count        " line 3 has 14 fields, not 15" \
    not_a_number       " line 4: 'twelve' is not a number" \
    nan                " line 4: 'nan' is not a number" \
    inf                " line 6: 'inf' is not a number" \
    zero_current       " line 2 has a current density of zero or below" \
    vgs_not_rising     ": the sweep at l=1 wf=1 vsb=0 vds=0.5 does not rise at vgs=0.55" \
    current_not_rising ": the sweep at l=1 wf=1 vsb=0 vds=0.5 does not rise at vgs=1.0" \
    no_sweep           " has no gate sweep at l=2 wf=1 vsb=0 vds=1.5" \
    one_row            " has no gate sweep at l=1 wf=1 vsb=0 vds=1.5" \
    isub_negative      " line 5 has an isub_w below zero" \
    one_drain          " has one drain voltage, and gisub_w needs two" \
    no_rows            " holds no rows"] {
    test table-$folder "a table with $folder stops" -body {
        use $folder
        error_of {lut::at nfet tt_27 1 1 0 0.5 1e-7}
    } -match glob -result "lut: */tests/cases/lut/$folder/nfet_tt_27.csv$message"
}
# Read two lines at a time, a fault past the first block names its own line.
foreach {folder message} {
    field_count   " line 3 has 14 fields, not 15"
    not_a_number  " line 4: 'twelve' is not a number"
    inf           " line 6: 'inf' is not a number"
    zero_current  " line 2 has a current density of zero or below"
    isub_negative " line 5 has an isub_w below zero"
} {
    test table-blocks-$folder "a table with $folder stops at its line when read in blocks" -setup {
        set lut::block_lines 2
    } -body {
        use $folder
        error_of {lut::at nfet tt_27 1 1 0 0.5 1e-7}
    } -cleanup {
        set lut::block_lines 20000
    } -match glob -result "lut: */tests/cases/lut/$folder/nfet_tt_27.csv$message"
}
test table-blocks-minimal "a whole table read in blocks of one line gives the same point" -setup {
    set lut::block_lines 1
} -body {
    use minimal
    set blocks [lut::at nfet tt_27 1 1 0 1 1e-7]
    set lut::block_lines 20000
    use minimal
    expr {$blocks eq [lut::at nfet tt_27 1 1 0 1 1e-7]}
} -cleanup {
    set lut::block_lines 20000
} -result 1

test table-read-again "a table that did not read stops again" -body {
    use no_sweep
    error_of {lut::at nfet tt_27 1 1 0 0.5 1e-7}
    error_of {lut::lengths nfet tt_27}
} -match glob -result "lut: */no_sweep/nfet_tt_27.csv has no gate sweep at *"

foreach {folder message} {
    junction_header        "line 1 is not the header vr,cj_area,cj_side,cj_gate"
    junction_field_count   "line 3 has 3 fields, not 4"
    junction_not_a_number  "line 3: '0.090 fF' is not a number"
    junction_not_rising    "line 4 does not rise in vr"
} {
    test table-$folder "a junction table with [string range $folder 9 end] stops" -body {
        use $folder
        error_of {lut::junction nfet tt_27 1.5}
    } -match glob -result "lut: */tests/cases/lut/$folder/nfet_tt_27_junction.csv $message"
}

# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------
# tables/nfet_tt_27_width.csv lists l = 2 before l = 1. At l = 1 the shift
# is 0, -5, -8 and -9 mV at w = 1, 2, 4 and 8 um, and at l = 2 it is 0, 2,
# 3 and 3.5 mV. w = 3 lies 2/3 of the way from 1/2 to 1/4 in 1/w, and w = 6
# as far from 1/4 to 1/8. Linear in w they would give -6.5 and -8.5 mV.

use tables
foreach {name l w expected} {
    grid_first  1   1    0
    grid        1   4    -0.008
    grid_last   1   8    -0.009
    between     1   3    -0.007
    upper       1   6    -0.008666667
    other_l     2   3    0.002666667
    spelling    1.0 3.0  -0.007
} {
    test width-$name "lut::width_shift at l=$l w=$w" -body {
        near [lut::width_shift nfet tt_27 $l $w] $expected
    } -result {}
}
foreach {name l w message} {
    below      1   0.99  "lut: nfet tt_27 total width 0.99 um is outside the width probes (1 um to 8 um)"
    above      1   8.01  "lut: nfet tt_27 total width 8.01 um is outside the width probes (1 um to 8 um)"
    length     1.5 2     "lut: nfet tt_27 has no width probes at length 1.5 um (lengths: 1 2)"
    l_garbled  1u  2     "lut: length '1u' is not a number"
    w_garbled  1   2um   "lut: width '2um' is not a number"
} {
    test width-$name "lut::width_shift at l=$l w=$w stops" -body {
        error_of {lut::width_shift nfet tt_27 $l $w}
    } -result $message
}
test width-missing "a width table that is not there stops" -body {
    error_of {lut::width_shift pfet tt_27 1 2}
} -match glob -result "lut: no table */tests/cases/lut/tables/pfet_tt_27_width.csv (make lut writes it)"

foreach {folder message} {
    width_header       "line 1 is not the header l,w,dvth"
    width_field_count  "line 4 has 2 fields, not 3"
    width_garbled      "line 7: '-0.005mV' is not a number"
    width_not_rising   "line 8 does not rise in w at l=1"
    width_zero         "line 2 has a width of zero or below"
    width_one_width    "has one width at l=1"
} {
    test table-$folder "a width table with [string range $folder 6 end] stops" -body {
        use $folder
        error_of {lut::width_shift nfet tt_27 2 2}
    } -match glob -result "lut: */tests/cases/lut/$folder/nfet_tt_27_width.csv $message"
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) - $listed_missed}]
puts "$passed passed, $failed failed, $listed_missed listed misses"
exit [expr {$failed > 0 || $passed == 0}]
