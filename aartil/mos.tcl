# ----------------------------------------------------------------------------
# mos.tcl  Rows of thick-oxide MOS fingers
# ----------------------------------------------------------------------------

namespace eval aartil {
    variable device_layers {
        nfet {diff mvndiff contact mvndc kit sky130_fd_pr__nfet_g5v0d10v5}
        pfet {diff mvpdiff contact mvpdc kit sky130_fd_pr__pfet_g5v0d10v5}
    }
}

proc aartil::check_length {what value minimum {caller aartil::mos}} {
    variable rule
    if {![string is double -strict $value]} {
        error "$caller: $what must be a number in um, not '$value'"
    }
    set nm [expr {$value * 1000.0}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-6 || $whole % $rule(grid) != 0} {
        error "$caller: $what = $value um is off the $rule(grid) nm grid"
    }
    if {$whole < $minimum} {
        error "$caller: $what = $value um is under the minimum of [expr {$minimum / 1000.0}] um"
    }
    return $whole
}

# Reads and checks the options of a row; returns a dict of the row in nm.
proc aartil::mos_options {arguments} {
    variable rule
    variable device_layers
    set options [dict create -type nfet -w "" -l "" -nf "" -fingers "" \
                     -devices "" -source s -dummies 0 -tracks "" -below "" -gates ""]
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
    if {[dict exists $devices dummy]} {
        error "aartil::mos: dummy is the name of an inner dummy finger, not a device of -devices"
    }
    set index 0
    foreach device $fingers {
        if {$device eq "dummy"} {
            # an inner dummy unit keeps its middle region on the source
            set partner [expr {$index ^ 1}]
            if {[lindex $fingers $partner] ne "dummy"} {
                error "aartil::mos: inner dummy finger $index must share its drain with another dummy finger"
            }
        } elseif {![dict exists $devices $device]} {
            error "aartil::mos: finger device $device has no gate and drain in -devices"
        }
        incr index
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
                tracks [dict get $options -tracks] below [dict get $options -below] \
                gates [dict get $options -gates]]
}

# Drain net of a finger; an inner dummy's drain is the source.
proc aartil::finger_drain {row device} {
    if {$device eq "dummy"} {
        return [dict get $row source]
    }
    return [dict get $row devices $device drain]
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
        set left [finger_drain $row [lindex $fingers [expr {$j - 1}]]]
        if {$j < $nf} {
            set right [finger_drain $row [lindex $fingers $j]]
            if {$left ne $right} {
                error "aartil::mos: fingers [expr {$j - 1}] and $j share a drain but drive $left and $right"
            }
        }
        lappend nets $left
    }
    if {[dict get $row dummies]} { lappend nets $source }
    return $nets
}

