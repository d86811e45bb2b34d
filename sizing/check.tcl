# ----------------------------------------------------------------------------
# check.tcl  Sizing predictions against schematic simulation
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing limits.tcl]
source [file join $root benches checks values.tcl]

# ============================================================================
# Comparisons
# ============================================================================

# figure  corner  vcm  printed name  bench  rule  limit
set comparisons {
    gain    tt          1.65  gain_db  ac  gain_ratio  0.20
    ugf     tt          1.65  ugf_mhz  ac  ratio       0.20
    pm      ss_3v0_m40  1.65  pm_deg   ac  phase       0.25
    gain    tt_3v6_125  1.3   gain_db  ac  gain_ratio  0.20
    ugf     tt_3v6_125  1.3   ugf_mhz  ac  ratio       0.20
    pm      tt_3v6_125  1.3   pm_deg   ac  phase       0.25
    offset  tt_3v0_125  -     vos_mv   mc  sigma       {0.7 1.4}
}
set fields      7
set samples     40
set sigma_floor 0.001
set config      signoff/ota.toml

# Figures printed to ten digits can land a rounding step past a limit that
# they meet exactly, so every limit carries this relative slack.
set slack       1e-9

# ============================================================================
# Arguments
# ============================================================================
# --predicted and --simulated name folders of logs to compare in place of
# running the predictor or signoff sim.

array set option [list \
    --predictor sizing/size_ota.tcl \
    --sizes     cells/aartil_ota/sizes.tcl \
    --overrides cells/aartil_ota/overrides.tcl \
    --work      build/sizing/check \
    --report    build/sizing/report.md \
    --predicted "" \
    --simulated ""]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: tclsh sizing/check.tcl ?--predictor FILE? ?--sizes FILE? ?--overrides FILE? ?--work DIR? ?--report FILE? ?--predicted DIR? ?--simulated DIR?"
    exit 2
}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr "check.tcl: unknown option $key"
        exit 2
    }
    # Paths given are taken from the caller's folder, the defaults from the root.
    set option($key) [expr {$value eq "" ? "" : [file normalize $value]}]
}
cd $root
limits::load signoff/ota.limits.toml

# Each ac level must be one that the row is held at, written as the limits
# file writes it, because signoff sim names its run folders with that text.
foreach {figure corner level name bench rule limit} $comparisons {
    set levels [limits::row_levels $figure]
    if {[catch {limits::corner $corner} message]} {
        puts stderr "check.tcl: $message"
        exit 2
    }
    if {($level eq "-" && [llength $levels] > 0) || ($level ne "-" && $level ni $levels)} {
        puts stderr "check.tcl: $figure at $corner is compared at vcm '$level', but the row is held at '[join $levels {, }]'"
        exit 2
    }
}

# ============================================================================
# Reading
# ============================================================================

# sample_sigma FOLDER CORNER: the standard deviation (n - 1) of vos_mv over
# the samples of CORNER, as {ok SIGMA NOTE} or {fail REASON}
proc sample_sigma {folder corner} {
    global samples
    set found [glob -nocomplain -types d -directory $folder ${corner}_sample_*]
    if {[llength $found] != $samples} {
        return [list fail "[llength $found] sample runs of $corner in $folder, not $samples"]
    }

    set values {}
    set seeds {}
    for {set index 1} {$index <= $samples} {incr index} {
        set run [file join $folder ${corner}_sample_$index]
        set result [values::printed [file join $run run.log] vos_mv 1]
        if {[lindex $result 0] ne "ok"} {
            return $result
        }
        lappend values [lindex $result 1]

        set deck [file join $run run.sp]
        if {[file isfile $deck]} {
            set handle [open $deck]
            if {[regexp -line {^\.option\s+seed=(\d+)} [read $handle] -> seed]} {
                lappend seeds $seed
            }
            close $handle
        }
    }

    set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($samples - 1))}]

    set sorted [lsort -integer $seeds]
    if {[llength $seeds] == $samples && [lindex $sorted 0] == 1 && [lindex $sorted end] == $samples
            && [llength [lsort -unique $seeds]] == $samples} {
        set note "seeds 1 to $samples, set by signoff"
    } elseif {[llength $seeds] == 0} {
        set note "no seed read from the decks"
    } else {
        set note "seeds [join $sorted {, }]"
    }
    return [list ok $sigma "$samples samples, mean [format %.3f $mean] mV, $note"]
}

# ============================================================================
# Rules
# ============================================================================
# Each returns {VERDICT DIFFERENCE LIMIT}.

