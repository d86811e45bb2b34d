# ----------------------------------------------------------------------------
# overrides.tcl  Layout changes to the sized values of aartil_ota
# ----------------------------------------------------------------------------
# Each override below departs from sizes.tcl and carries its reason.
