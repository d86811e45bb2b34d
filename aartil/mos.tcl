# ----------------------------------------------------------------------------
# mos.tcl  Rows of thick-oxide MOS fingers
# ----------------------------------------------------------------------------

namespace eval aartil {
    variable device_layers {
        nfet {diff mvndiff contact mvndc kit sky130_fd_pr__nfet_g5v0d10v5}
        pfet {diff mvpdiff contact mvpdc kit sky130_fd_pr__pfet_g5v0d10v5}
    }
}

proc aartil::check_length {what value minimum} {
    variable rule
    if {![string is double -strict $value]} {
        error "aartil::mos: $what must be a number in um, not '$value'"
    }
    set nm [expr {$value * 1000.0}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-6 || $whole % $rule(grid) != 0} {
        error "aartil::mos: $what = $value um is off the $rule(grid) nm grid"
    }
    if {$whole < $minimum} {
        error "aartil::mos: $what = $value um is under the minimum of [expr {$minimum / 1000.0}] um"
    }
    return $whole
}

# Reads and checks the options of a row; returns a dict of the row in nm.
proc aartil::mos_options {arguments} {
    variable rule
    variable device_layers
    set options [dict create -type nfet -w "" -l "" -nf "" -fingers "" \
                     -devices "" -source s -dummies 0 -tracks ""]
    if {[llength $arguments] % 2} {
        error "aartil::mos: options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "aartil::mos: unknown option $key"
        }
        dict set options $key $value
    }

    set type [dict get $options -type]
    if {![dict exists $device_layers $type]} {
        error "aartil::mos: device type must be nfet or pfet, not '$type'"
    }
    set w [check_length W [dict get $options -w] $rule(mv_w_min)]
    set l [check_length L [dict get $options -l] $rule(mv_l_min)]

    set fingers [dict get $options -fingers]
    set devices [dict get $options -devices]
    if {$fingers eq ""} {
        set nf [dict get $options -nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "aartil::mos: nf must be a whole number of at least 1, not '$nf'"
        }
        set fingers [lrepeat $nf M]
        if {$devices eq ""} {
            set devices {M {gate g drain d}}
        }
    }
    if {[llength $fingers] < 1} {
        error "aartil::mos: nf must be a whole number of at least 1, not 0"
    }
    foreach device $fingers {
        if {![dict exists $devices $device]} {
            error "aartil::mos: finger device $device has no gate and drain in -devices"
        }
    }
    set dummies [dict get $options -dummies]
    if {$dummies ni {0 1}} {
        error "aartil::mos: dummies must be 0 or 1, not '$dummies'"
    }
    if {$dummies && [llength $fingers] % 2} {
        error "aartil::mos: dummies need an even finger count, so that both row ends are sources"
    }

    return [dict create type $type w $w l $l fingers $fingers devices $devices \
                source [dict get $options -source] dummies $dummies \
                tracks [dict get $options -tracks]]
}

# Net of each source and drain region, left to right, dummy regions included.
# Regions alternate source and drain, so fingers 2k and 2k+1 share a drain.
proc aartil::region_nets {row} {
    set fingers [dict get $row fingers]
    set devices [dict get $row devices]
    set source [dict get $row source]
    set nf [llength $fingers]
    set nets {}
    if {[dict get $row dummies]} { lappend nets $source }
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == 0} {
            lappend nets $source
            continue
        }
        set left [dict get $devices [lindex $fingers [expr {$j - 1}]] drain]
        if {$j < $nf} {
            set right [dict get $devices [lindex $fingers $j] drain]
            if {$left ne $right} {
                error "aartil::mos: fingers [expr {$j - 1}] and $j share a drain but drive $left and $right"
            }
        }
        lappend nets $left
    }
    if {[dict get $row dummies]} { lappend nets $source }
    return $nets
}

# Gate net of each finger position; dummies carry the source net.
proc aartil::finger_gates {row} {
    set gates {}
    set source [dict get $row source]
    if {[dict get $row dummies]} { lappend gates [list $source dummy] }
    foreach device [dict get $row fingers] {
        lappend gates [list [dict get $row devices $device gate] $device]
    }
    if {[dict get $row dummies]} { lappend gates [list $source dummy] }
    return $gates
}

