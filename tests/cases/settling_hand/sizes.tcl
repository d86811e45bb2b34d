# ----------------------------------------------------------------------------
# sizes.tcl  Unit counts of the settling hand-check cases
# ----------------------------------------------------------------------------
# Counts of cells/aartil_ota/sizes.tcl at 6a2d0c4: tail ratio 8, mirror ratio 4/3.

set pair_units      12
set load_units      3
set mirror_units    4
set sink_units      1
set bias_units      1
set tail_units      8
