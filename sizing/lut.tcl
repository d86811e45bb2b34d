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
# are taken only as they stand in the table. VSB and VDS are interpolated
# linearly between the table's grid voltages, and the current density in
# log(ID/W) along each gate sweep. The impact-ionization current isub_w
# goes in log between the drain voltages, and gisub_w is isub_w times the
# slope of ln(isub_w) in vds between them, the part of the drain
# conductance that vea leaves out. Every lookup outside the table stops
# with an error, as does one under 10 nA/um: the pfet's gm/ID is not
# monotonic there, and the design keeps its devices above it.

namespace eval lut {
    variable folder ""
    variable floor 1e-8
    variable header {l wf vsb vds vgs id_w gm_id gmb_id vea cgg_w cgs_w cgd_w cdd_w vth isub_w}
    # columns kept for each gate-sweep row, in this order, and the one added
    variable columns {vgs id_w gm_id gmb_id vea cgg_w cgs_w cgd_w cdd_w vth isub_w}
    variable added gisub_w
    variable junction_header {vr cj_area cj_side cj_gate}
    variable width_header {l w dvth}
    # string is double also takes nan, inf, hex and octal
    variable decimal {[-+]?(?:(?:[1-9][0-9]*|0)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number_pattern "^${decimal}\$"
    # lines of a device table read at a time
    variable block_lines 20000
    variable grid
    variable curve
    variable logs
    variable gates
    variable junction
    variable width
    variable spelling
    array set grid {}
    array set curve {}
    array set logs {}
    array set gates {}
    array set junction {}
    array set width {}
    array set spelling {}
}

proc lut::load {dir} {
    variable folder
    variable grid
    variable curve
    variable logs
    variable gates
    variable junction
    variable width
    variable spelling
    if {![file isdirectory $dir]} {
        error "lut: no table folder $dir (make lut writes it)"
    }
    set folder $dir
    array unset grid
    array unset curve
    array unset logs
    array unset gates
    array unset junction
    array unset width
    array unset spelling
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

proc lut::number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# The rows of a table under its header, each split into its fields.
proc lut::read_csv {file header} {
    set channel [open_csv $file $header]
    set rows [read_rows $channel $file [llength $header] 1 -1]
    close $channel
    return $rows
}

proc lut::open_csv {file header} {
    if {![file readable $file]} {
        error "lut: no table $file (make lut writes it)"
    }
    set channel [open $file r]
    if {[gets $channel] ne [join $header ,]} {
        close $channel
        error "lut: $file line 1 is not the header [join $header ,]"
    }
    return $channel
}

# Up to limit lines (all for -1) after line number last, as rows of fields.
# The device tables are read in blocks, because a whole table split at
# once takes several times the memory that its sweeps keep. One pattern
# over a block passes a block of decimal numbers, which is several times
# faster than a test of each line, so only a block that fails it is
# searched line by line for the fault. Blank lines at the end of the file
# are dropped.
proc lut::read_rows {channel file count last limit} {
    variable decimal
    set lines {}
    set blank 0
    while {($limit < 0 || [llength $lines] < $limit) && [gets $channel line] >= 0} {
        if {$line eq ""} {
            incr blank
            continue
        }
        for {} {$blank > 0} {incr blank -1} {
            lappend lines ""
        }
        lappend lines $line
    }
    set body [join $lines \n]
    set rows [lmap line $lines {split $line ,}]
    set good [regexp "^${decimal}(?:,${decimal})*(?:\n${decimal}(?:,${decimal})*)*\$" $body]
    foreach fields $rows {
        if {[llength $fields] != $count} {
            set good 0
            break
        }
    }
    if {$good || $body eq ""} {
        return $rows
    }
    set number $last
    foreach fields $rows {
        incr number
        if {[llength $fields] != $count} {
            error "lut: $file line $number has [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![number $field]} {
                error "lut: $file line $number: '$field' is not a number"
            }
        }
    }
    error "lut: $file is not a list of numbers"
}

# Reads TYPE_CORNER.csv into one gate sweep per (l, wf, vsb, vds).
proc lut::read_table {type corner} {
    variable grid
    variable curve
    variable logs
    variable gates
    variable header
    variable block_lines
    set key $type,$corner
    if {[info exists grid($key)]} {
        return
    }
    check_name $type $corner
    set file [path ${type}_$corner]
    set channel [open_csv $file $header]
    set number 1
    set seen {}
    set failed [catch {
        while {[llength [set block [read_rows $channel $file [llength $header] $number $block_lines]]]} {
            foreach fields $block {
                incr number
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
                # doubles without their text take a sixth less memory
                lappend rows($sweep) [lmap field [lrange $fields 4 end] {expr {$field + 0.0}}]
            }
        }
    } message]
    close $channel
    if {$failed} {
        error $message
    }
    if {$number < 3} {
        error "lut: $file holds no rows"
    }
    foreach axis {l wf vsb vds} {
        set grid($key,$axis) [lsort -real [dict keys [dict get $seen $axis]]]
    }
    set drain $grid($key,vds)
    if {[llength $drain] < 2} {
        error "lut: $file has one drain voltage, and gisub_w needs two"
    }

    # drain sweeps for the slope of isub at each grid voltage
    foreach vds $drain next [lrange $drain 1 end] {
        if {$next ne ""} {
            set grid($key,slope,$vds) [list $vds $next]
        } else {
            set grid($key,slope,$vds) [lrange $drain end-1 end]
        }
    }

    # every grid point must hold a sweep rising in vgs and in current
    foreach l $grid($key,l) {
        foreach wf $grid($key,wf) {
            foreach vsb $grid($key,vsb) {
                foreach vds $drain {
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
    set rows [read_csv $file $junction_header]
    set number 1
    set previous -1e9
    foreach fields $rows {
        incr number
        if {[lindex $fields 0] <= $previous} {
            error "lut: $file line $number does not rise in vr"
        }
        set previous [lindex $fields 0]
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
    variable spelling
    variable number_pattern
    set name $type,$corner,$axis,$value
    if {[info exists spelling($name)]} {
        return $spelling($name)
    }
    if {![regexp $number_pattern $value]} {
        error "lut: $what '$value' is not a number"
    }
    foreach item $grid($type,$corner,$axis) {
        if {abs($item - $value) < 1e-9} {
            set spelling($name) $item
            return $item
        }
    }
    error "lut: $type $corner has no $what $value um (table: $grid($type,$corner,$axis))"
}

# The two grid voltages around a value and the weight of the upper one. A
# value on a grid voltage reads that sweep alone, so that a current the
# neighbouring sweep lacks is not refused.
proc lut::bracket {type corner axis value what} {
    variable grid
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "lut: $what '$value' is not a number"
    }
    set values $grid($type,$corner,$axis)
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "lut: $type $corner $what $value V is outside the table ($first V to $last V)"
    }
    set index [lsearch -sorted -increasing -real -bisect $values $value]
    if {$index < 0} {
        return [list $first $first 0.0]
    }
    set low [lindex $values $index]
    if {$value == $low || $index == [llength $values] - 1} {
        return [list $low $low 0.0]
    }
    set high [lindex $values $index+1]
    set weight [expr {($value - $low) / double($high - $low)}]
    if {$weight >= 1.0} {
        return [list $high $high 0.0]
    }
    return [list $low $high $weight]
}

# table key, place and grid voltages around a lookup
proc lut::place {type corner l wf vsb vds} {
    variable grid
    if {![info exists grid($type,$corner)]} {
        read_table $type $corner
    }
    set l [exact $type $corner l $l length]
    set wf [exact $type $corner wf $wf "finger width"]
    lassign [bracket $type $corner vsb $vsb vsb] b0 b1 wb
    lassign [bracket $type $corner vds $vds vds] d0 d1 wd
    return [list $type,$corner "$type $corner l=$l wf=$wf vsb=$vsb vds=$vds" $l $wf $b0 $b1 $wb $d0 $d1 $wd]
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

# A weight of 0 or 1 gives that row as it stands, so that a row on the
# 10 nA/um floor is not pushed under it by rounding.
proc lut::blend {a b weight} {
    if {$weight == 0.0} {
        return $a
    }
    if {$weight == 1.0} {
        return $b
    }
    return [lmap x $a y $b {expr {$x + $weight * ($y - $x)}}]
}

# Index of the lower of the two rows of a rising list around a value and
# the weight of the upper one. A value past either end stops with the
# message what, held to the list's ends.
proc lut::segment {values value what} {
    set low [lsearch -sorted -increasing -real -bisect $values $value]
    set last [expr {[llength $values] - 1}]
    if {$low < 0 || $low >= $last} {
        if {$value < [lindex $values 0] - 1e-12 || $value > [lindex $values end] + 1e-12} {
            error $what
        }
        set low [expr {$low < 0 ? 0 : $last - 1}]
    }
    set first [lindex $values $low]
    return [list $low [expr {min(1.0, max(0.0, ($value - $first) / ([lindex $values $low+1] - $first)))}]]
}

# one sweep's row at log(id_w), interpolated between its two rows
proc lut::on_sweep_current {key sweep log id_w where} {
    variable curve
    variable logs
    set log_list $logs($key,$sweep)
    lassign [segment $log_list $log \
        "lut: $where: current density $id_w A/um is outside the table ([format %.3g [expr {exp([lindex $log_list 0])}]] to [format %.3g [expr {exp([lindex $log_list end])}]] A/um)"] \
        low weight
    set rows $curve($key,$sweep)
    return [blend [lindex $rows $low] [lindex $rows $low+1] $weight]
}

# one sweep's row at a gate voltage, with id_w in log between its two rows
proc lut::on_sweep_vgs {key sweep vgs where} {
    variable curve
    variable gates
    set gate_list $gates($key,$sweep)
    lassign [segment $gate_list $vgs \
        "lut: $where: vgs $vgs V is outside the table ([lindex $gate_list 0] V to [lindex $gate_list end] V)"] \
        low weight
    set rows $curve($key,$sweep)
    set a [lindex $rows $low]
    set b [lindex $rows $low+1]
    set row [blend $a $b $weight]
    if {$weight > 0.0 && $weight < 1.0} {
        lset row 1 [expr {[lindex $a 1] * pow([lindex $b 1] / [lindex $a 1], $weight)}]
    }
    return $row
}

# ln(isub_w) along one sweep at a value of its log(id_w) or vgs list,
# held to the ends of the sweep
proc lut::isub_log {rows values value} {
    set low [lsearch -sorted -increasing -real -bisect $values $value]
    if {$low < 0} {
        set isub [lindex $rows 0 end]
    } elseif {$low >= [llength $values] - 1} {
        set isub [lindex $rows end end]
    } else {
        set high [expr {$low + 1}]
        set weight [expr {($value - [lindex $values $low]) / ([lindex $values $high] - [lindex $values $low])}]
        set isub [expr {[lindex $rows $low end] + $weight * ([lindex $rows $high end] - [lindex $rows $low end])}]
    }
    return [expr {log(max($isub, 1e-30))}]
}

# Two drain sweeps' rows at weight wd: isub_w in log, the other columns
# linearly, and gisub_w added from the slope between them.
proc lut::drain_blend {lower upper d0 d1 wd} {
    set isub0 [expr {max([lindex $lower end], 1e-30)}]
    set ratio [expr {log(max([lindex $upper end], 1e-30) / $isub0)}]
    set row [blend $lower $upper $wd]
    set isub [expr {$isub0 * exp($wd * $ratio)}]
    lset row end $isub
    lappend row [expr {$isub * $ratio / ($d1 - $d0)}]
    return $row
}

# Slope of ln(isub_w) in vds at a grid drain voltage, taken towards the
# next sweep up, or down from the top one. That sweep can lack the
# current or gate voltage of the lookup, so both sweeps are read at the
# value held to its ends, rather than refusing a lookup the grid sweep
# answers.
proc lut::grid_slope {key l wf vsb vds table value} {
    variable grid
    variable curve
    upvar 0 ::lut::$table values
    lassign $grid($key,slope,$vds) a b
    set lower [list $l $wf $vsb $a]
    set upper [list $l $wf $vsb $b]
    set other [expr {$a == $vds ? $upper : $lower}]
    set held [expr {min(max($value, [lindex $values($key,$other) 0]), [lindex $values($key,$other) end])}]
    set log0 [isub_log $curve($key,$lower) $values($key,$lower) $held]
    set log1 [isub_log $curve($key,$upper) $values($key,$upper) $held]
    return [expr {($log1 - $log0) / ($b - $a)}]
}

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

# Every column and gisub_w at one body voltage, along the sweeps' log(id_w)
# (logs, value log(id_w)) or their gate voltage (gates, value vgs).
proc lut::body_at {key where l wf vsb d0 d1 wd along value {id_w {}}} {
    if {$along eq "logs"} {
        set read [list on_sweep_current $key]
        set tail [list $value $id_w $where]
    } else {
        set read [list on_sweep_vgs $key]
        set tail [list $value $where]
    }
    set row [{*}$read [list $l $wf $vsb $d0] {*}$tail]
    if {$wd > 0} {
        set upper [{*}$read [list $l $wf $vsb $d1] {*}$tail]
        return [drain_blend $row $upper $d0 $d1 $wd]
    }
    lappend row [expr {[lindex $row end] * [grid_slope $key $l $wf $vsb $d0 $along $value]}]
    return $row
}

# every column and gisub_w at log(id_w), blended over vsb
proc lut::mix {key where l wf b0 b1 wb d0 d1 wd log id_w} {
    set row [body_at $key $where $l $wf $b0 $d0 $d1 $wd logs $log $id_w]
    if {$wb > 0} {
        set row [blend $row [body_at $key $where $l $wf $b1 $d0 $d1 $wd logs $log $id_w] $wb]
    }
    lset row 1 $id_w
    return $row
}

proc lut::row_dict {row} {
    variable columns
    variable added
    set result {}
    foreach column [concat $columns $added] item $row {
        dict set result $column $item
    }
    return $result
}

proc lut::at {type corner l wf vsb vds id_w} {
    variable floor
    variable number_pattern
    if {![regexp $number_pattern $id_w]} {
        error "lut: current density '$id_w' is not a number"
    }
    if {$id_w < $floor} {
        error "lut: $type $corner current density $id_w A/um is under the 10 nA/um floor"
    }
    set place [place $type $corner $l $wf $vsb $vds]
    return [row_dict [mix {*}$place [expr {log($id_w)}] $id_w]]
}

# At a grid vsb, which is where the sizing model asks (vsb = 0), the drain
# sweeps are blended at the fixed VGS, id_w linearly, and gisub_w is the
# slope at that VGS. Against ngspice this was as close as the exact inverse
# of lut::at, or closer, and it takes half the time. Between body voltages
# the body effect moves the sweeps far apart at a fixed VGS, and that blend
# put id 5 % off, so there the exact inverse is solved and gisub_w is the
# slope at a fixed id_w, as in lut::at.
proc lut::at_vgs {type corner l wf vsb vds vgs} {
    variable floor
    variable number_pattern
    if {![regexp $number_pattern $vgs]} {
        error "lut: gate voltage '$vgs' is not a number"
    }
    lassign [place $type $corner $l $wf $vsb $vds] key where l wf b0 b1 wb d0 d1 wd
    if {$wb == 0} {
        set row [body_at $key $where $l $wf $b0 $d0 $d1 $wd gates $vgs]
        if {[lindex $row 1] < $floor} {
            error "lut: $type $corner at vgs $vgs V the current density is under the 10 nA/um floor"
        }
    } else {
        lassign [inverse $key $where $l $wf $b0 $b1 $wb $d0 $d1 $wd $vgs] log id_w
        if {$id_w < $floor} {
            error "lut: $type $corner at vgs $vgs V the current density is under the 10 nA/um floor"
        }
        set row [mix $key $where $l $wf $b0 $b1 $wb $d0 $d1 $wd $log $id_w]
    }
    set result [row_dict $row]
    dict set result vgs $vgs
    return $result
}

# ----------------------------------------------------------------------------
# Inverse
# ----------------------------------------------------------------------------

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
    set low [lsearch -sorted -increasing -real -bisect $gate_list $vgs]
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

# The log(id_w) and id_w at which the bilinearly weighted sweeps give VGS.
# Between the rows of all the sweeps that gate voltage is linear in
# log(id_w), so the row pair is found by bisection and the point within it
# solved.
proc lut::inverse {key where l wf b0 b1 wb d0 d1 wd vgs} {
    variable curve
    variable logs
    variable gates
    set sweeps {}
    foreach {vsb_grid vsb_weight} [list $b0 [expr {1 - $wb}] $b1 $wb] {
        foreach {vds_grid vds_weight} [list $d0 [expr {1 - $wd}] $d1 $wd] {
            set weight [expr {$vsb_weight * $vds_weight}]
            if {$weight > 0} {
                lappend sweeps [list $l $wf $vsb_grid $vds_grid] $weight
            }
        }
    }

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
        for {set index [expr {[lsearch -sorted -increasing -real -bisect $log_list [lindex $low 0]] + 1}]} \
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
        return [list $low_log $low_id]
    }
    if {$weight == 1.0} {
        return [list $high_log $high_id]
    }
    set log [expr {$low_log + $weight * ($high_log - $low_log)}]
    return [list $log [expr {exp($log)}]]
}

# ----------------------------------------------------------------------------
# Junction
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------

# The kit shifts vth0 at its process corners by an amount that falls with
# the total width of the device, while every table device is one finger.
# TYPE_CORNER_width.csv holds the shift of a device of total width W
# against one 1 um finger, which is interpolated in 1/W.
proc lut::read_width {type corner} {
    variable width
    variable width_header
    set key $type,$corner
    if {[info exists width($key)]} {
        return
    }
    check_name $type $corner
    set file [path ${type}_${corner}_width]
    set table {}
    set number 1
    foreach fields [read_csv $file $width_header] {
        incr number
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
    dict for {l rows} $table {
        if {[llength $rows] < 2} {
            error "lut: $file has one width at l=$l"
        }
    }
    set width($key) $table
}

proc lut::width_shift {type corner l w} {
    variable width
    read_width $type $corner
    foreach {value what} [list $l length $w width] {
        if {![number $value]} {
            error "lut: $what '$value' is not a number"
        }
    }
    set table $width($type,$corner)
    set rows {}
    dict for {length list} $table {
        if {abs($length - $l) < 1e-9} {
            set rows $list
        }
    }
    if {$rows eq ""} {
        error "lut: $type $corner has no width probes at length $l um (lengths: [lsort -real [dict keys $table]])"
    }
    if {$w < [lindex $rows 0 0] - 1e-9 || $w > [lindex $rows end 0] + 1e-9} {
        error "lut: $type $corner total width $w um is outside the width probes ([lindex $rows 0 0] um to [lindex $rows end 0] um)"
    }
    set widths [lmap row $rows {lindex $row 0}]
    set index [expr {min(max([lsearch -sorted -increasing -real -bisect $widths $w], 0), [llength $rows] - 2)}]
    lassign [lindex $rows $index] w0 d0
    lassign [lindex $rows $index+1] w1 d1
    set weight [expr {(1.0 / $w - 1.0 / $w0) / (1.0 / $w1 - 1.0 / $w0)}]
    return [expr {$d0 + min(1.0, max(0.0, $weight)) * ($d1 - $d0)}]
}
