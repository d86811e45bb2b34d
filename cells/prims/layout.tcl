# ----------------------------------------------------------------------------
# layout.tcl  Layouts of the primitive cells
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root cells prims cells.tcl]

namespace eval prims {
    variable body_use {nfet ground pfet power}
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

# Gates are inputs and drains outputs; a source that is also the body is a
# supply.
proc prims::port_labels {cell terminals} {
    variable body_use
    dict with cell {}
    set labels {}
    set index 0
    foreach net $ports {
        incr index
        if {$net eq $body} {
            set direction inout
            set use [dict get $body_use $type]
        } elseif {$net in $gates} {
            set direction input
            set use signal
        } elseif {$net in $drains} {
            set direction output
            set use signal
        } else {
            set direction inout
            set use signal
        }
        if {![dict exists $terminals $net]} {
            error "layout: $name has no terminal for port $net"
        }
        lassign [lindex [dict get $terminals $net] 0] layer x1 y1 x2 y2
        lappend labels [list $net $layer $x1 $y1 $x2 $y2 $index $direction $use]
    }
    return $labels
}

# The mos plan gives bare met2 tracks, and the ring its met1 band.
proc prims::row_terminals {plan ring body} {
    set terminals {}
    dict for {net tracks} [dict get $plan terminals] {
        dict set terminals $net [lmap track $tracks {linsert $track 0 metal2}]
    }
    lassign [dict get $ring band] x1 y1 x2 y2
    dict set terminals $body [list [list metal1 $x1 $y1 $x2 [expr {$y1 + $aartil::rule(tap_width)}]]]
    return $terminals
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc prims::draw {cell} {
    dict with cell {}
    switch -- $kind {
        row {
            set plan [aartil::mos $name -type $type -w $w -l $l -nf $nf -dummies $dummies -source s]
            set guard [aartil::ring [dict get $aartil::ring_of_type $type] [aartil::row_box $plan]]
            set terminals [row_terminals $plan $guard b]
        }
        pair {
            set plan [aartil::pair $name -type $type -w $w -l $l -units $units -fingers $fingers \
                          -rows $rows -gates $gates -drains $drains -source $source -body $body]
            set terminals [dict get $plan terminals]
        }
        mirror {
            set plan [aartil::mirror $name -type $type -w $w -l $l -fingers $fingers \
                          -units $units -devices $devices -source $source -body $body]
            set terminals [dict get $plan terminals]
        }
    }
    aartil::label_all [port_labels $cell $terminals]
    gds write [file join $prims::root build gds $name.gds]

    # The generator saved the cell already, and Magic reports a second save
    # in one session as an out-of-date timestamp unless the stamp is cleared.
    magic::cellname timestamp $name 0
    magic::save $name
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

set cells [prims::read_matrix]
file mkdir [file join $root build gds] [file join $root build prims layout]
cd [file join $root build prims layout]
foreach cell $cells {
    if {[catch {prims::draw $cell} message]} {
        error "layout: [dict get $cell name]: $message"
    }
    puts "[dict get $cell name]: [dict get $cell kind], [llength [dict get $cell ports]] ports"
}
cd $root

if {![info exists ::aartil_no_quit]} {
    quit -noprompt
}
