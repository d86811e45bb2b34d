# ----------------------------------------------------------------------------
# lut.tcl  Reader of the device tables in build/lut
# ----------------------------------------------------------------------------
# lut::load DIR                               names the folder of the tables
# lut::at TYPE CORNER L WF VSB VDS ID_W       every column at a current density
# lut::at_vgs TYPE CORNER L WF VSB VDS VGS    every column at a gate voltage
# lut::junction TYPE CORNER VR                cj_area, cj_side, cj_gate at VR
# lut::width_shift TYPE CORNER L W            threshold shift of total width W
# lut::lengths, lut::widths, lut::body_voltages, lut::drain_voltages TYPE CORNER
#
# TYPE is nfet or pfet, CORNER a table corner such as tt_27 or ss_m40. A
# table is read the first time it is asked for. Lengths and finger widths
# are taken only as they stand in the table; VSB and VDS are interpolated
# linearly between the table's grid voltages, and the current density in
# log(ID/W) along each gate sweep. The impact-ionization current isub_w is
# interpolated in log between the drain voltages, and its slope there is
# returned as gisub_w, the part of the drain conductance that vea leaves
# out. Every lookup outside the table stops with
# an error, as does one under 10 nA/um: the pfet's gm/ID is not monotonic
# there, and the design keeps its devices above it.

namespace eval lut {
    variable folder ""
    variable floor 1e-8
    variable header {l wf vsb vds vgs id_w gm_id gmb_id vea cgg_w cgs_w cgd_w cdd_w vth isub_w}
    # columns kept for each gate-sweep row, in this order
    variable columns {vgs id_w gm_id gmb_id vea cgg_w cgs_w cgd_w cdd_w vth isub_w}
    variable junction_header {vr cj_area cj_side cj_gate}
    variable grid
    variable curve
    variable logs
    variable junction
    variable width
    array set width {}
    array set grid {}
    array set curve {}
    array set logs {}
    array set junction {}
}

proc lut::load {dir} {
    variable folder
    variable grid
    variable curve
    variable logs
    variable junction
    variable width
    if {![file isdirectory $dir]} {
        error "lut: no table folder $dir (make lut writes it)"
    }
    set folder $dir
    array unset grid
    array unset curve
    array unset logs
    array unset junction
    array unset width
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc lut::path {name} {
    variable folder
    if {$folder eq ""} {
        error "lut: no table folder named (lut::load DIR)"
    }
    return [file join $folder $name.csv]
}

proc lut::check_name {type corner} {
    if {$type ni {nfet pfet}} {
        error "lut: device type '$type' is neither nfet nor pfet"
    }
    if {![regexp {^(tt|ss|ff|sf|fs)_m?[0-9]+$} $corner]} {
        error "lut: corner '$corner' is not SECTION_TEMPERATURE, such as tt_27 or ss_m40"
    }
}

# Every field must be a decimal number. The character test and the sum
# are fast on a whole line, and only a failing line is searched for its
# field.
proc lut::numbers {file number fields} {
    if {![regexp {[^-+0-9.eE,]} [join $fields ,]] && ![catch {::tcl::mathop::+ {*}$fields}]} {
        return
    }
    foreach field $fields {
        if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $field]} {
            error "lut: $file line $number: '$field' is not a number"
        }
    }
    error "lut: $file line $number is not a list of numbers"
}

