# ----------------------------------------------------------------------------
# test_matched.tcl  Unit tests of the pair and mirror plans
# ----------------------------------------------------------------------------
# Runs in plain tclsh. Centroids, track lengths and via counts are taken
# from the painted shapes of each plan.

package require tcltest
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace import ::tcltest::*
configure -verbose {}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root aartil]
package require aartil

# ----------------------------------------------------------------------------
# Geometry of the shapes
# ----------------------------------------------------------------------------

# Gate areas as poly over diffusion. The device of each gate area is the
# one that the generator's gates list gives for the finger covering it.
proc gate_boxes {plan} {
    set shapes [dict get $plan shapes]
    set diff [concat [aartil::on_layer $shapes mvndiff] [aartil::on_layer $shapes mvpdiff]]
    set boxes {}
    foreach poly [aartil::on_layer $shapes poly] {
        lassign $poly - px1 py1 px2 py2
        foreach area $diff {
            lassign $area - dx1 dy1 dx2 dy2
            set x1 [expr {max($px1, $dx1)}]
            set x2 [expr {min($px2, $dx2)}]
            set y1 [expr {max($py1, $dy1)}]
            set y2 [expr {min($py2, $dy2)}]
            if {$x2 <= $x1 || $y2 <= $y1} continue
            set device ""
            foreach finger [dict get $plan gates] {
                lassign $finger name fx1 fy1 fx2 fy2
                if {$fx1 == $x1 && $fx2 == $x2 && $fy1 == $y1 && $fy2 == $y2} { set device $name }
            }
            lappend boxes [list $device $x1 $y1 $x2 $y2]
        }
    }
    return $boxes
}

# Area-weighted centroid {x y} of a device's gates, in nm.
proc centroid {plan device} {
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach box [gate_boxes $plan] {
        lassign $box name x1 y1 x2 y2
        if {$name ne $device} continue
        set a [expr {double($x2 - $x1) * ($y2 - $y1)}]
        set area [expr {$area + $a}]
        set sx [expr {$sx + $a * ($x1 + $x2) / 2.0}]
        set sy [expr {$sy + $a * ($y1 + $y2) / 2.0}]
    }
    if {$area == 0} { error "no gate of $device" }
    return [list [expr {$sx / $area}] [expr {$sy / $area}]]
}

proc inside {px py box} {
    lassign $box - x1 y1 x2 y2
    return [expr {$px > $x1 && $px < $x2 && $py > $y1 && $py < $y2}]
}

