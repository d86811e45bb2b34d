# ----------------------------------------------------------------------------
# predictor_stub.tcl  Stand-in predictor for the acceptance check tests
# ----------------------------------------------------------------------------
# Prints $env(AARTIL_PREDICTIONS)/CORNER.log as its prediction, and exits 1
# when that file is missing. Arguments out of the predictor's form exit 2.

if {[llength $argv] != 11 || [lindex $argv 0] ne "predict"} {
    puts stderr "usage: predict --root DIR --sizes FILE --overrides FILE --corner NAME --view schematic"
    exit 2
}
set options [lrange $argv 1 end]
if {[lsort [dict keys $options]] ne {--corner --overrides --root --sizes --view} || [dict get $options --view] ne "schematic"
        || ![file isfile [dict get $options --sizes]] || ![file isfile [dict get $options --overrides]]
        || ![file isdirectory [dict get $options --root]]} {
    puts stderr "predictor_stub.tcl: arguments out of form: $argv"
    exit 2
}

set file [file join $env(AARTIL_PREDICTIONS) [dict get $options --corner].log]
if {![file isfile $file]} {
    puts stderr "predictor_stub.tcl: no prediction at [dict get $options --corner]"
    exit 1
}
set handle [open $file]
puts -nonewline [read $handle]
close $handle