# Reads TYPE_CORNER.csv into one gate sweep per (l, wf, vsb, vds).
proc lut::read_table {type corner} {
    variable grid
    variable curve
    variable logs
    variable header
    set key $type,$corner
    if {[info exists grid($key)]} {
        return
    }
    check_name $type $corner
    set file [path ${type}_$corner]
    if {![file readable $file]} {
        error "lut: no table $file (make lut writes it)"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[join $header ,] ne [lindex $lines 0]} {
        error "lut: $file line 1 is not the header [join $header ,]"
    }
    set count [llength $header]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "lut: $file line $number has [llength $fields] fields, not $count"
        }
        numbers $file $number $fields
        lassign $fields l wf vsb vds vgs id_w
        if {$id_w <= 0} {
            error "lut: $file line $number has a current density of zero or below"
        }
        if {[lindex $fields end] < 0} {
            error "lut: $file line $number has an isub_w below zero"
        }
        set sweep [list $l $wf $vsb $vds]
        if {![info exists rows($sweep)]} {
            set rows($sweep) {}
            dict set seen l $l 1
            dict set seen wf $wf 1
            dict set seen vsb $vsb 1
            dict set seen vds $vds 1
        }
        lappend rows($sweep) [lrange $fields 4 end]
    }
    if {$number < 3} {
        error "lut: $file holds no rows"
    }
    foreach axis {l wf vsb vds} {
        set values [lsort -real [dict keys [dict get $seen $axis]]]
        set grid($key,$axis) $values
    }
    # every grid point must hold a sweep rising in vgs and in current
    foreach l $grid($key,l) {
        foreach wf $grid($key,wf) {
            foreach vsb $grid($key,vsb) {
                foreach vds $grid($key,vds) {
                    set sweep [list $l $wf $vsb $vds]
                    if {![info exists rows($sweep)] || [llength $rows($sweep)] < 2} {
                        error "lut: $file has no gate sweep at l=$l wf=$wf vsb=$vsb vds=$vds"
                    }
                    set previous_vgs -1e9
                    set previous_log -1e9
                    set log_list {}
                    foreach row $rows($sweep) {
                        set vgs [lindex $row 0]
                        set log [expr {log([lindex $row 1])}]
                        if {$vgs <= $previous_vgs || $log <= $previous_log} {
                            error "lut: $file: the sweep at l=$l wf=$wf vsb=$vsb vds=$vds does not rise at vgs=$vgs"
                        }
                        set previous_vgs $vgs
                        set previous_log $log
                        lappend log_list $log
                    }
                    set curve($key,$sweep) $rows($sweep)
                    set logs($key,$sweep) $log_list
                }
            }
        }
    }
    set grid($key) 1
}

proc lut::read_junction {type corner} {
    variable junction
    variable junction_header
    set key $type,$corner
    if {[info exists junction($key)]} {
        return
    }
    check_name $type $corner
    set file [path ${type}_${corner}_junction]
    if {![file readable $file]} {
        error "lut: no table $file (make lut writes it)"
    }
    set channel [open $file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[join $junction_header ,] ne [lindex $lines 0]} {
        error "lut: $file line 1 is not the header [join $junction_header ,]"
    }
    set rows {}
    set number 1
    set previous -1e9
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            error "lut: $file line $number has [llength $fields] fields, not 4"
        }
        numbers $file $number $fields
        if {[lindex $fields 0] <= $previous} {
            error "lut: $file line $number does not rise in vr"
        }
        set previous [lindex $fields 0]
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "lut: $file holds fewer than two rows"
    }
    set junction($key) $rows
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

proc lut::axis {type corner axis} {
    variable grid
    read_table $type $corner
    return $grid($type,$corner,$axis)
}

proc lut::lengths {type corner} { return [axis $type $corner l] }
proc lut::widths {type corner} { return [axis $type $corner wf] }
proc lut::body_voltages {type corner} { return [axis $type $corner vsb] }
proc lut::drain_voltages {type corner} { return [axis $type $corner vds] }

# the table's own spelling of a length or finger width
proc lut::exact {type corner axis value what} {
    variable grid
    read_table $type $corner
    foreach item $grid($type,$corner,$axis) {
        if {abs($item - $value) < 1e-9} {
            return $item
        }
    }
    error "lut: $type $corner has no $what $value um (table: $grid($type,$corner,$axis))"
}

# the two grid voltages around a value and the weight of the upper one
proc lut::bracket {type corner axis value what} {
    set values [axis $type $corner $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {![string is double -strict $value]} {
        error "lut: $what '$value' is not a number"
    }
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "lut: $type $corner $what $value V is outside the table ($first V to $last V)"
    }
    if {[llength $values] == 1} {
        return [list $first $first 0.0]
    }
    for {set index 1} {$index < [llength $values] - 1} {incr index} {
        if {$value < [lindex $values $index]} {
            break
        }
    }
    set low [lindex $values [expr {$index - 1}]]
    set high [lindex $values $index]
    set weight [expr {($value - $low) / double($high - $low)}]
    return [list $low $high [expr {min(1.0, max(0.0, $weight))}]]
}

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