proc within {value low high} {
    global slack
    expr {abs($value) < Inf && $value >= $low - $slack * abs($low) && $value <= $high + $slack * abs($high)}
}

proc rule_ratio {predicted simulated limit} {
    if {$simulated <= 0} {
        return [list fail "simulated figure not positive" "±[percent $limit]"]
    }
    set difference [expr {$predicted / $simulated - 1}]
    set verdict [expr {[within $difference -$limit $limit] ? "pass" : "fail"}]
    return [list $verdict [format "%+.2f %%" [expr {100 * $difference}]] "±[percent $limit]"]
}

# DC gain, compared as a ratio of V/V
proc rule_gain_ratio {predicted simulated limit} {
    lassign [rule_ratio [expr {10 ** ($predicted / 20.0)}] [expr {10 ** ($simulated / 20.0)}] $limit] \
        verdict difference bound
    return [list $verdict "$difference in V/V" "$bound in V/V"]
}

# The tolerance is a share of the phase that the non-dominant poles take, so
# it is defined only for a simulated margin between 0 and 90 degrees.
proc rule_phase {predicted simulated share} {
    if {$simulated <= 0 || $simulated >= 90} {
        return [list fail "simulated margin outside 0 to 90 deg" "$share (90 - pm_sim)"]
    }
    set tolerance [expr {$share * (90 - $simulated)}]
    set difference [expr {$predicted - $simulated}]
    set verdict [expr {[within $difference -$tolerance $tolerance] ? "pass" : "fail"}]
    return [list $verdict [format "%+.2f deg" $difference] [format "±%.2f deg" $tolerance]]
}

proc rule_sigma {predicted simulated limit} {
    global sigma_floor
    lassign $limit low high
    if {$simulated < $sigma_floor} {
        return [list fail "simulated sigma under $sigma_floor mV, so no mismatch was sampled" "ratio $low to $high"]
    }
    set ratio [expr {$predicted / $simulated}]
    set verdict [expr {[within $ratio $low $high] ? "pass" : "fail"}]
    return [list $verdict [format "ratio %.3f" $ratio] "ratio $low to $high"]
}

proc percent {share} {
    return "[format %g [expr {100 * $share}]] %"
}

# ============================================================================
# Runs
# ============================================================================

# run_logged LOG COMMAND...: runs COMMAND with its output in LOG, and
# returns its exit status
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [lindex [dict get $options -errorcode] 2]
        }
        set handle [open $log a]
        puts $handle $message
        close $handle
        return 127
    }
    return 0
}

# sim_misses LOG BENCH: the binding rows that the signoff sim output in LOG
# reports missed on the schematic, as {ok ROWS} or {fail REASON}. Every
# line must be a figure line of BENCH, a row met or missed, or the closing
# line, so a failed run, a row not measured or any other message fails.
proc sim_misses {log bench} {
    if {![file isfile $log]} {
        return [list fail "no file $log"]
    }
    set handle [open $log]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle

    set missed {}
    set closed 0
    foreach line $lines {
        if {$closed} {
            return [list fail "line after the closing line of $log: '$line'"]
        }
        if {[regexp "^$bench \[^:\]+: (.*)\$" $line -> figures]} {
            foreach item [split $figures ,] {
                if {![regexp {^ ?[a-z][a-z0-9_]*=[^=]+$} $item]} {
                    return [list fail "run not read in $log: '$line'"]
                }
            }
        } elseif {[regexp {^row (\S+), (met|missed) on the schematic: } $line -> row verdict]} {
            if {[catch {limits::row $row} spec]} {
                return [list fail "$log names a row $row that the limits file does not hold"]
            }
            if {$verdict eq "missed" && !([dict exists $spec stretch] && [dict get $spec stretch])} {
                lappend missed $row
            }
        } elseif {[regexp {^Not a sign-off\. .*runs in \S+$} $line]} {
            set closed 1
        } else {
            return [list fail "unread line in $log: '$line'"]
        }
    }
    if {!$closed} {
        return [list fail "no closing line in $log"]
    }
    return [list ok [unique $missed]]
}

# point CORNER LEVEL: the name of a run at CORNER and input level LEVEL,
# as signoff sim names its ac runs (tt_3v6_125_vcm_1.3), or CORNER alone
# for level -
proc point {corner level} {
    if {$level eq "-"} {
        return $corner
    }
    return ${corner}_vcm_$level
}

