# ----------------------------------------------------------------------------
# test_lut_sim.tcl  Device tables against a second ngspice run
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests lut_sim]
set cases [file join $root tests cases lut_sim]
source [file join $root sizing lut.tcl]

# the error message of a script, or its result when it has none
proc error_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
# A device given id_w is biased at the vgs that lut::at gives for it, and
# one given vgs is looked up with lut::at_vgs. The vds of 0.9 V, 1 V, 1.4 V
# and 2.35 V and the vsb of 0.6 V lie between grid voltages.

set points {
    nfet_tt_long   nfet tt_27   2    7.5  0    1.2   id_w 1e-6
    nfet_tt_body   nfet tt_27   0.5  1    0.6  0.9   id_w 3e-6
    pfet_tt        pfet tt_27   1    4    0    1     id_w 5e-7
    pfet_ss_long   pfet ss_m40  2    4    0    0.5   id_w 1e-6
    nfet_ss_body   nfet ss_m40  4    2    0.4  2.35  id_w 1e-7
    nfet_tt_gate   nfet tt_27   1    2    0.6  1.4   vgs  1.2
    pfet_tt_gate   pfet tt_27   2    4    0    1.4   vgs  1.1
}

# drain junctions: width, drain area and perimeter, reverse voltage
set junctions {
    nfet_tt_drain  nfet tt_27   7.5  4.5  16.2  1.65
    pfet_ss_drain  pfet ss_m40  4    2.4  9.2   0.75
}

# Impact-ionization current at a current density. Two more devices at the
# same gate voltage sit drain_step above and below vds, for the slope.
set impact {
    pfet_ff_isub   pfet ff_125  2    2    0    1.95  1e-6
}
set drain_step 0.01

# Threshold shift of count fingers against one, both of width fw, at a
# bias apart from the width probes of the sweep. The second is how the
# sizing model uses the table, against a table device of 7.5 um.
set shifts {
    nfet_ss_shift  nfet ss_m40  2    1    12   1.2   1.0
    nfet_ss_wide   nfet ss_m40  2    7.5  12   1.2   1.0
}

# largest relative difference of table from simulation
set limits {
    id_w    0.02
    gm_id   0.03
    cgg_w   0.03
    vea     0.10
    capbd   0.02
    isub_w  0.30
    gisub_w 0.20
    gds_w   0.10
}

# threshold shifts: 20 % or 1 mV, whichever is larger
set shift_limit 0.20
set shift_floor 1e-3

set frequency 1e6

