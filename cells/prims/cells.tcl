# ----------------------------------------------------------------------------
# cells.tcl  Reader of the primitive cell table
# ----------------------------------------------------------------------------
# tclsh cells/prims/cells.tcl names|toml prints the cell names or the cell
# list that signoff/prims.toml includes.

namespace eval prims {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable table [file join $home matrix.tcl]
    variable sizes_files [list [file join $root cells aartil_ota sizes.tcl] \
                               [file join $root cells aartil_ota overrides.tcl]]

    variable columns {
        rows     {type w l fingers dummies}
        pairs    {name type w l fingers units rows nets}
        mirrors  {name type w l fingers units nets}
    }
}
lappend auto_path [file join $prims::root aartil]
package require aartil
source [file join $prims::root cells aartil_ota rows.tcl]

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

proc prims::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    return [string trimright [string trimright $text 0] .]
}

proc prims::length_nm {where parameter value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$where: $parameter '$value' is no positive length in um"
    }
    return [expr {round($value * 1000.0)}]
}

proc prims::count {where parameter value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$where: $parameter '$value' is no whole number of at least $least"
    }
    return [expr {int($value)}]
}

# A pair or mirror entry may name a size of aartil_ota in place of a number.
proc prims::resolve {where parameter value} {
    variable sizes_files
    if {[string is double -strict $value]} {
        return $value
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
        error "$where: $parameter '$value' is neither a number nor a size name"
    }
    set resolved [dict get [aartil_ota::read_sizes $sizes_files [list $value]] $value]
    if {![string is double -strict $resolved]} {
        error "$where: $parameter is $value, which the sizes set to '$resolved', no number"
    }
    return $resolved
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Each entry of a table is one line, so that a missing column is found on
# its own line instead of shifting every entry after it.
proc prims::lines {table name text} {
    variable columns
    set wanted [dict get $columns $name]
    set entries {}
    set number 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr number
        set where "$table: $name entry $number"
        if {[catch {llength $line} size] || $size == 0} {
            error "$where is no Tcl list: $line"
        }
        if {$size < [llength $wanted]} {
            error "$where has no [lindex $wanted $size]: $line"
        }
        if {$size > [llength $wanted]} {
            error "$where has [expr {$size - [llength $wanted]}] words past [lindex $wanted end]: $line"
        }
        set entry [dict create where $where]
        foreach column $wanted value $line {
            dict set entry $column $value
        }
        lappend entries $entry
    }
    return $entries
}

proc prims::device_type {where type} {
    if {![dict exists $aartil::body_of_type $type]} {
        error "$where: type '$type' is neither nfet nor pfet"
    }
    return $type
}

proc prims::row_cell {entry} {
    dict with entry {}
    device_type $where $type
    set w_nm [length_nm $where w $w]
    set l_nm [length_nm $where l $l]
    set nf [count $where fingers $fingers]
    if {$dummies ni {0 1}} {
        error "$where: dummies '$dummies' is neither 0 nor 1"
    }
    set name [format "aartil_%s_w%s_l%s_nf%d" $type [string map {. p} [um $w_nm]] \
                  [string map {. p} [um $l_nm]] $nf]
    if {$dummies} {
        append name _dummies
    }
    return [dict create name $name kind row type $type ports {d g s b} \
                w [um $w_nm] l [um $l_nm] nf $nf dummies $dummies \
                gates {g} drains {d} source s body b]
}

# A pair or mirror gives the width of a unit, drawn as fingers of equal width.
proc prims::finger_width {where unit_nm fingers} {
    set grid $aartil::rule(grid)
    if {$unit_nm % ($fingers * $grid)} {
        error "$where: w of [um $unit_nm] um per unit does not split into $fingers fingers on the $grid nm grid"
    }
    return [expr {$unit_nm / $fingers}]
}

proc prims::pair_cell {entry pair_nets} {
    dict with entry {}
    device_type $where $type
    set unit_nm [length_nm $where w [resolve $where w $w]]
    set l_nm [length_nm $where l [resolve $where l $l]]
    set units_per_side [count $where units [resolve $where units $units]]
    set fingers_per_unit [count $where fingers [resolve $where fingers $fingers]]
    if {$rows ni {2 4}} {
        error "$where: rows '$rows' is neither 2 nor 4"
    }
    if {![dict exists $pair_nets $nets]} {
        error "$where: nets '$nets' is no entry of pair_nets"
    }
    set net_set [dict get $pair_nets $nets]
    foreach key {gates drains source body} size {2 2 1 1} {
        if {![dict exists $net_set $key] || [llength [dict get $net_set $key]] != $size} {
            error "$where: pair_nets $nets needs $size nets under $key"
        }
    }
    set w_nm [finger_width $where $unit_nm $fingers_per_unit]
    dict with net_set {}
    return [dict create name $name kind pair type $type \
                ports [concat $gates $drains $source $body] \
                w [um $w_nm] l [um $l_nm] units $units_per_side \
                fingers $fingers_per_unit rows $rows \
                gates $gates drains $drains source $source body $body]
}

