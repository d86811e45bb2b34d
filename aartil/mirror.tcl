# ----------------------------------------------------------------------------
# mirror.tcl  Interdigitated current mirrors
# ----------------------------------------------------------------------------

# Unit slots of a mirror, left to right, as device names and "dummy".
# Positions are counted from the centre in half slots, so that every
# device's positions sum to zero. A device of odd count needs a unit at
# the centre, or a partner of odd count with which it shares three pair
# positions a, b and a + b (one takes -(a + b), a and b, the other the
# mirror image). With two or four such devices, a shorted dummy unit fills
# the centre.
proc aartil::mirror_slots {units} {
    set caller aartil::mirror
    if {[llength $units] % 2 || [llength $units] < 4} {
        error "$caller: -units must list at least two devices with their unit counts, not '$units'"
    }
    set order {}
    set count [dict create]
    foreach {device units_of} $units {
        if {$device eq "dummy"} {
            error "$caller: dummy is the name of the centre dummy, not a device of -units"
        }
        if {$device in $order} {
            error "$caller: device $device is named twice in -units"
        }
        check_count $caller "the unit count of $device" $units_of
        lappend order $device
        dict set count $device $units_of
    }

    # the centre, and the odd counts left to share pair positions
    set odd [lmap device $order { expr {[dict get $count $device] % 2 ? $device : [continue]} }]
    set centre ""
    if {[llength $odd] % 2} {
        set ones [lmap device $odd { expr {[dict get $count $device] == 1 ? $device : [continue]} }]
        set centre [expr {[llength $ones] ? [lindex $ones 0] : [lindex $odd 0]}]
        set odd [lsearch -all -inline -not -exact $odd $centre]
    } elseif {[llength $odd]} {
        set centre dummy
    }
    set single [lmap device $odd { expr {[dict get $count $device] == 1 ? $device : [continue]} }]
    if {[llength $single]} {
        set named [expr {$centre eq "dummy" ? $single : [concat $centre $single]}]
        error "$caller: [join $named { and }] have one unit each, and only one single unit can sit at the group centre; give them more units"
    }

    set total [expr {[tcl::mathop::+ {*}[dict values $count]] + ($centre eq "dummy")}]
    set pairs [expr {$total / 2}]
    set left [dict create]
    set right [dict create]
    set free {}
    for {set p 1} {$p <= $pairs} {incr p} { lappend free $p }

    set remaining [dict create]
    foreach device $order {
        set n [dict get $count $device]
        if {$device eq $centre} { incr n -1 }
        if {$device in $odd} { incr n -3 }
        dict set remaining $device [expr {$n / 2}]
    }

    # odd partners on three pair positions a < b < a + b
    foreach {first second} $odd {
        set placed 0
        foreach a $free {
            foreach b $free {
                if {$b <= $a || [expr {$a + $b}] ni $free} continue
                set c [expr {$a + $b}]
                dict set left $c $first
                dict set right $a $first
                dict set right $b $first
                dict set right $c $second
                dict set left $a $second
                dict set left $b $second
                set free [lsearch -all -inline -not -regexp $free "^($a|$b|$c)\$"]
                set placed 1
                break
            }
            if {$placed} break
        }
        if {!$placed} {
            error "$caller: no three free pair positions a, b and a + b for $first and $second"
        }
    }

    # the rest in mirrored pairs, outermost first, in turn
    set free [lsort -integer -decreasing $free]
    while {[llength $free]} {
        set progress 0
        foreach device $order {
            if {![llength $free] || [dict get $remaining $device] == 0} continue
            set free [lassign $free p]
            dict set left $p $device
            dict set right $p $device
            dict incr remaining $device -1
            set progress 1
        }
        if {!$progress} {
            error "$caller: [llength $free] pair positions left with no unit to fill them"
        }
    }

    set slots {}
    for {set p $pairs} {$p >= 1} {incr p -1} { lappend slots [dict get $left $p] }
    if {$total % 2} { lappend slots $centre }
    for {set p 1} {$p <= $pairs} {incr p} { lappend slots [dict get $right $p] }
    return $slots
}