# place CORNER LEVEL: a run's corner and level as the output names them,
# in signoff's form (tt_3v6_125 vcm=1.3)
proc place {corner level} {
    if {$level eq "-"} {
        return $corner
    }
    return "$corner vcm=$level"
}

# unique LIST: LIST without repeats, in order
proc unique {list} {
    set kept {}
    foreach item $list {
        if {$item ni $kept} {
            lappend kept $item
        }
    }
    return $kept
}

set predictions [unique [lmap {figure corner level name bench rule limit} $comparisons {
    list $corner $level
}]]
set runs {}
set failures [dict create]

# predictions
if {$option(--predicted) ne ""} {
    set predicted $option(--predicted)
    lappend runs [list prediction "logs in $predicted" "not run again"]
} else {
    set predicted [file join $option(--work) predicted]
    file delete -force $predicted
    file mkdir $predicted
    foreach pair $predictions {
        lassign $pair corner level
        set command [list tclsh $option(--predictor) predict --root $root --sizes $option(--sizes) \
                         --overrides $option(--overrides) --corner $corner]
        if {$level ne "-"} {
            lappend command --vcm $level
        }
        lappend command --view schematic
        set name [point $corner $level]
        set log [file join $predicted $name.log]
        set errors [file join $predicted $name.err]
        if {![file isfile $option(--predictor)]} {
            dict set failures predicted $name "no predictor $option(--predictor)"
            set status missing
        } elseif {[catch {exec {*}$command > $log 2> $errors} message options]} {
            dict set failures predicted $name "predictor failed at [place $corner $level], see $errors"
            set status failed
        } else {
            set status "exit 0"
        }
        lappend runs [list "prediction [place $corner $level]" [join $command] $status]
    }
}

# simulations
# signoff sim empties its folder on every call, so each bench is called once,
# with all its corners, and its runs are copied before the next call.
# signoff sim also exits 1 when a binding row is missed on the schematic,
# which a compared point may do. That status is accepted only when its
# output reads as whole runs and names such a row.
if {$option(--simulated) ne ""} {
    set simulated $option(--simulated)
    lappend runs [list simulation "logs in $simulated" "not run again"]
} else {
    set simulated [file join $option(--work) simulated]
    file delete -force $simulated
    file mkdir $simulated
    foreach bench {ac mc} {
        set bench_corners [unique [lmap {figure corner level name on rule limit} $comparisons {
            if {$on ne $bench} continue
            set corner
        }]]
        set command [list signoff sim $config $bench --corner [join $bench_corners ,] --schematic]
        if {$bench eq "mc"} {
            lappend command --samples $samples
            set note "$samples mismatch samples, seeds set by signoff"
        } else {
            set note "nominal, no mismatch"
        }
        set log [file join $simulated $bench.log]
        set status [run_logged $log {*}$command]

        set folder ""
        set handle [open $log]
        regexp -line {runs in (\S+)$} [read $handle] -> folder
        close $handle
        set misses [sim_misses $log $bench]
        set missed [lindex $misses 1]
        if {$status ni {0 1}} {
            dict set failures simulated $bench "signoff sim exited with status $status, see $log"
        } elseif {[lindex $misses 0] ne "ok"} {
            dict set failures simulated $bench "signoff sim exited with status $status, [lindex $misses 1]"
        } elseif {$status == 1 && [llength $missed] == 0} {
            dict set failures simulated $bench "signoff sim exited with status 1 and missed no binding row, see $log"
        } elseif {$folder eq "" || ![file isdirectory [file join $folder $bench]]} {
            dict set failures simulated $bench "signoff sim named no run folder for $bench, see $log"
        } else {
            file copy -force [file join $folder $bench] [file join $simulated $bench]
        }
        if {[lindex $misses 0] eq "ok" && [llength $missed] > 0} {
            append note ", missed on the schematic: [join $missed {, }]"
        }
        lappend runs [list "simulation $bench" [join $command] "$note, exit $status"]
    }
}

# ============================================================================
# Comparison
# ============================================================================

# read_predicted CORNER LEVEL NAME and read_simulated BENCH CORNER LEVEL
# NAME give {ok VALUE ?NOTE?} or {fail REASON}
proc read_predicted {corner level name} {
    global failures predicted
    set point [point $corner $level]
    if {[dict exists $failures predicted $point]} {
        return [list fail [dict get $failures predicted $point]]
    }
    return [values::printed [file join $predicted $point.log] $name]
}

proc read_simulated {bench corner level name} {
    global failures simulated
    if {[dict exists $failures simulated $bench]} {
        return [list fail [dict get $failures simulated $bench]]
    }
    if {$bench eq "mc"} {
        return [sample_sigma [file join $simulated mc] $corner]
    }
    return [values::printed [file join $simulated $bench [point $corner $level] run.log] $name 1]
}

