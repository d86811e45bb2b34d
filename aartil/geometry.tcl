# ----------------------------------------------------------------------------
# geometry.tcl  Shape lists, boxes and painting
# ----------------------------------------------------------------------------

namespace eval aartil {
    # painting order: a contact is painted over the layers it joins
    variable paint_order {
        nwell mvndiff mvpdiff mvpsd mvnsd poly locali
        mvndc mvpdc mvpsc mvnsc pc
        metal1 mcon metal2 via1 metal3 via2
    }
}

# A shape is {layer x1 y1 x2 y2} in nm, and a plan is a list of shapes, so
# plans can be tested in plain Tcl and painted into Magic afterwards.
proc aartil::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    return [list $layer $x1 $y1 $x2 $y2]
}

proc aartil::bbox {shapes {layers *}} {
    set found 0
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set keep 0
        foreach pattern $layers {
            if {[string match $pattern $layer]} { set keep 1 }
        }
        if {!$keep} continue
        if {!$found} {
            lassign [list $x1 $y1 $x2 $y2] bx1 by1 bx2 by2
            set found 1
        } else {
            set bx1 [expr {min($bx1, $x1)}]
            set by1 [expr {min($by1, $y1)}]
            set bx2 [expr {max($bx2, $x2)}]
            set by2 [expr {max($by2, $y2)}]
        }
    }
    if {!$found} {
        error "aartil::bbox: no shape on layers $layers"
    }
    return [list $bx1 $by1 $bx2 $by2]
}

proc aartil::shift {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend moved [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                           [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

proc aartil::on_layer {shapes layer} {
    set kept {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer} { lappend kept $shape }
    }
    return $kept
}

# Area in nm^2 of the overlap of two shape lists, each free of self-overlap.
proc aartil::overlap_area {first second} {
    set area 0
    foreach a $first {
        lassign $a - ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b - bx1 by1 bx2 by2
            set w [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set h [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$w > 0 && $h > 0} { incr area [expr {$w * $h}] }
        }
    }
    return $area
}

proc aartil::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc aartil::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# ----------------------------------------------------------------------------
# Closed-ring test
# ----------------------------------------------------------------------------

# Returns "" when the shapes on layer form one closed band around box, or a
# sentence saying where it is open. The plane is cut into cells along every
# shape and box edge, the cells outside the layer are flooded from the border,
# and any flooded cell inside box means a gap.
proc aartil::ring_gap {shapes layer box} {
    set pieces [on_layer $shapes $layer]
    if {[llength $pieces] == 0} {
        return "no shape on $layer"
    }
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach piece $pieces {
        lassign $piece - x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set lox [expr {[lindex $xs 0] - 1000}]
    set hix [expr {[lindex $xs end] + 1000}]
    set loy [expr {[lindex $ys 0] - 1000}]
    set hiy [expr {[lindex $ys end] + 1000}]
    set xs [concat $lox $xs $hix]
    set ys [concat $loy $ys $hiy]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # cells covered by the layer
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            set covered 0
            foreach piece $pieces {
                lassign $piece - x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set covered 1
                    break
                }
            }
            set metal($i,$j) $covered
            set inside($i,$j) [expr {$cx > $bx1 && $cx < $bx2 && $cy > $by1 && $cy < $by2}]
        }
    }

    # flood the free cells from the outer frame
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue [list $i 0] [list $i [expr {$ny - 1}]]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue [list 0 $j] [list [expr {$nx - 1}] $j]
    }
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {[info exists wet($i,$j)] || $metal($i,$j)} continue
        set wet($i,$j) 1
        if {$inside($i,$j)} {
            set x [lindex $xs $i]
            set y [lindex $ys $j]
            return "$layer is open: the outside reaches the enclosed box near ([um $x], [um $y])"
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni >= 0 && $ni < $nx && $nj >= 0 && $nj < $ny} {
                lappend queue [list $ni $nj]
            }
        }
    }

    # one connected band
    set count [llength $pieces]
    set group [lrepeat $count -1]
    set next 0
    for {set a 0} {$a < $count} {incr a} {
        if {[lindex $group $a] >= 0} continue
        lset group $a $next
        set stack [list $a]
        while {[llength $stack]} {
            set stack [lassign $stack p]
            lassign [lindex $pieces $p] - px1 py1 px2 py2
            for {set q 0} {$q < $count} {incr q} {
                if {[lindex $group $q] >= 0} continue
                lassign [lindex $pieces $q] - qx1 qy1 qx2 qy2
                set w [expr {min($px2, $qx2) - max($px1, $qx1)}]
                set h [expr {min($py2, $qy2) - max($py1, $qy1)}]
                # shapes that share an edge or overlap are joined
                if {($w > 0 && $h >= 0) || ($w >= 0 && $h > 0)} {
                    lset group $q $next
                    lappend stack $q
                }
            }
        }
        incr next
    }
    if {$next > 1} {
        return "$layer falls into $next separate pieces"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Painting into Magic
# ----------------------------------------------------------------------------

proc aartil::paint {shapes} {
    variable paint_order
    foreach layer $paint_order {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            lassign $shape - x1 y1 x2 y2
            if {[catch {magic::box values [um $x1] [um $y1] [um $x2] [um $y2]} message]} {
                error "aartil::paint: cannot place $shape: $message"
            }
            magic::paint $layer
        }
    }
    foreach shape $shapes {
        if {[lsearch -exact $paint_order [lindex $shape 0]] < 0} {
            error "aartil::paint: layer [lindex $shape 0] has no place in the painting order"
        }
    }
}

