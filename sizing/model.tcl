# ----------------------------------------------------------------------------
# model.tcl  gm/ID model of aartil_ota at one corner
# ----------------------------------------------------------------------------
# A design is a dict with the names of cells/aartil_ota/sizes.tcl. A corner
# is a dict from limits.tcl. Currents are in A, lengths in um, capacitances
# in F, frequencies in Hz.

namespace eval ota {
    variable pi 3.14159265358979
    variable memo
    array set memo {}
    variable memo_step 0
    variable settle 2e-4
    variable front
    array set front {}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# width, length, finger width and finger count of each device
proc ota::geometry {design device} {
    dict with design {}
    switch -- $device {
        M1 - M2 { return [list [expr {$pair_w * $pair_units}] $pair_l \
                              [expr {$pair_w / double($pair_fingers)}] [expr {$pair_units * $pair_fingers}]] }
        M3 - M4 { return [list [expr {$load_w * $load_units}] $load_l \
                              [expr {$load_w / double($load_fingers)}] [expr {$load_units * $load_fingers}]] }
        M5 - M6 { return [list [expr {$load_w * $mirror_units}] $load_l \
                              [expr {$load_w / double($load_fingers)}] [expr {$mirror_units * $load_fingers}]] }
        M7 - M8 { return [list [expr {$sink_w * $sink_units}] $sink_l \
                              [expr {$sink_w / double($sink_fingers)}] [expr {$sink_units * $sink_fingers}]] }
        M9      { return [list [expr {$bias_w * $bias_units}] $bias_l \
                              [expr {$bias_w / double($bias_fingers)}] [expr {$bias_units * $bias_fingers}]] }
        M10     { return [list [expr {$bias_w * $tail_units}] $bias_l \
                              [expr {$bias_w / double($bias_fingers)}] [expr {$tail_units * $bias_fingers}]] }
    }
    error "model: no device $device"
}

proc ota::type_of {device} {
    return [expr {$device in {M3 M4 M5 M6} ? "pfet" : "nfet"}]
}

# The table corner of a specification corner, such as ss_m40.
proc ota::table_corner {corner} {
    set temp [dict get $corner temp]
    set name [expr {$temp < 0 ? "m[expr {int(round(-$temp))}]" : int(round($temp))}]
    return "[dict get $corner process]_$name"
}

# Threshold shift of a device of total width w against its table device,
# one finger of width fw.
proc ota::shift {type table l fw w} {
    variable memo
    set key [list shift $type $table $l $fw $w]
    if {![info exists memo($key)]} {
        set memo($key) [expr {[lut::width_shift $type $table $l $w] - [lut::width_shift $type $table $l $fw]}]
    }
    return $memo($key)
}

# A lookup at a current, memoized while the search runs. The memo rounds
# voltages and the current density, so it serves the search only; the
# final points are evaluated again without it.
proc ota::at {type table l fw w vsb vds id_w} {
    variable memo
    variable memo_step
    set dvth [shift $type $table $l $fw $w]
    if {$memo_step == 0} {
        set point [lut::at $type $table $l $fw $vsb $vds $id_w]
    } else {
        set key [list $type $table $l $fw [expr {round($vsb / $memo_step)}] \
                     [expr {round($vds / $memo_step)}] [expr {round(log($id_w) * 200)}]]
        if {![info exists memo($key)]} {
            set memo($key) [lut::at $type $table $l $fw $vsb $vds $id_w]
        }
        set point $memo($key)
    }
    dict set point vgs [expr {[dict get $point vgs] + $dvth}]
    return $point
}

proc ota::at_vgs {type table l fw w vsb vds vgs} {
    set dvth [shift $type $table $l $fw $w]
    set point [lut::at_vgs $type $table $l $fw $vsb $vds [expr {$vgs - $dvth}]]
    dict set point vgs $vgs
    return $point
}

# Drain current of a device at a table point: the channel and the
# impact-ionization current to the body.
proc ota::drain {point w} {
    return [expr {([dict get $point id_w] + [dict get $point isub_w]) * $w}]
}

# Diode-connected device carrying current: the drain voltage equals the
# gate voltage, found by passes of the table from a first guess until it
# moves less than settle.
proc ota::diode {type table l fw w ws current vsb {guess 1.0}} {
    variable settle
    set vds $guess
    for {set pass 0} {$pass < 8} {incr pass} {
        set point [at $type $table $l $fw $ws $vsb $vds [expr {$current / $w}]]
        set vgs [dict get $point vgs]
        if {abs($vgs - $vds) < $settle} {
            break
        }
        set vds $vgs
    }
    return $point
}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

# Bias diode, tail, pair and loads, until the tail voltage settles.
proc ota::front {table vdd vcm ibias widths shifts lengths fingers} {
    variable settle
    array set w $widths
    array set ws $shifts
    array set l $lengths
    array set fw $fingers
    set p9 [diode nfet $table $l(M9) $fw(M9) $w(M9) $ws(M9) $ibias 0]
    set vgs9 [dict get $p9 vgs]
    set vtail 0.8
    set vsg3 1.2
    for {set pass 0} {$pass < 8} {incr pass} {
        set p10 [at_vgs nfet $table $l(M9) $fw(M10) $ws(M10) 0 $vtail $vgs9]
        set i10 [expr {[dict get $p10 id_w] * $w(M10)}]
        set i1 [expr {$i10 / 2}]
        set p3 [diode pfet $table $l(M3) $fw(M3) $w(M3) $ws(M3) $i1 0 $vsg3]
        set vsg3 [dict get $p3 vgs]
        set vn1 [expr {$vdd - $vsg3}]
        set p1 [at nfet $table $l(M1) $fw(M1) $ws(M1) $vtail [expr {$vn1 - $vtail}] [expr {$i1 / $w(M1)}]]
        set last $vtail
        set vtail [expr {$vcm - [dict get $p1 vgs]}]
        if {abs($vtail - $last) < $settle} {
            break
        }
    }
    return [list $p9 $p10 $p3 $p1 $vgs9 $vsg3 $vn1 $vtail $i10 $i1]
}

# Every device at the corner, with inp and out both at vcm. Each entry holds
# the table point and the device's w, l, fw, nf, id, vgs, vds and vsb.
# The kit shifts the threshold at its corners by the width of each
# instance. The schematic gives a device one instance of its whole width,
# and the extracted layout one instance per finger, so the layout view
# takes the shift of one finger, which is the table's own.
proc ota::op {design corner {view schematic}} {
    set table [table_corner $corner]
    set vdd [dict get $corner vdd]
    set vcm [dict get [dict get $corner params] vcm]
    set ibias [dict get $design bias_current]

    foreach device {M1 M3 M5 M6 M7 M8 M9 M10} {
        lassign [geometry $design $device] w($device) l($device) fw($device) nf($device)
        set ws($device) [expr {$view eq "layout" ? $fw($device) : $w($device)}]
    }

    # The bias, tail, pair and load part depends on none of the mirror and
    # sink sizes, which the search varies innermost, so the last one of
    # each table, supply and input level is kept.
    variable settle
    variable front
    variable memo_step
    set front_key [list $memo_step $view $vdd $vcm $ibias]
    foreach device {M1 M3 M9 M10} {
        lappend front_key $w($device) $l($device) $fw($device)
    }
    set slot [list $table $vdd $vcm]
    if {[info exists front($slot)] && [lindex $front($slot) 0] eq $front_key} {
        lassign [lindex $front($slot) 1] p9 p10 p3 p1 vgs9 vsg3 vn1 vtail i10 i1
    } else {
        lassign [front $table $vdd $vcm $ibias [array get w] [array get ws] [array get l] [array get fw]] \
            p9 p10 p3 p1 vgs9 vsg3 vn1 vtail i10 i1
        set front($slot) [list $front_key [list $p9 $p10 $p3 $p1 $vgs9 $vsg3 $vn1 $vtail $i10 $i1]]
    }

    # mirrors: M5 into the M7 diode, M6 against M8 at the output
    set vn5 1.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set p5 [at_vgs pfet $table $l(M5) $fw(M5) $ws(M5) 0 [expr {$vdd - $vn5}] $vsg3]
        set i5 [drain $p5 $w(M5)]
        set p7 [diode nfet $table $l(M7) $fw(M7) $w(M7) $ws(M7) $i5 0 $vn5]
        set last $vn5
        set vn5 [dict get $p7 vgs]
        if {abs($vn5 - $last) < $settle} {
            break
        }
    }
    set p6 [at_vgs pfet $table $l(M6) $fw(M6) $ws(M6) 0 [expr {$vdd - $vcm}] $vsg3]
    set i6 [drain $p6 $w(M6)]
    set p8 [at_vgs nfet $table $l(M8) $fw(M8) $ws(M8) 0 $vcm $vn5]
    set i8 [drain $p8 $w(M8)]

