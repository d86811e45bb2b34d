# ----------------------------------------------------------------------------
# step_error_hand.tcl  Step error from the loop gain against the large bench
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing limits.tcl]
source [file join $root benches checks values.tcl]

# ============================================================================
# Band
# ============================================================================
# A factor of 2 in the bench figure, or 6 dB in the loop gain at every
# level, moves hand / bench to about 0.5 or 2, and a turned sign makes it
# negative, so a band of 0.75 to 1.33 catches each.
set ratio_limits {0.75 1.33}

# ============================================================================
# Arguments
# ============================================================================

set usage "usage: tclsh benches/checks/step_error_hand.tcl ?--values FILE?... ?--log FILE? ?--limits FILE? ?--corner NAME?"
array set option [values::options $argv {
    --limits signoff/ota.limits.toml
    --corner ff_3v6_125
    --log    ""
} $usage]
set values_files $option(--values)
cd $root
if {[llength $values_files] == 0} {
    set values_files [list build/signoff/ota/spec/values.csv]
}
if {$option(--log) eq ""} {
    set option(--log) build/signoff/ota/spec/large/$option(--corner)/run.log
}

# ============================================================================
# Hand estimate
# ============================================================================
# In unity gain d(out)/d(inp) = A / (1 + A), so the output falls short of the
# input step by the integral of 1 / (1 + A) from the low level to the high
# one. The offset common to both levels cancels. Between two levels where
# the gain row is judged, 1 / (1 + A) is taken as exponential in the input,
# which is the gain in dB linear in the input.

proc shortfall {low high error_low error_high} {
    if {$error_low == $error_high} {
        return [expr {($high - $low) * $error_low}]
    }
    expr {($high - $low) * ($error_low - $error_high) / log($error_low / $error_high)}
}

# levels of the gain row from vlo to vhi, and the loop gain there in dB
proc gain_levels {records corner} {
    set spec [limits::row gain]
    if {![dict exists $spec at vcm]} {
        error "the gain row is not held at several vcm"
    }
    set params [dict get [limits::corner $corner] params]
    foreach name {vlo vhi} {
        if {![dict exists $params $name]} {
            error "corner $corner sets no $name"
        }
    }
    set low  [expr {min([dict get $params vlo], [dict get $params vhi])}]
    set high [expr {max([dict get $params vlo], [dict get $params vhi])}]
    set levels [lsort -real -unique [dict get $spec at vcm]]
    foreach end [list $low $high] {
        if {[lsearch -real -exact $levels $end] < 0} {
            error "the gain row is not held at the step level $end V"
        }
    }
    set table {}
    foreach level $levels {
        if {$level < $low || $level > $high} {
            continue
        }
        set value [lindex [values::figure $records gain "$corner vcm=$level" dB] 0]
        lappend table $level $value
    }
    return $table
}

proc hand_step_error {table} {
    set total 0.0
    set previous {}
    foreach {level gain_db} $table {
        set error [expr {1 / (1 + pow(10, $gain_db / 20.0))}]
        if {[llength $previous]} {
            lassign $previous last_level last_error
            set total [expr {$total + [shortfall $last_level $level $last_error $error]}]
        }
        set previous [list $level $error]
    }
    return [expr {-$total * 1e3}]
}

# ============================================================================
# Check
# ============================================================================

set corner $option(--corner)
if {[catch {
    limits::load $option(--limits)
    set table [gain_levels [values::load $values_files] $corner]
    set hand  [hand_step_error $table]
    lassign [values::printed $option(--log) step_err_mv 1] state bench
    if {$state ne "ok"} {
        error $bench
    }
    if {$bench == 0} {
        error "the bench prints a step error of 0"
    }
} message]} {
    puts "FAIL step_error_hand: $message"
    exit 1
}
set ratio [expr {$hand / $bench}]

puts "step error at $corner"
foreach {level gain_db} $table {
    puts [format "  gain at %-6s %10.4f dB" "$level V" $gain_db]
}
puts [format "  %-14s %10.4f mV" hand_mv $hand]
puts [format "  %-14s %10.4f mV" bench_mv $bench]
puts [format "  %-14s %10.4f" ratio $ratio]

set detail [format "hand %.3f mV, bench %.3f mV, ratio %.3f, band %.2f to %.2f" \
    $hand $bench $ratio {*}$ratio_limits]
if {$ratio < [lindex $ratio_limits 0] || $ratio > [lindex $ratio_limits 1]} {
    puts "FAIL step_error_hand: $detail"
    exit 1
}
puts "ok step_error_hand: $detail"
