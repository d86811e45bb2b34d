# ----------------------------------------------------------------------------
# rows.tcl  Device rows of aartil_ota from its sizes
# ----------------------------------------------------------------------------
# Read by the layout and by the sizing, which takes the row lengths for its
# wiring. Needs the aartil package.

# the sizes that each row is drawn from
namespace eval aartil_ota {
    variable row_sizes {
        pair_row {pair_w pair_l pair_units pair_fingers}
        load_row {load_w load_l load_units load_fingers mirror_units}
        sink_row {sink_w sink_l sink_units sink_fingers}
        bias_row {bias_w bias_l bias_units bias_fingers tail_units}
    }
    variable size_names [concat {*}[dict values $row_sizes]]
}

# The values of NAMES from sizes files, each sourced in an interpreter of
# its own so that nothing they set reaches the caller, as a dict.
proc aartil_ota::read_sizes {files names} {
    set reader [interp create]
    try {
        foreach file $files {
            if {![file isfile $file]} {
                error "no sizes file at $file"
            }
            if {[catch {$reader eval [list source $file]} message]} {
                error "$file: $message"
            }
        }
        set sizes {}
        foreach name $names {
            if {![$reader eval [list info exists $name]]} {
                error "[join $files {, }] sets no $name"
            }
            dict set sizes $name [$reader eval [list set $name]]
        }
    } finally {
        interp delete $reader
    }
    return $sizes
}

proc aartil_ota::repeat_each {count items} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set out [concat $out $items]
    }
    return $out
}

proc aartil_ota::finger_width {total fingers} {
    return [expr {$total / double($fingers)}]
}

# Units are drawn as adjacent finger pairs sharing a drain, so a unit of
# *_fingers fingers keeps its drain in one region.
proc aartil_ota::unit {device fingers} {
    return [lrepeat $fingers $device]
}

# The four row plans, as load_row, pair_row, sink_row and bias_row.
proc aartil_ota::rows {sizes} {
    set rows {}
    foreach row {load_row pair_row sink_row bias_row} {
        dict set rows $row [$row $sizes]
    }
    return $rows
}

# pmos loads and mirrors: M5 M6 M3 M4 M6 M5, halves of M5 and M6 outside
proc aartil_ota::load_row {sizes} {
    dict with sizes {}
    # Odd mirror counts need the centre dummy of aartil::mirror, which this
    # row does not draw.
    if {![string is integer -strict $mirror_units] || $mirror_units < 2 || $mirror_units % 2} {
        error "layout: mirror_units must be an even whole number of at least 2, to put half of M5 and of M6 on each end, not '$mirror_units'"
    }
    set half_mirror [expr {$mirror_units / 2}]
    set load_fingers_list [concat \
        [repeat_each $half_mirror [unit M5 $load_fingers]] \
        [repeat_each $half_mirror [unit M6 $load_fingers]] \
        [repeat_each $load_units [unit M3 $load_fingers]] \
        [repeat_each $load_units [unit M4 $load_fingers]] \
        [repeat_each $half_mirror [unit M6 $load_fingers]] \
        [repeat_each $half_mirror [unit M5 $load_fingers]]]
    set load_row [aartil::mos_plan -type pfet \
        -w [finger_width $load_w $load_fingers] -l $load_l \
        -fingers $load_fingers_list \
        -devices {M3 {gate n1 drain n1} M4 {gate n2 drain n2}
                  M5 {gate n1 drain n5} M6 {gate n2 drain out}} \
        -source vdd -dummies 1 -tracks {out n1 vdd n2 n5}]
    return $load_row
}

# input pair, ABBA by finger pairs
proc aartil_ota::pair_row {sizes} {
    dict with sizes {}
    set pair_total [expr {$pair_units * $pair_fingers}]
    if {$pair_total % 4} {
        error "layout: the pair needs a multiple of 4 fingers per side, not $pair_total"
    }
    set pair_fingers_list {}
    for {set i 0} {$i < $pair_total / 4} {incr i} {
        lappend pair_fingers_list {*}[lrepeat 2 A] {*}[lrepeat 4 B] {*}[lrepeat 2 A]
    }
    set pair_row [aartil::mos_plan -type nfet \
        -w [finger_width $pair_w $pair_fingers] -l $pair_l \
        -fingers $pair_fingers_list \
        -devices {A {gate inn drain n1} B {gate inp drain n2}} \
        -source tail -dummies 1 -tracks {n2 tail n1}]
    return $pair_row
}

# nmos mirror
proc aartil_ota::sink_row {sizes} {
    dict with sizes {}
    set sink_row [aartil::mos_plan -type nfet \
        -w [finger_width $sink_w $sink_fingers] -l $sink_l \
        -fingers [concat [repeat_each $sink_units [unit M7 $sink_fingers]] \
                         [repeat_each $sink_units [unit M8 $sink_fingers]]] \
        -devices {M7 {gate n5 drain n5} M8 {gate n5 drain out}} \
        -source vss -dummies 1 -tracks {n5 vss out}]
    return $sink_row
}

# bias diode in the middle of the tail
proc aartil_ota::bias_row {sizes} {
    dict with sizes {}
    set tail_left [expr {$tail_units / 2}]
    set tail_right [expr {$tail_units - $tail_left}]
    set bias_row [aartil::mos_plan -type nfet \
        -w [finger_width $bias_w $bias_fingers] -l $bias_l \
        -fingers [concat [repeat_each $tail_left [unit M10 $bias_fingers]] \
                         [repeat_each $bias_units [unit M9 $bias_fingers]] \
                         [repeat_each $tail_right [unit M10 $bias_fingers]]] \
        -devices {M9 {gate ibias drain ibias} M10 {gate ibias drain tail}} \
        -source vss -dummies 1 -tracks {vss ibias tail}]
    return $bias_row
}
