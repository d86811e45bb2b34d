# ----------------------------------------------------------------------------
# ring.tcl  Guard rings of substrate and well taps
# ----------------------------------------------------------------------------

namespace eval aartil {
    variable ring_layers {
        p {tap mvpsd contact mvpsc}
        n {tap mvnsd contact mvnsc}
    }
}

# Plan of a ring around box (the enclosed shapes, in nm). A p ring ties the
# substrate to vss. An n ring sits in an n-well that covers everything it
# encloses, tied to vdd.
proc aartil::ring_plan {type box {gap ""}} {
    variable rule
    variable margin
    variable ring_layers
    if {$gap eq ""} {
        set gap $margin(ring_gap)
    }
    if {![dict exists $ring_layers $type]} {
        error "aartil::ring: ring type must be p or n, not '$type'"
    }
    if {![string is integer -strict $gap] || $gap < $rule(mvdiff_tap_space)} {
        error "aartil::ring: gap must be at least $rule(mvdiff_tap_space) nm, not '$gap'"
    }
    set tap [dict get $ring_layers $type tap]
    set contact [dict get $ring_layers $type contact]
    set band $rule(tap_width)

    lassign $box bx1 by1 bx2 by2
    set x1 [expr {$bx1 - $gap - $band}]
    set y1 [expr {$by1 - $gap - $band}]
    set x2 [expr {$bx2 + $gap + $band}]
    set y2 [expr {$by2 + $gap + $band}]

    set shapes {}
    foreach layer [list $tap locali metal1] {
        lappend shapes [rect $layer $x1 $y1 $x2 [expr {$y1 + $band}]]
        lappend shapes [rect $layer $x1 [expr {$y2 - $band}] $x2 $y2]
        lappend shapes [rect $layer $x1 $y1 [expr {$x1 + $band}] $y2]
        lappend shapes [rect $layer [expr {$x2 - $band}] $y1 $x2 $y2]
    }

    # Contacts stop short of the corners, so that the tap beyond each end of
    # a strip meets the end enclosure of licon.7 and li.5, and strips of two
    # sides keep licon.2 and mcon.2 spacing.
    foreach {layer size} [list $contact $rule(licon_size) mcon $rule(mcon_size)] {
        set across [expr {($band - $size) / 2}]
        set end [expr {$band + $margin(ring_contact_stop)}]
        set a [expr {$x1 + $end}]
        set c [expr {$x2 - $end}]
        set b [expr {$y1 + $end}]
        set d [expr {$y2 - $end}]
        lappend shapes [rect $layer $a [expr {$y1 + $across}] $c [expr {$y1 + $across + $size}]]
        lappend shapes [rect $layer $a [expr {$y2 - $across - $size}] $c [expr {$y2 - $across}]]
        lappend shapes [rect $layer [expr {$x1 + $across}] $b [expr {$x1 + $across + $size}] $d]
        lappend shapes [rect $layer [expr {$x2 - $across - $size}] $b [expr {$x2 - $across}] $d]
    }
    if {$type eq "n"} {
        set grow $rule(nwell_tap_enclose)
        lappend shapes [rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                            [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    }

    set gap_found [ring_gap $shapes $tap $box]
    if {$gap_found ne ""} {
        error "aartil::ring: $gap_found"
    }
    set outer [list $x1 $y1 $x2 $y2]
    if {$type eq "n"} {
        set outer [bbox $shapes nwell]
    }
    return [dict create shapes $shapes type $type band [list $x1 $y1 $x2 $y2] \
                outer $outer tap $tap]
}

# Continuity of a drawn ring, for plans changed after ring_plan.
proc aartil::ring_check {plan box} {
    return [ring_gap [dict get $plan shapes] [dict get $plan tap] $box]
}

# Draws a ring around box into the edit cell and returns its plan.
proc aartil::ring {type box {gap ""}} {
    set plan [ring_plan $type $box $gap]
    paint [dict get $plan shapes]
    return $plan
}
