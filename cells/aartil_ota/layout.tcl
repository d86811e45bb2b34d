# ----------------------------------------------------------------------------
# layout.tcl  Layout of aartil_ota from the aartil rows
# ----------------------------------------------------------------------------

set root [pwd]
lappend auto_path [file join $root aartil]
package require aartil
source [file join $root cells aartil_ota sizes.tcl]
source [file join $root cells aartil_ota overrides.tcl]
source [file join $root cells aartil_ota ports.tcl]
source [file join $root cells aartil_ota rows.tcl]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set sizes {}
foreach name $aartil_ota::size_names {
    dict set sizes $name [set $name]
}
set rows [aartil_ota::rows $sizes]
dict with rows {}

# ----------------------------------------------------------------------------
# Placement, bottom to top, each row in its own ring
# ----------------------------------------------------------------------------

set row_space $aartil::margin(row_space)
set stack [list $bias_row p $pair_row p $load_row n $sink_row p]
set shapes {}
set tracks [dict create]
set rings {}
# Rows are aligned on the right, next to the trunks, so that no track runs
# further than its row needs.
set widest 0
foreach {plan ring_type} $stack {
    set trial [aartil::ring_plan $ring_type [aartil::row_box $plan]]
    lassign [dict get $trial outer] ox1 - ox2
    set widest [expr {max($widest, $ox2 - $ox1)}]
}

set y_next 0
foreach {plan ring_type} $stack {
    set inner [aartil::row_box $plan]
    lassign $inner ix1 iy1 ix2 iy2
    set trial [aartil::ring_plan $ring_type $inner]
    lassign [dict get $trial outer] ox1 oy1 ox2 oy2
    set dx [expr {$widest - $ox2}]
    set dy [expr {$y_next - $oy1}]
    set placed [aartil::shift [dict get $plan shapes] $dx $dy]
    set box [list [expr {$ix1 + $dx}] [expr {$iy1 + $dy}] [expr {$ix2 + $dx}] [expr {$iy2 + $dy}]]
    set ring [aartil::ring_plan $ring_type $box]
    set shapes [concat $shapes $placed [dict get $ring shapes]]
    lappend rings $ring
    dict for {net rects} [dict get $plan terminals] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            dict lappend tracks $net [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                                         [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set y_next [expr {[lindex [dict get $ring outer] 3] + $row_space}]
}

# ----------------------------------------------------------------------------
# Trunks and ties
# ----------------------------------------------------------------------------

# Track and trunk orders keep n1 and n2 apart, with a quiet net between them,
# and set side by side only nets that move in phase (out with n1, n5 with
# n2, inn with n2), since coupling between nodes in opposite phase is
# multiplied by the gain between them.

set trunk_order {n1 vdd n2 tail n5 vss out ibias inp inn}
set ring_net {p vss n vdd}

set channel 0
foreach ring $rings {
    set channel [expr {max($channel, [lindex [dict get $ring outer] 2])}]
}
incr channel $row_space

# each trunk spans only the tracks and ties it joins
set extent [dict create]
proc widen {net y1 y2} {
    global extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] a b
        set y1 [expr {min($a, $y1)}]
        set y2 [expr {max($b, $y2)}]
    }
    dict set extent $net [list $y1 $y2]
}
dict for {net rects} $tracks {
    if {$net ni $trunk_order} { error "layout: net $net has no trunk" }
    foreach rect $rects { widen $net [lindex $rect 1] [lindex $rect 3] }
}
foreach ring $rings {
    set net [dict get $ring_net [dict get $ring type]]
    lassign [dict get $ring band] - y1
    widen $net $y1 [expr {$y1 + $aartil::rule(tap_width)}]
}

# A trunk that meets a single track is short of the area of met3.6.
set trunk_width $aartil::margin(trunk_width)
set trunk_end $aartil::margin(trunk_end)
set trunk_least [expr {$aartil::rule(m3_area) / $trunk_width}]
set x $channel
set trunk [dict create]
foreach net $trunk_order {
    lassign [dict get $extent $net] y1 y2
    set y2 [expr {max($y2, $y1 + $trunk_least)}]
    dict set trunk $net [list $x [expr {$y1 - $trunk_end}] [expr {$x + $trunk_width}] [expr {$y2 + $trunk_end}]]
    incr x $aartil::margin(trunk_pitch)
}
set shapes [concat $shapes [aartil::trunk_shapes $trunk]]

dict for {net rects} $tracks {
    foreach rect $rects {
        set shapes [concat $shapes [aartil::track_to_trunk $rect [dict get $trunk $net]]]
    }
}
foreach ring $rings {
    set net [dict get $ring_net [dict get $ring type]]
    set shapes [concat $shapes [aartil::ring_tie $ring bottom [dict get $trunk $net]]]
}

# ----------------------------------------------------------------------------
# Labels and outline
# ----------------------------------------------------------------------------

set labels {}
set index 0
foreach {net direction use} $ports {
    incr index
    lappend labels [list $net metal3 {*}[dict get $trunk $net] $index $direction $use]
}
foreach net {n1 n2 n5 tail} {
    lappend labels [list $net metal3 {*}[dict get $trunk $net] 0]
}

# The GDS writer grows hvi and the implants up to 0.275 um past the drawn
# taps, so the outline keeps a margin around every shape. The block is moved
# to put the outline's lower left corner at the origin.
lassign [aartil::bbox $shapes] x1 y1 x2 y2
set grow $aartil::margin(outline)
set dx [expr {$grow - $x1}]
set dy [expr {$grow - $y1}]
set outline [list 0 0 [expr {$x2 - $x1 + 2 * $grow}] [expr {$y2 - $y1 + 2 * $grow}]]
set shapes [aartil::shift $shapes $dx $dy]
set moved {}
foreach label $labels {
    lassign $label text layer lx1 ly1 lx2 ly2
    lappend moved [lreplace $label 2 5 [expr {$lx1 + $dx}] [expr {$ly1 + $dy}] \
                                       [expr {$lx2 + $dx}] [expr {$ly2 + $dy}]]
}
set labels $moved

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir [file join $root build gds] [file join $root build layout]
aartil::new_cell aartil_ota
aartil::paint $shapes
aartil::label_all $labels
aartil::keep_outline $outline
puts "aartil_ota: [llength $shapes] shapes, outline [lmap value $outline {aartil::um $value}]"
cd [file join $root build layout]
save aartil_ota
cd $root
gds write [file join $root build gds aartil_ota.gds]

if {![info exists ::aartil_no_quit]} {
    quit -noprompt
}