# one sweep's row at log(id_w), interpolated between its two rows
proc lut::on_sweep_current {key sweep log id_w where} {
    variable curve
    variable logs
    set log_list $logs($key,$sweep)
    if {$log < [lindex $log_list 0] - 1e-12 || $log > [lindex $log_list end] + 1e-12} {
        error "lut: $where: current density $id_w A/um is outside the table ([format %.3g [expr {exp([lindex $log_list 0])}]] to [format %.3g [expr {exp([lindex $log_list end])}]] A/um)"
    }
    # binary search for the last row at or under log
    set low 0
    set high [expr {[llength $log_list] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $log_list $middle] <= $log} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set weight [expr {($log - [lindex $log_list $low]) / ([lindex $log_list $high] - [lindex $log_list $low])}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    set rows $curve($key,$sweep)
    return [blend [lindex $rows $low] [lindex $rows $high] $weight]
}

# one sweep's row at a gate voltage
proc lut::on_sweep_vgs {key sweep vgs where} {
    variable curve
    set rows $curve($key,$sweep)
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$vgs < $first - 1e-12 || $vgs > $last + 1e-12} {
        error "lut: $where: vgs $vgs V is outside the table ($first V to $last V above 10 nA/um)"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $rows $low]
    set b [lindex $rows $high]
    set weight [expr {min(1.0, max(0.0, ($vgs - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])))}]
    # the current density goes in log between the rows
    set row [blend $a $b $weight]
    lset row 1 [expr {exp((1 - $weight) * log([lindex $a 1]) + $weight * log([lindex $b 1]))}]
    return $row
}

proc lut::blend {a b weight} {
    if {$weight == 0} {
        return $a
    }
    return [lmap x $a y $b {expr {$x + $weight * ($y - $x)}}]
}

# the four sweeps around (vsb, vds), blended bilinearly by the command given
proc lut::around {type corner l wf vsb vds command value} {
    variable columns
    set key $type,$corner
    set l [exact $type $corner l $l length]
    set wf [exact $type $corner wf $wf "finger width"]
    lassign [bracket $type $corner vsb $vsb vsb] b0 b1 wb
    lassign [bracket $type $corner vds $vds vds] d0 d1 wd
    set where "$type $corner l=$l wf=$wf vsb=$vsb vds=$vds"

    # a voltage on the grid needs one sweep rather than two
    set body [expr {$wb == 0 ? [list $b0] : [list $b0 $b1]}]
    set drain [expr {$wd == 0 ? [list $d0] : [list $d0 $d1]}]
    set rows {}
    foreach vsb_grid $body {
        set pair {}
        foreach vds_grid $drain {
            lappend pair [$command $key [list $l $wf $vsb_grid $vds_grid] $value $where]
        }
        if {[llength $pair] == 1} {
            lappend pair [lindex $pair 0]
        }
        lappend rows $pair
    }
    if {[llength $rows] == 1} {
        lappend rows [lindex $rows 0]
    }
    lassign [lindex $rows 0] r00 r01
    lassign [lindex $rows 1] r10 r11
    set row [blend [blend $r00 $r01 $wd] [blend $r10 $r11 $wd] $wb]
    set result {}
    foreach column $columns item $row {
        dict set result $column $item
    }

    # isub grows about exponentially with vds, so it goes in log
    set isub 0.0
    set gisub 0.0
    foreach low [list $r00 $r10] high [list $r01 $r11] weight [list [expr {1 - $wb}] $wb] {
        set log0 [expr {log(max([lindex $low end], 1e-30))}]
        set log1 [expr {log(max([lindex $high end], 1e-30))}]
        set slope [expr {$d1 > $d0 ? ($log1 - $log0) / ($d1 - $d0) : 0.0}]
        set current [expr {exp($log0 + $wd * ($log1 - $log0))}]
        set isub [expr {$isub + $weight * $current}]
        set gisub [expr {$gisub + $weight * $current * $slope}]
    }
    dict set result isub_w $isub
    dict set result gisub_w $gisub
    return $result
}