set units {gain_db dB ugf_mhz MHz pm_deg deg vos_mv mV}
set rows {}
set failed 0
set count [expr {[llength $comparisons] / $fields}]
foreach {figure corner level name bench rule limit} $comparisons {
    set prediction [read_predicted $corner $level $name]
    set simulation [read_simulated $bench $corner $level $name]
    set unit [dict get $units $name]
    set note ""
    set shown_predicted "not read"
    set shown_simulated "not read"
    if {[lindex $prediction 0] eq "ok"} {
        set shown_predicted "[format %.4g [lindex $prediction 1]] $unit"
    }
    if {[lindex $simulation 0] eq "ok"} {
        set shown_simulated "[format %.4g [lindex $simulation 1]] $unit"
        set note [lindex $simulation 2]
    }

    if {[lindex $prediction 0] ne "ok" || [lindex $simulation 0] ne "ok"} {
        set reasons {}
        foreach result [list $prediction $simulation] {
            if {[lindex $result 0] ne "ok"} {
                lappend reasons [lindex $result 1]
            }
        }
        set verdict fail
        set difference "none"
        set bound ""
        set detail [join $reasons "; "]
    } else {
        if {[catch {rule_$rule [lindex $prediction 1] [lindex $simulation 1] $limit} result]} {
            set verdict fail
            set difference "none"
            set bound ""
            set detail "no comparison: $result"
        } else {
            lassign $result verdict difference bound
            set detail "$difference, limit $bound"
        }
    }
    if {$verdict ne "pass"} {
        incr failed
    }
    puts "$verdict $figure [place $corner $level]: predicted $shown_predicted, simulated $shown_simulated, $detail"
    lappend rows [list $figure $corner $level $shown_predicted $shown_simulated $difference $bound $verdict $detail $note]
}

# ============================================================================
# Report
# ============================================================================

set title "## Prediction against simulation"
set section {}
lappend section $title ""
lappend section "The predictions of $option(--predictor) for $option(--sizes) are compared below with the schematic runs of signoff sim listed in the second table. Each ac figure is predicted and simulated at the input level in the vcm column. The DC gain is compared in V/V, the phase margin within a quarter of the phase that the simulated loop gives up to its non-dominant poles, and the offset sigma as the ratio of the predicted to the $samples-sample figure."
lappend section ""
lappend section "| Figure | Corner | vcm | Predicted | Simulated | Difference | Limit | Verdict |"
lappend section "|---|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row figure corner level shown_predicted shown_simulated difference bound verdict detail note
    set shown_level [expr {$level eq "-" ? "-" : "$level V"}]
    if {$note ne ""} {
        append shown_simulated " ($note)"
    }
    if {$verdict ne "pass" && $difference eq "none"} {
        set verdict "fail: $detail"
    }
    lappend section "| $figure | $corner | $shown_level | $shown_predicted | $shown_simulated | $difference | $bound | $verdict |"
}
lappend section ""
lappend section "The runs are listed in the table below."
lappend section ""
lappend section "| Run | Command | Note |"
lappend section "|---|---|---|"
foreach run $runs {
    lassign $run label command note
    lappend section "| $label | `$command` | $note |"
}
lappend section ""
if {$failed == 0} {
    lappend section "Every figure agrees within its limit."
} else {
    lappend section "$failed of $count figures do not agree, so the sizing is not accepted."
}

# A section left by an earlier check is replaced, and the rest of the
# report is kept.
set report $option(--report)
set kept {}
if {[file isfile $report]} {
    set handle [open $report]
    set skipping 0
    foreach line [split [string trimright [read $handle] \n] \n] {
        if {$line eq $title} {
            set skipping 1
        } elseif {$skipping && [string match "## *" $line]} {
            set skipping 0
        }
        if {!$skipping} {
            lappend kept $line
        }
    }
    close $handle
    while {[llength $kept] > 0 && [lindex $kept end] eq ""} {
        set kept [lrange $kept 0 end-1]
    }
}
file mkdir [file dirname $report]
set handle [open $report w]
if {[llength $kept] > 0} {
    puts $handle [join $kept \n]
    puts $handle ""
}
puts $handle [join $section \n]
close $handle

if {$failed > 0} {
    puts "size-check: $failed of $count figures do not agree, see $report"
    exit 1
}
puts "size-check: every figure agrees, see $report"
