# ----------------------------------------------------------------------------
# aartil.tcl  Layout generators for SKY130 thick-oxide devices
# ----------------------------------------------------------------------------

package provide aartil 0.1

namespace eval aartil {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules geometry mos ring route pair mirror} {
    source [file join $aartil::home $part.tcl]
}
