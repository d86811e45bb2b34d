# ----------------------------------------------------------------------------
# sizes.tcl  Sizes of aartil_ota for tests/test_prims_matrix.tcl
# ----------------------------------------------------------------------------

set pair_w          7.5
set pair_l          1
set pair_units      12
set pair_fingers    1

set load_w          8
set load_l          2
set load_units      3
set load_fingers    2
set mirror_units    4
