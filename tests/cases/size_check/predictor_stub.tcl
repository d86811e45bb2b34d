# ----------------------------------------------------------------------------
# predictor_stub.tcl  Stand-in predictor for the acceptance check tests
# ----------------------------------------------------------------------------
# Prints $env(AARTIL_PREDICTIONS)/CORNER.log, or CORNER_vcm_LEVEL.log when
# --vcm is given, as its prediction, and exits 1 when that file is missing.
# Each call is added to calls.log in the same folder. Arguments out of the
# predictor's form exit 2.

set keys {--corner --overrides --root --sizes --view}
set options [lrange $argv 1 end]
if {[lindex $argv 0] ne "predict" || [llength $options] % 2 != 0} {
    puts stderr "usage: predict --root DIR --sizes FILE --overrides FILE --corner NAME ?--vcm LEVEL? --view schematic"
    exit 2
}
if {[dict exists $options --vcm]} {
    lappend keys --vcm
}
if {[llength $options] != 2 * [llength $keys] || [lsort [dict keys $options]] ne [lsort $keys]
        || [dict get $options --view] ne "schematic"
        || ([dict exists $options --vcm] && ![string is double -strict [dict get $options --vcm]])
        || ![file isfile [dict get $options --sizes]] || ![file isfile [dict get $options --overrides]]
        || ![file isdirectory [dict get $options --root]]} {
    puts stderr "predictor_stub.tcl: arguments out of form: $argv"
    exit 2
}

set folder $env(AARTIL_PREDICTIONS)
set handle [open [file join $folder calls.log] a]
puts $handle $argv
close $handle

set name [dict get $options --corner]
if {[dict exists $options --vcm]} {
    append name _vcm_[dict get $options --vcm]
}
set file [file join $folder $name.log]
if {![file isfile $file]} {
    puts stderr "predictor_stub.tcl: no prediction at $name"
    exit 1
}
set handle [open $file]
puts -nonewline [read $handle]
close $handle