# Plan of a row: returns a dict with shapes, labels, terminals and devices.
proc aartil::mos_plan {args} {
    variable rule
    variable margin
    variable device_layers
    set row [mos_options $args]
    set w [dict get $row w]
    set l [dict get $row l]
    set diff [dict get $device_layers [dict get $row type] diff]
    set contact [dict get $device_layers [dict get $row type] contact]

    set sd [expr {$rule(licon_size) + 2 * $rule(licon_gate_space)}]
    set pitch [expr {$l + $sd}]
    set gates [finger_gates $row]
    set regions [region_nets $row]
    set count [llength $gates]
    set right [expr {$count * $pitch + $sd}]

    # straps and tracks, measured from the diffusion edges
    set strap_gap [expr {$rule(poly_endcap) + $rule(poly_space) + $margin(strap_clearance)}]
    set strap_height [expr {$rule(licon_size) + 2 * $rule(pc_poly_end)}]
    set top_strap [list [expr {$w + $strap_gap}] [expr {$w + $strap_gap + $strap_height}]]
    set bottom_strap [list [expr {-$strap_gap - $strap_height}] [expr {-$strap_gap}]]
    # Tracks are spaced 0.5 um apart, well over the 0.14 um of m2.2, because
    # coupling between the tracks of a mirror's nodes costs phase margin.
    set track_pitch $margin(track_pitch)
    set first_track [expr {[lindex $top_strap 1] + $margin(track_clearance)}]
    set track_end [expr {$right + $margin(track_overhang)}]

    set gate_nets {}
    foreach gate $gates {
        lassign $gate net device
        if {$device ne "dummy" && $net ni $gate_nets} { lappend gate_nets $net }
    }
    if {[llength $gate_nets] > 2} {
        error "aartil::mos: a row straps at most two gate nets, not $gate_nets"
    }
    set track_nets [dict get $row tracks]
    foreach net $track_nets {
        if {$net ni $regions} {
            error "aartil::mos: track $net in -tracks is no source or drain net of the row"
        }
    }
    foreach net $regions {
        if {$net ni $track_nets} { lappend track_nets $net }
    }

    set shapes {}
    set labels {}
    lappend shapes [rect $diff 0 0 $right $w]

    # gates, the first gate net strapped above the diffusion and the second below
    set spans [dict create]
    for {set p 0} {$p < $count} {incr p} {
        lassign [lindex $gates $p] net device
        set x1 [expr {$p * $pitch + $sd}]
        set x2 [expr {$x1 + $l}]
        if {$device eq "dummy"} {
            lappend shapes [rect poly $x1 -$rule(poly_endcap) $x2 [lindex $top_strap 1]]
            lappend shapes [rect pc [expr {$x1 + $rule(pc_poly_end)}] [expr {[lindex $top_strap 0] + $rule(pc_poly_end)}] \
                                [expr {$x2 - $rule(pc_poly_end)}] [expr {[lindex $top_strap 1] - $rule(pc_poly_end)}]]
            # tie to the outer region
            if {$p == 0} {
                set tx1 $rule(licon_gate_space)
                set tx2 $x2
            } else {
                set tx1 $x1
                set tx2 [expr {$right - $rule(licon_gate_space)}]
            }
            lappend shapes [rect locali $tx1 [lindex $top_strap 0] $tx2 [lindex $top_strap 1]]
            set edge [expr {$p == 0 ? 0 : $count}]
            set ex1 [expr {$edge * $pitch + $rule(licon_gate_space)}]
            lappend shapes [rect locali $ex1 [expr {$w - $rule(li_licon_end) + $rule(licon_diff_end)}] \
                                [expr {$ex1 + $rule(licon_size)}] [lindex $top_strap 1]]
            continue
        }
        if {$net eq [lindex $gate_nets 0]} {
            lappend shapes [rect poly $x1 -$rule(poly_endcap) $x2 [lindex $top_strap 1]]
        } else {
            lappend shapes [rect poly $x1 [lindex $bottom_strap 0] $x2 [expr {$w + $rule(poly_endcap)}]]
        }
        dict lappend spans $net [list $x1 $x2]
    }

    # gate straps, pads and gate tracks
    set terminals [dict create]
    foreach net $gate_nets side {top bottom} {
        if {$net eq ""} continue
        set band [expr {$side eq "top" ? $top_strap : $bottom_strap}]
        lassign $band sy1 sy2
        set fingers_on [dict get $spans $net]
        set sx1 [lindex $fingers_on 0 0]
        set sx2 [lindex $fingers_on end 1]
        lappend shapes [rect poly $sx1 $sy1 $sx2 $sy2]
        lappend shapes [rect locali $sx1 $sy1 $sx2 $sy2]
        lappend shapes [rect pc [expr {$sx1 + $rule(pc_poly_end)}] [expr {$sy1 + $rule(pc_poly_end)}] \
                            [expr {$sx2 - $rule(pc_poly_end)}] [expr {$sy2 - $rule(pc_poly_end)}]]
        # the pad sits on the last finger, so the gate track is no longer
        # than the way out to the right
        set last [lindex $fingers_on end]
        set cx [expr {([lindex $last 0] + [lindex $last 1]) / 2}]
        set half [expr {$rule(via1_size) / 2}]
        set cy [expr {($sy1 + $sy2) / 2}]
        lappend shapes [rect metal1 [expr {$cx - $half}] $sy1 [expr {$cx + $half}] $sy2]
        lappend shapes [rect mcon [expr {$cx - $rule(mcon_size) / 2}] [expr {$sy1 + $rule(pc_poly_end)}] \
                            [expr {$cx + $rule(mcon_size) / 2}] [expr {$sy2 - $rule(pc_poly_end)}]]
        lappend shapes [rect via1 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
        set track [list [expr {$cx - $half - $margin(track_lead)}] [expr {$cy - $margin(track_width) / 2}] \
                       $track_end [expr {$cy + $margin(track_width) / 2}]]
        lappend shapes [rect metal2 {*}$track]
        lappend labels [list $net metal2 {*}$track 0]
        dict lappend terminals $net $track
    }

    # source and drain regions
    set track_low [dict create]
    foreach net $track_nets {
        set index [lsearch -exact $track_nets $net]
        set ty1 [expr {$first_track + $index * $track_pitch}]
        dict set track_low $net $ty1
    }
    set reach [dict create]
    for {set k 0} {$k <= $count} {incr k} {
        set net [lindex $regions $k]
        set x0 [expr {$k * $pitch}]
        set cx1 [expr {$x0 + $rule(licon_gate_space)}]
        set cx2 [expr {$cx1 + $rule(licon_size)}]
        lappend shapes [rect locali $cx1 [expr {$rule(licon_diff_end) - $rule(li_licon_end)}] \
                            $cx2 [expr {$w - $rule(licon_diff_end) + $rule(li_licon_end)}]]
        lappend shapes [rect $contact $cx1 $rule(licon_diff_end) $cx2 [expr {$w - $rule(licon_diff_end)}]]
        lappend shapes [rect mcon $cx1 $rule(m1_mcon_end) $cx2 [expr {$w - $rule(m1_mcon_end)}]]
        set ty1 [dict get $track_low $net]
        set cy [expr {$ty1 + $margin(track_width) / 2}]
        set half [expr {$rule(via1_size) / 2}]
        set mx1 [expr {$x0 + $margin(strip_inset)}]
        set mx2 [expr {$mx1 + $rule(via1_size)}]
        lappend shapes [rect metal1 $mx1 0 $mx2 [expr {$cy + $half + $rule(m1_via1_end) + $margin(strip_overhang)}]]
        lappend shapes [rect via1 $mx1 [expr {$cy - $half}] $mx2 [expr {$cy + $half}]]
        dict lappend reach $net $mx1
    }
    foreach net $track_nets {
        set ty1 [dict get $track_low $net]
        set tx1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - $margin(track_lead)}]
        set track [list $tx1 $ty1 $track_end [expr {$ty1 + $margin(track_width)}]]
        lappend shapes [rect metal2 {*}$track]
        lappend labels [list $net metal2 {*}$track 0]
        dict lappend terminals $net $track
    }

    # device list for the level above
    set listed {}
    foreach device [dict get $row fingers] {
        if {$device ni $listed} { lappend listed $device }
    }
    set summary {}
    foreach device $listed {
        set nf [llength [lsearch -all -exact [dict get $row fingers] $device]]
        lappend summary $device [dict create nf $nf w $w l $l \
                                     gate [dict get $row devices $device gate] \
                                     drain [dict get $row devices $device drain] \
                                     source [dict get $row source]]
    }

    return [dict create shapes $shapes labels $labels terminals $terminals \
                devices $summary type [dict get $row type] w $w l $l \
                fingers $count pitch $pitch regions $regions]
}

# Box of the shapes that a ring around the row must enclose: everything but
# the met2 tracks, which run out over the ring.
proc aartil::row_box {plan} {
    return [bbox [dict get $plan shapes] {mvndiff mvpdiff poly locali metal1 mcon via1 pc mvndc mvpdc}]
}

# Draws a row into a new cell and returns its plan, terminals included.
proc aartil::mos {name args} {
    set plan [mos_plan {*}$args]
    new_cell $name
    paint [dict get $plan shapes]
    label_all [dict get $plan labels]
    magic::save $name
    return $plan
}
