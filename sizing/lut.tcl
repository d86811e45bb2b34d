# ----------------------------------------------------------------------------
# lut.tcl  Reader of the device tables in build/lut
# ----------------------------------------------------------------------------
# lut::load DIR                               names the folder of the tables
# lut::at TYPE CORNER L WF VSB VDS ID_W       every column at a current density
# lut::at_vgs TYPE CORNER L WF VSB VDS VGS    every column at a gate voltage
# lut::junction TYPE CORNER VR                cj_area, cj_side, cj_gate at VR
# lut::lengths, lut::widths, lut::body_voltages, lut::drain_voltages TYPE CORNER
#
# TYPE is nfet or pfet, CORNER a table corner such as tt_27 or ss_m40. A
# table is read the first time it is asked for. Lengths and finger widths
# are taken only as they stand in the table. VSB and VDS are interpolated
# linearly between the table's grid voltages, and the current density in
# log(ID/W) along each gate sweep. lut::at_vgs is the inverse of lut::at.
# Every lookup outside the table stops with an error, as does one under
# 10 nA/um: the pfet's gm/ID is not monotonic there, and the design keeps
# its devices above it.

namespace eval lut {
    variable folder ""
    variable floor 1e-8
    variable header {l wf vsb vds vgs id_w gm_id gmb_id vea cgg_w cgs_w cgd_w cdd_w vth}
    # columns kept for each gate-sweep row, in this order
    variable columns {vgs id_w gm_id gmb_id vea cgg_w cgs_w cgd_w cdd_w vth}
    variable junction_header {vr cj_area cj_side cj_gate}
    variable grid
    variable curve
    variable logs
    variable gates
    variable junction
    array set grid {}
    array set curve {}
    array set logs {}
    array set gates {}
    array set junction {}
}

