# ----------------------------------------------------------------------------
# sizes.tcl  Device sizes of aartil_ota
# ----------------------------------------------------------------------------
# Sizes of the first adopted point, kept as a fixed case of the sizing tests.
# Written by sizing/size_ota.tcl at commit 48ff0b9.
# Widths and lengths are in um, counts are whole unit devices. A unit is
# drawn as *_fingers fingers of equal width, and the schematic gives each
# device nf = units x fingers.

# input pair M1, M2
set pair_w          7.5
set pair_l          1
set pair_units      12
set pair_fingers    1

# pmos loads M3, M4 and mirrors M5, M6
set load_w          4
set load_l          2
set load_units      3
set load_fingers    2
set mirror_units    4

# nmos mirror M7, M8
set sink_w          2
set sink_l          3
set sink_units      1
set sink_fingers    2

# bias diode M9 and tail M10
set bias_w          2
set bias_l          2
set bias_units      1
set bias_fingers    2
set tail_units      8
