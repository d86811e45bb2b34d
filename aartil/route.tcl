# ----------------------------------------------------------------------------
# route.tcl  Met2 tracks, met3 trunks and vias
# ----------------------------------------------------------------------------

# Vertical met3 trunks, one for each net, left to right in the order of
# nets; returns a dict of net to {x1 y1 x2 y2}.
proc aartil::trunks {nets x0 y1 y2} {
    variable margin
    set placed [dict create]
    set x $x0
    foreach net $nets {
        dict set placed $net [list $x $y1 [expr {$x + $margin(trunk_width)}] $y2]
        incr x $margin(trunk_pitch)
    }
    return $placed
}

proc aartil::trunk_shapes {placed} {
    set shapes {}
    dict for {net box} $placed {
        lappend shapes [rect metal3 {*}$box]
    }
    return $shapes
}

# Square via centred on a point.
proc aartil::via_at {layer size cx cy} {
    set half [expr {$size / 2}]
    return [rect $layer [expr {$cx - $half}] [expr {$cy - $half}] \
                [expr {$cx + $half}] [expr {$cy + $half}]]
}

# Extends a met2 track to the far edge of its trunk and joins them with via2.
proc aartil::track_to_trunk {track trunk} {
    variable rule
    lassign $track tx1 ty1 tx2 ty2
    lassign $trunk kx1 ky1 kx2 ky2
    if {$ty1 < $ky1 || $ty2 > $ky2} {
        error "aartil::track_to_trunk: track at [um $ty1] to [um $ty2] lies beyond its trunk"
    }
    if {$tx1 > $kx1} {
        error "aartil::track_to_trunk: track starts at [um $tx1], right of its trunk at [um $kx1]"
    }
    set shapes [list [rect metal2 $tx1 $ty1 $kx2 $ty2]]
    set cx [expr {($kx1 + $kx2) / 2}]
    set cy [expr {($ty1 + $ty2) / 2}]
    lappend shapes [via_at via2 $rule(via2_size) $cx $cy]
    return $shapes
}

# A met2 stub from a via1 on a ring's met1 band to a trunk.
proc aartil::ring_tie {plan side trunk} {
    variable rule
    variable margin
    lassign [dict get $plan band] x1 y1 x2 y2
    set band $rule(tap_width)
    # on the band short of the corner, so met1 runs on past both via ends
    set cx [expr {$x2 - $band - $rule(via1_size)}]
    if {$side eq "bottom"} {
        set cy [expr {$y1 + $band / 2}]
    } elseif {$side eq "top"} {
        set cy [expr {$y2 - $band / 2}]
    } else {
        error "aartil::ring_tie: side must be bottom or top, not '$side'"
    }
    set half [expr {$margin(track_width) / 2}]
    set shapes [list [via_at via1 $rule(via1_size) $cx $cy]]
    set stub [list [expr {$cx - $half - $margin(track_lead)}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
    return [concat $shapes [track_to_trunk $stub $trunk]]
}

# Joins the met2 tracks of each net {net {x1 y1 x2 y2 ...}} on a met3 trunk
# of its own, left to right in the order of nets from x0, each trunk as
# long as its tracks span. Every track runs on to the far edge of the last
# trunk, so that tracks of matched nets are equally long, but those of the
# nets in own_end stop at their own trunk. Returns shapes, trunks, the
# routed tracks, terminals and labels.
proc aartil::join_tracks {tracks order x0 {own_end {}}} {
    variable rule
    variable margin
    set least [expr {$rule(m3_area) / $margin(trunk_width)}]
    set trunks [dict create]
    set x $x0
    foreach net $order {
        set ys {}
        foreach box [dict get $tracks $net] { lappend ys [lindex $box 1] [lindex $box 3] }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $margin(trunk_end)}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + $margin(trunk_end), $y1 + $least)}]
        dict set trunks $net [list $x $y1 [expr {$x + $margin(trunk_width)}] $y2]
        incr x $margin(trunk_pitch)
    }
    set end [lindex [dict get $trunks [lindex $order end]] 2]

    set shapes [trunk_shapes $trunks]
    set routed [dict create]
    dict for {net boxes} $tracks {
        lassign [dict get $trunks $net] kx1 - kx2
        set far [expr {$net in $own_end ? $kx2 : $end}]
        foreach box $boxes {
            lassign $box tx1 ty1 - ty2
            set track [list $tx1 $ty1 $far $ty2]
            lappend shapes [rect metal2 {*}$track]
            lappend shapes [via_at via2 $rule(via2_size) [expr {($kx1 + $kx2) / 2}] [expr {($ty1 + $ty2) / 2}]]
            dict lappend routed $net $track
        }
    }
    set terminals [dict create]
    set labels {}
    dict for {net box} $trunks {
        dict set terminals $net [list [list metal3 {*}$box]]
        lappend labels [list $net metal3 {*}$box 0]
    }
    return [dict create shapes $shapes trunks $trunks routed $routed \
                terminals $terminals labels $labels]
}
