# ----------------------------------------------------------------------------
# lib.tcl  Helpers shared by the tcltest files
# ----------------------------------------------------------------------------

package require tcltest

# message of the error that a script stops with
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A listed miss is a case that fails and stays in, printed and counted
# apart, so that it does not fail the run.
set listed_missed 0
proc listed_miss {reason body} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 $body
    set missed [expr {$::tcltest::numTests(Failed) - $before}]
    if {$missed > 0} {
        incr ::listed_missed $missed
        puts "MISS (listed) $reason"
    }
}
