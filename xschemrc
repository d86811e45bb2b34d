# ----------------------------------------------------------------------------
# xschemrc  Project setup of xschem for aartil
# ----------------------------------------------------------------------------

set aartil_root [file dirname [file normalize [info script]]]

# kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "xschemrc: PDK_ROOT is not set, it must name the folder that holds sky130A"
    exit 1
}
set aartil_kit_rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
if {![file isfile $aartil_kit_rcfile]} {
    puts stderr "xschemrc: no kit xschemrc at $aartil_kit_rcfile"
    exit 1
}
source $aartil_kit_rcfile

# project cells
append XSCHEM_LIBRARY_PATH :$aartil_root/cells

# device sizes
# xschem reports an error in this file and netlists on, so the sizes are
# sourced last. A missing sizes file then leaves every device at ? and
# scripts/netlist.sh names each one.
source $aartil_root/cells/aartil_ota/sizes.tcl