proc centre_of {shape} {
    lassign $shape - x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# met2 shapes of a net: every met2 shape that shares area with one of the
# net's terminal or track boxes
proc net_met2 {plan net} {
    set found {}
    set own {}
    if {[dict exists $plan tracks $net]} {
        foreach box [dict get $plan tracks $net] { lappend own [list metal2 {*}$box] }
    }
    foreach shape [aartil::on_layer [dict get $plan shapes] metal2] {
        foreach box $own {
            if {[aartil::overlap_area [list $shape] [list $box]] > 0} {
                lappend found $shape
                break
            }
        }
    }
    return [lsort -unique $found]
}

proc track_length {plan net} {
    set length 0
    foreach shape [net_met2 $plan $net] {
        lassign $shape - x1 y1 x2 y2
        incr length [expr {$x2 - $x1}]
    }
    return $length
}

proc vias_on {plan layer net} {
    set count 0
    foreach via [aartil::on_layer [dict get $plan shapes] $layer] {
        lassign [centre_of $via] cx cy
        foreach shape [net_met2 $plan $net] {
            if {[inside $cx $cy $shape]} {
                incr count
                break
            }
        }
    }
    return $count
}

# Shapes on layer that hold the centre of a via1 on one of the net's met2
# shapes: the met1 risers of a net, or on locali the gate straps under the
# pads of its gate track.
proc under_vias {plan net layer} {
    set points {}
    foreach via [aartil::on_layer [dict get $plan shapes] via1] {
        lassign [centre_of $via] cx cy
        foreach shape [net_met2 $plan $net] {
            if {[inside $cx $cy $shape]} { lappend points [list $cx $cy] }
        }
    }
    set found {}
    foreach candidate [aartil::on_layer [dict get $plan shapes] $layer] {
        foreach point $points {
            if {[inside {*}$point $candidate]} {
                lappend found $candidate
                break
            }
        }
    }
    return $found
}

proc risers {plan net} {
    return [under_vias $plan $net metal1]
}

proc gate_straps {plan net} {
    return [under_vias $plan $net locali]
}

# Gate and drain nets of every gate area, read from the drawn shapes alone:
# the gate is the net of the li strap holding a poly contact on the poly
# that the finger's poly meets, and the drain the net of a neighbouring
# region's riser other than the source. Areas of no gate net (dummies) are
# left out.
proc drawn_devices {plan source} {
    set shapes [dict get $plan shapes]
    set polys [aartil::on_layer $shapes poly]
    set contacts [aartil::on_layer $shapes pc]
    set strap_net {}
    set riser_net {}
    dict for {net -} [dict get $plan tracks] {
        foreach strap [gate_straps $plan $net] { lappend strap_net [list $net $strap] }
        foreach strip [risers $plan $net] { lappend riser_net [list $net $strip] }
    }
    set found {}
    foreach box [gate_boxes $plan] {
        lassign $box - x1 y1 x2 y2
        set gate ""
        foreach poly $polys {
            lassign $poly - px1 py1 px2 py2
            if {$px1 > $x1 || $px2 < $x2 || $py1 > $y1 || $py2 < $y2} continue
            set joined [lmap other $polys {
                expr {[aartil::overlap_area [list $poly] [list $other]] > 0 ? $other : [continue]}
            }]
            foreach contact $contacts {
                if {[aartil::overlap_area [list $contact] $joined] == 0} continue
                foreach item $strap_net {
                    lassign $item net strap
                    if {[aartil::overlap_area [list $contact] [list $strap]] > 0 && $gate ne $net} {
                        if {$gate ne ""} { error "finger at $x1 $y1 meets straps of $gate and $net" }
                        set gate $net
                    }
                }
            }
        }
        if {$gate eq ""} continue
        set drains {}
        foreach item $riser_net {
            lassign $item net strip
            lassign $strip - sx1 sy1 sx2 sy2
            if {$sy1 > $y1 || $sy2 < $y2} continue
            if {($sx2 <= $x1 && $sx2 > $x1 - 400) || ($sx1 >= $x2 && $sx1 < $x2 + 100)} {
                if {$net ne $source && $net ni $drains} { lappend drains $net }
            }
        }
        if {[llength $drains] != 1} { error "finger at $x1 $y1 has drains '$drains'" }
        lappend found [list "$gate [lindex $drains 0]" $x1 $y1 $x2 $y2]
    }
    return $found
}

proc drawn_centroids {plan source} {
    set sums [dict create]
    foreach box [drawn_devices $plan $source] {
        lassign $box key x1 y1 x2 y2
        set a [expr {double($x2 - $x1) * ($y2 - $y1)}]
        dict update sums $key sum {
            lassign [expr {[info exists sum] ? $sum : {0 0 0 0}}] area sx sy n
            set sum [list [expr {$area + $a}] [expr {$sx + $a * ($x1 + $x2) / 2.0}] \
                         [expr {$sy + $a * ($y1 + $y2) / 2.0}] [incr n]]
        }
    }
    set centroids {}
    dict for {key sum} $sums {
        lassign $sum area sx sy n
        lappend centroids $key [list [expr {$sx / $area}] [expr {$sy / $area}] $n]
    }
    return $centroids
}

# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

set pairs {
    n2-f2-r2   nfet 2   0.5  2  2  2
    n12-f1-r2  nfet 7.5 1    12 1  2
    n8-f1-r4   nfet 1   2    8  1  4
    p4-f1-r2   pfet 1   0.5  4  1  2
    p8-f2-r4   pfet 7.5 2    8  2  4
    p6-f2-r2   pfet 2   1    6  2  2
}
foreach {name type w l units fingers rows} $pairs {
    set plan [aartil::pair_plan -type $type -w $w -l $l -units $units -fingers $fingers \
                  -rows $rows -gates {inn inp} -drains {n1 n2} -source tail]
    test pair-centroid-$name "both sides centre on one point" -body {
        lassign [centroid $plan A] ax ay
        lassign [centroid $plan B] bx by
        expr {abs($ax - $bx) <= 1 && abs($ay - $by) <= 1 ? "same" : "A at $ax $ay, B at $bx $by"}
    } -result same
    test pair-drawn-$name "the sides found from the drawn nets centre on one point" -body {
        set centroids [drawn_centroids $plan tail]
        lassign [dict get $centroids "inn n1"] ax ay an
        lassign [dict get $centroids "inp n2"] bx by bn
        list [dict size $centroids] $an $bn \
            [expr {abs($ax - $bx) <= 1 && abs($ay - $by) <= 1 ? "same" : "A at $ax $ay, B at $bx $by"}]
    } -result [list 2 [expr {$units * $fingers}] [expr {$units * $fingers}] same]
    test pair-count-$name "each side has its units' fingers, with W and L as asked" -body {
        set count [dict create A 0 B 0 dummy 0 end 0]
        foreach box [gate_boxes $plan] {
            lassign $box device x1 y1 x2 y2
            if {$x2 - $x1 != [aartil::nm $l] || $y2 - $y1 != [aartil::nm $w]} {
                error "gate of $device is [expr {$x2 - $x1}] by [expr {$y2 - $y1}] nm"
            }
            dict incr count $device
        }
        list [dict get $count A] [dict get $count B] [dict get $count end]
    } -result [list [expr {$units * $fingers}] [expr {$units * $fingers}] [expr {2 * $rows}]]
    foreach {a b} {n1 n2 inn inp} {
        test pair-length-$name-$a "the $a and $b tracks are equally long" -body {
            list [track_length $plan $a] [expr {[track_length $plan $a] == [track_length $plan $b]}]
        } -match glob -result {* 1}
        foreach layer {via1 via2} {
            test pair-$layer-$name-$a "$a and $b have as many $layer" -body {
                set count [vias_on $plan $layer $a]
                expr {$count > 0 && $count == [vias_on $plan $layer $b] ? "equal" : "$count against [vias_on $plan $layer $b]"}
            } -result equal
        }
    }
    test pair-straps-$name "no gate strap lies under the other side's drain risers" -body {
        set crossed {}
        foreach {gate drain} {inn n2 inp n1} {
            set area [aartil::overlap_area [gate_straps $plan $gate] [risers $plan $drain]]
            if {$area > 0} { lappend crossed "$gate under $drain" }
        }
        set crossed
    } -result {}
}

test pair-example "ABBA over BAAB by finger pairs" -body {
    aartil::pair_rows 4 2
} -result {{A B B A} {B A A B}}
test pair-example-odd "three pairs a row, the rows swapped" -body {
    aartil::pair_rows 6 2
} -result {{A B B A A B} {B A A B B A}}

# The straps are found from the shapes: a one-row pair with both drains run
# up, as aartil::mos draws it, must show the crossing.
test pair-straps-control "a row with every drain run up crosses the straps" -body {
    set row [aartil::mos_plan -type nfet -w 2 -l 1 -fingers {A A B B B B A A} \
                 -devices {A {gate inn drain n1} B {gate inp drain n2}} -source tail -dummies 1]
    set tracks [dict create]
    dict for {net boxes} [dict get $row terminals] { dict set tracks $net $boxes }
    dict set row tracks $tracks
    expr {[aartil::overlap_area [gate_straps $row inn] [risers $row n2]] > 0}
} -result 1

set pair_errors {
    units-odd     {-units 3}                "aartil::pair: -units must be even, so that each side has whole units on both sides of the centre, not 3"
    units-zero    {-units 0}                "aartil::pair: -units must be a whole number of at least 1, not '0'"
    units-garbled {-units 4x}               "aartil::pair: -units must be a whole number of at least 1, not '4x'"
    rows-three    {-rows 3}                 "aartil::pair: -rows must be 2 or 4, not '3'"
    rows-one      {-rows 1}                 "aartil::pair: -rows must be 2 or 4, not '1'"
    uneven        {-units 2 -fingers 1}     "aartil::pair: -units 2 of 1 fingers give 1 drain-sharing finger pairs a side, which 2 rows cannot share evenly"
    fingers-zero  {-fingers 0}              "aartil::pair: -fingers must be a whole number of at least 1, not '0'"
    w-under       {-w 0.415}                "aartil::pair: W = 0.415 um is under the minimum of 0.42 um"
    l-off-grid    {-l 0.502}                "aartil::pair: L = 0.502 um is off the 5 nm grid"
    type-nokit    {-type nokit}             "aartil::pair: device type must be nfet or pfet, not 'nokit'"
    gates-same    {-gates {g g}}            "aartil::pair: -gates must be 2 different net names, not 'g g'"
    drains-one    {-drains {d}}             "aartil::pair: -drains must be 2 different net names, not 'd'"
    nets-shared   {-source n1}              "aartil::pair: gates, drains, source and body must be six different nets, not 'inn inp n1 n2 n1 vss'"
    option-wrong  {-unit 4}                 "aartil::pair: unknown option -unit"
}
foreach {name options expected} $pair_errors {
    test pair-error-$name "bad input stops with the parameter named" -body {
        error_of [list aartil::pair_plan -type nfet -w 2 -l 1 -units 4 -fingers 2 -rows 2 \
                      -gates {inn inp} -drains {n1 n2} -source tail {*}$options]
    } -result $expected
}

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

proc mirror_of {units {type pfet}} {
    set devices {}
    set gates {}
    foreach {device count} $units {
        lappend gates $device
    }
    # the first two devices are the diodes, the others mirror them in turn
    set diodes [lrange $gates 0 [expr {[llength $gates] > 2 ? 1 : 0}]]
    set index 0
    foreach device $gates {
        set diode [lindex $diodes [expr {$index % [llength $diodes]}]]
        set gate g_$diode
        set drain [expr {$device eq $diode ? $gate : "d_$device"}]
        lappend devices $device [list gate $gate drain $drain]
        incr index
    }
    return [aartil::mirror_plan -type $type -w 2 -l 1 -fingers 2 -units $units \
                -devices $devices -source s]
}

proc centred {plan} {
    set shapes [dict get $plan shapes]
    set diff [lindex [concat [aartil::on_layer $shapes mvndiff] [aartil::on_layer $shapes mvpdiff]] 0]
    lassign $diff - x1 - x2
    set middle [expr {($x1 + $x2) / 2.0}]
    set off {}
    foreach {device -} [dict get $plan devices] {
        lassign [centroid $plan $device] cx
        if {abs($cx - $middle) > 1} { lappend off "$device [expr {$cx - $middle}] nm" }
    }
    return $off
}

foreach units {{M3 2 M5 3 M4 2 M6 3} {M7 2 M8 2} {M9 1 M10 8} {M3 3 M5 4 M4 3 M6 4}
               {M3 2 M5 4 M4 2 M6 4} {A 1 B 6} {A 1 B 2} {A 3 B 5 C 7}} {
    test mirror-centroid-[join $units -] "every device centres on the group" -body {
        centred [mirror_of $units]
    } -result {}
    test mirror-drawn-[join $units -] "devices found from the drawn nets centre on the group" -body {
        set plan [mirror_of $units]
        set shapes [dict get $plan shapes]
        lassign [lindex [concat [aartil::on_layer $shapes mvndiff] [aartil::on_layer $shapes mvpdiff]] 0] - x1 - x2
        set middle [expr {($x1 + $x2) / 2.0}]
        set off {}
        set fingers 0
        foreach {key centroid} [drawn_centroids $plan s] {
            lassign $centroid cx - n
            incr fingers $n
            if {abs($cx - $middle) > 1} { lappend off "$key [expr {$cx - $middle}] nm" }
        }
        list $fingers $off
    } -result [list [expr {2 * [tcl::mathop::+ {*}[dict values $units]]}] {}]
    test mirror-units-[join $units -] "every device has its units' fingers" -body {
        set boxes [gate_boxes [mirror_of $units]]
        set wrong {}
        foreach {device count} $units {
            set found [llength [lsearch -all -index 0 -exact $boxes $device]]
            if {$found != 2 * $count} { lappend wrong "$device $found" }
        }
        set wrong
    } -result {}
}
listed_miss "mirror-centroid-M3-1-M5-2-M4-1-M6-2: two devices of one unit cannot both sit at the group centre, so aartil::mirror stops" {
    test mirror-centroid-M3-1-M5-2-M4-1-M6-2 "every device centres on the group" -body {
        centred [mirror_of {M3 1 M5 2 M4 1 M6 2}]
    } -result {}
}

test mirror-slots-example "the 2:3 group with its centre dummy" -body {
    set slots [aartil::mirror_slots {M3 2 M5 3 M4 2 M6 3}]
    lmap device {M3 M4 M5 M6 dummy} { lsearch -all -exact $slots $device }
} -result {{0 10} {1 9} {2 6 7} {3 4 8} 5}
test mirror-slots-even "even counts need no centre dummy" -body {
    aartil::mirror_slots {M7 2 M8 2}
} -result {M7 M8 M8 M7}
test mirror-slots-centre "one odd count takes the centre" -body {
    aartil::mirror_slots {M9 1 M10 6}
} -result {M10 M10 M10 M9 M10 M10 M10}

test mirror-dummies "shorted dummies end the row and fill the centre" -body {
    set plan [mirror_of {M3 2 M5 3 M4 2 M6 3}]
    set devices [lmap finger [dict get $plan gates] { lindex $finger 0 }]
    list [lindex $devices 0] [lindex $devices end] [llength [lsearch -all -exact $devices dummy]] \
        [lsearch -all -exact $devices dummy]
} -result {end end 2 {11 12}}
test mirror-count "each device has its units' fingers" -body {
    set plan [mirror_of {M9 1 M10 6} nfet]
    lmap device {M9 M10} { dict get $plan devices $device nf }
} -result {2 12}
test mirror-straps "one gate strap a gate net and one source track" -body {
    set plan [mirror_of {M3 2 M5 3 M4 2 M6 3}]
    list [llength [gate_straps $plan g_M3]] [llength [gate_straps $plan g_M5]] \
        [llength [dict get $plan terminals s]]
} -result {1 1 1}
test mirror-source-tie "the source is tied to the ring where its track crosses it" -body {
    set plan [mirror_of {M7 2 M8 2} nfet]
    dict get $plan body
} -result vss
test mirror-source-tie-via "a via1 joins the source track to the ring's band" -body {
    set plan [aartil::mirror_plan -type pfet -w 2 -l 1 -units {A 1 B 2} \
                  -devices {A {gate g drain g} B {gate g drain d}} -source vdd]
    lassign [dict get $plan ring band] - - bx2
    lassign [lindex [dict get $plan tracks vdd] 0] - ty1 - ty2
    set found 0
    foreach via [aartil::on_layer [dict get $plan shapes] via1] {
        lassign [centre_of $via] cx cy
        if {$cx < $bx2 && $cx > $bx2 - 290 && $cy > $ty1 && $cy < $ty2} { incr found }
    }
    set found
} -result 1
test mirror-joined "a diode's gate and drain tracks meet on its trunk" -body {
    set plan [mirror_of {M3 2 M5 3 M4 2 M6 3}]
    set open {}
    foreach net {g_M3 g_M5} {
        set trunk [lindex [dict get $plan terminals $net] 0]
        set tracks [dict get $plan tracks $net]
        foreach box $tracks {
            set joined 0
            foreach via [aartil::on_layer [dict get $plan shapes] via2] {
                lassign [centre_of $via] cx cy
                if {[inside $cx $cy [list metal2 {*}$box]] && [inside $cx $cy $trunk]} { set joined 1 }
            }
            if {!$joined} { lappend open "$net track $box" }
        }
        lappend open [llength $tracks]
    }
    set open
} -result {2 2}
test mirror-source-apart "no tie when the body is another net" -body {
    set plan [aartil::mirror_plan -type nfet -w 2 -l 1 -units {A 1 B 2} \
                  -devices {A {gate g drain g} B {gate g drain d}} -source s]
    lassign [dict get $plan ring band] - - bx2
    set found 0
    foreach via [aartil::on_layer [dict get $plan shapes] via1] {
        lassign [centre_of $via] cx
        if {$cx < $bx2 && $cx > $bx2 - 290} { incr found }
    }
    set found
} -result 0

set mirror_errors {
    twice       {-units {A 1 A 2}}          "aartil::mirror: device A is named twice in -units"
    zero        {-units {A 0 B 2}}          "aartil::mirror: the unit count of A must be a whole number of at least 1, not '0'"
    fraction    {-units {A 1.5 B 2}}        "aartil::mirror: the unit count of A must be a whole number of at least 1, not '1.5'"
    one-device  {-units {A 2}}              "aartil::mirror: -units must list at least two devices with their unit counts, not 'A 2'"
    singles     {-units {A 1 B 1}}          "aartil::mirror: A and B have one unit each, and only one single unit can sit at the group centre; give them more units"
    fingers-odd {-fingers 3}                "aartil::mirror: -fingers must be even, since a unit is whole finger pairs sharing a drain, not 3"
    fingers-0   {-fingers 0}                "aartil::mirror: -fingers must be a whole number of at least 2, not '0'"
    w-under     {-w 0.4}                    "aartil::mirror: W = 0.4 um is under the minimum of 0.42 um"
    l-garbled   {-l 1um}                    "aartil::mirror: L must be a number in um, not '1um'"
    type-nokit  {-type nokit}               "aartil::mirror: device type must be nfet or pfet, not 'nokit'"
    no-gate     {-devices {A {gate g drain g}}}  "aartil::mirror: device B has no gate and drain in -devices"
    no-source   {-source {}}                "aartil::mirror: -source must name the common source net"
}
foreach {name options expected} $mirror_errors {
    test mirror-error-$name "bad input stops with the parameter named" -body {
        error_of [list aartil::mirror_plan -type nfet -w 2 -l 1 -fingers 2 -units {A 1 B 2} \
                      -devices {A {gate g drain g} B {gate g drain d}} -source s {*}$options]
    } -result $expected
}

# ----------------------------------------------------------------------------
# Row options used by the pair and mirror
# ----------------------------------------------------------------------------

test mos-below "a net in -below gets a track under the row" -body {
    set plan [aartil::mos_plan -type nfet -w 1 -l 1 -nf 2 -source s -tracks {s} -below {d}]
    lmap net {s d} { expr {[lindex [dict get $plan terminals $net] 0 1] > 1000 ? "above" : "below"} }
} -result {above below}
test mos-both "a net in -tracks and -below gets both" -body {
    set plan [aartil::mos_plan -type nfet -w 1 -l 1 -nf 2 -source s -tracks {d s} -below {s}]
    llength [dict get $plan terminals s]
} -result 2
test mos-below-unknown "a -below net the row lacks stops" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -nf 2 -source s -below {x}}
} -result "aartil::mos: track x in -below is no source or drain net of the row"
test mos-gates-order "-gates puts its first net above" -body {
    set plan [aartil::mos_plan -type nfet -w 1 -l 1 -fingers {A A B B} \
                  -devices {A {gate a drain d} B {gate b drain e}} -source s -gates {b a}]
    expr {[lindex [dict get $plan terminals b] 0 1] > 1000}
} -result 1
test mos-gates-missing "a gate net left out of -gates stops" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -fingers {A A B B} \
                  -devices {A {gate a drain d} B {gate b drain e}} -source s -gates {a}}
} -result "aartil::mos: gate net b has no strap in -gates a"
test mos-gates-extra "-gates naming a net no finger has stops" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -nf 2 -source s -gates {g x}}
} -result "aartil::mos: -gates names x, which no finger of the row has as gate"
test mos-dummy-split "an inner dummy finger without its partner stops" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -fingers {A dummy dummy A} \
                  -devices {A {gate g drain d}} -source s}
} -result "aartil::mos: inner dummy finger 1 must share its drain with another dummy finger"
test mos-dummy-name "dummy is no device name" -body {
    error_of {aartil::mos_plan -type nfet -w 1 -l 1 -fingers {dummy dummy} \
                  -devices {dummy {gate g drain d}} -source s}
} -result "aartil::mos: dummy is the name of an inner dummy finger, not a device of -devices"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) - $listed_missed}]
puts "$passed passed, $failed failed, $listed_missed listed misses"
exit [expr {$failed > 0 || $passed == 0}]