proc aartil::mirror_options {arguments} {
    variable rule
    variable body_of_type
    set caller aartil::mirror
    set options [read_options $caller {
        -type nfet -w "" -l "" -fingers 2 -units "" -devices "" -source "" -body ""
    } $arguments]
    set type [check_type $caller [dict get $options -type]]
    set w [check_length W [dict get $options -w] $rule(mv_w_min) $caller]
    set l [check_length L [dict get $options -l] $rule(mv_l_min) $caller]
    set fingers [check_count $caller "-fingers" [dict get $options -fingers] 2]
    if {$fingers % 2} {
        error "$caller: -fingers must be even, since a unit is whole finger pairs sharing a drain, not $fingers"
    }
    set slots [mirror_slots [dict get $options -units]]
    set devices [dict get $options -devices]
    if {[llength $devices] % 2} {
        error "$caller: -devices must pair each device with its gate and drain, not '$devices'"
    }
    foreach {device -} [dict get $options -units] {
        if {![dict exists $devices $device gate] || ![dict exists $devices $device drain]} {
            error "$caller: device $device has no gate and drain in -devices"
        }
    }
    foreach device [dict keys $devices] {
        if {![dict exists [dict get $options -units] $device]} {
            error "$caller: device $device of -devices has no unit count in -units"
        }
    }
    set source [dict get $options -source]
    if {$source eq ""} {
        error "$caller: -source must name the common source net"
    }
    set body [dict get $options -body]
    if {$body eq ""} {
        set body [dict get $body_of_type $type]
    }
    set order [dict keys [dict get $options -units]]
    return [dict create type $type w $w l $l fingers $fingers slots $slots \
                order $order devices $devices source $source body $body]
}

proc aartil::mirror_plan {args} {
    variable rule
    variable margin
    variable ring_of_type
    set mirror [mirror_options $args]
    dict with mirror {}

    set row_fingers {}
    foreach slot $slots {
        lappend row_fingers {*}[lrepeat $fingers $slot]
    }

    # Gate nets in the order of -units, the first strapped above the row.
    # Each drain runs to the side of its own gate's strap, and the source
    # runs up to one track.
    set gate_nets {}
    foreach device $order {
        set gate [dict get $devices $device gate]
        if {$gate ni $gate_nets} { lappend gate_nets $gate }
    }
    set above {}
    set below {}
    foreach device $order {
        set drain [dict get $devices $device drain]
        if {$drain in $above || $drain in $below} continue
        if {[dict get $devices $device gate] eq [lindex $gate_nets 1]} {
            lappend below $drain
        } else {
            lappend above $drain
        }
    }
    lappend above $source
    set row [mos_plan -type $type -w [expr {$w / 1000.0}] -l [expr {$l / 1000.0}] \
                 -fingers $row_fingers -devices $devices -source $source -dummies 1 \
                 -gates $gate_nets -tracks $above -below $below]

    set ring [ring_plan [dict get $ring_of_type $type] [row_box $row]]
    set shapes [concat [dict get $row shapes] [dict get $ring shapes]]
    set labels [dict get $row labels]

    # Trunks right of the ring join each net's tracks, a diode's gate and
    # drain among them, with the source in the middle. Every track runs on
    # to the far edge of the last trunk, as in the pair. The source track is
    # tied to the ring's band where it crosses it when the two are one net.
    set order [concat [lreverse [lrange $above 0 end-1]] [list $source] $below]
    foreach net $gate_nets {
        if {$net ni $order} { set order [linsert $order [expr {$net eq [lindex $gate_nets 1] ? "end" : 0}] $net] }
    }
    set x0 [expr {[lindex [dict get $ring outer] 2] + $margin(row_space)}]
    set joined [join_tracks [dict get $row terminals] $order $x0]
    set shapes [concat $shapes [dict get $joined shapes]]
    set labels [concat $labels [dict get $joined labels]]
    set terminals [dict get $joined terminals]
    set tracks [dict get $joined routed]
    lassign [dict get $ring band] bx1 by1 bx2 by2
    if {$body eq $source} {
        foreach track [dict get $tracks $source] {
            lassign $track - ty1 - ty2
            lappend shapes [via_at via1 $rule(via1_size) [expr {$bx2 - $rule(tap_width) / 2}] \
                                [expr {($ty1 + $ty2) / 2}]]
        }
    }
    dict lappend terminals $body [list metal1 $bx1 $by1 $bx2 [expr {$by1 + $rule(tap_width)}]]

    return [dict create shapes $shapes labels $labels terminals $terminals tracks $tracks \
                devices [dict get $row devices] gates [dict get $row gates] slots $slots \
                ring $ring body $body box [bbox $shapes]]
}

# Draws a mirror in its ring into a new cell and returns its plan.
proc aartil::mirror {name args} {
    set plan [mirror_plan {*}$args]
    new_cell $name
    paint [dict get $plan shapes]
    label_all [dict get $plan labels]
    magic::save $name
    return $plan
}
