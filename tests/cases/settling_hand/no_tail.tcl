# ----------------------------------------------------------------------------
# no_tail.tcl  Unit counts with the tail count left out
# ----------------------------------------------------------------------------

set pair_units      12
set load_units      3
set mirror_units    4
set sink_units      1
set bias_units      1