proc lut::at {type corner l wf vsb vds id_w} {
    variable floor
    if {![string is double -strict $id_w]} {
        error "lut: current density '$id_w' is not a number"
    }
    if {$id_w < $floor} {
        error "lut: $type $corner current density $id_w A/um is under the 10 nA/um floor"
    }
    set log [expr {log($id_w)}]
    set result [around $type $corner $l $wf $vsb $vds on_sweep_log [list $log $id_w]]
    dict set result id_w $id_w
    return $result
}

proc lut::on_sweep_log {key sweep value where} {
    lassign $value log id_w
    return [on_sweep_current $key $sweep $log $id_w $where]
}

proc lut::at_vgs {type corner l wf vsb vds vgs} {
    variable floor
    if {![string is double -strict $vgs]} {
        error "lut: gate voltage '$vgs' is not a number"
    }
    set result [around $type $corner $l $wf $vsb $vds on_sweep_vgs $vgs]
    if {[dict get $result id_w] < $floor} {
        error "lut: $type $corner at vgs $vgs V the current density is under the 10 nA/um floor"
    }
    dict set result vgs $vgs
    return $result
}

proc lut::junction {type corner vr} {
    variable junction
    read_junction $type $corner
    if {![string is double -strict $vr]} {
        error "lut: reverse voltage '$vr' is not a number"
    }
    set rows $junction($type,$corner)
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$vr < $first - 1e-9 || $vr > $last + 1e-9} {
        error "lut: $type $corner junction at $vr V is outside the table ($first V to $last V)"
    }
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        if {$vr < [lindex $rows $index 0]} {
            break
        }
    }
    set a [lindex $rows [expr {$index - 1}]]
    set b [lindex $rows $index]
    set weight [expr {min(1.0, max(0.0, ($vr - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])))}]
    lassign [blend $a $b $weight] -> area side gate
    return [dict create cj_area $area cj_side $side cj_gate $gate]
}

# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------

# The kit shifts vth0 at its process corners by an amount that falls with
# the total width of the device, while every table device is one finger.
# The shift of a device of total width W against one 1 um finger is read
# from TYPE_CORNER_width.csv and interpolated in 1/W.
proc lut::read_width {type corner} {
    variable width
    set key $type,$corner
    if {[info exists width($key)]} {
        return
    }
    check_name $type $corner
    set file [path ${type}_${corner}_width]
    if {![file readable $file]} {
        error "lut: no table $file (make lut writes it)"
    }
    set channel [open $file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "l,w,dvth"} {
        error "lut: $file line 1 is not the header l,w,dvth"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            error "lut: $file line $number has [llength $fields] fields, not 3"
        }
        numbers $file $number $fields
        lassign $fields l w dvth
        if {$w <= 0} {
            error "lut: $file line $number has a width of zero or below"
        }
        if {[info exists previous($l)] && $w <= $previous($l)} {
            error "lut: $file line $number does not rise in w at l=$l"
        }
        set previous($l) $w
        dict lappend table $l [list $w $dvth]
    }
    if {$number < 3} {
        error "lut: $file holds no rows"
    }
    set width($key) $table
}

proc lut::width_shift {type corner l w} {
    variable width
    read_width $type $corner
    set table $width($type,$corner)
    set rows {}
    dict for {length list} $table {
        if {abs($length - $l) < 1e-9} {
            set rows $list
        }
    }
    if {$rows eq ""} {
        error "lut: $type $corner has no width probes at length $l um (lengths: [dict keys $table])"
    }
    if {![string is double -strict $w]} {
        error "lut: width '$w' is not a number"
    }
    if {[llength $rows] < 2 || $w < [lindex $rows 0 0] - 1e-9 || $w > [lindex $rows end 0] + 1e-9} {
        error "lut: $type $corner total width $w um is outside the width probes ([lindex $rows 0 0] um to [lindex $rows end 0] um)"
    }
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        if {$w < [lindex $rows $index 0]} {
            break
        }
    }
    lassign [lindex $rows [expr {$index - 1}]] w0 d0
    lassign [lindex $rows $index] w1 d1
    set weight [expr {(1.0 / $w - 1.0 / $w0) / (1.0 / $w1 - 1.0 / $w0)}]
    return [expr {$d0 + min(1.0, max(0.0, $weight)) * ($d1 - $d0)}]
}
