# ----------------------------------------------------------------------------
# xschemrc  Project setup of xschem, where CACE looks for it
# ----------------------------------------------------------------------------

source [file dirname [file normalize [info script]]]/../../xschemrc