# Labels are {text layer x1 y1 x2 y2 port ?direction use?}; port is 0 or a
# port index, direction is input, output or inout, and use is signal, power
# or ground.
proc aartil::check_labels {labels} {
    foreach item $labels {
        lassign $item text layer x1 y1 x2 y2 port direction use
        if {$direction eq "" && $use eq ""} continue
        if {!$port} {
            error "aartil::label_all: label $text has a direction or use but is no port"
        }
        if {$direction ni {input output inout}} {
            error "aartil::label_all: port $text has direction '$direction', not input, output or inout"
        }
        if {$use ni {signal power ground}} {
            error "aartil::label_all: port $text has use '$use', not signal, power or ground"
        }
    }
}

proc aartil::label_all {labels} {
    check_labels $labels
    foreach item $labels {
        lassign $item text layer x1 y1 x2 y2 port direction use
        magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
        magic::label $text FreeSans 0.2um 0 0 0 c $layer
        if {!$port} continue
        magic::port $text make $port
        if {$direction ne ""} {
            magic::port $text class $direction
            magic::port $text use $use
        }
    }
}

# The LEF writer takes FIXED_BBOX as the size of a cell. Magic saves that
# property without rescaling it to the grid of the file, so a cell keeps its
# outline {x1 y1 x2 y2} in nm in a property of its own, and FIXED_BBOX is set
# from it, in lambda, in the session that writes the LEF.
proc aartil::keep_outline {outline} {
    magic::property aartil_outline $outline
}

proc aartil::fix_outline {} {
    set outline [magic::property aartil_outline]
    if {[llength $outline] != 4} {
        error "aartil::fix_outline: the cell holds no outline"
    }
    lassign $outline x1 y1 x2 y2
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
    set units [magic::units]
    magic::units lambda
    magic::property FIXED_BBOX [magic::box values]
    magic::units {*}$units
}

# Start a new cell for a generator, replacing any earlier copy. The cell is
# created in memory before it is loaded, because load alone would read a
# stale copy left on disk by an earlier run and the new shapes would land
# on top of it.
proc aartil::new_cell {name} {
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    magic::cellname create $name
    magic::load $name -silent
}