proc lut::load {dir} {
    variable folder
    variable grid
    variable curve
    variable logs
    variable gates
    variable junction
    if {![file isdirectory $dir]} {
        error "lut: no table folder $dir (make lut writes it)"
    }
    set folder $dir
    array unset grid
    array unset curve
    array unset logs
    array unset gates
    array unset junction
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

# A decimal number only: string is double also takes nan, inf and hex,
# which would stop a lookup later with a message naming no file.
proc lut::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc lut::numbers {file number fields} {
    foreach field $fields {
        if {![number $field]} {
            error "lut: $file line $number: '$field' is not a number"
        }
    }
}

# Reads TYPE_CORNER.csv into one gate sweep per (l, wf, vsb, vds).
proc lut::read_table {type corner} {
    variable grid
    variable curve
    variable logs
    variable gates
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
                    set gate_list {}
                    foreach row $rows($sweep) {
                        set vgs [lindex $row 0]
                        set log [expr {log([lindex $row 1])}]
                        if {$vgs <= $previous_vgs || $log <= $previous_log} {
                            error "lut: $file: the sweep at l=$l wf=$wf vsb=$vsb vds=$vds does not rise at vgs=$vgs"
                        }
                        set previous_vgs $vgs
                        set previous_log $log
                        lappend log_list $log
                        lappend gate_list $vgs
                    }
                    set curve($key,$sweep) $rows($sweep)
                    set logs($key,$sweep) $log_list
                    set gates($key,$sweep) $gate_list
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
    if {![number $value]} {
        error "lut: $what '$value' is not a number"
    }
    foreach item [axis $type $corner $axis] {
        if {abs($item - $value) < 1e-9} {
            return $item
        }
    }
    error "lut: $type $corner has no $what $value um (table: [axis $type $corner $axis])"
}

# the two grid voltages around a value and the weight of the upper one
proc lut::bracket {type corner axis value what} {
    set values [axis $type $corner $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {![number $value]} {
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
    set weight [expr {min(1.0, max(0.0, ($value - $low) / double($high - $low)))}]

    # A value on a grid voltage reads that sweep alone, so that a current
    # the neighbouring sweep lacks is not refused.
    if {$weight == 0.0} {
        return [list $low $low 0.0]
    }
    if {$weight == 1.0} {
        return [list $high $high 0.0]
    }
    return [list $low $high $weight]
}

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

# index of the last item of a rising list at or under a value, or -1
proc lut::position {values value} {
    set low -1
    set high [llength $values]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# one sweep's row at log(id_w), interpolated between its two rows
proc lut::on_sweep_current {key sweep log id_w where} {
    variable curve
    variable logs
    set log_list $logs($key,$sweep)
    if {$log < [lindex $log_list 0] - 1e-12 || $log > [lindex $log_list end] + 1e-12} {
        error "lut: $where: current density $id_w A/um is outside the table ([format %.3g [expr {exp([lindex $log_list 0])}]] to [format %.3g [expr {exp([lindex $log_list end])}]] A/um)"
    }
    set low [expr {min(max([position $log_list $log], 0), [llength $log_list] - 2)}]
    set high [expr {$low + 1}]
    set weight [expr {($log - [lindex $log_list $low]) / ([lindex $log_list $high] - [lindex $log_list $low])}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    set rows $curve($key,$sweep)
    set row [blend [lindex $rows $low] [lindex $rows $high] $weight]
    lset row 1 $id_w
    return $row
}

# A weight of 0 or 1 gives that row as it stands, so that a row on the
# 10 nA/um floor is not pushed under it by rounding.
proc lut::blend {a b weight} {
    if {$weight == 0.0} {
        return $a
    }
    if {$weight == 1.0} {
        return $b
    }
    set row {}
    foreach x $a y $b {
        lappend row [expr {$x + $weight * ($y - $x)}]
    }
    return $row
}

# The sweeps around (vsb, vds) with their bilinear weights, leaving out
# those of weight zero.
proc lut::neighbours {type corner l wf vsb vds} {
    read_table $type $corner
    set l [exact $type $corner l $l length]
    set wf [exact $type $corner wf $wf "finger width"]
    lassign [bracket $type $corner vsb $vsb vsb] b0 b1 wb
    lassign [bracket $type $corner vds $vds vds] d0 d1 wd
    set sweeps {}
    foreach {vsb_grid vsb_weight} [list $b0 [expr {1 - $wb}] $b1 $wb] {
        foreach {vds_grid vds_weight} [list $d0 [expr {1 - $wd}] $d1 $wd] {
            set weight [expr {$vsb_weight * $vds_weight}]
            if {$weight > 0} {
                lappend sweeps [list $l $wf $vsb_grid $vds_grid] $weight
            }
        }
    }
    return [list $type,$corner "$type $corner l=$l wf=$wf vsb=$vsb vds=$vds" $sweeps]
}

# every column at log(id_w), summed over the weighted sweeps
proc lut::mix {key where sweeps log id_w} {
    set sum {}
    foreach {sweep weight} $sweeps {
        set row [on_sweep_current $key $sweep $log $id_w $where]
        if {$sum eq {}} {
            set sum [lmap x $row {expr {$weight * $x}}]
        } else {
            set sum [lmap x $row y $sum {expr {$y + $weight * $x}}]
        }
    }
    lset sum 1 $id_w
    return $sum
}

proc lut::row_dict {row} {
    variable columns
    set result {}
    foreach column $columns item $row {
        dict set result $column $item
    }
    return $result
}

proc lut::at {type corner l wf vsb vds id_w} {
    variable floor
    if {![number $id_w]} {
        error "lut: current density '$id_w' is not a number"
    }
    if {$id_w < $floor} {
        error "lut: $type $corner current density $id_w A/um is under the 10 nA/um floor"
    }
    lassign [neighbours $type $corner $l $wf $vsb $vds] key where sweeps
    return [row_dict [mix $key $where $sweeps [expr {log($id_w)}] $id_w]]
}

# gate voltage of the weighted sweeps at log(id_w)
proc lut::gate_at {key where sweeps log id_w} {
    set vgs 0.0
    foreach {sweep weight} $sweeps {
        set vgs [expr {$vgs + $weight * [lindex [on_sweep_current $key $sweep $log $id_w $where] 0]}]
    }
    return $vgs
}

# log(id_w) and id_w of one sweep at a gate voltage, held to its ends;
# a row that is hit gives its own id_w
proc lut::sweep_current {rows log_list gate_list vgs} {
    set low [position $gate_list $vgs]
    if {$low < 0} {
        return [list [lindex $log_list 0] [lindex $rows 0 1]]
    }
    if {$low == [llength $rows] - 1 || [lindex $gate_list $low] == $vgs} {
        return [list [lindex $log_list $low] [lindex $rows $low 1]]
    }
    set high [expr {$low + 1}]
    set weight [expr {($vgs - [lindex $gate_list $low]) / ([lindex $gate_list $high] - [lindex $gate_list $low])}]
    set log [expr {[lindex $log_list $low] + $weight * ([lindex $log_list $high] - [lindex $log_list $low])}]
    return [list $log [expr {exp($log)}]]
}

# The inverse of lut::at: the current density is found at which the
# weighted sweeps give VGS. Between the rows of all the sweeps that gate
# voltage is linear in log(id_w), so the row pair is found by bisection and
# the point within it solved. Blending the sweeps at a fixed VGS instead
# put id 5 % off the simulation at a vsb between grid voltages, where the
# body effect moves the sweeps far apart.
proc lut::at_vgs {type corner l wf vsb vds vgs} {
    variable floor
    variable curve
    variable logs
    variable gates
    if {![number $vgs]} {
        error "lut: gate voltage '$vgs' is not a number"
    }
    lassign [neighbours $type $corner $l $wf $vsb $vds] key where sweeps

    # current range that every sweep holds, with the table's own values
    set lower {}
    set upper {}
    foreach {sweep weight} $sweeps {
        set log_list $logs($key,$sweep)
        set rows $curve($key,$sweep)
        if {$lower eq {} || [lindex $log_list 0] > [lindex $lower 0]} {
            set lower [list [lindex $log_list 0] [lindex $rows 0 1]]
        }
        if {$upper eq {} || [lindex $log_list end] < [lindex $upper 0]} {
            set upper [list [lindex $log_list end] [lindex $rows end 1]]
        }
    }
    if {[lindex $lower 0] >= [lindex $upper 0]} {
        error "lut: $where: the sweeps around hold no current density in common"
    }

    # The answer lies between the currents of the single sweeps at VGS,
    # unless VGS is off the end of one of them.
    set low $upper
    set high $lower
    foreach {sweep weight} $sweeps {
        set point [sweep_current $curve($key,$sweep) $logs($key,$sweep) $gates($key,$sweep) $vgs]
        if {[lindex $point 0] < [lindex $low 0]} {
            set low $point
        }
        if {[lindex $point 0] > [lindex $high 0]} {
            set high $point
        }
    }
    if {[lindex $low 0] < [lindex $lower 0]} {
        set low $lower
    }
    if {[lindex $high 0] > [lindex $upper 0]} {
        set high $upper
    }
    set low_vgs [gate_at $key $where $sweeps {*}$low]
    set high_vgs [gate_at $key $where $sweeps {*}$high]
    if {$low_vgs > $vgs || $high_vgs < $vgs} {
        set low $lower
        set high $upper
        set low_vgs [gate_at $key $where $sweeps {*}$low]
        set high_vgs [gate_at $key $where $sweeps {*}$high]
        if {$vgs < $low_vgs - 1e-12 || $vgs > $high_vgs + 1e-12} {
            error "lut: $where: vgs $vgs V is outside the table ([format %.4g $low_vgs] V to [format %.4g $high_vgs] V)"
        }
    }

    # rows of every sweep between the two, each pair of neighbours a line
    set points [list $low $high]
    foreach {sweep weight} $sweeps {
        set log_list $logs($key,$sweep)
        set rows $curve($key,$sweep)
        for {set index [expr {[position $log_list [lindex $low 0]] + 1}]} \
            {$index < [llength $log_list] && [lindex $log_list $index] < [lindex $high 0]} {incr index} {
            lappend points [list [lindex $log_list $index] [lindex $rows $index 1]]
        }
    }
    set points [lsort -real -index 0 -unique $points]

    set first 0
    set last [expr {[llength $points] - 1}]
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        set middle_vgs [gate_at $key $where $sweeps {*}[lindex $points $middle]]
        if {$middle_vgs <= $vgs} {
            set first $middle
            set low_vgs $middle_vgs
        } else {
            set last $middle
            set high_vgs $middle_vgs
        }
    }
    lassign [lindex $points $first] low_log low_id
    lassign [lindex $points $last] high_log high_id
    set weight [expr {$high_vgs > $low_vgs ? ($vgs - $low_vgs) / ($high_vgs - $low_vgs) : 0.0}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    if {$weight == 0.0} {
        set log $low_log
        set id_w $low_id
    } elseif {$weight == 1.0} {
        set log $high_log
        set id_w $high_id
    } else {
        set log [expr {$low_log + $weight * ($high_log - $low_log)}]
        set id_w [expr {exp($log)}]
    }

    if {$id_w < $floor} {
        error "lut: $type $corner at vgs $vgs V the current density is under the 10 nA/um floor"
    }
    set result [row_dict [mix $key $where $sweeps $log $id_w]]
    dict set result vgs $vgs
    return $result
}

proc lut::junction {type corner vr} {
    variable junction
    read_junction $type $corner
    if {![number $vr]} {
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
