# ----------------------------------------------------------------------------
# tail_garbled.tcl  Override with a tail count that is not a number
# ----------------------------------------------------------------------------
set tail_units eight
