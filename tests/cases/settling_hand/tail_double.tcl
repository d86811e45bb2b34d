# ----------------------------------------------------------------------------
# tail_double.tcl  Override that doubles the tail of the hand-check cases
# ----------------------------------------------------------------------------
set tail_units 16
