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
# The benches place the OTA as aartil_ota.sym, the name that CACE gives its
# primitive copy of the symbol in each run folder.
append XSCHEM_LIBRARY_PATH :$aartil_root/cells
append XSCHEM_LIBRARY_PATH :$aartil_root/cells/aartil_ota

# device sizes and their overrides
# xschem reports an error in this file and netlists on, so the sizes are
# sourced last. A missing sizes file then leaves every device at ? and
# scripts/netlist.sh names each one. A missing overrides file would leave
# every device sized and the override silently lost, so it stops xschem.
set aartil_overrides $aartil_root/cells/aartil_ota/overrides.tcl
if {![file isfile $aartil_overrides]} {
    puts stderr "xschemrc: no overrides file at $aartil_overrides"
    exit 1
}
source $aartil_root/cells/aartil_ota/sizes.tcl
source $aartil_overrides
