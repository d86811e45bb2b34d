# ----------------------------------------------------------------------------
# pkgIndex.tcl  Package index of aartil
# ----------------------------------------------------------------------------

package ifneeded aartil 0.1 [list source [file join $dir aartil.tcl]]
