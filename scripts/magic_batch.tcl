# ----------------------------------------------------------------------------
# magic_batch.tcl  Runs one Magic script and exits with its status
# ----------------------------------------------------------------------------
# Magic in batch ends with status 0 even after a script error, so the script
# named in the environment runs under catch and an error exits with 1.

set aartil_no_quit 1
if {[catch {source $env(AARTIL_SCRIPT)} message]} {
    puts stderr "error: $::errorInfo"
    exit 1
}
exit 0