proc lookup {type corner l wf vsb vds by value} {
    if {$by eq "vgs"} {
        return [lut::at_vgs $type $corner $l $wf $vsb $vds $value]
    }
    return [lut::at $type $corner $l $wf $vsb $vds $value]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc decimal {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# the value of "NAME = NUMBER" in an ngspice log; missing, garbled or
# repeated values stop
proc reading {log name} {
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "$log: no value of $name"
    }
    if {[llength $found] > 1} {
        error "$log: $name is printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![decimal $value]} {
        error "$log: $name = $value is not a number"
    }
    return $value
}

# relative difference of the table value from the simulated one, or an
# error when either is not a number or the simulated one is zero
proc deviation {table simulated} {
    foreach value [list $table $simulated] {
        if {![decimal $value]} {
            error "'$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "the simulated value is zero"
    }
    return [expr {$table / double($simulated) - 1}]
}

proc within {quantity table simulated} {
    if {$quantity eq "dvth"} {
        foreach value [list $table $simulated] {
            if {![decimal $value]} {
                error "'$value' is not a number"
            }
        }
        return [expr {abs($table - $simulated) <= max($::shift_limit * abs($simulated), $::shift_floor)}]
    }
    set limit [dict get $::limits $quantity]
    return [expr {abs([deviation $table $simulated]) <= $limit}]
}

# ----------------------------------------------------------------------------
# Checks of the comparison
# ----------------------------------------------------------------------------

foreach {quantity limit} $limits {
    foreach {name ratio result} [list \
        inside_high [expr {1 + 0.99 * $limit}] 1 \
        past_high   [expr {1 + 1.01 * $limit}] 0 \
        inside_low  [expr {1 - 0.99 * $limit}] 1 \
        past_low    [expr {1 - 1.01 * $limit}] 0 \
        double      2                          0 \
        half        0.5                        0 \
        sign        -1                         0] {
        test limit-$quantity-$name "$quantity at $ratio of the simulated value" -body {
            list [within $quantity [expr {$ratio * 3.7e-6}] 3.7e-6] \
                 [within $quantity [expr {$ratio * -3.7e-6}] -3.7e-6]
        } -result [list $result $result]
    }
}
# 10 mV is judged by its 20 %, 0.5 mV by the 1 mV floor, under which a
# turned sign is not seen
foreach {name table simulated result} {
    inside_high  0.01198   0.01     1
    past_high    0.01202   0.01     0
    inside_low   -0.00802  -0.01    1
    past_low     -0.00798  -0.01    0
    double       -0.02     -0.01    0
    half         0.005     0.01     0
    sign         0.01      -0.01    0
    floor_inside 0.00149   0.0005   1
    floor_past   -0.00051  0.0005   0
    floor_sign   -0.0005   0.0005   1
} {
    test limit-dvth-$name "a shift of $table V against $simulated V" -body {
        within dvth $table $simulated
    } -result $result
}
test limit-dvth-garbled "a garbled shift stops" -body {
    error_of {within dvth 2mV 0.002}
} -result "'2mV' is not a number"

foreach {name table simulated message} {
    garbled_table 1.2x     1.2  "'1.2x' is not a number"
    garbled_sim   1.2      nan  "'nan' is not a number"
    missing_table {}       1.2  "'' is not a number"
    zero_sim      1.2      0.0  "the simulated value is zero"
} {
    test deviation-$name "a comparison with $name stops" -body {
        error_of {within id_w $table $simulated}
    } -result $message
}
foreach {name result} {
    good     1.25e-05
    missing  "*/missing.txt: no value of gm_point"
    garbled  "*/garbled.txt: gm_point = 1.2e-5 S is not a number"
    twice    "*/twice.txt: gm_point is printed 2 times"
    nan      "*/nan.txt: gm_point = nan is not a number"
} {
    test reading-$name "a log with $name gm_point" -body {
        error_of {reading [file join $cases $name.txt] gm_point}
    } -match glob -result $result
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc device {type} {
    return sky130_fd_pr__${type}_g5v0d10v5
}

# One deck for each corner, with every device on its own nodes. The pfet
# has its source at ground, as in the sweep, so its voltages are negated.
proc write_deck {folder corner} {
    global points junctions impact shifts drain_step env frequency
    regexp {^([a-z]+)_(m?[0-9]+)$} $corner -> section temperature
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* lut_sim $corner, written by tests/test_lut_sim.tcl" \
                   ".lib $library $section" ".temp [string map {m -} $temperature]" ""]
    set control [list ".control" "set numdgt=8" "op"]
    set first_ac {}
    set second_ac {}
    set swap {}

    foreach {name type point_corner l wf vsb vds by value} $points {
        if {$point_corner ne $corner} {
            continue
        }
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set vgs [dict get [lookup $type $corner $l $wf $vsb $vds $by $value] vgs]
        lappend lines \
            "vd_$name d_$name 0 dc [expr {$sign * $vds}] ac 0" \
            "vg_$name g_$name 0 dc [expr {$sign * $vgs}] ac 1" \
            "vb_$name b_$name 0 dc [expr {-$sign * $vsb}]" \
            "x_$name d_$name g_$name 0 b_$name [device $type] l=$l w=$wf nf=1 ad=0 as=0 pd=0 ps=0" ""
        lappend control "let id_$name = abs(i(vd_$name))" "print id_$name"
        lappend first_ac \
            "let gm_$name = -real(i(vd_$name))" "print gm_$name" \
            "let cgg_$name = -imag(i(vg_$name)) / (2 * pi * $frequency)" "print cgg_$name"
        lappend swap "alter @vg_$name\[acmag\] = 0" "alter @vd_$name\[acmag\] = 1"
        lappend second_ac "let gds_$name = -real(i(vd_$name))" "print gds_$name"
    }

    foreach {name type point_corner w ad pd vr} $junctions {
        if {$point_corner ne $corner} {
            continue
        }
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        lappend lines \
            "vr_$name r_$name 0 dc [expr {$sign * $vr}]" \
            "x_$name r_$name 0 0 0 [device $type] l=1 w=$w nf=1 ad=$ad pd=$pd as=0 ps=0" ""
        lappend control "let capbd_$name = @m.x_$name.m[device $type]\[capbd\]" "print capbd_$name"
    }

    foreach {name type point_corner l wf vsb vds id_w} $impact {
        if {$point_corner ne $corner} {
            continue
        }
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set vgs [dict get [lut::at $type $corner $l $wf $vsb $vds $id_w] vgs]
        lappend lines \
            "vg_$name g_$name 0 dc [expr {$sign * $vgs}] ac 1" \
            "vb_$name b_$name 0 dc [expr {-$sign * $vsb}]"
        foreach {suffix offset} [list "" 0 _lo [expr {-$drain_step}] _hi $drain_step] {
            set instance $name$suffix
            lappend lines \
                "vd_$instance d_$instance 0 dc [expr {$sign * ($vds + $offset)}] ac 0" \
                "x_$instance d_$instance g_$name 0 b_$name [device $type] l=$l w=$wf nf=1 ad=0 as=0 pd=0 ps=0"
            lappend control "let isub_$instance = abs(@m.x_$instance.m[device $type]\[isub\])" "print isub_$instance"
        }
        lappend lines ""
        lappend control "let id_$name = abs(i(vd_$name))" "print id_$name"
        lappend swap "alter @vg_$name\[acmag\] = 0" "alter @vd_$name\[acmag\] = 1"
        lappend second_ac "let gds_$name = -real(i(vd_$name))" "print gds_$name"
    }

    foreach {name type point_corner l fw count vds vgs} $shifts {
        if {$point_corner ne $corner} {
            continue
        }
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        lappend lines \
            "vd_$name d_$name 0 dc [expr {$sign * $vds}]" \
            "vg_$name g_$name 0 dc [expr {$sign * $vgs}]"
        foreach {suffix fingers} [list _one 1 _many $count] {
            lappend lines "x_$name$suffix d_$name g_$name 0 0 [device $type] l=$l w=[expr {$fingers * $fw}] nf=$fingers ad=0 as=0 pd=0 ps=0"
            lappend control "let vth_$name$suffix = abs(@m.x_$name$suffix.m[device $type]\[vth\])" "print vth_$name$suffix"
        }
        lappend lines ""
    }

    lappend control "ac lin 1 $frequency $frequency" {*}$first_ac {*}$swap \
        "ac lin 1 $frequency $frequency" {*}$second_ac "quit 0" ".endc"
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts $channel [join [concat $lines $control [list .end]] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set env(OMP_NUM_THREADS) 1
file delete -force $work
file mkdir $work

set table_folder [file join $root build lut]
set corners {tt_27 ss_m40 ff_125}
set ran {}
test tables-read "the tables of the points read" -body {
    lut::load $table_folder
    foreach {name type corner l wf vsb vds by value} $points {
        lookup $type $corner $l $wf $vsb $vds $by $value
    }
    foreach {name type corner w ad pd vr} $junctions {
        lut::junction $type $corner $vr
    }
    foreach {name type corner l wf vsb vds id_w} $impact {
        lut::at $type $corner $l $wf $vsb $vds $id_w
    }
    foreach {name type corner l fw count vds vgs} $shifts {
        lut::width_shift $type $corner $l [expr {$count * $fw}]
    }
    return ok
} -result ok

# The corners run side by side, one ngspice thread each.
set pipes {}
foreach corner $corners {
    set folder [file join $work $corner]
    if {[catch {write_deck $folder $corner} message]} {
        puts stderr "$corner: no deck: $message"
        continue
    }
    set script "cd [list $folder] && exec ngspice -b deck.spice > run.log 2>&1"
    dict set pipes $corner [open |[list sh -c $script] r]
}
foreach corner $corners {
    set log [file join $work $corner run.log]
    set status "no deck"
    if {[dict exists $pipes $corner]} {
        set status ok
        if {[catch {close [dict get $pipes $corner]}]} {
            set status "ngspice failed"
        } elseif {[catch {open $log r} channel]} {
            set status "no log"
        } else {
            foreach line [split [read $channel] \n] {
                if {[regexp -nocase {error|no such vector|not found|singular|timestep too small} $line]} {
                    set status "ngspice reported: $line"
                    break
                }
            }
            close $channel
        }
    }
    dict set ran $corner $status
    test run-$corner "ngspice runs the $corner deck clean" -body {
        dict get $ran $corner
    } -result ok
}

# ----------------------------------------------------------------------------
# Tables against simulation
# ----------------------------------------------------------------------------

# simulated value of a table column, from the log of the point's corner
proc simulated {quantity log name wf} {
    set id [reading $log id_$name]
    switch $quantity {
        id_w  { return [expr {$id / $wf}] }
        gm_id { return [expr {[reading $log gm_$name] / $id}] }
        cgg_w { return [expr {[reading $log cgg_$name] / $wf}] }
        vea   { return [expr {$id / [reading $log gds_$name]}] }
    }
    error "no quantity $quantity"
}

# Compares one value and adds a line to the report. Returns ok, or what
# differs or could not be read.
set report {}
proc compare {point quantity table script} {
    global report
    if {[catch {
        set simulated [uplevel 1 $script]
        set deviation [deviation $table $simulated]
    } message]} {
        lappend report [format "%-15s %-7s %12.5g %12s  %s" $point $quantity $table - $message]
        return $message
    }
    set pass [within $quantity $table $simulated]
    lappend report [format "%-15s %-7s %12.5g %12.5g %+7.2f %%  %s" $point $quantity $table \
                        $simulated [expr {100 * $deviation}] [expr {$pass ? "ok" : "FAIL"}]]
    if {$pass} {
        return ok
    }
    return "table $table, simulated $simulated, [format %+.2f [expr {100 * $deviation}]] %"
}

foreach {name type corner l wf vsb vds by value} $points {
    set log [file join $work $corner run.log]
    foreach quantity {id_w gm_id cgg_w vea} {
        test sim-$name-$quantity "$quantity of $type $corner l=$l wf=$wf vsb=$vsb vds=$vds $by=$value" -body {
            set table [dict get [lookup $type $corner $l $wf $vsb $vds $by $value] $quantity]
            compare $name $quantity $table {simulated $quantity $log $name $wf}
        } -result ok
    }
}

foreach {name type corner w ad pd vr} $junctions {
    set log [file join $work $corner run.log]
    test sim-$name-capbd "drain junction of $type $corner w=$w ad=$ad pd=$pd at $vr V" -body {
        set cj [lut::junction $type $corner $vr]
        set table [expr {$ad * [dict get $cj cj_area] + ($pd - $w) * [dict get $cj cj_side] \
                             + $w * [dict get $cj cj_gate]}]
        compare $name capbd $table {reading $log capbd_$name}
    } -result ok
}

foreach {name type corner l wf vsb vds id_w} $impact {
    set log [file join $work $corner run.log]
    set point [lut::at $type $corner $l $wf $vsb $vds $id_w]
    foreach {quantity table script} [list \
        isub_w  [dict get $point isub_w] \
            {expr {[reading $log isub_$name] / $wf}} \
        gisub_w [dict get $point gisub_w] \
            {expr {([reading $log isub_${name}_hi] - [reading $log isub_${name}_lo]) / (2 * $drain_step * $wf)}} \
        gds_w   [expr {$id_w / [dict get $point vea] + [dict get $point gisub_w]}] \
            {expr {[reading $log gds_$name] / $wf}}] {
        test sim-$name-$quantity "$quantity of $type $corner l=$l wf=$wf vsb=$vsb vds=$vds id_w=$id_w" -body {
            compare $name $quantity $table $script
        } -result ok
    }
}

foreach {name type corner l fw count vds vgs} $shifts {
    set log [file join $work $corner run.log]
    set w [expr {$count * $fw}]
    test sim-$name-dvth "threshold shift of $count x $fw um against 1 x $fw um, $type $corner l=$l" -body {
        set table [expr {[lut::width_shift $type $corner $l $w] - [lut::width_shift $type $corner $l $fw]}]
        compare $name dvth $table {expr {[reading $log vth_${name}_many] - [reading $log vth_${name}_one]}}
    } -result ok
}

puts [join $report \n]

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
