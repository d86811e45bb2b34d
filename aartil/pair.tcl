# ----------------------------------------------------------------------------
# pair.tcl  Common-centroid differential pairs
# ----------------------------------------------------------------------------

namespace eval aartil {
    variable ring_of_type {nfet p pfet n}
    variable body_of_type {nfet vss pfet vdd}
}

proc aartil::read_options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "$caller: unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

proc aartil::check_count {caller what value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$caller: $what must be a whole number of at least $least, not '$value'"
    }
    return $value
}

proc aartil::check_type {caller type} {
    variable device_layers
    if {![dict exists $device_layers $type]} {
        error "$caller: device type must be nfet or pfet, not '$type'"
    }
    return $type
}

# Names of a list option: COUNT distinct, non-empty words.
proc aartil::check_names {caller what names count} {
    if {[llength $names] != $count || [llength [lsort -unique $names]] != $count || "" in $names} {
        error "$caller: $what must be $count different net names, not '$names'"
    }
    return $names
}

# Side of each two-finger slot of one row, k slots a side, ABBA repeated.
proc aartil::pair_pattern {k} {
    set sides {}
    for {set i 0} {$i < 2 * $k} {incr i} {
        lappend sides [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
    }
    return $sides
}

# Rows of the pair, top to bottom. Every second row swaps the sides, so any
# row pattern puts both centroids at the array centre, and the rows are the
# mirror images of each other with A and B exchanged.
proc aartil::pair_rows {slots rows} {
    set k [expr {$slots / $rows}]
    set pattern [pair_pattern $k]
    set swapped [lmap side $pattern { expr {$side eq "A" ? "B" : "A"} }]
    set planned {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend planned [expr {$r % 2 ? $swapped : $pattern}]
    }
    return $planned
}

proc aartil::pair_options {arguments} {
    variable rule
    variable body_of_type
    set caller aartil::pair
    set options [read_options $caller {
        -type nfet -w "" -l "" -units "" -fingers 1 -rows 2
        -gates {ga gb} -drains {da db} -source s -body ""
    } $arguments]
    set type [check_type $caller [dict get $options -type]]
    set w [check_length W [dict get $options -w] $rule(mv_w_min) $caller]
    set l [check_length L [dict get $options -l] $rule(mv_l_min) $caller]
    set units [check_count $caller "-units" [dict get $options -units]]
    if {$units % 2} {
        error "$caller: -units must be even, so that each side has whole units on both sides of the centre, not $units"
    }
    set fingers [check_count $caller "-fingers" [dict get $options -fingers]]
    set rows [dict get $options -rows]
    if {$rows ni {2 4}} {
        error "$caller: -rows must be 2 or 4, not '$rows'"
    }
    set slots [expr {$units * $fingers / 2}]
    if {$slots % $rows} {
        error "$caller: -units $units of $fingers fingers give $slots drain-sharing finger pairs a side, which $rows rows cannot share evenly"
    }
    set gates [check_names $caller -gates [dict get $options -gates] 2]
    set drains [check_names $caller -drains [dict get $options -drains] 2]
    set source [dict get $options -source]
    set body [dict get $options -body]
    if {$body eq ""} {
        set body [dict get $body_of_type $type]
    }
    set nets [concat $gates $drains [list $source $body]]
    if {[llength [lsort -unique $nets]] != 6 || "" in $nets} {
        error "$caller: gates, drains, source and body must be six different nets, not '$nets'"
    }
    return [dict create type $type w $w l $l units $units fingers $fingers rows $rows \
                slots $slots gates $gates drains $drains source $source body $body]
}

proc aartil::pair_plan {args} {
    variable rule
    variable margin
    variable ring_of_type
    set pair [pair_options $args]
    dict with pair {}
    lassign $gates gate_a gate_b
    lassign $drains drain_a drain_b
    set um_w [expr {$w / 1000.0}]
    set um_l [expr {$l / 1000.0}]

    # Side A straps its gate above each row and runs its drain up, side B
    # below and down, so no gate strap lies under the other side's risers.
    # The source runs both ways; its outer tracks meet between rows.
    set plans {}
    foreach pattern [pair_rows $slots $rows] {
        set row_fingers {}
        foreach side $pattern { lappend row_fingers $side $side }
        lappend plans [mos_plan -type $type -w $um_w -l $um_l -fingers $row_fingers \
                           -devices [list A [list gate $gate_a drain $drain_a] \
                                          B [list gate $gate_b drain $drain_b]] \
                           -source $source -dummies 1 -gates $gates \
                           -tracks [list $drain_a $source] -below [list $drain_b $source]]
    }

    # row pitch from the shared source track
    set first [lindex $plans 0]
    foreach track [dict get $first terminals $source] {
        if {[lindex $track 1] > $w} { set upper $track } else { set lower $track }
    }
    set step [expr {[lindex $lower 1] - [lindex $upper 1]}]

    set shapes {}
    set labels {}
    set tracks [dict create]
    set fingers_drawn {}
    set boxes {}
    set dy 0
    foreach plan $plans {
        set shapes [concat $shapes [shift [dict get $plan shapes] 0 $dy]]
        foreach label [dict get $plan labels] {
            lassign $label text layer x1 y1 x2 y2 port
            set moved [list $text $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] $port]
            if {$moved ni $labels} { lappend labels $moved }
        }
        dict for {net rects} [dict get $plan terminals] {
            foreach box $rects {
                lassign $box x1 y1 x2 y2
                set moved [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
                if {![dict exists $tracks $net] || $moved ni [dict get $tracks $net]} {
                    dict lappend tracks $net $moved
                }
            }
        }
        foreach finger [dict get $plan gates] {
            lassign $finger device x1 y1 x2 y2
            lappend fingers_drawn [list $device $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
        }
        lassign [row_box $plan] x1 y1 x2 y2
        lappend boxes [list box $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
        incr dy $step
    }
    set shapes [lsort -unique $shapes]

    set ring [ring_plan [dict get $ring_of_type $type] [bbox $boxes]]
    set shapes [concat $shapes [dict get $ring shapes]]

    # Trunks right of the ring. Every gate and drain track runs on to the
    # far edge of the last trunk, so the two sides' tracks are equally long
    # and each crosses every trunk but its own.
    set order [list $drain_a $gate_a $source $gate_b $drain_b]
    set x0 [expr {[lindex [dict get $ring outer] 2] + $margin(row_space)}]
    set joined [join_tracks $tracks $order $x0 [list $source]]
    set shapes [concat $shapes [dict get $joined shapes]]
    set labels [concat $labels [dict get $joined labels]]
    set terminals [dict get $joined terminals]
    lassign [dict get $ring band] bx1 by1 bx2 by2
    dict set terminals $body [list [list metal1 $bx1 $by1 $bx2 [expr {$by1 + $rule(tap_width)}]]]

    set nf [expr {$units * $fingers}]
    set devices [dict create \
        A [dict create nf $nf w $w l $l gate $gate_a drain $drain_a source $source] \
        B [dict create nf $nf w $w l $l gate $gate_b drain $drain_b source $source]]
    return [dict create shapes $shapes labels $labels terminals $terminals \
                tracks [dict get $joined routed] \
                devices $devices gates $fingers_drawn ring $ring body $body \
                box [bbox $shapes]]
}

# Draws a pair in its ring into a new cell and returns its plan.
proc aartil::pair {name args} {
    set plan [pair_plan {*}$args]
    new_cell $name
    paint [dict get $plan shapes]
    label_all [dict get $plan labels]
    magic::save $name
    return $plan
}