    set op [dict create table $table vdd $vdd vcm $vcm ibias $ibias \
                vtail $vtail vn1 $vn1 vn5 $vn5]
    foreach {device point id vgs vds vsb} [list \
            M1 $p1 $i1 [dict get $p1 vgs] [expr {$vn1 - $vtail}] $vtail \
            M3 $p3 $i1 $vsg3 $vsg3 0 \
            M5 $p5 $i5 $vsg3 [expr {$vdd - $vn5}] 0 \
            M6 $p6 $i6 $vsg3 [expr {$vdd - $vcm}] 0 \
            M7 $p7 $i5 $vn5 $vn5 0 \
            M8 $p8 $i8 $vn5 $vcm 0 \
            M9 $p9 $ibias $vgs9 $vgs9 0 \
            M10 $p10 $i10 $vgs9 $vtail 0] {
        dict set op $device [dict merge $point [dict create \
            w $w($device) l $l($device) fw $fw($device) nf $nf($device) \
            id $id vgs $vgs vds $vds vsb $vsb]]
    }
    return $op
}

# small-signal values of one device of the operating point
proc ota::small {op device} {
    set entry [dict get $op $device]
    set id [dict get $entry id]
    set w [dict get $entry w]
    set cgg [expr {$w * [dict get $entry cgg_w]}]
    set cgs [expr {$w * [dict get $entry cgs_w]}]
    set cgd [expr {$w * [dict get $entry cgd_w]}]
    return [dict create \
        gm  [expr {[dict get $entry gm_id] * $id}] \
        gds [expr {[dict get $entry id_w] * $w / [dict get $entry vea] + [dict get $entry gisub_w] * $w}] \
        cgg $cgg cgs $cgs cgd $cgd \
        cgb [expr {max(0.0, $cgg - $cgs - $cgd)}] \
        cdd [expr {$w * [dict get $entry cdd_w]}]]
}

