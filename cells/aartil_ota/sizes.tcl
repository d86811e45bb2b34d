# ----------------------------------------------------------------------------
# sizes.tcl  Device sizes of aartil_ota
# ----------------------------------------------------------------------------
# Hand-set first cut, with a tail ratio of 6, until the gm/ID sizing script
# writes this file. Widths and lengths are in um, counts are whole unit
# devices and never a ratio. A unit is drawn as *_fingers fingers of equal
# width, and the schematic gives each device nf = units x fingers.

# input pair M1, M2
set pair_w          7.5
set pair_l          2
set pair_units      8
set pair_fingers    1

# pmos loads M3, M4 and mirrors M5, M6
# mirror_units counts the load units of M5 and of M6 each, so
# B = mirror_units / load_units.
set load_w          4
set load_l          2
set load_units      1
set load_fingers    2
set mirror_units    2

# nmos mirror M7, M8
set sink_w          4
set sink_l          2
set sink_units      1
set sink_fingers    2

# bias diode M9 and tail M10
set bias_w          2
set bias_l          2
set bias_units      1
set bias_fingers    2
set tail_units      6