# Gate net of each finger position; dummies carry the source net, and the
# end dummies are named end.
proc aartil::finger_gates {row} {
    set gates {}
    set source [dict get $row source]
    if {[dict get $row dummies]} { lappend gates [list $source end] }
    foreach device [dict get $row fingers] {
        if {$device eq "dummy"} {
            lappend gates [list $source dummy]
        } else {
            lappend gates [list [dict get $row devices $device gate] $device]
        }
    }
    if {[dict get $row dummies]} { lappend gates [list $source end] }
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
    set source [dict get $row source]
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
    set first_below [expr {[lindex $bottom_strap 0] - $margin(track_clearance)}]
    set track_end [expr {$right + $margin(track_overhang)}]

    set gate_nets {}
    foreach gate $gates {
        lassign $gate net device
        if {$device ni {end dummy} && $net ni $gate_nets} { lappend gate_nets $net }
    }
    if {[llength $gate_nets] > 2} {
        error "aartil::mos: a row straps at most two gate nets, not $gate_nets"
    }
    set chosen [dict get $row gates]
    if {$chosen ne ""} {
        foreach net $gate_nets {
            if {$net ni $chosen} {
                error "aartil::mos: gate net $net has no strap in -gates $chosen"
            }
        }
        foreach net $chosen {
            if {$net ni $gate_nets} {
                error "aartil::mos: -gates names $net, which no finger of the row has as gate"
            }
        }
        set gate_nets $chosen
    }

    # region tracks above the row and below it
    set track_nets [dict get $row tracks]
    set below_nets [dict get $row below]
    foreach {option nets} [list -tracks $track_nets -below $below_nets] {
        foreach net $nets {
            if {$net ni $regions} {
                error "aartil::mos: track $net in $option is no source or drain net of the row"
            }
        }
    }
    foreach net $regions {
        if {$net ni $track_nets && $net ni $below_nets} { lappend track_nets $net }
    }

    set shapes {}
    set labels {}
    set fingers_drawn {}
    lappend shapes [rect $diff 0 0 $right $w]

    # runs of inner dummy fingers, as first and last gate position
    set dummy_runs {}
    for {set p 0} {$p < $count} {incr p} {
        if {[lindex $gates $p 1] ne "dummy"} continue
        if {[llength $dummy_runs] && [lindex $dummy_runs end 1] == $p - 1} {
            lset dummy_runs end 1 $p
        } else {
            lappend dummy_runs [list $p $p]
        }
    }

    # gates, the first gate net strapped above the diffusion and the second below
    set spans [dict create]
    for {set p 0} {$p < $count} {incr p} {
        lassign [lindex $gates $p] net device
        set x1 [expr {$p * $pitch + $sd}]
        set x2 [expr {$x1 + $l}]
        lappend fingers_drawn [list $device $x1 0 $x2 $w]
        if {$device eq "dummy"} {
            continue
        }
        if {$device eq "end"} {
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

    # Inner dummies run up through a gap in the top strap to a head of
    # their own above it, tied by mcon to the risers of their middle
    # regions, which carry the source.
    set head_y1 [expr {[lindex $top_strap 1] + $rule(poly_space)}]
    set head_y2 [expr {$head_y1 + $strap_height}]
    set head_mcon [list [expr {$head_y1 + $rule(pc_poly_end)}] [expr {$head_y2 - $rule(pc_poly_end)}]]
    set riser_top [dict create]
    set keep_out {}
    foreach run $dummy_runs {
        lassign $run first last
        set x1 [expr {$first * $pitch + $sd}]
        set x2 [expr {$last * $pitch + $sd + $l}]
        for {set p $first} {$p <= $last} {incr p} {
            set fx1 [expr {$p * $pitch + $sd}]
            lappend shapes [rect poly $fx1 -$rule(poly_endcap) [expr {$fx1 + $l}] $head_y1]
        }
        lappend shapes [rect poly $x1 $head_y1 $x2 $head_y2]
        lappend shapes [rect pc [expr {$x1 + $rule(pc_poly_end)}] [lindex $head_mcon 0] \
                            [expr {$x2 - $rule(pc_poly_end)}] [lindex $head_mcon 1]]
        lappend shapes [rect locali $x1 $head_y1 $x2 $head_y2]
        for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
            set cx [expr {$k * $pitch + $margin(strip_inset) + $rule(via1_size) / 2}]
            lappend shapes [rect mcon [expr {$cx - $rule(mcon_size) / 2}] [lindex $head_mcon 0] \
                                [expr {$cx + $rule(mcon_size) / 2}] [lindex $head_mcon 1]]
            dict set riser_top $k [expr {[lindex $head_mcon 1] + $rule(m1_mcon_end)}]
        }
        lappend keep_out [list [expr {$x1 - $rule(poly_space)}] [expr {$x2 + $rule(poly_space)}]]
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
        # poly and contacts stop short of each inner dummy, and the li runs on
        # across it
        set pieces [list [list $sx1 $sx2]]
        if {$side eq "top"} {
            foreach gap $keep_out {
                lassign $gap gx1 gx2
                set cut {}
                foreach piece $pieces {
                    lassign $piece px1 px2
                    if {$gx2 <= $px1 || $gx1 >= $px2} {
                        lappend cut $piece
                        continue
                    }
                    if {$gx1 > $px1} { lappend cut [list $px1 $gx1] }
                    if {$gx2 < $px2} { lappend cut [list $gx2 $px2] }
                }
                set pieces $cut
            }
        }
        foreach piece $pieces {
            lassign $piece px1 px2
            # trimmed to the strap's own fingers
            set on {}
            foreach span $fingers_on {
                if {[lindex $span 0] >= $px1 && [lindex $span 1] <= $px2} { lappend on $span }
            }
            if {![llength $on]} continue
            set px1 [lindex $on 0 0]
            set px2 [lindex $on end 1]
            lappend shapes [rect poly $px1 $sy1 $px2 $sy2]
            lappend shapes [rect pc [expr {$px1 + $rule(pc_poly_end)}] [expr {$sy1 + $rule(pc_poly_end)}] \
                                [expr {$px2 - $rule(pc_poly_end)}] [expr {$sy2 - $rule(pc_poly_end)}]]
        }
        lappend shapes [rect locali $sx1 $sy1 $sx2 $sy2]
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

    # source and drain regions, each with a riser to its track above, below
    # or both
    set track_low [dict create]
    foreach net $track_nets {
        set index [lsearch -exact $track_nets $net]
        dict set track_low $net [expr {$first_track + $index * $track_pitch}]
    }
    set track_high [dict create]
    foreach net $below_nets {
        set index [lsearch -exact $below_nets $net]
        dict set track_high $net [expr {$first_below - $index * $track_pitch}]
    }
    set half [expr {$rule(via1_size) / 2}]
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
        set mx1 [expr {$x0 + $margin(strip_inset)}]
        set mx2 [expr {$mx1 + $rule(via1_size)}]
        set my1 0
        set my2 $w
        if {[dict exists $track_low $net]} {
            set cy [expr {[dict get $track_low $net] + $margin(track_width) / 2}]
            set my2 [expr {$cy + $half + $rule(m1_via1_end) + $margin(strip_overhang)}]
            lappend shapes [rect via1 $mx1 [expr {$cy - $half}] $mx2 [expr {$cy + $half}]]
        }
        if {[dict exists $track_high $net]} {
            set cy [expr {[dict get $track_high $net] - $margin(track_width) / 2}]
            set my1 [expr {$cy - $half - $rule(m1_via1_end) - $margin(strip_overhang)}]
            lappend shapes [rect via1 $mx1 [expr {$cy - $half}] $mx2 [expr {$cy + $half}]]
        }
        if {[dict exists $riser_top $k]} {
            set my2 [expr {max($my2, [dict get $riser_top $k])}]
        }
        lappend shapes [rect metal1 $mx1 $my1 $mx2 $my2]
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
    foreach net $below_nets {
        set ty2 [dict get $track_high $net]
        set tx1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - $margin(track_lead)}]
        set track [list $tx1 [expr {$ty2 - $margin(track_width)}] $track_end $ty2]
        lappend shapes [rect metal2 {*}$track]
        lappend labels [list $net metal2 {*}$track 0]
        dict lappend terminals $net $track
    }

    # device list for the level above
    set listed {}
    foreach device [dict get $row fingers] {
        if {$device ni $listed && $device ne "dummy"} { lappend listed $device }
    }
    set summary {}
    foreach device $listed {
        set nf [llength [lsearch -all -exact [dict get $row fingers] $device]]
        lappend summary $device [dict create nf $nf w $w l $l \
                                     gate [dict get $row devices $device gate] \
                                     drain [dict get $row devices $device drain] \
                                     source $source]
    }

    return [dict create shapes $shapes labels $labels terminals $terminals \
                devices $summary type [dict get $row type] w $w l $l \
                fingers $count pitch $pitch regions $regions gates $fingers_drawn]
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
