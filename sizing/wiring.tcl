# ----------------------------------------------------------------------------
# wiring.tcl  Extracted wiring capacitance of the inner nets
# ----------------------------------------------------------------------------
# Copied from the net_caps report of the sign-off run on the layout at
# wiring_commit, until make wiring rewrites this file. Values are in fF,
# coupling to other signal nets included.

set wiring_commit   584520d
set wiring(n1)      29.5
set wiring(n2)      26.8
set wiring(n5)      13.0
set wiring(out)     9.9
