# ----------------------------------------------------------------------------
# settling_hand.tcl  Hand estimate of settling against the large bench
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing limits.tcl]
source [file join $root cells aartil_ota rows.tcl]
source [file join $root benches checks values.tcl]

# ============================================================================
# Band
# ============================================================================
# A factor of 2 in the tail current, the mirror ratio or the load moves the
# hand figure by 29 % or more, and one in the unity-gain frequency by 18 %
# or more, so a band of 15 % on hand / bench catches each.
set band          0.15
set ratio_limits  [list [expr {1 - $band}] [expr {1 + $band}]]

# output band of the bench's settling measure
set settle_band   1e-3

# ============================================================================
# Arguments
# ============================================================================

set usage "usage: tclsh benches/checks/settling_hand.tcl ?--values FILE?... ?--sizes FILE? ?--overrides FILE? ?--bench FILE? ?--limits FILE? ?--corner NAME?"
array set option [values::options $argv {
    --sizes     cells/aartil_ota/sizes.tcl
    --overrides cells/aartil_ota/overrides.tcl
    --bench     build/benches/large.spice
    --limits    signoff/ota.limits.toml
    --corner    tt
} $usage]
set values_files $option(--values)
if {[llength $values_files] == 0} {
    set values_files [list build/signoff/ota/spec/values.csv]
}
cd $root

# ============================================================================
# Reading
# ============================================================================

proc positive {name value where} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$name in $where is not a positive number: '$value'"
    }
    return [expr {double($value)}]
}

# unit counts after the sizes and their overrides
proc read_sizes {sizes overrides} {
    set counts [aartil_ota::read_sizes [list $sizes $overrides] {tail_units bias_units mirror_units load_units}]
    dict map {name value} $counts {positive $name $value "$sizes and $overrides"}
}

# bias current of the bench, in A
proc read_bias {bench} {
    if {![file isfile $bench]} {
        error "no bench netlist $bench"
    }
    set handle [open $bench]
    set deck [read $handle]
    close $handle
    set found [regexp -all -inline -line -nocase {^Ibias\s+\S+\s+\S+\s+(?:DC\s+)?(\S+)\s*$} $deck]
    if {[llength $found] != 2} {
        error "$bench holds no single line 'Ibias PLUS MINUS VALUE'"
    }
    set text [string tolower [lindex $found 1]]

    # value from a .param line of the deck
    if {[regexp {^\{([a-z_][a-z0-9_]*)\}$} $text -> name]} {
        set found [regexp -all -inline -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $deck]
        if {[llength $found] != 2} {
            error "$bench holds no single line '.param $name=VALUE' for the bias current"
        }
        set text [string tolower [lindex $found 1]]
    }
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp {^([-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?a?$} $text -> number suffix]} {
        error "$bench: cannot read the bias current '[lindex $found 1]'"
    }
    set factor [expr {$suffix eq "" ? 1 : $scale($suffix)}]
    return [positive Ibias [expr {$number * $factor}] $bench]
}

# figures {ROW UNIT}... at CORNER from signoff's values tables, as a dict of
# ROW to value, and the netlist they were taken on
proc read_values {files corner wanted} {
    set records [values::load $files]
    set figures {}
    set netlists {}
    dict for {row unit} $wanted {
        lassign [values::figure $records $row [values::where $row $corner] $unit] value netlist
        dict set figures $row [positive $row $value "the values tables"]
        lappend netlists $netlist
    }
    if {[llength [lsort -unique $netlists]] != 1} {
        error "the rows at $corner come from different netlists: [join $netlists {, }]"
    }
    return [list $figures [lindex $netlists 0]]
}

# ============================================================================
# Hand estimate
# ============================================================================
# The output slews at the mirrored tail current until it is within
# V_linear = SR tau of its final value, then settles with tau = 1 / (2 pi ugf).

proc hand_settling {counts ibias cload step ugf_mhz band} {
    set itail  [expr {$ibias * [dict get $counts tail_units] / [dict get $counts bias_units]}]
    set mirror [expr {double([dict get $counts mirror_units]) / [dict get $counts load_units]}]
    set slew   [expr {$itail * $mirror / $cload}]
    set tau    [expr {1 / (2 * acos(-1) * $ugf_mhz * 1e6)}]
    set linear [expr {$slew * $tau}]
    if {$linear >= $step} {
        set slew_time 0.0
        set linear_time [expr {$tau * log($step / $band)}]
    } else {
        set slew_time [expr {($step - $linear) / $slew}]
        set linear_time [expr {$tau * log($linear / $band)}]
    }
    return [dict create itail_ua [expr {$itail * 1e6}] mirror_ratio $mirror \
        slew_v_per_us [expr {$slew * 1e-6}] tau_ns [expr {$tau * 1e9}] \
        vlinear_v $linear slew_ns [expr {$slew_time * 1e9}] \
        linear_ns [expr {$linear_time * 1e9}] hand_ns [expr {($slew_time + $linear_time) * 1e9}]]
}

# ============================================================================
# Check
# ============================================================================

set corner $option(--corner)
if {[catch {
    set counts [read_sizes $option(--sizes) $option(--overrides)]
    set ibias  [read_bias $option(--bench)]
    limits::load $option(--limits)
    set params [dict get [limits::corner $corner] params]
    foreach name {cload vlo vhi} {
        if {![dict exists $params $name]} {
            error "corner $corner of $option(--limits) has no $name"
        }
    }
    set cload [positive cload [dict get $params cload] $option(--limits)]
    set step  [positive step [expr {abs([dict get $params vhi] - [dict get $params vlo])}] $option(--limits)]
    lassign [read_values $values_files $corner {ugf MHz settling ns}] figures netlist
    set hand  [hand_settling $counts $ibias $cload $step [dict get $figures ugf] $settle_band]
} message]} {
    puts "FAIL settling_hand: $message"
    exit 1
}

set bench [dict get $figures settling]
set ratio [expr {[dict get $hand hand_ns] / $bench}]

puts "settling at $corner on the $netlist netlist"
puts [format "  %-14s %12.6g" ibias_ua [expr {$ibias * 1e6}]]
puts [format "  %-14s %12.6g" tail_ratio [expr {double([dict get $counts tail_units]) / [dict get $counts bias_units]}]]
foreach name {itail_ua mirror_ratio slew_v_per_us} {
    puts [format "  %-14s %12.6g" $name [dict get $hand $name]]
}
puts [format "  %-14s %12.6g" cload_pf [expr {$cload * 1e12}]]
puts [format "  %-14s %12.6g" ugf_mhz [dict get $figures ugf]]
foreach name {tau_ns vlinear_v slew_ns linear_ns hand_ns} {
    puts [format "  %-14s %12.6g" $name [dict get $hand $name]]
}
puts [format "  %-14s %12.6g" bench_ns $bench]
puts [format "  %-14s %10.4f" ratio $ratio]

set detail [format "hand %.1f ns, bench %.1f ns, ratio %.3f, band %.2f to %.2f" \
    [dict get $hand hand_ns] $bench $ratio {*}$ratio_limits]
if {$ratio < [lindex $ratio_limits 0] || $ratio > [lindex $ratio_limits 1]} {
    puts "FAIL settling_hand: $detail"
    exit 1
}
puts "ok settling_hand: $detail"
