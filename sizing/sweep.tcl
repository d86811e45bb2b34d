# ----------------------------------------------------------------------------
# sweep.tcl  ngspice sweep decks for the device tables
# ----------------------------------------------------------------------------
# tclsh sizing/sweep.tcl runs             names of the runs, one a line
# tclsh sizing/sweep.tcl deck RUN FOLDER  deck.spice, width.spice and plan.txt of one run

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

set types          {nfet pfet}
set corners        {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125 sf_m40 sf_125 fs_m40 fs_125}
set lengths        {0.5 0.6 0.8 1 1.5 2 2.5 3 4 6 8}
set widths         {1 2 4 7.5}
set drain_voltages {0.1 0.2 0.3 0.5 0.8 1.2 1.65 2.1 2.6 3.1}
set body_voltages(nfet) {0 0.4 0.8 1.2 1.6 2.0}
set body_voltages(pfet) {0}
set gate_stop      3.3
set gate_step      0.02
set current_floor  1e-9

# junction probes: one width, an area alone and a field-side perimeter alone
set probe_l        1
set probe_w        4
set probe_area     100
set probe_side     100
set reverse_stop   3.6
set reverse_step   0.1

# Threshold shift with total width. The kit's corner shift of vth0 scales
# with the total width of a device, not with its finger width, so devices
# of one finger width apart from the table's single finger are probed.
set shift_width    1
set shift_counts   {1 2 4 8 16 32 64 128}
set shift_drain    1.65
set shift_gate     1.2

# operating-point values read from every sweep instance, in column order
set quantities {id gm gmbs gds vth cgg cgs cgd cdd cgso cgdo cgbo isub}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc device {type} {
    return sky130_fd_pr__${type}_g5v0d10v5
}

proc vector {instance type quantity} {
    return "@m.$instance.m[device $type]\[$quantity\]"
}

# The pfet is drawn with its source at ground, so its drain, gate and body
# voltages are the negatives of the table's magnitudes.
proc deck {run folder} {
    global types corners lengths widths drain_voltages body_voltages
    global gate_stop gate_step current_floor quantities env
    global probe_l probe_w probe_area probe_side reverse_stop reverse_step
    global shift_width shift_counts shift_drain shift_gate

    if {![regexp {^(nfet|pfet)_(tt|ss|ff|sf|fs)_(m?[0-9]+)$} $run -> type section temperature]} {
        error "sweep.tcl: run '$run' is not TYPE_SECTION_TEMPERATURE"
    }
    if {[lsearch -exact $corners ${section}_$temperature] < 0} {
        error "sweep.tcl: corner ${section}_$temperature is not one of: $corners"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "sweep.tcl: PDK_ROOT is not set"
    }
    set celsius [string map {m -} $temperature]
    set sign [expr {$type eq "nfet" ? 1 : -1}]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    set instances {}
    set index 0
    foreach l $lengths {
        foreach wf $widths {
            lappend instances x$index $l $wf
            incr index
        }
    }

    set lines [list "* $run device sweep, written by sizing/sweep.tcl" \
                   ".lib $library $section" ".temp $celsius" ""]

    # sweep instances on shared nodes
    lappend lines "vd d 0 0" "vg g 0 0" "vb b 0 0"
    foreach {name l wf} $instances {
        lappend lines "$name d g 0 b [device $type] l=$l w=$wf nf=1 ad=0 as=0 pd=0 ps=0"
    }

    # junction probes, gate, source and body grounded
    lappend lines "" "vr r 0 0"
    set probes [list \
        xj0 "ad=0 pd=$probe_w" \
        xj1 "ad=$probe_area pd=$probe_w" \
        xj2 "ad=0 pd=[expr {$probe_w + $probe_side}]"]
    foreach {name geometry} $probes {
        lappend lines "$name r 0 0 0 [device $type] l=$probe_l w=$probe_w nf=1 as=0 ps=0 $geometry"
    }

    # width probes, in a deck of their own so that the sweeps stay small
    set width_lines [list "* $run width probes, written by sizing/sweep.tcl" \
                         ".lib $library $section" ".temp $celsius" "" \
                         "vsd sd 0 [expr {$sign * $shift_drain}]" \
                         "vsg sg 0 [expr {$sign * $shift_gate}]"]
    set shifts {}
    set index 0
    foreach l $lengths {
        foreach count $shift_counts {
            set name xs$index
            lappend shifts $name $l $count
            lappend width_lines "$name sd sg 0 0 [device $type] l=$l w=[expr {$count * $shift_width}] nf=$count ad=0 as=0 pd=0 ps=0"
            incr index
        }
    }

    # control block
    set saved {}
    foreach {name l wf} $instances {
        foreach quantity $quantities {
            lappend saved [vector $name $type $quantity]
        }
    }
    set junction {}
    foreach {name geometry} $probes {
        lappend junction [vector $name $type capbd]
    }
    set width_vth {}
    foreach {name l count} $shifts {
        lappend width_vth [vector $name $type vth]
    }
    lappend width_lines "" ".control" "set wr_singlescale"
    foreach item $width_vth {
        lappend width_lines "save $item"
    }
    lappend width_lines "dc vsg [expr {$sign * $shift_gate}] [expr {$sign * $shift_gate}] 0.1" \
        "wrdata width.txt $width_vth" "quit 0" ".endc" ".end"

    lappend lines "" ".control" "set wr_singlescale" "set appendwrite"
    foreach item [concat $saved $junction] {
        lappend lines "save $item"
    }

    set plan [list "type $type" "corner ${section}_$temperature" \
                  "gate [expr {round($gate_stop / $gate_step) + 1}] $gate_step" \
                  "floor $current_floor" "quantities $quantities"]
    foreach {name l wf} $instances {
        lappend plan "instance $l $wf"
    }
    foreach vsb $body_voltages($type) {
        foreach vds $drain_voltages {
            lappend plan "bias $vsb $vds"
            lappend lines "alter vd dc=[expr {$sign * $vds}]" \
                "alter vb dc=[expr {-$sign * $vsb}]" \
                "dc vg 0 [expr {$sign * $gate_stop}] [expr {$sign * $gate_step}]" \
                "wrdata sweep.txt $saved" "destroy all"
        }
    }
    lappend plan "reverse [expr {round($reverse_stop / $reverse_step) + 1}] $reverse_step" \
        "probe $probe_w $probe_area $probe_side"
    foreach {name l count} $shifts {
        lappend plan "width $l [expr {$count * $shift_width}]"
    }
    lappend lines "alter vd dc=0" "alter vb dc=0" \
        "dc vr 0 [expr {$sign * $reverse_stop}] [expr {$sign * $reverse_step}]" \
        "wrdata junction.txt $junction" "quit 0" ".endc" ".end"

    file mkdir $folder
    foreach {file content} [list deck.spice $lines width.spice $width_lines plan.txt $plan] {
        set channel [open [file join $folder $file] w]
        puts $channel [join $content \n]
        close $channel
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    runs {
        foreach type $types {
            foreach corner $corners {
                puts ${type}_$corner
            }
        }
    }
    deck {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh sizing/sweep.tcl deck RUN FOLDER"
            exit 2
        }
        if {[catch {deck {*}[lrange $argv 1 end]} message]} {
            puts stderr $message
            exit 1
        }
    }
    default {
        puts stderr "usage: tclsh sizing/sweep.tcl runs | deck RUN FOLDER"
        exit 2
    }
}