# ----------------------------------------------------------------------------
# Junctions and wiring
# ----------------------------------------------------------------------------

# Drain junction of a device whose fingers share drains in pairs. The
# schematic view takes the kit symbol's areas (0.29 um of diffusion), the
# layout view the drawn diffusion between two gates.
proc ota::junction {op device view diffusion} {
    set entry [dict get $op $device]
    set type [type_of $device]
    set fw [dict get $entry fw]
    set nf [dict get $entry nf]
    set drains [expr {($nf + 1) / 2}]
    set length [expr {$view eq "schematic" ? 0.29 : $diffusion}]
    set area [expr {$drains * $fw * $length}]
    set gate_edge [expr {$nf * $fw}]
    set side [expr {2 * $drains * $length}]
    set vr [expr {$type eq "nfet" ? [dict get $entry vds] + [dict get $entry vsb] \
                                   : [dict get $entry vds]}]
    set cj [lut::junction $type [dict get $op table] $vr]
    return [expr {[dict get $cj cj_area] * $area + [dict get $cj cj_side] * $side \
                + [dict get $cj cj_gate] * $gate_edge}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Loop gain in unity gain, split into the path through M2, M4, M6 and the
# path through M1, M3, M5, M7, M8, each with its poles and the feedforward
# zeros of the gate-drain capacitances of its output device and of M1.
proc ota::figures {design corner view wiring diffusion} {
    variable pi
    set op [op $design $corner $view]
    foreach device {M1 M3 M5 M6 M7 M8} {
        set s($device) [small $op $device]
        set j($device) [junction $op $device $view $diffusion]
    }
    foreach net {n1 n2 n5 out} {
        set wire($net) [expr {$view eq "schematic" ? 0.0 : [dict get $wiring $net] * 1e-15}]
    }
    foreach key {gm gds cgg cgs cgd cgb cdd} {
        foreach device {M1 M3 M5 M6 M7 M8} {
            set $key[string range $device 1 end] [dict get $s($device) $key]
        }
    }
    set cload [dict get [dict get $corner params] cload]

    set ratio_a [expr {$gm6 / $gm3}]
    set ratio_b [expr {$gm5 / $gm3 * $gm8 / $gm7}]
    set gout [expr {$gds6 + $gds8}]
    set transconductance [expr {$gm1 / 2 * ($ratio_a + $ratio_b)}]

    # Node capacitances. The table's cdd already holds a device's gate-drain
    # overlap, so a drain takes cdd alone and a gate takes cgd with its
    # Miller factor. At the crossing the output moves as much as inn, which
    # is 2 gm3/gm1 times n2 and 2 gm3 gm7/(gm1 gm5) times n5, and n5 moves
    # gm5/gm7 times n1. The gate of M1 is inn, which moves against n1, so
    # M1's overlap at n1 takes 2 gm3/gm1 more, and feeds inn forward into
    # n1 as a right-half-plane zero at gm1/(2 cgd1).
    set miller6 [expr {1 + 2 * $gm3 / $gm1}]
    set miller8 [expr {1 + 2 * $gm3 * $gm7 / ($gm1 * $gm5)}]
    set miller5 [expr {1 + $gm5 / $gm7}]
    set c_n1 [expr {$cgs3 + $cgb3 + $j(M3) + $cgs5 + $cgb5 + $cgd5 * $miller5 \
                  + $cdd1 + $cgd1 * 2 * $gm3 / $gm1 + $j(M1) + $wire(n1)}]
    set c_n2 [expr {$cgs3 + $cgb3 + $j(M3) + $cgs6 + $cgb6 + $cgd6 * $miller6 \
                  + $cdd1 + $j(M1) + $wire(n2)}]
    set c_n5 [expr {$cgs7 + $cgb7 + $j(M7) + $cgs8 + $cgb8 + $cgd8 * $miller8 \
                  + $cdd5 + $j(M5) + $wire(n5)}]
    set c_out [expr {$cload + $cgg1 + $cdd6 + $j(M6) + $cdd8 + $j(M8) + $wire(out)}]

    set p1 [expr {$gm3 / $c_n1}]
    set p2 [expr {$gm3 / $c_n2}]
    set p5 [expr {$gm7 / $c_n5}]
    set z6 [expr {$gm6 / $cgd6}]
    set z8 [expr {$gm8 / $cgd8}]
    set z1 [expr {$gm1 / (2 * $cgd1)}]
    set a0 [expr {$transconductance / $gout}]

    # unity crossing of the loop gain, by bisection on log frequency, within
    # three octaves of the one-pole estimate where it lies there
    set terms [list $gm1 $ratio_a $ratio_b $gout $c_out $p1 $p2 $p5 $z6 $z8 $z1]
    set guess [expr {$transconductance / $c_out}]
    set low [expr {log($guess / 8)}]
    set high [expr {log($guess * 8)}]
    set steps 24
    if {[loop_magnitude $terms [expr {exp($low)}]] < 1 || [loop_magnitude $terms [expr {exp($high)}]] >= 1} {
        set low [expr {log(1e3)}]
        set high [expr {log(1e10)}]
        set steps 36
    }
    if {[loop_magnitude $terms [expr {exp($low)}]] < 1} {
        set ugf 0.0
        set pm 0.0
    } else {
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {[loop_magnitude $terms [expr {exp($middle)}]] >= 1} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set omega [expr {exp(($low + $high) / 2)}]
        set ugf [expr {$omega / (2 * $pi)}]
        set pm [expr {180 + [loop_phase $terms $omega]}]
    }

    # Offset sigma from the threshold mismatch of every matched device, each
    # referred to the input through the path it enters. A load diode moves
    # its node by its own threshold error, as its current is set.
    set refer(M1) 1.0
    set refer(M3) [expr {$gm5 * $gm8 / $gm7 / $transconductance}]
    set refer(M4) [expr {$gm6 / $transconductance}]
    set refer(M5) $refer(M3)
    set refer(M6) $refer(M4)
    set refer(M7) [expr {$gm8 / $transconductance}]
    set refer(M8) $refer(M7)
    set var 0.0
    foreach {device twin} {M1 M1 M3 M3 M4 M3 M5 M5 M6 M5 M7 M7 M8 M7} {
        set entry [dict get $op $twin]
        set avt [dict get $design avt_[type_of $twin]]
        set sigma [expr {$avt / sqrt([dict get $entry w] * [dict get $entry l])}]
        set count [expr {$device eq "M1" ? 2 : 1}]
        set var [expr {$var + $count * pow($sigma * $refer($device), 2)}]
    }
    set vos_sigma [expr {sqrt($var)}]

    # systematic offset from M6 and M8 carrying unequal currents at vcm
    set i6 [dict get $op M6 id]
    set i8 [dict get $op M8 id]
    set vos_systematic [expr {($i6 - $i8) / ($transconductance) * 1e3}]

    set idd [expr {[dict get $op ibias] + [dict get $op M10 id] + [dict get $op M5 id] + $i6}]

    # Eq. (3) as the thesis prints it, with B left in
    set vea6 [expr {$i6 / $gds6}]
    set vea8 [expr {$i8 / $gds8}]
    set b [expr {double([dict get $design mirror_units]) / [dict get $design load_units]}]
    set gm_id1 [dict get $op M1 gm_id]
    set av0_printed [expr {$b * $gm_id1 * $vea6 * $vea8 / ($vea6 + $vea8)}]
    set av0_method [expr {$gm_id1 * $vea6 * $vea8 / ($vea6 + $vea8)}]
    set ft [expr {$b * $gm1 / (2 * $pi * $c_out)}]

    return [dict create \
        gain_db [expr {20 * log10($a0)}] \
        ugf_mhz [expr {$ugf / 1e6}] \
        pm_deg $pm \
        vos_mv $vos_sigma \
        vos_systematic_mv $vos_systematic \
        idd_ua [expr {$idd * 1e6}] \
        ft_mhz [expr {$ft / 1e6}] \
        av0_method_db [expr {20 * log10($av0_method)}] \
        av0_printed_db [expr {20 * log10($av0_printed)}] \
        b $b \
        gm_id1 $gm_id1 gm_id3 [dict get $op M3 gm_id] gm_id7 [dict get $op M7 gm_id] \
        vea6 $vea6 vea8 $vea8 \
        gds6_ns [expr {$gds6 * 1e9}] gds8_ns [expr {$gds8 * 1e9}] \
        vds6 [dict get $op M6 vds] vds8 [dict get $op M8 vds] \
        itail_ua [expr {[dict get $op M10 id] * 1e6}] \
        c_n1_ff [expr {$c_n1 * 1e15}] c_n2_ff [expr {$c_n2 * 1e15}] \
        c_n5_ff [expr {$c_n5 * 1e15}] c_out_ff [expr {$c_out * 1e15}] \
        p1_mhz [expr {$p1 / 2 / $pi / 1e6}] p2_mhz [expr {$p2 / 2 / $pi / 1e6}] \
        p5_mhz [expr {$p5 / 2 / $pi / 1e6}] \
        vtail [dict get $op vtail]]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

proc ota::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ota::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# loop gain at angular frequency omega, positive and real at DC
proc ota::loop_gain {terms omega} {
    lassign $terms gm1 ratio_a ratio_b gout c_out p1 p2 p5 z6 z8 z1
    set path_a [cdiv [list 1.0 [expr {-$omega / $z6}]] [list 1.0 [expr {$omega / $p2}]]]
    set path_b [cdiv [cmul [list 1.0 [expr {-$omega / $z8}]] [list 1.0 [expr {-$omega / $z1}]]] \
                     [cmul [list 1.0 [expr {$omega / $p1}]] [list 1.0 [expr {$omega / $p5}]]]]
    set sum [list [expr {$ratio_a * [lindex $path_a 0] + $ratio_b * [lindex $path_b 0]}] \
                  [expr {$ratio_a * [lindex $path_a 1] + $ratio_b * [lindex $path_b 1]}]]
    set gain [cdiv [list [expr {$gm1 / 2 * [lindex $sum 0]}] [expr {$gm1 / 2 * [lindex $sum 1]}]] \
                   [list $gout [expr {$omega * $c_out}]]]
    return $gain
}

proc ota::loop_magnitude {terms omega} {
    lassign [loop_gain $terms $omega] re im
    return [expr {hypot($re, $im)}]
}

# phase in degrees, unwrapped below -180 by following the poles
proc ota::loop_phase {terms omega} {
    variable pi
    lassign [loop_gain $terms $omega] re im
    set phase [expr {atan2($im, $re) * 180 / $pi}]
    if {$phase > 0} {
        set phase [expr {$phase - 360}]
    }
    return $phase
}