proc prims::mirror_cell {entry mirror_nets} {
    dict with entry {}
    device_type $where $type
    set unit_nm [length_nm $where w [resolve $where w $w]]
    set l_nm [length_nm $where l [resolve $where l $l]]
    set fingers_per_unit [count $where fingers [resolve $where fingers $fingers]]
    if {![dict exists $mirror_nets $nets]} {
        error "$where: nets '$nets' is no entry of mirror_nets"
    }
    set devices [dict get $mirror_nets $nets]
    if {[catch {dict size $units}] || [dict size $units] == 0} {
        error "$where: units '$units' is no list of devices and counts"
    }
    set counts {}
    dict for {device value} $units {
        if {![dict exists $devices $device]} {
            error "$where: units of $device, a device that mirror_nets $nets lacks"
        }
        dict set counts $device [count $where "units of $device" [resolve $where "units of $device" $value]]
    }
    dict for {device terminals} $devices {
        if {![dict exists $counts $device]} {
            error "$where: units has no count for $device"
        }
        foreach key {gate drain} {
            if {![dict exists $terminals $key]} {
                error "$where: mirror_nets $nets gives $device no $key"
            }
        }
    }
    set w_nm [finger_width $where $unit_nm $fingers_per_unit]

    # gate nets, then drain nets that are no gates, then the source
    set gates {}
    set drains {}
    dict for {device terminals} $devices {
        set gate [dict get $terminals gate]
        if {$gate ni $gates} { lappend gates $gate }
    }
    dict for {device terminals} $devices {
        set drain [dict get $terminals drain]
        if {$drain ni $gates && $drain ni $drains} { lappend drains $drain }
    }
    set source [dict get $aartil::body_of_type $type]
    return [dict create name $name kind mirror type $type \
                ports [concat $gates $drains $source] \
                w [um $w_nm] l [um $l_nm] fingers $fingers_per_unit \
                units $counts devices $devices gates $gates drains $drains \
                source $source body $source]
}

# Rows of each type must cover every value of the spread.
proc prims::check_spread {table spread cells} {
    foreach type {nfet pfet} {
        dict for {parameter values} $spread {
            set found {}
            foreach cell $cells {
                if {[dict get $cell kind] ne "row" || [dict get $cell type] ne $type} continue
                set key [expr {$parameter eq "fingers" ? "nf" : $parameter}]
                lappend found [dict get $cell $key]
            }
            foreach value $values {
                set wanted [expr {$parameter in {w l} ? [um [length_nm $table "spread $parameter" $value]] : $value}]
                if {$wanted ni $found} {
                    error "$table: the rows hold no $type at $parameter $value"
                }
            }
        }
    }
}

# The cells of a table, each a dict with name, kind, type, ports and the
# sizes of its generator.
proc prims::read_matrix {{table ""}} {
    if {$table eq ""} {
        set table $prims::table
    }
    if {![file isfile $table]} {
        error "no cell table at $table"
    }
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $table]} message]} {
            error "$table: $message"
        }
        set values {}
        foreach name {spread rows pairs mirrors pair_nets mirror_nets} {
            if {![$reader eval [list info exists $name]]} {
                error "$table sets no $name"
            }
            dict set values $name [$reader eval [list set $name]]
        }
    } finally {
        interp delete $reader
    }
    dict with values {}

    foreach name {spread pair_nets mirror_nets} {
        if {[catch {dict size [set $name]}]} {
            error "$table: $name is no list of names and values"
        }
    }
    set cells {}
    foreach entry [lines $table rows $rows] {
        lappend cells [row_cell $entry]
    }
    foreach entry [lines $table pairs $pairs] {
        lappend cells [pair_cell $entry $pair_nets]
    }
    foreach entry [lines $table mirrors $mirrors] {
        lappend cells [mirror_cell $entry $mirror_nets]
    }

    set names {}
    foreach cell $cells {
        set name [dict get $cell name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$table: cell name '$name' holds more than lower-case letters, digits and _"
        }
        if {$name in $names} {
            error "$table: cell $name is listed twice"
        }
        lappend names $name
    }
    check_spread $table $spread $cells
    return $cells
}

# ----------------------------------------------------------------------------
# Cell list for signoff
# ----------------------------------------------------------------------------

# The test cells that carry rows of the specification are extracted with
# resistance.
proc prims::toml {cells table} {
    set table [file normalize $table]
    if {[string first $prims::root/ $table] == 0} {
        set table [string range $table [string length $prims::root/] end]
    }
    set lines [list "# written by make from $table" "" {[library]}]
    lappend lines "cells     = \[[join [lmap cell $cells {format {"%s"} [dict get $cell name]}] {, }]\]"
    lappend lines {layout    = "build/gds/{cell}.gds"}
    lappend lines {schematic = "cells/prims/prims.spice"}
    foreach cell $cells {
        lappend lines "" {[[cell]]}
        lappend lines [format {name       = "%s"} [dict get $cell name]]
        lappend lines [format {ports      = "%s"} [join [dict get $cell ports]]]
        if {[dict get $cell name] in {aartil_pair_t aartil_mirror_t}} {
            lappend lines {parasitics = "rc"}
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv form table
    if {$table eq ""} {
        set table $prims::table
    }
    if {$form ni {names toml}} {
        puts stderr "usage: tclsh cells/prims/cells.tcl names|toml ?TABLE?"
        exit 2
    }
    if {[catch {prims::read_matrix $table} cells]} {
        puts stderr "cells.tcl: $cells"
        exit 1
    }
    if {$form eq "names"} {
        puts [join [lmap cell $cells {dict get $cell name}]]
    } else {
        puts [prims::toml $cells $table]
    }
}
